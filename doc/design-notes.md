# pennon-ring: design notes

Each entry: what was run (bench, corner, view), what it showed, and for a failure its cause and
fix. Figures are from the schematic view (transistor netlists of spice/, kit models in ngspice 45)
unless an entry says otherwise. Runs named `tools/simrun CORNER DECK` are design runs with the
same models and netlists that `signoff` uses.

## First measurements

### Loss-resistor composite against temperature, and its noise
Run: `make res-tc CORNER=tt|slow|fast` (benches/res_tc.sp; the resistor corner is the sign-off
corner's: typ at tt, wcs at slow, bcs at fast). Schematic view.

| corner (res) | rsil 27 C | rhigh 27 C | composite 27 C | TC1 rsil | TC1 rhigh | TC1 composite | R(-40)/R(27) | R(85)/R(27) |
|---|---|---|---|---|---|---|---|---|
| tt (typ) | 17.17 k | 22.94 k | 40.10 k | +3097 ppm/K | -2319 ppm/K | -0.3 ppm/K | +0.52% | +0.51% |
| slow (wcs) | 19.57 k | 28.66 k | 48.22 k | +3097 | -2319 | -121 | +1.34% | -0.17% |
| fast (bcs) | 14.77 k | 17.22 k | 31.99 k | +3097 | -2319 | +182 | -0.72% | +1.55% |

- Both TC1 are kept by the kit's r3_cmc model (end-point slopes +3097 and -2319 ppm/K over
  -40..85 C against +3100 and -2300 in the model card); TC2 (+0.3 and +2.1 ppm/K2) bends the
  composite up by about 0.5% at both ends at tt.
- The rsil share was first 42.1% (rsil 1253 um): composite TC1 -38 ppm/K and a 0.79% span. The
  share that zeroes TC1 at tt is 42.8% (rsil 0.5 x 1274 um, rhigh 2.5 x 40.7 um), now in
  pr_stage and, halved, in pr_gm's Rs: span 0.52% at tt.
- At the resistor corners the composite's TC1 is -121 (wcs) and +182 ppm/K (bcs): the two
  materials' sheet resistances move by different factors, so the cancellation holds only at
  typ (design-review R8). Span over -40..85 C: 1.56% (wcs) and 2.27% (bcs) of R, hence of f,
  before the trim. This is the largest single term of the drift budget.
- Both resistors make full thermal noise in .noise: integrated output noise over 1..100 kHz
  against 4kTR gives 1.000 (rsil) and 1.001 (rhigh) at 27 C.

### k of one stage over temperature: servo closed against a fixed tail current (R1)
Run: `make stage-fixed` (benches/stage_fixed.sp, tt models, -40/27/85 C in one run). Schematic.
Both copies of the stage are loaded as in the ring. The fixed tail current is the one the servo
chooses at 27 C (9.79 uA a side). First cut (4u/4u pair, first pr_bias):

| bias | k at -40 C | k at 27 C | k at 85 C | span |
|---|---|---|---|---|
| replica servo (pr_bias) | 1.5735 | 1.5742 | 1.5757 | 0.14% |
| fixed tail current | 1.7606 | 1.5742 | 1.4339 | 22.8% (+11.8% / -8.9%) |

As built now (8u/4u pair, pr_bias with the unit sub-mirror, design-notes items 13, 14; fixed
tail 5.73 uA): servo 1.5879 / 1.5754 / 1.5842 (+0.80%, +0.56%), fixed 1.7587 / 1.5754 / 1.4390.

The central contradiction of the design, shown: at a fixed current the lightly degenerated pair
would leave the THD window when cold and stop oscillating when hot; with the servo k is a
resistor and mirror ratio and moved 0.14% over the range in the first cut (0.8% now: the
replica's compression at the larger Vx moves with temperature). `make stage-k` (benches/
stage_k.sp, tt, 27 C) gave k = 1.42237, 1.47312, 1.52352, 1.57415 for gt = 00..11 in the first
cut, now 1.43368, 1.48077, 1.52791, 1.57539 (steps 3.0 to 3.2% of k). The replica servo's loop
(`make servo`, now): 27.5 dB of DC loop gain, 662 kHz unity gain, 70.5 deg of phase margin at
tt (first cut: 15.5 dB, 626 kHz, 93.7 deg); the CMFB loop (`make cmfb`, now) 30.7 dB, 445 kHz,
90.1 deg.

### The stage's differential DC transfer curve at typical
Run: `make stage-dc` (benches/stage_dc.sp, tt, 27 C, gt = 11, servo closed). Schematic.
First cut (4u/4u pair): k0 = 1.574; vout/vin 1% below k0 at 0.145 V differential in, 10% below
at 0.316 V; incremental gain halved at 0.373 V; 0.627 V out at 0.6 V in; output CM -1.5 mV from
0 to 0.4 V in. The ring then settled at 870 mVpp differential, twice the planning budget of
400..500 mVpp, and THD after trim at tt was 0.84% (gt = 01).
Now (8u/4u pair, less tail current, a shorter linear range): k0 = 1.5754; 1% at 0.095 V, 10%
at 0.243 V, incremental gain halved at 0.275 V, 0.472 V out at 0.6 V in, output CM -3.2 mV.
The ring settles at 619 mVpp at tt (sign-off ring bench) and THD after trim at tt is 1.03%
(sign-off trim bench, gt = 01): the 1% stretch row is missed by 0.03% (signoff/pending).

## Design failures, their causes and fixes

Each was met while building the first cut; the run that showed it is named.

1. **Tail-current copies off by ~30%.** Failed: the first bias mirrored the tail current into
   the loads and the CMFB tail through plain NMOS mirrors; the copies were 20..40% off the
   tails. Cause: this kit's NMOS output resistance is poor (0.25..0.9 MOhm at these lengths), so
   a copy at another Vds is a different current. Fix: every copy of the tail current in
   pr_bias is stacked under a pair replica with its gate on vcmref, so it sits at the tail's Vds
   (XMlr/XMlt for vload, XMcr/XMct for vcmb), and the sinks that set n and m are cascoded (vcn).
2. **PMOS mirror ratio wrong with wide fingers.** Failed: a 24 um single-finger PMOS mirrored
   with the wrong ratio. Cause: the kit's PSP devices hold their model only up to 10 um a
   finger. Fix: every wide device is drawn in fingers of 10 um or less (ng = 3, 4).
3. **Replica pair pushed into triode at 1.08 V, 85 C.** Failed (pr_bias, `make stage-k` at the
   corners, first cut of the servo): k rose to 1.87. Cause: a 12u/3u PMOS mirror on the replica
   needed so much Vsg that the replica's drains fell below its pair's saturation; its Gm fell
   and the servo raised the tails. Fix: a wide, short mirror (24u/1.5u, W/L = 16).
4. **vcmref ran away with the servo.** Failed: vcmref fed from the servo node rose with the
   overshooting tail current at start-up, squeezed the replica into triode, and the servo
   latched with vtail high. Fix: vcmref from a fixed copy of Iref through a Vgs replica (XMr)
   and a composite resistor Rm.
5. **k fell 4% from -40 to 85 C at ss, 1.08 V.** Cause: Rm of rsil alone made the vcmref margin
   PTAT; at 85 C vcmref reached 0.78 V, the loads' Vsd fell to 0.30 V and their ro collapsed.
   Fix: Rm of the rsil+rhigh composite (flat over temperature).
6. **Kick shunt left the held ring ringing.** Failed: with a 30 kOhm shunt across stage 1 the
   held ring rang for ~0.7 us. Fix: ~10 kOhm (rhigh 6.8k between transmission gates): the held
   loop gain is ~0.7 and the slowest pole decays in ~0.3 us.
7. **Frequency 19% high at the first fixed MIM.** Failed: `make ring` gave 1.195 MHz with a
   37 um MIM per output. Cause: the first sizing took the planning budget of 3.98 pF as the
   node's capacitance, while the ring's frequency sees R_eff below the 40.1 kOhm loss resistor
   (load and pair output resistance in parallel) and every parasitic. Fix: the MIM was sized
   from the ring's own frequency, then resized with the trim array (item 8): 42.2 um now,
   0.99865 MHz at code 24.
8. **Trim reach missed.** Failed: the ring at ft = 0 and 63 (`make ring-codes`) gave
   f(24)/f(0) = 0.755 (needs <= 0.735) and f(24)/f(63) = 1.398 (needs >= 1.43). Cause: the
   array's unit (44.2 fF) was sized against a node of 3.98 pF, and the frequency's capacitance
   at code 24 is 98 Cu, not 90. Fix: unit 5.63 um (Cu = 48.0 fF), fixed MIM 42.2 um: the
   node at code 0 is 66.25 Cu; f(24)/f(0) = 0.7341, f(24)/f(63) = 1.4324, largest step 1.49%.
9. **The trim missed 1% at tt.** Failed: the trim bench at tt gave 0.98972 MHz (ft = 22,
   gt = 01). Causes: the nominal model's frequency shift with k was the planning table (2x too
   small at k = 1.57: the circuit's soft knee lets the amplitude reach 870 mVpp), and the
   verify step moved ft by one code only. Fix: the shift measured on the ring at each gain code
   (pennon/nominal.py names the runs), and the verify run recomputes ft from its own reading by
   the C ratio alone (same gt). Now 1.0023 MHz at tt in two runs.
10. **k unread from the start-up.** Failed (trim at tt, first cut): the growth fit started at a
   fixed 4 us after en and found the envelope already above 150 mVpp; with the fit's start
   chosen by the data, offsets removed as a 5-cycle mean of a still-settling record put a
   ripple on the envelope and broke the fit on the synthetic chip. Fix: the fit window grows
   back from where the envelope first passes 150 mVpp while one exponential holds it to 2%;
   offsets go by a one-period moving average (pennon/measure.py, growth_rate). k read at tt:
   1.5844 at gt = 11 against 1.5742 from the stage AC bench (+0.65%); 1.5319/1.5235 (gt = 10),
   1.4808/1.4731 (gt = 01).
11. **Kick hold too short at ff.** Failed (sign-off run, fast corner, trim): the hold lasted
   0.51 us at ff, 85 C (0.92 us at tt, 1.33 us at ss); the ring was let go before its pattern settled and the
   envelope carried the decaying modes up to 150 mVpp, so k was unread. Cause: RC times the
   inverter threshold, both low at ff. Fix: Rd doubled; the hold is 1.04 us at ff, 1.88 us at tt.
12. **No operating point at ss, -40 C.** Failed (sign-off run, slow corner): every ring deck
   stopped with 'timestep too small' in the operating point. Cause: the trim array's
   switched-off bottom plates and the kick's shunt mid-nodes are held only by the devices'
   leakage, which at ss, -40 C is nil, and ngspice's gmin does not reach into the OSDI PSP
   devices; with both present (each alone converged) the matrix is near singular. Fix:
   `rshunt=1e12` in the sign-off's [spice] options and tools/simrun: 1 TOhm from every node to
   ground, at most 1.3 pA a node: a numerical aid, counted in every supply figure (the
   disabled current from `make ring` at tt was 6.54 nA before, 6.75 nA after, with the kick's
   longer delay of item 11 in the same change).
13. **k spread under mismatch (cut from ~5% to 1.4% sigma).** Found: `signoff sim ... ring --corner tt` with 30
   mismatch samples gave amplitudes from 237 to 1149 mVpp and f from 0.965 to 1.076 MHz at
   default codes; one sample grew too slowly to be sustained within 25 us. `tools/simrun tt
   benches/stage_k.sp ... seed=1..10` gives k from 1.444 to 1.747 (sigma ~6.5%). Cause: the
   replica servo compares a small differential (Vx = 0.1 V, Gm*Vx = 3.9 uA) against offsets
   that scale with the whole tail current: the replica's PMOS mirror (~1.7% of 9.8 uA), its
   split tails through Rs (~2% of 9.8 uA times 20 kOhm) and its pair's Vt, together ~6 mV
   sigma referred to Vx. The target is sigma(k) <= 1%. Listed in signoff/pending under
   phase_error.
   - Where it comes from (tt, seeds 1..20, one group's mismatch on at a time, sigma of k at
     gt = 11): the n and m sinks on the ng mirror 3.40%; the replica's PMOS mirror 2.16%; the
     replica's split tails 2.14% (their current difference through Rs); the replica's pair
     1.65%; everything outside the servo 0.47% together (Ra, the stages' tails, R and Rs).
   - rhigh matches poorly: the sigma of two equal resistors' difference is 0.72% for rhigh
     2.5u x 40u and 0.27% for 5u x 80u, against 0.22% for rsil 0.5u x 318u and 0.035% for
     rsil 2u x 1274u. Matched resistors are to be rsil-rich and wide.
   - Attempt 1 (a scratch copy, not merged): n and m from a degenerated sub-mirror of
     unit devices, the PMOS mirror 88u/5.5u (W/L kept at 16: a W/L = 1 mirror needed 0.89 V of
     Vsg and put the replica in triode; a degenerated one collapsed at slow), Vx 0.175 V, and
     a hand-built replica with one common tail (removes the tail-difference offset): sigma
     0.78% at tt (1.491..1.544), but at ff, 85 C the common tail node fell to ~0.1 V, the
     replica carried 11..18 uA a side and k rose to 1.8..2.0. Rejected: the common tail.
     Longer replica tails (24u/6u) did not track the stages' 8u/2u (k -13% at tt).
   - Attempt 2 (merged): the replica stays one pr_gm instance (it follows
     the stages' transconductor exactly); n and m come from a sub-mirror of separate 4u/8u unit
     devices, each with 167 kOhm of rhigh under its source (n = 2 units, m base = 5; the input
     diode's error cancels in m/n), gain bits as scaled units switched on their drains; the
     PMOS mirror and feed 64u/4u in 8 fingers (W/L 16) with Cc 60u x 60u; Vx 0.078 -> 0.138 V
     (Ra ~1.75 R). On the way: two replicas in parallel cost 31 uA more (rejected); a mirror of
     88u/5.5u left 28.5 deg of phase margin with Cc 36u and 54.5 deg with 60u (above the
     mirror's pole the tails' common-mode current reaches xs uncancelled: a right-half-plane
     zero), hence 64u/4u; with one input unit the servo started late and the ring failed to
     start at ff (two units, and XMfc 16.3u to put vcmref back). Per group after (tt, seeds
     1..20): replica tails 1.08%, replica pair and Rs 0.87%, PMOS mirror 0.44%, outside the
     servo 0.40%, sub-mirror 0.22%, Ra 0.08%.
   - Merged with the 8u/4u pair (item 14) the replica compresses more at Vx = 0.138 V and the
     compression moves with temperature: with Ra at attempt 2's mix (rsil 39%) k was +1.63%
     at -40 C and -0.37% at 85 C (`make stage-fixed`). Ra's rsil share went to 35.5% (TC1
     about -400 ppm/K, against ~0 for R) and its length rescaled for k: now k = 1.5879,
     1.5754, 1.5842 at -40, 27, 85 C (+0.80%, +0.56%: curvature left), and 1.43368, 1.48077,
     1.52791, 1.57539 at gt = 00..11 (`make stage-k`). Over seeds 1..20 at tt (`tools/simrun tt
     benches/stage_k.sp ... seed=N`): mean 1.5781, sigma 1.38%, 1.541..1.613. Servo phase
     margin 70.5 deg tt, 65.0 slow, 73.9 fast (`make servo`). The 1% aim is not met: the
     replica's own tails and pair now dominate, and only more Vx (limited by the compression's
     temperature drift) or more replicas (limited by current) would cut them further.
14. **The ring's common mode latched at fast (fixed).** Found: sign-off, trim bench
   at fast, row at 85 C, 1.08 V (ft = 60, gt = 11): no oscillation; stages 1 and 3 sat with both
   outputs at 0.465 V, stages 2 and 4 at 0.925 V. Cause: the common mode goes round the four
   stages with no inversion, so the ring's CM loop gain is the fourth power of a stage's
   d(CMout)/d(CMin). `make stage-cm` (benches/stage_cm.sp) gives -0.25 at tt, -0.22 at slow,
   but -1.12 at fast and -1.41 at fast with 1.08 V: a higher input CM lifts the tails' Vds, the
   poor NMOS output resistance lets the tail current rise, and the CMFB's loop gain (29.6 dB at
   tt, less at ff and hot) cannot hold the output CM against it. With |slope| > 1 the ring's CM
   has a second stable state. The deeper cause is headroom, not CMFB gain: the servo fixes the
   pair's gm, so at ff, 85 C the 4u/4u pair ran 14.2 uA a side in strong inversion (Vgs 0.48 V
   against vcmref 0.61 V), the tails sat at Vds 0.13 V in triode with gds ~44 uS (nine times tt),
   and no realistic CMFB gain covers that. Fix: the pair at 8u/4u
   reaches the same gm at gm/Id ~13 with less current (5.9 uA a side at tt, 11.6 at ff, 85 C,
   1.08 V); Vgs is 0.35..0.37 V at every corner, the tails stay saturated (Vds 0.26..0.36 V).
   `make stage-cm` slope at vcmref after: -0.22 tt, -0.20 slow, -0.25 fast, -0.27 fast at
   1.08 V; the ring oscillates at ff, 85 C, 1.08 V (ft = 24 and 60). The fixed MIM went from
   42.2 to 40.8 um for the next stage's larger gates (a first try at 40.9 um gave 0.9948 MHz)
   and then to 41.0 um with the trim unit at 5.58 um (item 16). pr_bias's load copy XMlr had to
   follow the pair (8u/4u): at 4u/4u its larger Vgs put the copy 67..90 mV below the tails, the
   loads got 0.72 of the tail instead of 0.75 and the CMFB's upward authority fell to 21% at ff,
   85 C, 1.08 V. Side effects: amplitude at tt 870 -> 617 mVpp, at slow 539 -> 397 mVpp (the
   pair's linear range is its tail current times Rs); power at tt 204 -> 142 uW.
15. **No kick at ss, -40 C after the pair change.** Failed (trim bench at slow and at tt, row
   at -40 C): 0.0 mVpp, the ring never started. Cause: rdy compares a quarter of a tail unit
   with a fixed 0.8 uA from Iref; with the 8u/4u pair the tails fell to ~3.1 uA at ss, -40 C
   (0.78 uA against 0.8), so rdy never rose (and chattered near the threshold at tt, -40 C,
   1.32 V, gt = 01), the kick held stage 1 for ever and the ring, noiseless in ngspice, stayed
   balanced. Fix: threshold 0.31 uA (0.5u/2u on the ng mirror); the hold now ends 1.0 us (ff,
   85 C) to 3.3 us (ss, -40 C) after rdy.
16. **Trim step over 1.5% after the pair change.** `make ring-codes` gave f(24)/f(0) = 0.7287:
   the node at code 0 was 64.45 Cu, so the step at code 0 was 1.53%. The window is narrow:
   C(0) <= 0.735 C(24) needs C(0) <= 66.6 Cu, a step <= 1.5% needs C(0) >= 65.7 Cu. Fix: unit
   5.58 um (Cu 47.15 fF) and fixed MIM 41.0 um: C(0) = 66.13 Cu, f(24)/f(0) = 0.7337,
   f(24)/f(63) = 1.4329, step 1.49%, f(24) = 0.9967 MHz at tt.
17. **k unread at ff.** The kick holds the ring in the shape 1 : k : k^2 : k^3 (stage 1 shunted),
   not in the oscillating mode's shape, so its release also starts the three decaying modes; at
   ff, gt = 11 (k ~1.6) the envelope reaches 150 mVpp only ~0.4 us after they have died, and the
   fit's 0.5 us minimum window always took some of them in. Fix: minimum window 0.3 us (the
   window still grows back while one exponential holds every point to 2%). k read at tt against
   the stage AC bench: 1.5885/1.5737 (gt = 11), 1.5371/1.5245, 1.4870/1.4756 (+0.8%); at ff,
   27 C, 1.2 V: 1.6148.
18. **Re-enable run judged too early.** Failed: `make mode-reenable` (en low at 16 us, high 0.5 us
   later, run to 31.4 us) gave "irregular cycles" at tt once the kick's hold had grown to 1.9 us,
   and at slow (0.75 MHz) also with the run to 41.4 us. Cause: the sustained check wants ten
   settled cycles, and the ring was still growing (its period is shorter while it grows); the
   ring had restarted. Fix: en low at 26 us, high at 26.5 us, run to 51.4 us: it restarts and is
   sustained at tt, slow and fast (3.80, 6.45, 1.98 us after the second edge).
19. **k moved 2.7..6.4% over the supply and temperature box (design-review R11).** Bench: `make
   k-box CORNER=...` (benches/k_box.sp through benches/k_box.py: k at gt = 11 and 00 and the
   stage's differential output resistance, a 1 uA AC test current between the outputs with the
   inputs held, at -40/27/85 C and 1.08/1.2/1.32 V). Schematic. As the servo stood after item 13:

   | corner | k gt = 11 | span | k gt = 00 | span | zout span | k at -40 C 1.08 V / 27 C 1.2 V / 85 C 1.32 V (gt = 11) |
   |---|---|---|---|---|---|---|
   | tt | 1.5602..1.6026 | 2.72% | 1.4196..1.4792 | 4.20% | 1.82% | 1.5708 / 1.5754 / 1.5971 |
   | slow | 1.5611..1.6386 | 4.97% | 1.4205..1.5310 | 7.78% | 3.54% | 1.5963 / 1.5783 / 1.5890 |
   | fast | 1.5589..1.6157 | 3.64% | 1.4184..1.4563 | 2.67% | 1.47% | 1.5589 / 1.5846 / 1.6157 |
   | ss_bcs | 1.5287..1.5956 | 4.37% | 1.3920..1.4412 | 3.54% | 1.55% | 1.5287 / 1.5606 / 1.5956 |
   | ff_wcs | 1.5818..1.6822 | 6.35% | 1.4411..1.5802 | 9.65% | 3.24% | 1.6421 / 1.6076 / 1.6099 |

   The terms, from `make k-terms CORNER=...` (benches/k_terms.sp: copies of the servo's sinks,
   resistors and transconductor on voltage copies of its nodes split k into factors whose product
   is k to 0.02%), span over the nine points at gt = 11:

   | term | what it is | tt | slow | fast | ss_bcs | ff_wcs | moves with |
   |---|---|---|---|---|---|---|---|
   | mn | m/n as currents | 1.79% | 1.62% | 1.97% | 2.22% | 1.49% | supply |
   | ratio | R/Ra | 4.74% | 4.64% | 4.87% | 4.87% | 4.64% | temperature (by design) |
   | comp | the replica's compression at Vx | 4.90% | 7.64% | 2.52% | 1.95% | 9.64% | temperature |
   | drain | Gm at the stage's output CM over Gm at the replica's drains | 0.48% | 0.70% | 0.46% | 0.59% | 0.49% | supply |
   | out | k over Gm*R (the stage's output conductance) | 1.80% | 2.00% | 1.78% | 1.93% | 1.70% | temperature, supply |
   | mirror | 2i over m*Iref | 0.27% | 0.35% | 0.16% | 0.10% | 0.41% | |

   - mn: the m sinks' drains sit at xm, about vdd less the feed's Vsg, the n sinks' at rb, about
     vcmref. The units' output resistance (~19 MOhm each) turns the 0.19 V between them into
     +1.3..2.0% of m/n from 1.08 to 1.32 V. Iu itself moved 10% with supply (XMpn and the old
     XMup, uncascoded), which also moved Vx and the compression.
   - comp: Vx = n*Iref*Ra scales with the sheet resistance, while the pair's linear range (tail
     current times Rs(1 + 1/x), x fixed by the servo) does not, and gm/Id falls as it warms. The
     compression was 0.5..3.1% at bcs and 2.1..12.3% at wcs, and its drift with temperature (2.0%
     at ss_bcs to 9.6% at ff_wcs) met one fixed TC of R/Ra (+4.7%), which cancels it at tt only.
   - drain: the replica's drains sit at vdd less a PMOS Vsg (0.57..0.95 V over the box), the
     stages' at their output CM (0.61..0.82 V). Its supply slope (-0.45%) is opposite to that of
     out (+0.3%), so we keep it.
   - out: the stage's load and pair output conductance take 1.1% (1.2 V) to 1.5% (1.08 V) off k
     from -40 to 85 C at every corner. It lies in pr_stage and pr_gm, which are not changed here;
     pr_bias holds it through the TC of R/Ra.

20. **The servo's Vx follows the tail current (fix of item 19).** We feed the sub-mirror's input
   from a copy of the feed (XMup, gate xs) instead of from vp, so n*Iu, Vx and m*Iu all scale
   with the tail unit, and Vx with the pair's linear range. m/n is still a ratio of units, so k
   stays (m/n)*R/Ra over the compression, and the compression is now nearly the same everywhere
   (2.1 to 2.9%, span 0.3..0.8% at a corner). The sinks are cascoded at vcmref (both groups' drains at vcmref less one
   Vgs), Ra takes nearly R's mix (rsil 41%, TC of R/Ra +0.9% over -40..85 C, against the out
   term), n*Iu enters ra from its own copy of the feed (XMua) so XMr carries XMfc's current alone,
   and the gain bits are re-sized for k proportional to m. On the way:
   - Attempt 1 (ideal copy of the feed into vu, in a scratch copy): spans 4.7..5.1% at every
     corner, all from R/Ra's TC, now uncancelled; the compression span fell to 0.55% at tt. With
     only 50 nA of start current the operating point at ss_bcs, -40 C was the off state.
   - Attempt 2 (transistor copies, cascodes 4u/2u and 15.3u/2u, Ra at 41% rsil): spans 0.25..0.8%,
     but at ss_bcs, 85 C, 1.08 V k rose 2.7%: the cascodes' Vgs (0.38 V at ss, hot) left the n
     units 0.11 V of Vds. Fix: cascodes 16u/1u and 61.3u/1u (low Vgs) and the m sink's en switch
     XMms 2u -> 8u; the units keep 0.17 V.
   - Attempt 3: servo phase margin 55..60 deg with Cc 60u (`make servo` at the five corners). The
     copies bring the sub-mirror's input pole (vu) into the loop: the m sink acts on xs at once,
     while the Vx path passes Ra, the replica and its mirror, so above the vu pole the loop loses
     phase. Fix: Cc 80u x 80u (unity gain 0.31..0.52 MHz).
   - Attempt 4: start-up 10.2 us at tt (`make ring`, 4.3 us before): with 0.1 uA into vu, the m
     sink took ~7 us to slew xs and Cc. Fix: 2.1 uA from vp while rdy is low (XMsr, XMss); the
     0.1 uA keep-alive (XMus) stays so the off state is no operating point. The bias settles ~2 us
     after en at tt, 3 us at slow.
   - vcmref first fell 12..23 mV (XMfc cut to 12.95u with the n current moved to XMua); XMfc 13.6u
     puts it within 1 mV of before at tt.
   - At Vx = 0.151 V (tt) k rose 1.0% from 1.2 to 1.08 V at ss_bcs, 85 C, where Vx reaches
     0.26 V. Vx 0.134 V (XMup and XMua 19.9u) leaves +0.4% there, and costs 0.15% of sigma(k).
   - The cascode bias vcn (XMbp, XMcb, XMib) fed nothing since item 13 and is removed (2.5 uA).

   After (`make k-box`, schematic):

   | corner | k gt = 11 | span | k gt = 00 | span | zout span | k at -40 C 1.08 V / 27 C 1.2 V / 85 C 1.32 V (gt = 11) |
   |---|---|---|---|---|---|---|
   | tt | 1.5742..1.5793 | 0.33% | 1.4331..1.4407 | 0.53% | 1.92% | 1.5763 / 1.5774 / 1.5793 |
   | slow | 1.5717..1.5808 | 0.58% | 1.4337..1.4432 | 0.67% | 3.89% | 1.5742 / 1.5741 / 1.5762 |
   | fast | 1.5777..1.5826 | 0.32% | 1.4344..1.4384 | 0.28% | 1.69% | 1.5787 / 1.5807 / 1.5826 |
   | ss_bcs | 1.5795..1.5903 | 0.68% | 1.4389..1.4424 | 0.24% | 1.82% | 1.5798 / 1.5829 / 1.5859 |
   | ff_wcs | 1.5691..1.5770 | 0.50% | 1.4312..1.4419 | 0.75% | 3.57% | 1.5769 / 1.5754 / 1.5763 |

   Terms after (spans at gt = 11, tt): mn 0.64% (temperature; flat in supply), ratio 0.92%, comp
   0.40%, drain 0.54%, out 1.92%, mirror 0.12%; they cancel to 0.33%. The largest point left is
   ss at 85 C, 1.08 V (+0.4..0.5% on the 1.2 V figure): the replica's drains sit at vdd less the
   mirror's Vsg, 0.53 V at ss_bcs, which leaves the ra-side device 0.25 V of Vds (0.20 V at slow),
   and comp and drain both rise by 0.5..0.7% there.
   `make stage-k` at tt: 1.43757, 1.48354, 1.53009, 1.57735 at gt = 00..11 (steps 3.20, 3.14,
   3.09%). Servo (`make servo`): 67.9 deg at tt, 68.9 slow, 66.1 fast, 65.2 ss_bcs, 70.4 ff_wcs
   (62.4 at ss_bcs, 85 C, 1.08 V); DC loop gain 18.4..22.6 dB (21..35 dB before). k over seeds
   1..20 at tt (`tools/simrun tt benches/stage_k.sp ... seed=N`): mean 1.5776, sigma 1.16%,
   1.547..1.615 (1.38% before; seeds 1..10: 1.22% against 1.65%). The ring (`make ring`, tt): 0.9975 MHz, t_start 4.63 us, 623 mVpp,
   143.9 uW; at slow 0.7508 MHz, 8.02 us, 401 mVpp; at ss_bcs 1.3648 MHz, 4.21 us, 540 mVpp
   (443 before: the start-up margin there is back); at fast 2.69 us. Disabled current from the
   ring bench: 9.9 nA tt, 4.7 slow, 0.43 ss_bcs, 301 nA fast (9.5, 4.7, 0.42, 295 before).

21. **The gain code was chosen for 27 C, 1.2 V only, and every trim fallback kept gt = 11
   (design-review R11, R12).** Failed (review of the first landing): at ss_bcs, -40 C, 1.08 V the
   part trimmed to gt = 01 was still growing at 26 us, and THD at slow, -40 C, 1.32 V was 3.08% at
   gt = 11, the code that `k_unread`, `gt_fallback` and an untrimmed part were left at. Fix
   (pennon/trim.py, pennon/nominal.py): the code is the lowest whose k, read at 27 C, 1.2 V and
   taken to the box's low end (BOX_LOW, the worst ratio of `make k-box` over the five corners and
   both ends of the code), keeps K_START = 1.45, and whose k at the box's high end (BOX_HIGH)
   stays under K_THD = 1.58 (architecture section 3's window). The read k is taken back to the
   stage AC bench's k first (READ_BIAS, +0.94% at tt). A part that cannot be trimmed is refused
   with one of seven reasons (no_oscillation, k_unread, k_margin, k_window, ft_range, verify,
   record) and left at the default codes; nothing is flagged and kept. Each path has a test on
   the synthetic chip (tests/test_trim.py, two new synthetic modes: a kick far above small
   signal, and gain steps four times the designed ones). With the bias of item 20 the box moves
   k by at most -0.40% and +0.47%, so the window at 27 C, 1.2 V is 1.4558..1.5726 (AC k), 7.7%
   wide against a 3.2% code step.
22. **k unread on high-k parts at fast (design-review R10).** Cause: the kick's released pattern
   grows as about k^3, so the parts with the most gain started nearest the growth fit's top
   (150 mVpp) and left under 0.3 us of clean growth. Fix: the kick's unbalance current halved
   (pr_kick, XRup and XRun 176u and 242u of rhigh, twins alike, about 1 uA a side). Run: `signoff
   sim signoff/pennon_ring.toml trim --corner fast --at temp=27 --at vdd=1.2 --samples 10`
   (schematic, the bias of item 13): every sample read and trimmed, k11 1.5646..1.6412, the fit
   starting at 27..67 mVpp and 0.75..1.60 us long, ft 55..56, gt 00..10, f 0.9965..1.0022 MHz.
   Start-up at default codes grew from 7.12 to 8.15 us at slow (`tools/simrun slow
   benches/ring.sp`, schematic), well inside 20 us. Kept as the row trim_reads_k_mismatch (ten
   fixed-seed samples at fast).
23. **The drawn core (layout/pr_core.tcl).** Met while drawing, each with its fix:
   - Magic hung at full load: an M4 spacing test compared 0.7999.. against 0.8 and looped. The
     threshold is 0.79.
   - LVS read the snaked rsil with both ends on one node: the kit's snake generator leaves its
     last end 0.05 um short of the body. A poly patch closes it (a smaller one failed Gat.a and
     Gat.e).
   - The rsil length that Magic reads is not linear in the segment length (45.25 um gave
     635.84 um, 45.335 um gave 638.22 um); 45.29 um segments read 636.4 um against 637 um.
   - Saving to a path renamed the cell to "build/layout/pr_core": the script changes folder
     before `save`.
   - KLayout DRC: V1.b (our via1 on top of the generator's own on the rhigh terminals, removed),
     M2.d (M2 pads added on the dummy rsil ends), TV1.d (TopMetal1 lead extended).
   - The extracted core sat at another operating point (output CM 0.81 V against 0.71 V at tt):
     tails, CMFB share and diodes had been split into narrow fingers while their references in
     pr_bias are single wide fingers. They are drawn with the schematic's fingers; only the pair
     is split (pr_gm XM1, XM2 at ng = 2, the same W and L; k at tt 1.5754 -> 1.5748, `make
     stage-k`).
   - The core's row bench read zero: `alter` through a string variable in an ngspice control
     block did nothing. The eight AC runs are written out.
   - Wiring: estimated before drawing at 70..100 fF per output; extracted 135..144 fF (vss
     shields between the output tracks; a plan with the outputs in two full-width channels came
     to 150..200 fF). The p outputs carry 15..20 fF more than the n outputs through coupling to
     nets that move with them; we have not found which. Row output_cap_match (signoff/pr_core.toml):
     largest deviation of the eight outputs from their mean 0.50..0.80% over the five corners
     (0.80% at ss_bcs), against 1%.
24. **The fixed MIM re-centred for the drawn wiring (design-review R14).** Before: the sign-off
   trimmed slow to ft = 2 and ff_wcs to 3 (schematic), fast and ss_bcs to 56, and the extracted
   wiring adds about 4 codes' worth of capacitance, which would have pushed slow below code 0.
   The MIM went from 41.0 to 38.9 um (spice/pr_stage.spice and layout/pr_core.tcl's mim_side).
   Trim at 27 C, 1.2 V on the extracted core (`signoff sim signoff/pennon_ring.toml trim
   --corner C --at temp=27 --at vdd=1.2 --samples 0`, extracted): ft = 25 at tt, 5 at slow and
   ff_wcs, 58 at fast and ss_bcs, gt = 01 at each; four codes or more left at both ends. The
   node at code 0 is now 63.35 Cu (ring at tt, codes 0, 24, 63, extracted), so the step at codes
   0, 1 and 2 is 1.55, 1.53 and 1.51%, above the plan's 1.5%, and C(63) is 1.414 of the tt centre
   against 1.43. Both are listed in signoff/pending; a smaller unit with a larger C0 could hold
   the step too but would leave no code spare at the fast end. The default code moved to 26
   (1 MHz at tt, gt = 11).
25. **Records too short for a slow start.** The row run of the trim bench now records 40 us: at
   the box's low end the trimmed k may be near K_START, where the ring grows by e in about 5 us.
   `make ring-codes` records 50 us, so ft = 63 at slow (about 0.52 MHz) still gives ten settled
   cycles.
26. **Crossings of process and passives against the box (`make crossings`, schematic).** Each
   block's shortest bench once at ss/wcs at 85 C, 1.32 V; ff/bcs at -40 C, 1.08 V; ss_bcs at 85 C,
   1.32 V; ff_wcs at -40 C, 1.08 V (tools/crossings; the bias of item 20, MIM 38.9 um). Every block
   works at each; nothing is mended.

   | crossing | k gt = 11 / 00 | CMFB pm | servo pm | stage CM slope | trim tau max | ring f, start, amplitude, power |
   |---|---|---|---|---|---|---|
   | slow, 85 C, 1.32 V | 1.5774 / 1.4374 | 90.4 deg | 73.5 deg | -0.22 | 0.27 ns | 0.808 MHz, 6.35 us, 736 mVpp, 163 uW |
   | fast, -40 C, 1.08 V | 1.5798 / 1.4390 | 89.8 deg | 67.3 deg | -0.22 | 0.22 ns | 1.421 MHz, 4.27 us, 526 mVpp, 131 uW |
   | ss_bcs, 85 C, 1.32 V | 1.5876 / 1.4423 | 90.1 deg | 75.0 deg | -0.28 | 0.22 ns | 1.431 MHz, 3.49 us, 874 mVpp, 286 uW |
   | ff_wcs, -40 C, 1.08 V | 1.5772 / 1.4417 | 90.3 deg | 60.9 deg | -0.17 | 0.26 ns | 0.783 MHz, 8.11 us, 400 mVpp, 79 uW |

   The servo's margin at ff_wcs, -40 C, 1.08 V (60.9 deg) is the lowest we have seen anywhere and
   sits just above the 60 deg of the stability row; its loop gain there is 36.4 dB with unity gain
   at 1.27 MHz. The trim array's step stays 1.49% and its switches' time constant under 0.27 ns
   at every crossing (benches/trim_cap.sp on the array alone).
27. **Mode changes after the bias and kick changes (`make modes` at tt, slow, fast, schematic
   with no wiring, so f is 3 to 4% above the extracted core's).** Every run starts and is
   sustained: en ramped over 10 us, t_start from the ramp's start 11.8 / 16.3 / 10.6 us (tt /
   slow / fast); vdd ramped over 10 us with en high, 10.5 / 15.2 / 13.2 us from t = 0; re-enable
   0.5 us after a disable, 4.41 / 7.78 / 2.65 us after the second edge; outputs pulled to vdd until
   0.9 us, 5.30 / 9.02 / 3.29 us; to vss, 5.31 / 9.02 / 3.29 us; with the kick held, 0.000 mVpp at
   each (rdy at 2.11 / 2.56 / 1.78 us, en at 1 us). At gt = 00 the ring is sustained at tt
   (283 mVpp) and fast (398 mVpp); at slow it is 182 mVpp at the end of the record and no figure
   is printed.
28. **The drawn core adds a fixed quadrature error.** Found in the sign-off run (extracted core):
   every nominal ring run shows quad_err_deg 0.53 to 0.65 deg and phase_step_err_deg 0.35 to
   0.44 deg, against 0.01 and 0.14 deg on the schematic, so the phase_error row (3 sigma of 30
   samples) went from 0.608 to 1.169 deg at fast and 0.368 to 0.890 deg at slow.
   Cause, as far as measured: the p outputs carry 15..20 fF more than the n outputs (0.5..0.7% of
   the node, benches/core_cap.sp) and the output wiring grows by 9 fF from o1p to o4n. Not fixed:
   the row is met with 0.83 deg to spare at fast. The fix is in layout/pr_core.tcl (the coupling
   that loads the p outputs, and equal vertical lengths to every output).
29. **Extreme codes at slow on the extracted core (50 us records, `tools/simrun slow benches/ring.sp
   view=extracted ftc=F gtc=G tstop=50u`).** ft = 63, gt = 11: 0.5325 MHz, 410 mVpp; ft = 0, gt = 11:
   1.0765 MHz, 415 mVpp. At gt = 00 the ring runs below the 200 mVpp of the sustained check (177
   and 195 mVpp at ft = 63 and 0), so no figure is printed: k is 1.44 there, and the trim never
   chooses gt = 00 at slow (it chose 01 at every corner).
30. **The model against the transistor ring (`make model CORNER=C`, extracted core, default
   codes).** The `model` bench characterises stage 2 in place in the whole macro: node 1 is held
   differentially by a source, so the ring is open there and stage 1's CMFB keeps its common mode.
   Three attempts, the first two failed at fast:
   1. A single DC curve of the stage with its output free, and a linear loss: 0.9999 / 0.7583 /
     1.3499 MHz at tt / slow / fast against 1.0029 / 0.7573 / 1.3896 MHz on the transistors, so
     -2.9% at fast. The transistor stage driven by a 0.349 V sine at 1.3896 MHz lags 45.03 deg
     with a gain of 1.00, while this model's stage lags 46.26 deg with a gain of 0.94. The ring's
     shift at fast (+3.9% over the small-signal 45-degree frequency) lives in large-signal
     behaviour that one curve does not carry.
   2. The transconductor's curve (output held at zero) and the load's curve (input at zero)
     apart: 0.9985 / 0.7580 / 1.3667 MHz, so -1.65% at fast, and 920 mVpp against 698. AC runs at
     fast with node 1 held at offsets showed why. The conductance of node 2 rises from 16.3 to
     23.0 uS at 0.35 V while the transconductance falls, and the two interact.
   3. The current into node 2 as a table of both its input and its own voltage (31 x 31 points,
     +-0.6 V), C from the 45-degree frequency of v2/v1 at codes 0 and 63 (C = G/w45 folds the
     transconductor's lag into C): within 0.4% at every corner (table below). This is the model.
   What is left out: C rises with swing (1.905 to 2.052 pF differential at 0.35 V at fast) and the
   transconductor's lag grows (0.47 to 1.66 deg). Neither is in the model, which is why the error
   is 0.1 to 0.4% and not zero.

   | corner | k | f_linear | f_model | f_ring | error |
   |---|---|---|---|---|---|
   | tt | 1.5796 | 0.9931 MHz | 0.9991 MHz | 1.0029 MHz | 0.37% |
   | slow | 1.5699 | 0.7532 MHz | 0.7552 MHz | 0.7573 MHz | 0.28% |
   | fast | 1.5865 | 1.3375 MHz | 1.3950 MHz | 1.3896 MHz | 0.39% |
   | ss_bcs | 1.5812 | 1.3584 MHz | 1.3644 MHz | 1.3673 MHz | 0.21% |
   | ff_wcs | 1.5786 | 0.7710 MHz | 0.7935 MHz | 0.7926 MHz | 0.11% |

   The trim now takes the shift with k from the model's table at tt (pennon/nominal_params.json):
   +0.57% at k = 1.575 against the +1.32% of the old table from schematic ring runs, whose linear
   frequency came from a growth fit.
31. **Where the model's long records part from the transistors (`make model-mismatch`,
   `make model-records`, doc/model-records.md).**
   - Phase error under mismatch. The model draws each stage's k and tau from the spread of 30
     fixed-seed AC runs (sigma of k 2.0% at slow and 1.0% at fast, sigma of tau 0.28% and 0.19%).
     It gives 0.224 deg (slow) and 0.166 deg (fast) of differential quadrature error, mean plus
     3 sigma, against 0.220 and 0.671 deg differential on ten transistor ring runs. The model has
     no single-ended outputs, so the 0.57 to 0.61 deg that the drawn core shows on the
     single-ended outputs without any mismatch (item 28) is not in it. At fast the transistors'
     worst seed has 3.6 mV of DC offset at nodes 1 and 2, a large-signal term that k and tau
     do not carry. Not mended: the transistor row is met, and the model's figure is written down
     beside it.
   - Drift and the trim code. The model moves R by both resistors' TC1 and holds k and C, with no
     supply term. It trims fast to code 60 and ss_bcs to 57 where the transistor trim chose 58,
     and its largest drift is 1.23% against the drift row's 2.09%. Its drift curve is labelled as
     the resistor's share only.
32. **Planted servo fault and the stability benches' margin.** Failed (servo bench, every
   corner, schematic): the first planted servo slip, the error amplifier's inputs swapped, latched
   the servo (xs at 0.07 V, loop gain -41 to -58 dB with no unity-gain crossing), so the bench
   printed no figure and the fault was no catch. Fix: the planted slip is Cc entered at a tenth of
   its area (pm 39.4 to 41.7 deg). A trial variant with Cc moved onto dr showed a second fault:
   benches/servo.sp printed pm 295 to 310 deg, which passes the 60 deg row. Cause: the margin was
   180 deg plus the unwrapped phase at unity gain, which can start a turn away. Fix: servo.sp and
   cmfb.sp take the phase modulo 360 into (-360, 0] before adding 180 deg (pm unchanged on the
   real design: 67.81 and 90.09 deg at tt, design runs).
33. **The second range (pin rng, 250 kHz).** We scale every stage's impedance by four at the same
   shape. Each loss resistor has a series 3R segment of the same rsil/rhigh mix, bypassed with
   rng = 0 by a transmission gate at its midpoint end (24u/0.13u PMOS and 6u/0.13u NMOS: Ron 0.22
   to 0.42 kOhm at tt and 0.30 to 1.06 kOhm at slow for a common mode of 0.78 to 0.65 V, under
   1.5% of R at slow). pr_gm with its tails and Rs, the loads and the CMFB share are each a
   quarter slice and a three-quarter slice of three fingers, and the three-quarter slices take
   their own gate lines (vtail3, vload3, cmo3) that pr_bias holds off with rng = 1. The replica,
   Ra (3Ra segments with their own gates) and the sub-mirror's units are sliced the same way.
   - Failed (ring bench, slow, rng = 0, schematic): the ring did not start. The output common mode
     ran to 0.98 V at slow and 0.90 V at tt against vcmref 0.74 and 0.70 V, with the CMFB share
     cut off. Cause: pr_bias's load reference (XMlt 8u/2u in one finger into XMld 16u/3u in 4u
     fingers) no longer matched the sliced core, whose tails are 2u fingers and loads 3u fingers.
     The narrow tails carry less per width, so the servo raised vtail by 30 mV to hold the
     replica's Gm, and the wide reference then gave the loads more current than the tails sink.
     Fix: XMlt 6u/2u in 2u fingers (0.75 of a tail unit) into XMld 12u/3u in 3u fingers. The
     common mode is now 0.710 V at tt and 0.744 V at slow (8 us runs, schematic). XMlt stays
     whole with rng = 1, because vtail holds its Vov and the loads' quarter slice takes a quarter
     of the same diode current.
   - Ring bench, default codes, schematic (`tools/simrun C benches/ring.sp DIR rng=R`): at tt
     1.0467 MHz, 734 mVpp, start-up 4.87 us, 163.0 uW with rng = 0, and 0.25984 MHz (0.2483 of
     rng = 0, within the plan's 3% of a quarter), 723 mVpp, 10.05 us, 91.7 uW with rng = 1; at
     fast with rng = 1 0.3616 MHz and 12.9 us.
   - Trim at rng = 1, tt, schematic (`signoff sim ... trim_box --at rng=1`): k read 1.644, gt = 00,
     ft = 28, 0.2496 MHz; over the box's four corners drift 1.37%, THD 1.66%, start-up at most
     45.8 us. The same bench with rng = 0 read k = 1.641, so k holds within 0.2% between the
     ranges (the plan allows 1%).
   - The sliced stage's k is 3.3% higher than the unsliced one's at every gain code (`make
     stage-k`, tt, schematic: 1.630 against 1.577 at gt = 11), so the trim now picks gt = 00 at
     most corners. pennon/nominal.py takes the new steps, and the nominal parameters were made
     again from the drawn, sliced core (`make model-nominal`).
   - Extracted core at tt, default codes, after the symmetric Rs of item 40 (`make ring`, and the
     ring bench with rng = 1): 1.0051 MHz, 729.9 mVpp, start-up 4.88 us, 163.1 uW with rng = 0;
     0.2477 MHz (0.2464 of rng = 0), 717.7 mVpp, 10.76 us, 91.7 uW with rng = 1.
34. **The servo bench breaks the whole loop (design-review R21).** benches/servo.sp used to break
   only the vtail path, one of the servo's three loops, and gave 67.5 deg at tt and 64.7 deg at
   ss_bcs (the sign-off before this change, extracted core): a partial return ratio. It now breaks
   at xs, where the vtail feed and both sub-mirror feeds pass, with gate copies (XMftd, XMupd,
   XMuptd, XMuad, XMuatd, drains on ground) loading xs as the loop does. `make servo` (schematic)
   gives 75.6 deg at tt and 77.5 deg at ss_bcs (unity gain 0.42 and 0.59 MHz, loop gain 28 and
   30 dB), and 82.6, 73.3 and 76.0 deg at slow, fast and ff_wcs; with rng = 1 91.5, 89.6 and
   92.4 deg at tt, slow and fast (the last five before the load-reference fix of item 33).
35. **Range changes while running (`make mode-range`, extracted core).** rng is toggled with the
   ring running at default codes, and the ring is taken as steady again after the last cycle whose
   period is more than 1% or whose smallest pair swing is more than 5% off the final ten cycles.
   From 0 to 1 the ring runs on: the range lines move the slices' gates and the bypass gates,
   and the servo follows. From 1 to 0 the ring collapses and then restarts as after an enable.
   The steady points below hold in both directions, but the check reads no swing between the
   edge and the steady point.

   | corner | rng 0 to 1 at 30 us: steady after | f after | rng 1 to 0 at 100 us: steady after | f after |
   |---|---|---|---|---|
   | tt | 7.88 us | 0.2477 MHz | 5.87 us | 1.0033 MHz |
   | slow | 13.63 us | 0.1891 MHz | 7.10 us | 0.7594 MHz |
   | fast | 7.51 us | 0.3425 MHz | 4.79 us | 1.3876 MHz |

   - Failed at first (1 to 0): f read 1.4% low at tt after the change. Cause: the run kept the
     250 kHz range's maximum step (40 ns) after switching to 1 MHz. Fix: the runs that start at
     rng = 1 set the 1 MHz step (tmaxp = 10 ns).
   - The check's own window first read "not ok" at fast, where default codes run at 1.39 MHz;
     it now accepts the spread of default codes over the corners (0.6 to 1.7 MHz at 1 MHz).
36. **The core redrawn for the range slices (layout/pr_core.tcl).** Every MOS is drawn as single
   fingers of the schematic's unit. In each stage the four fingers of a side (one quarter, three
   three-quarter) are ordered A B B a b A A B with the right half mirrored, so both sides share a
   centroid, the quarters sit side by side in the middle and a p output has the same neighbours
   as its n output. Tails, pairs, loads and shares each form such a group. The resistors are
   units of 637u rsil over 20.35u rhigh in four rows:
   - R1, nearest channel L: each output's loss resistor on a mirrored pair of columns, with the
     output and the far end (xp) on every third column in the order 1p 2p 3p 4p 4n 3n 2n 1n, and
     each stage's three-quarter Rs on two of the columns between, as two half units of 424.6u
     rsil over 13.57u rhigh, one from each source and joined at their rhigh ends (item 40);
   - R2: each stage's quarter Rs, four units in column pairs ordered 1 2 3 4 4 3 2 1. The rsil of
     sp is the left column of the stage's pair and its mirror, that of sn the right column and its
     mirror, and the four rhighs are joined in series between them (item 40);
   - R3a over R3b: each output's 3R segment as a tower of three columns in R3a over the same
     three in R3b, straight under its xp end, so the eight segments and their xp leads are alike.

   A bypass row between R2 and R3a holds every output's gates (two 3u NMOS and four 6u PMOS
   fingers) beside its xp lead, with rngb and rng strapped along the row. rng, rngb, vtail3 and
   vload3 never run beside an output: channel U is ordered d1 cmo cmo3 rng rngb vload3 vload vdd
   outn vdd outp vdd, and in channel L rngb sits above the first vss shield. The eight MIMs, their
   side (38.9 um) and leads are as before. The core is 423.3 x 501.9 um (212,460 um2), the fixed
   MIM 8 x 38.9 x 38.9 = 12,106 um2.

   Results (`signoff run signoff/pr_core.toml`: DRC 0, LVS match, planted fault caught; the rest
   extracted unless marked):

   | figure | before (f4d3a96) | after |
   |---|---|---|
   | mean output capacitance, tt (core_cap) | 2672.4 fF | 2709.4 fF |
   | the same on the schematic (core_cap, `tools/simrun tt`) | 2491.1 fF | 2521.8 fF |
   | output_cap_match tt / slow / fast / ss_bcs / ff_wcs | 0.64% at tt, 0.80% at ss_bcs | 0.46 / 0.52 / 0.40 / 0.53 / 0.39% |
   | output to vload, n / p outputs (extraction) | 10 / 1.9 fF | 0.84..0.87 fF each |
   | output to vdd, n / p outputs (extraction) | 3.7 / 11.8 fF | 28.0..28.4 fF each |
   | ring tt rng = 0, no mismatch (`make ring`): quad_err | 0.588 deg | 0.145 deg |

   The wiring's share of the node (extracted less schematic) grew from 181 to 188 fF, 0.2% of the
   node, because the stage rows and the full-width output tracks are 52 um longer. The rest of the
   37 fF is the sliced devices and the new operating point (output common mode 0.92 V at tt in
   core_cap on the schematic, 0.71 V before). The ring at tt with rng = 0 (`make ring`) gives
   1.0602 MHz, quad_err 0.145 deg, phase_step_err 0.793 deg, 696.1 mVpp, start-up 5.09 us and
   183.3 uW. The schematic ring at tt (`tools/simrun tt benches/ring.sp`) gives 1.1066 MHz,
   quad_err 0.069 deg and phase_step_err 0.784 deg, so the step error is not the layout's. With
   rng = 1 (`tools/simrun tt benches/ring.sp build/run/ring_tt_r1 view=extracted rng=1
   tstop=130u`): 0.2616 MHz (f(rng = 0)/4 less 1.3%), quad_err 0.199 deg, phase_step_err
   0.730 deg, 686.0 mVpp, start-up 8.82 us, 108.6 uW; the schematic gives 0.2750 MHz, quad_err
   0.038 deg and phase_step_err 0.571 deg. `make rules`: LU.b worst 8.88 um, every wide-metal rule
   met.

   Failures met while drawing, each with its fix:
   - LVS shorted vss to vcmb: the ptap rail was placed above the pair's cell height and ran
     through the 4u CMFB tail, which is taller. The rail now clears the tallest NMOS cell.
   - KLayout M2.b in every short-channel gate device (XMg1 to XMg3): in a 0.5u or 1u finger the
     generator's gate via puts its Metal2 0.1 um from the drain's. These cells are generated with
     viagate 0, and the gate steps 0.45 um away on Metal1 before its own via.
   - KLayout M3.b after the rows were packed to 0.5 um gaps: two risers landed 0.49 um apart on
     one channel L track, and their pads left a notch. Metal3 pads closer than 0.62 um on one
     track are now bridged.
   - The first draw loaded outn with 2.4 fF to cmo and outp with 0.8 fF, because outn's link in
     the stage gap ran beside the only cmo link, and the unmirrored finger groups gave outp and
     outn different source neighbours. The right half of every group is mirrored and the links are
     ordered outp cmo cmo3 d1 cmo3 cmo outn (cmo and cmo3 linked twice). The figures did not move
     measurably (quad_err 0.182 to 0.197 deg, output_cap_match at tt 0.75 to 0.76%).
   - The first draw put the p outputs' 3R segments in one row and the n outputs' in the row
     below, with the xp ends of R1 on eight adjacent columns. The xp leads came to 27..35 fF on
     the p side and 35..47 fF on the n side, and the ring with rng = 1 showed quad_err 0.326 deg
     against the schematic's 0.038 deg (output_cap_match 0.76% at tt, 0.88% at ss_bcs). Fix: the
     towers and R1's ends on every third column above. Every xp lead is now 27.0..28.4 fF,
     quad_err with rng = 1 is 0.199 deg and with rng = 0 0.145 deg.

   Still open: the AC bench reads each stage's p output 4 to 6 fF above its n output beyond the
   schematic's own 6 fF, and the extracted ring's quad_err stays 0.08 deg (rng = 0) and 0.16 deg
   (rng = 1) above the schematic's; we have not separated which coupling gives them.
37. **Disabled current over 100 nA at 85 C.** Found: the ring bench's en-low run read 296 nA at
   fast and ff_wcs (extracted core), and it was still falling when read at 30 us. We printed every
   device's terminal currents in the en-low operating point at fast (schematic, rng = 0, 225.6 nA)
   and grouped them. Causes, largest first:
   - The core, 105 nA. Each CMFB's tail (pr_cmfb XM5, 4u/2u) leaks 13 to 15 nA at Vgs = 0: a long
     lv NMOS has Vt of only 0.14 V at ff, 85 C. Its diodes then set the share devices' gates, so
     the shares mirror the same leakage into the outputs and down the pairs' tails (39 nA).
   - rngb held high, 24 nA. With rng = 0 every NMOS gate on rngb sat at vdd, and their gate
     leakage flowed through XMr1.
   - The kick's unbalance PMOS and their twins, 32 nA. The eight 1u/0.13u devices leak 4 nA each
     from vdd through their rhigh into the outputs.
   - Short PMOS held off in the logic of pr_kick and pr_bias, 4 nA each.
   A 1u device at Vgs = 0, Vds = 1.32 V leaks 1.9 nA (NMOS) and 4.2 nA (PMOS) at L = 0.13u,
   13 nA and 0.32 nA at 0.5u, and 8.4 nA and 0.10 nA at 2u (fast). So the off PMOS get
   longer, while the off NMOS stay short or are stacked. Fix:
   - The range lines are NORs with enb (pr_bias), so en low takes rngb and rngi both to vss. No
     NMOS gate sits at vdd then, and the core's XMg2 with XMg3 tie the share gates to vdd, which
     turns the shares off.
   - The PMOS that are off with en low are 0.5u long: XMup and XMtp in pr_kick and
     pr_kick_load, XMc1, XMd1 and XMn1 in pr_kick, and XMq3 and the range NORs in pr_bias. The
     hold's first inverter (XMb1, XMb2) goes from 0.5u to 4u long.
   - XMls becomes two 4u switches in series. They have the on resistance of the old 2u switch
     and a third of its leakage.
   After (ring bench, en low from power-up, both ranges, schematic): 104.9 nA at fast and
   ff_wcs, 5.0 nA at tt, 0.30 nA at slow and ss_bcs. With rng = 1 the figures are 0.3 nA lower.
   The ring is unchanged (ring bench, schematic, before and after): at tt 1.10663 / 1.10671 MHz,
   698.9 / 698.8 mVpp, start-up 4.98 / 4.88 us, 183.26 / 183.27 uW; at fast 1.46952 / 1.46947 MHz,
   820.3 / 820.3 mVpp, 3.03 / 3.01 us; at tt with rng = 1 (80 us record) 0.27499 / 0.27499 MHz,
   690.4 / 690.4 mVpp, 8.58 / 8.87 us. The start-up moves by the kick's longer first inverter.
   The slow ring does not oscillate on the schematic at the starting commit (0.0 mVpp) and still
   does not. That run is outside this change.
   The read also moved. Starting from power-up, the servo's Cc and the nodes around it settle on
   leakage alone, in about 100 us at fast. So the en-low runs last 200 us with a 2 us maximum
   step, which takes about 1.5 s of CPU for both. The current is averaged over 190..200 us and
   printed only if it moved less than 1% (or 0.1 nA) since 140..150 us. An operating point would
   be quicker, but it fails at -40 C.
   What was left at fast was about 53 nA in the four CMFBs and 39 nA in the bias and kick. In the
   en-low state both CMFB pair gates already sit near vss (cm at 6 mV, vcmref at 0.1 mV, fast,
   schematic), so taking vcmref to vss buys nothing. The 13 nA of each CMFB flows through the pair
   and XM5 in series, both at Vgs = 0 with cs at 33 mV, and only a switch in the core's tail cuts
   it. We compared two switches on schematic copies, each with a 200 us en-low transient like
   the ring bench's (fast, rng = 0):
   - two 4u/0.13u NMOS in parallel under XM5, gated by rngb and rngi (new ports on pr_cmfb),
     with the same pair under pr_bias's XMct: 66.8 nA;
   - one 4u/0.13u NMOS under XM5 gated by vcmref, with the same under XMct: 61.0 nA.
   We built the second (pr_cmfb XM6, pr_bias XMcs). vcmref is at vss with en low, because XMaz
   holds ra there, and 0.65 V in operation at ss_bcs, where the switch drops 4.6 mV and XMcs gives
   the replica the same drop (schematic, en high). It has half the off width of the pair, needs no
   new port or line, and stays on through a range change, where rngb falls before rngi rises and
   the pair would open the tail for a moment.
   In the layout every stage's NMOS row ends with the switch, drawn as a narrow cell, and ct has a
   local track in channel L between cs and rngb, above the first vss shield, so no output runs
   beside it. The core grows by one track to 423.3 x 502.6 um (212,750 um2). `signoff run
   signoff/pr_core.toml`: DRC 0, LVS match, planted fault caught, output_cap_match 0.47 / 0.53 /
   0.40 / 0.55 / 0.40% at tt / slow / fast / ss_bcs / ff_wcs (0.46 / 0.52 / 0.40 / 0.53 / 0.39%
   before), mean output capacitance at tt 2709.2 fF (2709.4 fF before). `make rules` passes.
   Each output couples 0.13 to 0.18 fF to a ct track.

   Disabled current, ring bench, extracted core, default codes (`tools/simrun CORNER
   benches/ring.sp DIR view=extracted`). Before the switch the rng = 1 figures come from the runs
   with rng=1 set, because the bench's own rng = 1 read did not set the range (see below).

   | corner | idis_na before (927c819) | idis_na after | idis_rng1_na before | idis_rng1_na after |
   |---|---|---|---|---|
   | tt | 5.12 nA | 3.39 nA | 5.11 nA | 3.39 nA |
   | slow | 0.32 nA | 0.32 nA | not run | 0.32 nA |
   | fast | 104.17 nA | 60.44 nA | 103.87 nA | 60.14 nA |
   | ss_bcs | 0.32 nA | 0.32 nA | not run | 0.32 nA |
   | ff_wcs | 104.20 nA | 60.46 nA | not run | 60.16 nA |

   The ring, ring bench, extracted core, default codes, before / after:

   | run | f | amplitude | start-up | power |
   |---|---|---|---|---|
   | tt, rng = 0 | 1.002641 / 1.002398 MHz | 731.77 / 731.63 mVpp | 4.880 / 4.881 us | 163.02 / 162.97 uW |
   | fast, rng = 0 | 1.387093 / 1.386712 MHz | 759.98 / 759.71 mVpp | 3.239 / 3.238 us | 292.71 / 292.59 uW |
   | tt, rng = 1 | 0.247218 / 0.247165 MHz | 719.40 / 719.18 mVpp | 9.925 / 9.928 us | 91.67 / 91.62 uW |
   | fast, rng = 1 | 0.342352 / 0.342260 MHz | 670.11 / 669.65 mVpp | 12.360 / 12.373 us | 144.59 / 144.49 uW |

   quad_err is unchanged to 0.001 deg in every row. f falls by 0.02 to 0.03% on the extracted
   core, a sixtieth of a trim step, and by 0.003% on the schematic at tt (1.046699 / 1.046672 MHz,
   734.15 / 734.05 mVpp), so most of the shift is the layout; we have not separated which coupling
   gives it. After the change the ring also runs at slow (0.7644 MHz, 579.9 mVpp, start-up
   7.07 us), ss_bcs (1.3387 MHz, 683.6 mVpp, 4.08 us) and ff_wcs (0.7944 MHz, 671.1 mVpp, 5.65 us),
   extracted. The CMFB loop keeps its margin (`make cmfb CORNER=fast`, schematic): 86.94 deg at
   0.657 MHz before and after. A range change from 0 to 1 while running (`make mode-range-low`,
   tt, schematic) settles in 10.84 us before and after, at 0.25994 / 0.25993 MHz and 723.5 /
   723.4 mVpp.
   Two failures met on the way, each with its fix:
   - The ring bench's second en-low run never set rng = 1. It altered the dc value of Vrng, a PWL
     source, which a transient does not read, so idis_rng1_na repeated idis_na to the last digit
     in every run at rng = 0 (104.173 nA twice at fast, extracted, before the switch). The run now
     alters the PWL itself, and at fast the two figures differ by 0.3 nA.
   - The pr_core sign-off's core_cap timed out at tt, slow and ss_bcs after the change. The
     operating point that ngspice repeats before each AC run met a singular matrix at an internal
     resistor node and stalled in gmin stepping (tt, the sign-off's own deck, more than
     5 minutes). Run by hand, the same deck with the base commit's netlist also ran past
     2 minutes. The pr_core configuration now runs with the ring's rshunt = 1e12, as tools/simrun
     and signoff/pennon_ring.toml do, and core_cap finishes in 7 s at tt.
38. **The phase-noise estimate used an LC tank's sensitivity (design-review R24).** The model gave
   each node Gamma_rms^2 = 1/2. In a ring of N lossy integrators, a charge dq on one node moves
   the phase at once by (2/N)(dq/q_max) sin(x). The amplitude that it moves relaxes, and while it
   does the ring runs off frequency, because in the linear ring dw/dsigma = tan(pi/N). That
   returns (2/N) tan(pi/N) cos(x) as phase, so Gamma_rms^2 = 2/(N^2 cos^2(pi/N)), which is 1/4 for
   N = 4. pennon/model.py now uses it (ring_sensitivity). The test kicks the model's own ring
   (tanh stage, k = 1.58, fine table) with steps of 1% of the amplitude at 12 phases and reads the
   phase 8 periods later. It gives 0.236 on node 1 and node 3 against 0.25. The amplitude-to-phase
   term is 7% below the linear ring's, because the compression shifts the frequency with amplitude
   in the other direction. On the nominal tt parameters and their coarse 40 mV table, kicks give
   0.217 at 20 phases. The table's bilinear kinks move the kicked phase by a few percent, so the
   test uses a 10 mV table. The estimate at tt after the trim (gt = 01, code 25, nominal
   parameters) goes from -87.8 to -90.8 dBc/Hz at 10 kHz.
   Noise budget of one stage at 1 MHz (`make stage-noise`, benches/stage_noise.sp, tt, gt = 01,
   servo closed, next stage as load, schematic). The differential output noise is
   51.6 nV/sqrt(Hz), with these shares of the noise power:

   | group | share |
   |---|---|
   | PMOS loads (XM5, XM6 and their slices) | 54.1% |
   | loss resistors | 14.9% |
   | Rs | 11.6% |
   | pair | 10.8% |
   | tails | 8.4% |
   | CMFB share devices and gates, CMFB amplifier, range gates, bias, next stage | 0.3% |

   The noise factor over the loss resistors is 6.7. The CMFB's noise is common mode and does not
   reach the differential output. The loads carry 0.75 of the tail current at a short length (3u)
   and low Vov, so their gm is the largest in the stage. A longer load at the same current would
   lower the largest term, but it is a change in the core.
39. **Supply pushing (design-review R23).** Bench: `make supply-push CORNER=C` (benches/
   supply_push.py: the ring bench at 27 C and 1.08, 1.2 and 1.32 V, f over the last ten cycles
   of a 34 us record, df/dVDD as the chord in % of f(1.2 V) per volt) and `make supply-terms`,
   which repeats the two ends with one group of devices at a time moved to a clean 1.2 V supply.
   Schematic, trimmed codes of the sign-off trim bench (ft = 25 at tt, 5 at slow and ff_wcs, 58
   at fast and ss_bcs, gt = 01), rng = 0. Shares of df/dVDD in %/V, at tt and slow before the fix
   below, at fast after it (85 C and default codes, where the 20 kHz row is missed):

   | group | devices | tt | slow | fast |
   |---|---|---|---|---|
   | loads | the stages' PMOS loads and the vload, vcmb and rdy mirrors | -1.77 | -2.60 | -3.01 |
   | CMFB | pr_cmfb's diodes and the stages' share devices | -0.51 | -0.72 | -0.65 |
   | servo | the replica header, mirror, feed, sub-mirror feeds, XMfc and the vp line | +0.27 | +0.70 | +1.54 |
   | bypass | the range drivers and the bodies of the bypass PMOS | -0.04 | -0.45 | +0.93 |
   | pins | the CMOS levels of en, rng, ft and gt | +0.32 | +0.59 | +0.19 |
   | kick | pr_kick and its three load copies | +0.02 | +0.03 | +0.03 |
   | all | | -1.56 | -2.59 | -2.29 |

   The loads dominate. vcmref, and with it the output common mode, is fixed against vss, so
   every volt of vdd lands on the loads' Vsd. At 1.08 V the positive peaks take the loads near
   triode, the compression hardens and f rises, since the ring's frequency moves with the shape
   of its compression. The amplitude grows 7.3%/V at tt for the same reason.
   Holding the loads alone leaves +0.21%/V at tt and 0.00%/V at slow.

   With vcmref made to follow vdd in a scratch copy (vcmref + b(vdd - 1.2 V), ideal source in
   series with Rm), df/dVDD at tt was -1.56, +2.14 and +6.94%/V for b = 0, 0.5 and 1, and +7.73%/V
   at slow for b = 1: the common mode has a strong effect of its own, so b about 0.2 cancels the
   loads.

   - Attempt 1, kept: Rc (XRc1, XRc2, 87 kOhm of Rm's mix) from the header rail vdr into ra, with
     XMfc halved (13.6u to 6.8u). XMr then carries about 5 uA of each, and the rail is off with
     en low. At tt vcmref rises 0.371 V for every volt of vdd against 0.162 V before (0.640,
     0.685 and 0.729 V at 1.08, 1.2 and 1.32 V), and the output common mode 0.41 against
     0.20 V/V. 27 C, trimmed codes:

     | corner | df/dVDD before | after | 1.08-1.2 V after | 1.2-1.32 V after | dA/A per V after |
     |---|---|---|---|---|---|
     | tt | -1.56%/V | -0.04%/V | -0.18 | +0.11 | +3.1% |
     | slow | -2.59%/V | +0.28%/V | +0.30 | +0.26 | -0.5% |
     | fast | -0.45%/V | -0.44%/V | -0.55 | -0.32 | +8.3% |
     | ss_bcs | -0.19%/V | +1.62%/V | +1.89 | +1.35 | +8.0% |
     | ff_wcs | not run | -0.56%/V | -0.75 | -0.38 | +1.8% |

     At tt with the default codes (gt = 11, 737 mVpp) the chord is still -0.95%/V. ss_bcs was
     curved before (-1.84 and +1.45%/V on the two halves) and Rc moves its low half to +1.89.
     Because Rc's share of vcmref is a resistor ratio, vcmref no longer scales with R as XMfc's
     current in Rm did: it rises at the bcs corners and falls at the wcs corners. At each corner's
     own temperature and supply (default codes) vcmref moved from 0.697 to 0.685 V at tt, 0.740
     to 0.676 V at slow, 0.644 to 0.693 V at fast, 0.648 to 0.652 V at ss_bcs and 0.751 to
     0.719 V at ff_wcs.
   - Attempt 2, not kept: Rc of rsil alone (6300u), so that b falls when hot and at bcs. 20 kHz
     tone, default codes: tt -1.11%/V, slow -1.19%/V, fast -1.29%/V (-43.97, -43.04 and
     -39.46 dBc).
   - Attempt 3, not kept: attempt 1 with vcmref about 30 mV lower (XMfc 5.1u). tt +0.15%/V and
     -53.7 dBc, fast -1.31%/V and -39.2 dBc, but at slow the tails ran short: +4.38%/V, -34.6 dBc
     and THD 4.09% at default codes.

   The ring otherwise (ring bench, default codes, schematic, before and after attempt 1): tt
   1.047449 and 1.046835 MHz, 736.7 and 736.7 mVpp, THD 2.79 and 2.80%, start-up 4.85 and
   4.82 us, 165.6 and 165.2 uW; slow 0.796498 and 0.790073 MHz (-0.81%, which the trim takes),
   582.9 and 595.6 mVpp, THD 3.76 and 3.98%, start-up 7.23 and 6.95 us. Servo phase margin
   (`make servo`, broken at xs) 72.4 deg at tt and 73.9 deg at ss_bcs. The stack at peak swing
   (`make stack`, default codes): at slow the tails' least Vds goes from 0.307 to 0.250 V and the
   loads' least Vsd from 0.189 to 0.250 V; at fast 0.232 to 0.277 V and 0.446 to 0.394 V, with
   the pair's least Vds 0.150 V.

   The 20 kHz tone (`make supply-lf`, benches/supply_lf.sp: 20 mV peak on vdd through 1 Ohm,
   default codes, the corner's own temperature and supply, 70 us; the post script fits phase and
   amplitude over the last tone period, 50 us, and prints the larger sideband of the four pairs
   and the pushing that the tone shows, signed). Schematic:

   | corner | before | after attempt 1 | pushing at the tone, after |
   |---|---|---|---|
   | tt | -36.76 dBc | -44.53 dBc | -1.03%/V |
   | slow | -31.75 dBc | -49.67 dBc | +0.20%/V |
   | fast | -41.85 dBc | -37.28 dBc | -1.69%/V |

   Before the fix the tone showed -2.69%/V at tt, -6.39%/V at slow (-40 C, 1.08 V) and -1.03%/V
   at fast (85 C, 1.32 V). At fast the default codes run at 760 mVpp and the amplitude moves
   21%/V (`make supply-terms CORNER=fast` at 85 C, default codes). The loads keep 0.39 V of Vsd
   at the peak there, so they do not clip, yet holding them on a clean supply still removes
   -3.01%/V of the -2.29%/V. Attempt 1 raises vcmref at the bcs corners and makes fast worse.
   The sideband_20k row at fast is pending.

   A core change was tried on a copy and not kept: the stages' loads at twice W and L (6u/6u and
   18u/6u, their mirrors in pr_bias alike, junction areas left as drawn), for a lower output
   conductance. 20 kHz tone with attempt 1: tt -0.58%/V (-49.09 dBc), slow +0.85%/V
   (-45.31 dBc), fast -1.34%/V (-39.19 dBc). Fast barely moves, so its term is not the loads'
   output conductance alone.

   At rng = 1 (tt, 27 C, ft = 25, gt = 01, 140 us records) df/dVDD is -2.05%/V before and
   -1.30%/V after attempt 1, over the budget; the range's own shares were not split.

   The short record against a long one (`make supply-lf-long`, 620 us, the spectrum over the
   last 600 us with a Blackman-Harris window, after attempt 1, schematic): tt -44.61 dBc in the
   spectrum, -44.53 dBc from the short bench; slow -49.73 and -49.67 dBc. The short bench costs
   48 to 70 CPU-seconds a run on the schematic (one thread, the machine shared), three runs a
   sign-off; `signoff sim signoff/pennon_ring.toml supply_lf --corner tt --schematic` gave
   -44.529 dBc in 55 CPU-seconds.
40. **Every n output lagged its p output by 0.75 deg less than 180 deg (fixed).** Found after the
   stage was sliced: the ring at tt with default codes gave phase_step_err 0.72 deg on the
   schematic and 0.75 deg extracted, against 0.14 and 0.39 deg before the slicing. Cause: each Rs
   in pr_gm was its rsil on the sp (tp) side and its rhigh on the sn (tn) side, so the rsil body's
   capacitance loaded one source only. The quarter slice's rsil is 2548u long, four times the
   old one, so the imbalance grew with it. Fix: the rsil of every Rs is split into two equal
   halves, one at each source, with the rhigh in the middle (quarter: 1274u, 81.4u, 1274u;
   three-quarter: 424.65u, 27.13u, 424.65u). The replica in pr_bias uses the same cell. The
   layout draws it the same way (item 36). The three-quarter Rs is now two half units of ten
   42.30 um segments (read as 424.62u) over 13.57u rhigh instead of a unit and a short unit. The
   quarter Rs keeps its four unit columns, with sp's rsil on the stage's left column and its
   mirror and sn's on the right column and its mirror, so each side is a common-centroid pair and
   both risers to channel L stand one column apart.

   Results at tt, default codes (ring: `make ring` for rng = 0; `tools/simrun tt benches/ring.sp
   build/run/ring_tt_r1 view=extracted rng=1` and benches/ring_post.py for rng = 1; extracted
   core from `make netlists layout extract`):

   | figure | before (1b040a2) | after |
   |---|---|---|
   | rng = 0: phase_step_err / quad_err | 0.753 / 0.144 deg | 0.102 / 0.101 deg |
   | rng = 0: f, amplitude | 1.0026 MHz, 731.8 mVpp | 1.0051 MHz, 729.9 mVpp |
   | rng = 0: start-up, power | 4.88 us, 163.0 uW | 4.88 us, 163.1 uW |
   | rng = 1: phase_step_err / quad_err | 0.677 / 0.192 deg | 0.182 / 0.148 deg |
   | rng = 1: f, amplitude | 0.2472 MHz, 719.4 mVpp | 0.2477 MHz, 717.7 mVpp |
   | rng = 1: start-up, power | 9.92 us, 91.7 uW | 10.76 us, 91.7 uW |
   | k at gt = 00 / 01 / 10 / 11 (`make stage-k`, schematic) | 1.46713 / 1.52263 / 1.57477 / 1.62975 | 1.46708 / 1.52258 / 1.57472 / 1.62969 |
   | output_cap_match at tt (core_cap, `tools/simrun tt benches/core_cap.sp ... view=extracted`) | 0.467% | 0.326% |
   | output_cap_match at slow / ss_bcs / fast / ff_wcs (the same, at each corner) | - | 0.357 / 0.396 / 0.296 / 0.266% |
   | wiring on sn less sp, stages 1 to 4 (extraction) | 4.2 / 2.8 / 4.3 / 3.7 fF | 1.0 / -0.9 / 0.2 / -1.3 fF |
   | wiring on tn less tp, stages 1 to 4 (extraction) | 4.6 / 3.8 / 4.6 / 5.1 fF | 3.0 / 1.6 / 0.7 / -0.5 fF |

   At the other corners with rng = 0 (`tools/simrun C benches/ring.sp ... view=extracted`, the
   "before" core with the new pr_gm in pr_bias's replica), phase_step_err and quad_err went from
   0.937 and 0.186 deg to 0.101 and 0.106 deg at slow (0.7646 to 0.7665 MHz), and from 0.610 and
   0.123 deg to 0.102 and 0.096 deg at fast (1.3874 to 1.3902 MHz).
   The schematic ring at tt (`tools/simrun tt benches/ring.sp build/run/ring_sch_tt`) now gives
   1.0478 MHz, phase_step_err 0.0000 deg, quad_err 0.0000 deg, 733.6 mVpp and start-up 4.77 us.
   The "before" core_cap figure was taken on the extracted core of 1b040a2 with the new pr_gm in
   pr_bias's replica. In core_cap every stage's p output now reads 3.5 to 4.7 fF above its n
   output. Before, stages 1 to 3 read 10.6 to 12.1 fF and stage 4 read -3.3 fF. We have not traced
   the extracted ring's remaining step error (0.10 deg at rng = 0, 0.18 deg at rng = 1) against
   the schematic's 0.0000 deg. The output wiring imbalance of item 36 is still open.
   `signoff run signoff/pr_core.toml`: DRC 0, LVS match, planted fault caught, `make rules`
   passes (LU.b worst 8.88 um). Its core_cap runs gave 0.296% at fast and 0.266% at ff_wcs, the
   same figures as tools/simrun to six digits, but timed out at tt, slow and ss_bcs (5 minutes).
   There every operating point of the deck ends in a singular matrix at a resistor node of the
   extracted core and takes gmin stepping, and the deck solves nine. Its tt deck, run outside the
   sign-off on a copy of the same run folder, gave the same 0.326% after 951 s.
   The core of 1b040a2 does the same (its first operating point at tt needs true gmin and source
   stepping). tools/simrun adds rshunt = 1e12 and solves each in a second.
41. **CI time with the second range (design-review R18).** The first clean-clone run with the
   sliced core, the 250 kHz rows and the 20 kHz bench took 55 min and 288 CPU-minutes, while other
   simulations ran beside it. The extracted, sliced core has about twice the devices of the old
   one, and the trim bench (35 runs of four ring records) and the 65 ring runs of phase_error
   carry most of the time. Changes, each measured on the extracted core at tt:
   - The maximum time step is a hundredth of the period (10 ns at 1 MHz, 40 ns at 250 kHz), not a
     two-hundredth: a ring run takes 29 against 53 CPU-seconds, f moves by -0.1%, and step error,
     quadrature error and THD by less than 0.03 (deg or %).
   - The ring record is 30 us, the trim runs 24 us and the trim's row runs 34 us at 1 MHz (start-up
     takes at most 13 us at the box's low end), and the model bench's DC table has 50 mV steps.
   - The 250 kHz trim rows share one trim a corner (trim_box), and the kick's dummies hold only the
     output devices.
   - Thin margin: model_agreement at fast read 0.66% in the clean-clone run at 77188e4 and 0.999%
     in the next one, against the row's 1%. We took the shorter ring record for the cause. It is
     not: on this code the model bench at fast (`make model CORNER=fast`, extracted core) gives
     f_ring 1.3873 MHz with the ring run to 30 us and to 40 us, and 0.9922 and 0.9931%. The DC
     table's step moves the figure by about as much (0.9921% at 50 mV, 1.0001% at 40 mV); its
     direction does not (upward and downward tables differ by 5e-11 A). We have not reproduced the
     0.66%. The model over-estimates the large-signal frequency shift at fast: f_linear 1.3336,
     f_model 1.4011 and f_ring 1.3874 MHz, so the model's shift is 5.1% and the ring's 4.0%, and
     the model's amplitude is 790 against the ring's 767 mVpp. The row is met with 0.008% to spare;
     the model's large-signal shift is open (item 43).
   The clean-clone figures are in the README's CI section.
42. **The trim refused three of ten slow parts (design-review R22 run).** `make trim-mismatch`
   (the trim bench on ten fixed-seed mismatch samples at slow, rows at -40 C, 1.08 V, extracted
   core) refused samples 5, 6 and 10 with "no oscillation at gt = 11: irregular cycles, periods
   spread 5.2 to 6.7% over the last 10 cycles". Cause: the reading at ft = 32 ran 24 us (item 41).
   A slow part runs at 0.72 MHz there, 1.39 us a cycle, and is steady only from about 14 us (its
   last seven periods read 1393.0 to 1393.1 ns, the three before them 1233 to 1378 ns), so the
   frequency check's ten cycles took in the growth. Fix: the trim takes the reading's record
   length apart from the verify runs' (pennon/trim.py, t_read), and the trim bench reads 32 us at
   ft = 32 and keeps 24 us for the verify runs. The second run then stopped sample 5's verify run
   at ft = 4 with "timestep too small" at 52 ns, during the supply's 100 ns ramp. Cause: the code
   pins were held at 1.2 V from t = 0 while vdd rose from 0 V. Fix: the ring bench's code and
   range pins rise with the supply, as a register on the same vdd drives them. The model bench at
   fast then reads f_ring 1.3874 against 1.3873 MHz before. The third run trimmed all ten: ft = 4
   or 5, gt = 00 (sample 8 gt = 01), 0.9970 to 1.0070 MHz at 27 C, 1.2 V; at -40 C, 1.08 V the
   trimmed parts run at 0.9754 to 0.9903 MHz (drift 1.47 to 2.16%), THD 1.69 to 2.49%, start-up
   7.66 to 9.94 us. The part without mismatch trims to ft = 5, gt = 00 at 0.9940 MHz, starts in
   9.13 us and drifts 1.90% there. The start-up margin of the review's high-k part (14.8 us, 245
   mVpp) was not seen in these ten; the trim bench does not print the amplitude. With the pins
   rising with the supply, `make mode-range` (extracted) gives the same settling times as item 35
   to 0.01 us (7.88, 13.63, 7.51 us from rng 0 to 1 and 5.87, 7.10, 4.79 us back, at tt, slow and
   fast). `make modes` (tt / slow / fast, schematic) starts and sustains every run: en ramped over
   10 us 11.29 / 14.04 / 10.66 us; re-enable 3.90 / 5.45 / 2.52 us; kick held, no oscillation;
   outputs pulled to vdd 4.75 / 6.66 / 3.14 us, to vss 4.75 / 6.78 / 3.14 us; vdd ramped over
   10 us with en high 10.00 / 12.77 / 19.66 us from t = 0 (13.2 us at fast before the code pins
   rose with the supply); gt = 00 sustained at all three (377 / 352 / 450 mVpp, 10.14 / 10.05 /
   7.76 us). The vdd ramp at fast now takes 9.7 us after the supply is up. Its record shows why:
   the kick holds and releases stage 1 between 3 and 4.5 us, while vdd is still 0.4 to 0.6 V and
   the core draws 27 to 158 uA of its 213 uA, so the 15 mV it leaves dies away. From 6 us the ring
   sits balanced, and it grows from the simulator's noise floor (0.3 mV at 13.5 us, 612 mVpp at
   19.5 us). A part would grow from its own noise in a similar time, but the kick does not serve
   this case: its ready level does not wait for the supply. Open; the datasheet says only that the
   macro starts with en high while vdd ramps.
43. **The model at 250 kHz misses its 1% and does not run at tt and slow (open).** `make
   model-low-range VIEW=extracted` and `make model-mismatch RNG=1 VIEW=extracted`
   (doc/model-records-250k.md). At fast the model gives 0.3487 MHz against the transistor ring's
   0.3415 MHz, 2.10% against the plan's 1%. As at 1 MHz (item 41) the model over-estimates the
   large-signal shift, and more so: f_linear is 0.3329 MHz, so the model's shift is 4.7% and the
   ring's 2.6%, and the model's amplitude is 734 against the ring's 674 mVpp (9% high; 3% at
   1 MHz). The stage's DC table and small-signal C hold no dynamics of the CMFB or of the
   off slices' nodes, and either could be the missing loss; we have not separated them.
   At tt and slow the model bench stops in its DC table: at the extreme points of the sweep, and
   at each restart of its inner sweep, ngspice finds no operating point with rng = 1 (gmin
   stepping, source stepping and the transient op fail; vmax warnings on the bias replica's
   resistors). For the same reason the mismatch record at slow read 10 of 30 stage samples. What
   we tried, on copies of the decks (attempts at the operating point; none yet at the 1%):
   1. A transient op with a 10 us supply ramp (`optran 1 1 1 10n 20u 10u`) finds the first point,
     but ngspice then leaves the sources at zero: at slow 599 of 625 table points read zero and
     the AC transfer reads a gain of 0.007. Not usable.
   2. The transient op without a ramp (`optran 1 1 1 10n 20u 0`, and 40u) runs through the restarts
     but took more than 15 minutes a table at tt and did not finish.
   3. rshunt 1e10 in place of 1e12 runs the whole slow deck in 2 minutes, but at tt it still fails
     at restarts.
   4. itl1 and itl2 at 500: at tt the restarts still need the transient op, and the fourth of
     them failed.
   The decks are unchanged. The ring itself runs at rng = 1 at every corner (it starts from a
   supply ramp, not from an operating point). Pending: pennon_ring_model_low_range.
44. **Stale and mislabelled figures in the model's records.** `make ring-codes` ran the schematic,
   because tools/simrun defaults to it and the target passed no view: at tt, gt = 11 it gave
   1.4989, 1.0709 and 0.7312 MHz at codes 0, 24 and 63, 3 to 6% above the model, where the
   extracted core gives 1.4136, 1.0262 and 0.7097 MHz. The target now passes view=$(VIEW)
   (extracted by default). The transistor figures typed into benches/model_records.py (trim
   codes, drift, phase error, THD) were from a sign-off before the sliced core; they now come from
   the clean-clone CI run of 41c968c, and the model's trim takes each corner's own trimmed gain
   code (00 at tt, slow and ss_bcs, 01 at fast and ff_wcs) in place of 01 at every corner.
   `make model-corners`, `make model-records` and `make model-mismatch` were rerun on the
   extracted core (doc/model-records.md). The 250 kHz mismatch report also read its ring records
   with the 1 MHz sustained span, which holds no whole cycle at 0.19 MHz ("span 5 us holds no
   whole cycle"); it now scales the span with the range (nominal.RANGE_SCALE).

45. **CI past its budget (open).** With the lock's 1 MHz trimmed frequency, drift and THD rows
   on trim_box (one trim a corner at 27 C, 1.2 V, then the box's four corners), the first
   clean-clone run (55870dc) took 2190 s and 229 CPU-minutes against 30 minutes and 200
   CPU-minutes, with the same figures as before. Every bench run took about 1.6 times its seconds
   of the run of 2026-12-25 (ring 62 s against 39 s). We made three attempts.
   1. No deck set num_threads, so each ngspice run used two OpenMP threads, 16 threads on 8
      cores. The sign-off's ring deck at tt (extracted core), run alone, took 39 s and 75 s of user time with two threads, and 50 s
      and 50 s with one, with the same record to the byte. `set num_threads=1` now opens every
      deck's control block. The next run (51b7ed1) took 2233 s and 215 CPU-minutes: its ring
      runs took 52 s, the trim work was unchanged, and the planted faults took 536 s.
   2. trim_reads_k reads the trim_box runs at 27 C, 1.2 V, which hold the same trim, so the trim
      bench runs only at tt for the thd_typical row. The ten mismatch trims of
      trim_reads_k_mismatch run as trim_read (`benches/trim.py --trim-only`), which stops after
      the trim because the row reads only its flag (147 s a run against 230 s for the trim bench in
      the same run). The 250 kHz rows, whose trim_box runs are the longest, come first among the
      project's rows. Work fell from 132 to 113 runs. The clean-clone run of 68f3179 took 2076 s
      and 214 CPU-minutes: its ring runs took 62 s each against 52 s in the run before, with the
      same ring deck.
   3. The planted faults each get two of the eight jobs, so the model bench's five corners take
      515 to 536 s. With 12 jobs (c4e7d99) the faults took 256 s and the whole run 1895 s, but the
      rows took 1531 s, every run about twice as long, and 226 CPU-minutes: more user time for the
      same work. The sign-off is back on one job a core.
   The next clean-clone run (60cc0c1, the same benches) took 2211 s and 232 CPU-minutes, with
   ring runs of 68 s, and the one after (445818e) 2400 s and 256 CPU-minutes with ring runs of
   79 s. The run-to-run spread of this machine (ring 52 to 79 s on one thread) is larger than the
   cuts.
   The plan's 130 CPU-minutes for today's two modes needs shorter runs, not fewer: the ring's 68
   runs and the eight trim_box runs are 66% of the bench seconds. Pending:
   pennon_ring_ci_budget.

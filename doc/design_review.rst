pennon-ring design review
=========================

The plan was reviewed before any circuit by reviewers who had only the requirements and the plan
(R1 to R9, and the cases C1 and C2 on the trim and the tester); the first landing was reviewed on
its netlists, benches and sign-off records, with runs at the crossings that no corner then covered
(R10 to R14). The plan's sections 9 to 11 (the second range, the amplitude loop, every block
drawn) were reviewed before their design (R15 to R19), and the signed-off macro with its drawn
core after its landing (R20 to R24). The two-range macro and the plan's next pass (section 9a, section 10 against the built stage, the CI budget) were reviewed after that (R25 to R37), and none of those findings is fixed yet. Their figures are the reviewers' own runs or hand arithmetic, as the review gives them, and were not repeated here. Each finding below has its failing case, its severity, the fix or the reason for
none, and the test or run that covers it. No requirement was eased for any of them.

"Sign-off" is ``signoff run signoff/pennon_ring.toml`` (CI runs it whole); its rows on the ring,
trim and supply benches simulate the drawn core as extracted (capacitance only), with bias, trim
arrays and kick as schematic. ``make X`` targets run one bench at one corner. Every figure names
its view: schematic or extracted.

Severity: *high*, the part fails a locked row at some corner; *medium*, a row passes only by
luck or a check cannot tell; *low*, a budget or a document is wrong.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - k held by degeneration at a fixed tail current: the pair's gm falls 1.3 to 1.5 times from
       -40 to 85 C, so k spans 9 to 14% and THD reaches 4 to 5.6% at every process corner, or
       the ring stops at fast.
     - high
     - Replica servo in pr_bias sets k = (m/n) R/Ra; light degeneration; gain code on m. Its
       loop is a stability row.
     - ``make stage-fixed`` (tt, schematic): k 1.5879/1.5754/1.5842 at -40/27/85 C with the
       servo against 1.7587/1.5754/1.4390 at a fixed tail. ``make k-box`` at the five corners
       (schematic): span of k over -40..85 C and 1.08..1.32 V 0.32 to 0.68% (gt = 11). Row
       servo_stability at five corners; thd and drift rows.
   * - R2
     - Degeneration formula off by two (k about 2.3); at ss, -40 C, 1.08 V the tails and loads
       leave saturation at peak swing.
     - high
     - Split-tail Rs (Rs/2 a side); vcmref from a Vgs replica; 8u/4u pair; a stack budget at
       slow.
     - ``make stack CORNER=slow`` (schematic, gt = 11): least tail Vds 0.344 V, least load Vsd
       0.234 V, against 0.10 and 0.15 V.
   * - R3
     - A kick on en's edge decays before the bias settles, and ngspice is noiseless, so the ring
       starts from residue or not at all; nothing kicks on a vdd ramp with en high.
     - high
     - Bias-ready level rdy; pr_kick holds stage 1 while rdy is low and releases it 1.0 to 3.3 us
       later.
     - startup row at five corners. ``make modes`` (en ramped, vdd ramped, re-enable after
       0.5 us, either output rail, kick held off) at tt, slow and fast, schematic (design notes
       and the datasheet): all start; with the kick held the ring stays at 0.000 mVpp.
   * - R4
     - Gain code read from amplitude, which carries R and C spread (k placed only to 10 to
       28%).
     - high
     - k read from the start-up growth rate below 150 mVpp; the trim uses tester readings and
       nominal parameters only.
     - Project rows trim_reads_k (five corners) and trim_reads_k_mismatch (ten fixed-seed
       samples at fast). tests/test_measure.py (k from a synthetic growing sine, through a hold
       and release); tests/test_trim.py.
   * - R5
     - A ring just under sec(pi/4) decays slowly and passes frequency, phase and THD rows; a
       failed measure keeps an old value.
     - high
     - One sustained-oscillation check before every ring figure; start-up as the last time
       below 200 mVpp; one ngspice process a chip run; codes, T, V and run id checked in a
       sidecar.
     - tests/test_measure.py (decaying sine refused), tests/test_trim.py (stale record
       refused), tests/test_ring_post.py; ``make mode-gt00 CORNER=slow`` prints no figure for
       a ring below 200 mVpp.
   * - R6
     - A model from small-signal parameters misses the frequency shift with k (2 to 4% at
       gt = 11, cold) and fails model_agreement.
     - high
     - The model integrates the ring with the stage's DC transfer curve from a block bench at
       the same corner.
     - Row model_agreement at every corner (the `model` bench, extracted core); the stage's
       current is a table of its input and output voltage (design notes, item 30).
   * - R7
     - CMFB taken from the wrong diode flips its sign; loads not tracking the tail spend the
       CMFB's authority on the gain code.
     - high
     - Loads mirrored from the servoed tail; the CMFB drives a parallel share, two-sided; sign
       stated in pr_cmfb.
     - cmfb_stability row at five corners. ``make stage-cm``: slope of a stage's output CM
       against its input CM -0.17 to -0.28 at vcmref, at the corners and crossings
       (``make crossings``, schematic).
   * - R8
     - rsil and rhigh cancel TC1 only at typical sheet resistance: -121 ppm/K at wcs, +182 at
       bcs, about 1.3% of frequency over the range, not in the drift budget.
     - medium
     - Drift budget carries the term; the composite is sized for zero TC1 at typ.
     - ``make res-tc`` at three corners (schematic); drift row at five corners, extracted.
   * - R9
     - CI time undercounted: 180 to 300 ring runs, 23 to 38 minutes before extraction.
     - medium
     - Trim in at most three runs plus one at the row's T and V; drift and THD share runs.
     - The CI log's wall time, in the README.
   * - R10
     - Fast corner, trim at 27 C, 1.2 V on mismatch seeds: k unread (0.298 us of growth against
       0.3 us), because the high-k parts start nearest the fit's top.
     - high
     - Kick unbalance halved (about 1 uA a side).
     - Row trim_reads_k_mismatch (ten samples at fast). ``signoff sim ... trim --corner fast
       --samples 10`` (schematic, design notes item 22): every sample read, fit starting at 27
       to 67 mVpp, 0.75 to 1.6 us long.
   * - R11
     - ss_bcs, -40 C, 1.08 V, trimmed to gt = 01: still growing at 26 us; k moved 2.7 to 6.4%
       over the box, checked only at 27 C, 1.2 V.
     - high
     - The terms measured (``make k-terms``): m/n moved with supply, the replica's compression
       and R/Ra with temperature. The sub-mirror is fed from a copy of the feed, the sinks are
       cascoded, Ra takes R's mix (design notes items 19, 20). The trim chooses the gain code
       for both ends of the box.
     - ``make k-box`` at five corners (schematic): span 0.32 to 0.68% at gt = 11, 0.24 to 0.75%
       at gt = 00. Corners ss_bcs and ff_wcs in the lock (drift and thd rows, extracted).
       tests/test_trim.py (gain code choice over the box).
   * - R12
     - Every trim fallback kept gt = 11, which misses THD (3.08% at slow, -40 C, 1.32 V).
     - high
     - No path keeps a guess: a part that cannot be trimmed is refused with its reason and left
       at the default codes.
     - tests/test_trim.py, one synthetic-chip test for each refusal (no oscillation, k unread,
       no margin, too much gain, out of reach, dead at the chosen code, stale record).
   * - R13
     - The worst corner for quadrature error is fast (3-sigma 0.608 deg), not slow.
     - medium
     - The lock judges phase_error at slow and fast.
     - phase_error row, 30 samples at slow and at fast.
   * - R14
     - The trim had two codes of reach left at slow (ft = 2) and ff_wcs, before the drawn
       wiring.
     - high
     - Fixed MIM re-centred for the extracted wiring (41.0 to 38.9 um).
     - Trim bench at five corners on the extracted core: codes 5 (slow, ff_wcs) to 58 (fast,
       ss_bcs) (design notes item 24). The step at codes 0 to 2 is above the plan's 1.5%
       (signoff/pending).
   * - Minor (R10 to R14)
     - Stale size comments (pr_trim unit, pr_stage MIM, the Ra rsil share); the README's CI wall
       time (286 s) against 689 s on a clean clone; a 26 us record too short at slow with
       ft = 63; a report that tools/simrun cannot find spice/pr_stage.spice in a fresh clone (not
       reproduced at the review).
     - low
     - The comments beside the devices give the drawn sizes: pr_stage's MIM side (38.9 um) is tied
       to layout/pr_core.tcl's mim_side, pr_trim's unit is 5.58 um, and the Ra comment gives its
       rsil share (41% against R's 43%; not recomputed at this check). The README records the
       wall time and CPU-minutes of the last clean-clone CI. Runs at the end codes take 50 us
       records (``make ring-codes``), and the trim's reading at ft = 32 runs 32 us (design notes
       item 42). tools/simrun: no fix, the report was not reproduced.
     - The README's CI section (clean-clone run); 50 us runs at slow, ft = 63 and 0 (design notes
       item 29, extracted); ``make trim-mismatch``. No test runs tools/simrun from a fresh clone.
   * - C1
     - A kick large enough to start the mode near 540 mVpp leaves no small-signal growth to read
       k from.
     - high
     - The kick releases the ring near 30 to 70 mVpp; k is read only below 150 mVpp and a start
       that is not one exponential is refused.
     - tests/test_measure.py (a 540 mVpp kick refused); rows trim_reads_k and
       trim_reads_k_mismatch.
   * - C2
     - A tester probe on the unbuffered outputs (1 pF on two phases) moves f by about 5.6% during
       trim, which the trim builds into the part.
     - medium
     - The tester reads the phases only through the front end's permanently connected buffers,
       0.2 pF per phase in test and service.
     - The chip interface (pennon/chip.py) and the datasheet; every simulated trim and row run
       connects the same 0.2 pF. No circuit test.
   * - R15
     - A single-device squarer in the amplitude detector leaves an offset term that does not
       cancel over the eight phases.
     - high
     - Not built yet: the amplitude-control loop (pin agc, pr_agc, architecture section 10) has
       no circuit. The finding binds its design.
     - None yet (signoff/pending, pennon_ring_agc).
   * - R16
     - THD at most 0.5% at 300 mVpp needs a wider linear range than planned (1.16% seen).
     - high
     - Not built yet (amplitude loop).
     - None yet (signoff/pending, pennon_ring_agc).
   * - R17
     - The envelope loop settles after the records end, and its gain must scale at 250 kHz.
     - medium
     - Not built yet (amplitude loop).
     - None yet (signoff/pending, pennon_ring_agc).
   * - R18
     - The sign-off grows past the CI budget with the new modes (145 CPU-minutes before them,
       4 to 8 times that with longer records at 250 kHz).
     - high
     - Maximum time step and record lengths from the period; the kick's three dummy copies keep
       only the devices that load the outputs (pr_kick_load); the 250 kHz rows run at tt, slow
       and fast, and its trim rows share one trim each (the trim_box bench: one trim, then the
       box's four corners); phase error at 250 kHz from the model.
     - The README's CI section: wall time and CPU-minutes of the clean-clone run and the
       CPU-seconds of each bench.
   * - R19
     - A 4x capacitor bank for 250 kHz takes 76% of the kit's recommended MIM per chip.
     - high
     - The range scales the stage's impedance (a 3R segment with a bypass gate on every loss
       resistor, a switched three-quarter slice of Gm, loads and share), with no new MIM.
     - The core's MIM area from layout/pr_core.tcl (README, Area). The assembled macro's
       configuration that would print the total is not built (signoff/pending,
       pennon_ring_leaf_layouts).
   * - R20
     - The drawn core's fixed quadrature error (0.588 deg at tt, extracted, no mismatch) came from
       the track order in channel U: n outputs coupled 10 fF to vload, p outputs 11.8 fF to vdd.
     - medium
     - The core redrawn once for the range slices with a symmetric track order (vdd shields
       between vload and each output, every output beside the same tracks) and mirrored finger
       groups (design notes item 36).
     - ``make ring`` (tt, rng = 0, extracted, no mismatch): quad_err 0.144 deg. Extraction: every
       output couples 0.84 to 0.87 fF to vload and 28.0 to 28.4 fF to vdd. Row output_cap_match
       (pr_core configuration) at five corners.
   * - R21
     - benches/servo.sp broke only the vtail path, one of the servo's three loops (partial
       margin 67.5 deg at tt, 64.7 deg at ss_bcs).
     - medium
     - The servo bench breaks the loop at xs, where every loop passes, with dummy gate copies
       (XMftd, XMupd, XMuptd, XMuad, XMuatd) restoring xs's load.
     - Row servo_stability. Design runs (``make servo``, schematic): 75.7, 82.6, 73.3, 77.3 and
       76.0 deg at tt, slow, fast, ss_bcs and ff_wcs with rng = 0; 91.5, 89.6 and 92.4 deg at
       tt, slow and fast with rng = 1.
   * - R22
     - A high-k part at slow trimmed to gt = 00 starts in 14.8 us and settles at 245 mVpp at
       -40 C, 1.08 V, close to the sustained check's 200 mVpp.
     - low
     - Not a failure; the amplitude loop (not built yet) removes the gain window. A make target
       runs the trim bench on fixed-seed mismatch samples at slow (``make trim-mismatch``). Its
       first run found a fault: the trim refused three of ten parts, whose reading at ft = 32 was
       too short; the reading now runs 32 us (design notes item 42).
     - ``make trim-mismatch`` (extracted core): all ten trimmed, start-up at -40 C, 1.08 V 7.66 to
       9.94 us (design notes item 42).
   * - Minor
     - A 20 ns low glitch on en collapses the ring, which restarts about 5 us later.
     - low
     - By design (en resets the bias and the kick); the datasheet says so.
     - Datasheet, Operation.
   * - R23
     - Supply pushing made low-frequency supply tones the worst: f moved -2.3%/V at slow and
       -1.7%/V at fast, and a 20 mV, 20 kHz tone gave -37.5 dBc at tt and -35.6 dBc at slow.
     - high
     - The loads' Vsd took every volt of vdd because vcmref was fixed against vss. Rc from the
       header rail into ra makes vcmref rise 0.37 V per volt of vdd at tt (design notes item 39),
       so df/dVDD is -0.04, +0.28 and -0.44%/V at tt, slow and fast (schematic, trimmed codes).
       ss_bcs (+1.62%/V) and ff_wcs (-0.56%/V) stay over the plan's 0.5%/V, and the 20 kHz tone
       at fast still misses (signoff/pending, three attempts recorded).
     - Rows sideband_20k at tt, slow and fast (benches/supply_lf.sp, 70 us, the phase and
       amplitude over one tone period), checked against 600 us records at tt and slow
       (``make supply-lf-long``: -44.61 against -44.53 dBc and -49.73 against -49.67 dBc,
       schematic); ``make supply-push`` and ``make supply-terms`` at every corner.
   * - R24
     - The phase-noise estimate gave each of the four nodes an LC tank's Gamma_rms^2 = 1/2; for
       a ring of four lossy integrators it is 2/(N^2 cos^2(pi/N)) = 1/4, so the datasheet's
       -87.8 dBc/Hz at 10 kHz (tt, gt = 01) was 3 dB pessimistic.
     - low
     - The ring's sensitivity in pennon/model.py; a noise budget by device from .noise of one
       stage (``make stage-noise``).
     - tests/test_model.py (charge kicks on the model's ring at 12 phases: 0.236 per node
       against 0.25); -90.8 dBc/Hz at 10 kHz at tt (model, nominal parameters); loads 54% and
       loss resistors 15% of the stage's noise at 1 MHz (design notes item 38).
   * - R25
     - Slow, rng = 1, default codes: with the tone at 0 V the supply bench still reads a lower
       sideband of -35.70 dBc, because f0 - 200 kHz lies in the window's main lobe around DC.
     - medium
     - None yet: the sideband from tone and tone-free records or by demodulation, and no figure
       where the search band takes in DC or the tone.
     - None yet (signoff/pending, pennon_ring:spec:sideband_low_range).
   * - R26
     - stage_k at fast: k at gt = 00 is 4.2% higher with rng = 1 than with rng = 0 (plan +-1%),
       because the off three-quarter tails leak about 50 nA each.
     - medium
     - None yet: a series switch under the off tails in stage and replica.
     - None yet (signoff/pending, pennon_ring_range_k).
   * - R27
     - The bypass gate's on-resistance is about 2.3 to 2.7% of R at slow and ss_bcs (plan 1.5%)
       and moves with vdd through the PMOS body.
     - low
     - None yet: the PMOS in its own well tied to cm, or wider; the replica's Ra gates alike.
     - None yet (signoff/pending, pennon_ring_bypass_drop).
   * - R28
     - No run shows the CMFB or servo loop with rng = 1, which let R26 through.
     - medium
     - None yet: stability rows at rng = 1; rng a parameter of the CMFB bench.
     - None yet (signoff/pending, pennon_ring_loops_low_range).
   * - R29
     - The model bench's DC table at tt, rng = 1 finds no operating point: the off slice's source
       nodes float, held only by leakage and rshunt.
     - medium
     - None yet: .nodeset on those nodes, or the sweep from one transient operating point.
     - None yet (signoff/pending, pennon_ring_model_low_range).
   * - R30
     - Slow, extracted core: a 20 mV, 20 kHz tone between the macro's vss and the bench ground
       gives -42.1 dBc through en and rng, which drive bias switches directly.
     - medium
     - None yet: en and rng through inverters on the macro's own rails.
     - None yet (signoff/pending, pennon_ring_ground_tone).
   * - R31
     - The range work spent margins: sideband 2.8 dB at ss_bcs, model_agreement 0.008% at fast,
       THD 1.99% at ff_wcs.
     - medium
     - None yet: 6 dB on the sideband at every corner and model agreement within 0.5%.
     - None yet (signoff/pending, pennon_ring_margins).
   * - R32
     - With rng = 1 a 20 mV, 5 kHz tone gives -39.1 dBc at tt, and the 70 us record of the
       20 kHz bench is too short at rng = 1.
     - medium
     - None yet: the pushing budget at both ranges; a 20 kHz row at rng = 1 with a long enough
       record.
     - None yet (signoff/pending, pennon_ring_supply_pushing and pennon_ring_sideband_20k_low_range).
   * - Minor
     - The range lines make before they break; the supply decks hold the code and range pins at
       vdd while vdd ramps; disabled_current_rng1 measures the same state as disabled_current;
       the servo bench's dummy gates take their source from vdd.
     - low
     - None yet.
     - None yet.
   * - R33
     - With the amplitude loop, THD at most 0.5% at slow needs the target trimmed and L sized at
       the held k.
     - high
     - Not built yet: the amplitude-control loop has no circuit. The finding binds its design.
     - None yet (signoff/pending, pennon_ring_agc).
   * - R34
     - A squarer with its gates at the ring's common mode has about +-0.15 V of square-law range
       at ss_bcs, against +-0.175 V at 350 mVpp.
     - high
     - Not built yet (amplitude loop). The finding binds its design.
     - None yet (signoff/pending, pennon_ring_agc).
   * - R35
     - The amplitude loop's rows as planned cost about 130 CPU-minutes, against 80 planned.
     - low
     - Partly: the trim rows share trim_box runs and the mismatch trims stop after the trim
       (trim_read, the trim procedure alone, in place of the trim bench's full runs); the agc
       rows are not built.
     - The README's CI section (214 and 232 CPU-minutes, over budget; signoff/pending,
       pennon_ring_ci_budget).
   * - R36
     - The agc records and the settling row are too short at slow (66 to 70 us needed against a
       60 us record).
     - high
     - Not built yet (amplitude loop). The finding binds its design.
     - None yet (signoff/pending, pennon_ring_agc).
   * - Lesser
     - The agc pass's lesser points: gain bits that still switch with agc = 1, the MIM left for
       the loop filter, the preset's release, pr_agc's tails with en low, the control current's
       slicing, rng toggled in agc mode, the loops in agc mode, the detector's gates as a load.
     - low
     - Not built yet (amplitude loop). The points bind its design.
     - None yet (signoff/pending, pennon_ring_agc).
   * - R37
     - The replica's drains cannot follow vcmref without a folded stage, and the servo's share
       of the pushing at fast was measured on a clean supply for the rest.
     - low
     - None yet: split that share first (make supply-terms with the split groups).
     - None yet (signoff/pending, pennon_ring_supply_pushing).
   * - Minor
     - The datasheet gave iref an unmeasured 0.3 to 0.4 V, and said a 1 to 0 range change keeps
       the ring running; it collapses and restarts.
     - low
     - Datasheet corrected.
     - Datasheet, Pins and Operation; design notes item 35.

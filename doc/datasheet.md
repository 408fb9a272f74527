# pennon-ring datasheet (preliminary)

An eight-phase 1 MHz sine source, hard macro on IHP SG13G2 1.2 V devices. Four identical fully
differential gm-C lossy integrators in a ring with one crossover give four quadrature pairs 45
degrees apart. Frequency is trimmed once at production test by a 6-bit capacitor code, loop gain by
a 2-bit bias code. No logic: the trim bits, enable and reference are pins.

Every figure below names the run that made it and its view. "Sign-off" is the CI run of
`signoff run signoff/pennon_ring.toml` on 2026-12-25 at the lock's five corners: tt (27 C, 1.2 V),
slow (ss, resistors and MIM wcs, -40 C, 1.08 V), fast (ff, bcs, 85 C, 1.32 V), ss_bcs (ss, bcs,
-40 C, 1.08 V) and ff_wcs (ff, wcs, 85 C, 1.32 V). Its ring, trim, supply and servo runs simulate
the drawn core (pr_core) as extracted, with capacitance only, and the bias, trim arrays and kick as
transistor netlists ("extracted core" below); "schematic" means every block from its netlist,
with no wiring. The full table of rows, and what is not met yet, are in the README and
`signoff/pending`.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 10 uA into the macro from the platform's reference, constant over temperature; the pin sits at about 0.3..0.4 V (an NMOS diode that stays on when disabled) |
| en | input | static CMOS level; high = on |
| ft5..ft0 | input | frequency code, binary, static CMOS levels; reset value 26 (011010) |
| gt1, gt0 | input | gain code, static CMOS levels; reset value 11 |
| ph000 ... ph315 | output | the eight phases; phNNN lags ph000 by NNN degrees. Quadrature pairs (000, 090), (045, 135), (180, 270), (225, 315); differential pairs phN against phN+180 |

## Outputs and their load

The outputs are the integrators' own nodes: whatever loads them is part of the frequency. They are
specified for a high-impedance load of 0.2 pF per phase, the same on all eight. The front end's
buffers that read them are connected permanently, in production test as in service: **the tester
reads the phases only through those buffers, with the same 0.2 pF per phase in test and in
service; no pad, probe or instrument input may touch a ph node.** (1 pF more on ph000 and ph180
would lower f by about 5.6% during trim, which the trim would then build into the part.) Output
common mode about 0.70 V at tt (0.71 V with one stage alone, `make stage-dc`, schematic).

## Operation

- **Enable.** en low: only the iref input diode conducts; supply current 9.8 nA at tt, 4.8 nA at
  slow, 0.5 nA at ss_bcs, 296 nA at fast and at ff_wcs (85 C) (sign-off ring bench, en-low
  transient; the plan's goal of 100 nA is not met at 85 C on fast devices, see `signoff/pending`).
- **Start-up.** With en high the bias comes up and raises an internal ready level (rdy, 0.8 to
  1.6 us after en, `make mode-kick-off` at tt, slow and fast, schematic); the start-up kick holds
  stage 1 slightly unbalanced (about 5 mV) and lets go 1.0 to 3.3 us later; the ring then grows
  from about 30 to 70 mVpp. Time from en to 200 mVpp on every differential pair at default codes:
  5.41 us at tt, 9.18 us at slow, 3.27 us at fast, 4.87 us at ss_bcs, 6.10 us at ff_wcs (sign-off
  startup row, extracted core). It starts with en ramped over 10 us, with en high while vdd ramps
  over 10 us, from either output rail, and again 0.5 us after a disable (`make modes` at tt, slow
  and fast, schematic, design notes item 27); with the kick held the ring stays still
  (0.000 mVpp), so the start comes from the kick.
- **Default codes** (the trim register's reset): ft = 26, gt = 11: 1.0029 MHz at tt (sign-off
  main_typical, extracted core); before trim 0.757 MHz at slow, 1.390 at fast, 1.367 at ss_bcs and
  0.793 at ff_wcs (sign-off ring bench).

## Production trim

At 27 C, 1.2 V, in at most three runs (pennon/trim.py, architecture section 5), reading only the
phases through the front end's buffers:
1. en at ft = 32, gt = 11: read f and the start-up growth rate sigma below 150 mVpp; k =
   1.414 (1 + sigma/w0). Choose the lowest gain code whose k keeps 1.45 at the low end of the
   temperature and supply box (k moves by at most -0.40% and +0.47% over the box, `make k-box`,
   schematic) and stays under 1.58 at its high end.
2. ft from f(32), the capacitance ratio C(code) and the measured frequency shift with k
   (pennon/nominal.py); write both codes.
3. Verify; if further than half a step from 1 MHz, recompute ft from this reading and read it.

A part that cannot be trimmed is refused and left at the default codes, with one of these
reasons: no oscillation at gt = 11, k unread, no gain code with margin, too much gain, 1 MHz out
of the code range, no oscillation at the chosen codes, or a record that does not match its
request.

Reach and step (ring bench at tt, gt = 11, extracted core): f(0) = 1.4143, f(24) = 1.0258,
f(63) = 0.7091 MHz, so the node at code 0 is 63.35 units; the step is 1.51 to 1.55% at codes 0
to 2 and at most 1.49% above. After trim (sign-off trim bench, extracted core): 0.9975 to
1.0028 MHz at the five corners, codes 25 (tt), 5 (slow, ff_wcs) and 58 (fast, ss_bcs), gt = 01 at
each; k read from the start-up 1.588 to 1.603. Drift from the trimmed value over -40..85 C and
1.08..1.32 V: at most 2.09% (slow, -40 C, 1.32 V); THD at most 1.19% (ff_wcs, -40 C, 1.32 V),
1.13% at tt. On ten fixed-seed mismatch samples at fast every part is read and trimmed
(0.9961 to 1.0029 MHz).

## Performance

See the README's results table for every row at every corner, with its status. Main curves:

![the eight phases at tt, default codes](img/ring_tt.png)

*The eight phases and the start-up at tt, default codes (generated by `make docs-plots` from the
ring bench; extracted core).*

![one stage's DC transfer](img/stage_dc_tt.png)

*One stage's differential DC transfer curve at tt, gt = 11 (generated by `make docs-plots` from
benches/stage_dc.sp; schematic): k0 = 1.578; 1% compression at 0.097 V in, 10% at 0.255 V.*

Power at tt in steady oscillation, the 10 uA reference counted from vdd: 146.2 uW (sign-off
power, extracted core). Amplitude, smallest differential pair: 642 mVpp at tt, 412 at slow, 699
at fast (default codes). Sideband from a 20 mV, 200 kHz tone on vdd: -48.7 dBc at worst
(ss_bcs). Quadrature error under mismatch: 1.17 deg at fast (3 sigma of 30 samples), with 0.53 to 0.65 deg of it present in every nominal run of the extracted core (design
notes item 28).

## Layout

![the drawn core](img/pr_core.png)

*pr_core as drawn by layout/pr_core.tcl (generated by `make layout-png`): the eight fixed MIMs in
one row (top), the four stages' transistors, and the loss resistors with Rs in one row between
dummies (bottom). 68,735 um2; DRC and LVS clean (`signoff run signoff/pr_core.toml`).*

The bias, trim arrays and kick are not drawn (they stay schematic); the area above is the core's alone.

## Open items

What is not met or not built yet stands in `signoff/pending` with its reason: the model and its
agreement row, the two planted circuit faults; the disabled current at 85 C on fast devices
(296 nA against the plan's 100 nA); the THD stretch row at tt (1.13% against 1%); the trim step
at codes 0 to 2 and the reach above the centre code against the plan's budget. k spreads with
sigma 1.16% under the kit's mismatch at tt (design notes item 20).

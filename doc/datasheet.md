# pennon-ring datasheet

pennon-ring is a hard macro on IHP SG13G2 1.2 V devices that gives a 1 MHz sine in eight phases
45 degrees apart. Four identical fully differential gm-C lossy integrators form a ring with one
crossover. Each stage lags 45 degrees at f = 1/(2 pi R C), and a replica servo holds its loop gain
k = Gm R near 1.5 as a ratio of resistors and currents. The frequency is trimmed once at
production test by a 6-bit capacitor code and the loop gain by a 2-bit bias code. The trim bits,
enable and reference are pins, and the macro contains no logic. The pin rng selects a second
range, 250 kHz, in which every stage's impedance is four times higher at the same shape.

Every figure names its run and its view. "Sign-off" is the CI run of `signoff run
signoff/pennon_ring.toml` at the five corners of the specification: tt (27 C, 1.2 V), slow (ss,
resistors and MIM wcs, -40 C, 1.08 V), fast (ff, bcs, 85 C, 1.32 V), ss_bcs (ss, bcs, -40 C,
1.08 V) and ff_wcs (ff, wcs, 85 C, 1.32 V). "Extracted core" means the drawn core (pr_core)
extracted by Magic with capacitance only, with the bias, the trim arrays and the kick as
transistor netlists. "Schematic" means every block from its netlist, with no wiring. "Model" is
pennon/model.py with its parameters from block runs at the same corner.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 10 uA into the macro, constant over temperature; the pin is an NMOS diode to vss, so its voltage falls with temperature and is below 0.3 V at tt and fast |
| en | input | CMOS level, high enables the macro |
| rng | input | range, CMOS level, static: 0 for 1 MHz (reset value), 1 for 250 kHz |
| ft5..ft0 | input | frequency code, binary, CMOS levels; reset value 26 (011010) |
| gt1, gt0 | input | gain code, CMOS levels; reset value 11 |
| ph000 ... ph315 | output | the eight phases; phNNN lags ph000 by NNN degrees |

Quadrature pairs are (ph000, ph090), (ph045, ph135), (ph180, ph270) and (ph225, ph315). The
differential pairs are phN against phN+180. The codes and rng are static and are held by the
platform's trim register, whose reset values are the default codes above. The register holds one
pair of codes for each range, and the platform writes the pair of the range it selects.

## Outputs and their load

The outputs are the integrators' own nodes, so whatever loads them is part of the frequency. They
are specified for a high-impedance load of 0.2 pF on every phase, the same on all eight. The front
end's buffers are connected permanently, in production test and in service alike. The tester must
read the phases only through those buffers. No pad, probe or instrument input may touch a ph node,
because 1 pF more on ph000 and ph180 lowers f by about 5.6% during the trim, and the trim would
then build that error into the part. The output common mode is about 0.70 V at tt.

## Operation

- **Enable.** With en low only the iref input diode conducts. The supply current, iref excluded
  and read once it has settled, is 3.4 nA at tt, 0.32 nA at slow and ss_bcs, and 60.4 nA at fast
  and ff_wcs (85 C) with rng = 0, and 0.3 nA less at 85 C with rng = 1 (ring bench, default codes,
  en low from power-up, read at 190..200 us, extracted core). Each CMFB tail has a short switch on
  vcmref, which is at vss with en low.
- **Start-up.** With en high the bias comes up and raises an internal ready level 0.8 to 1.6 us
  after en. The start-up kick holds stage 1 slightly unbalanced and releases it 1.0 to 3.3 us
  later, so the ring grows from well below 150 mVpp, where the trim reads its growth. The time from
  en to 200 mVpp on every differential pair is given by the startup row below (4.9 us at tt,
  6.9 us at slow; with rng = 1 10.8 us at tt and 13.1 us at fast, the longest). The macro also starts with en ramped over 10 us, with en high while vdd ramps
  over 10 us, from either output rail, and 0.5 us after a disable (`make modes` at tt, slow and
  fast, schematic). With en high while vdd ramps, the kick may act before the core has gain: at
  fast it releases while vdd is 0.4 to 0.6 V, and the ring then grows from its own noise, steady
  9.7 us after the supply is up (design notes item 42).
- **Enable glitch.** A low pulse on en as short as 20 ns collapses the ring, because en resets
  the bias and the kick. The ring then restarts as after an enable, about 5 us later at tt (review
  run of the signed-off macro, extracted core). en must stay high while the phases are in use.
- **Range.** With rng = 1 every loss resistor takes its 3R segment in series, and the
  three-quarter slices of the transconductors, loads and CMFB shares are switched off, so each
  stage's R rises four times and its Gm falls four times at the same shape and loop gain. At tt
  the default codes give 0.2474 MHz with rng = 1 against 1.0033 MHz with rng = 0 (0.247 of it),
  and the supply power falls from 163 to 91 uW, because the core's current falls to a quarter
  while the bias and the reference stay (sign-off main_typical, main_low_range, power and
  power_low_range, ring bench at tt, extracted core). rng is static. After a
  change from 0 to 1 the ring runs on. A change from 1 to 0 collapses the ring, which then
  restarts as after an enable. In both directions it is steady again within the times of the
  table below (`make mode-range`, extracted core, default codes).

| corner | rng 0 to 1: steady after | rng 1 to 0: steady after |
|---|---|---|
| tt | 7.9 us | 5.9 us |
| slow | 13.6 us | 7.1 us |
| fast | 7.5 us | 4.8 us |

- **Default codes.** ft = 26 and gt = 11 give 1.0033 MHz at tt (sign-off main_typical, extracted
  core). Untrimmed, the same codes give 0.759 MHz at slow, 1.387 MHz at fast, 1.342 MHz at ss_bcs
  and 0.796 MHz at ff_wcs (sign-off model bench, transistor ring, extracted core).
- **Codes.** One code step changes C by 47.1 fF on a 2.99 pF node at code 0 (model at tt), so
  the step is 1.55% at code 0 and under 1.5% from code 3 up. The gain code sets k in steps of about
  3.5% (k = 1.467, 1.523, 1.575, 1.630 at gt = 00 to 11, `make stage-k` at tt, schematic).

## Production trim

The trim runs once, at 27 C and 1.2 V, in at most three enable cycles (pennon/trim.py). It uses
only the phases read through the front end's buffers and the model's nominal parameters
(pennon/nominal_params.json, the model at tt).

1. Enable at ft = 32, gt = 11. Read the steady frequency f32 and the growth rate sigma of the
   envelope below 150 mVpp. The record runs 32 us from the supply's rise (128 us with rng = 1):
   a slow part runs at 0.72 MHz at ft = 32 and is steady only from about 14 us. With w0 from f32 and the model's frequency shift with k,
   k = sqrt(2) (1 + sigma/w0).
2. Choose the lowest gain code whose k keeps 1.45 at the low end of the temperature and supply box
   and stays under 1.58 at its high end (k moves by -0.40% to +0.47% over the box, `make k-box`,
   schematic).
3. Compute ft from f32, the model's C(code) and its frequency shift between gt = 11 and the
   chosen gain code, and write both codes.
4. Enable and read f over a 24 us record (96 us with rng = 1). If it is further than half a step
   from 1 MHz, compute ft again from this reading and read once more.

A part that cannot be trimmed is refused and left at the default codes. The reasons are no
oscillation at gt = 11, k unread, no gain code with margin, too much gain, 1 MHz outside the code
range, no oscillation at the chosen codes, and a record that does not match its request.

Each range is trimmed on its own, with rng set before the first enable, and gives its own pair
of codes, which the platform's register keeps. The procedure is the same in both ranges. Its
times scale with the period and its target is 250 kHz with rng = 1, because the range scales the
impedance at the same shape, so the model's ratios hold. The bypass gates' resistance shifts the
two ranges apart by a code or so. Every one of ten fixed-seed mismatch samples at fast is read and
trimmed (rng = 0, sign-off trim_reads_k_mismatch). So is every one of ten at slow, which then start
within 9.94 us and drift at most 2.16% at -40 C, 1.08 V (`make trim-mismatch`, extracted core;
design notes item 42).

<!-- codes:begin -->
<!-- generated by tools/trim_codes from the sign-off's trim_box runs; do not edit by hand -->
Codes after the production trim at 27 C, 1.2 V (ft, gt1 gt0, and the trimmed frequency), sign-off run of 2026-12-26 16:56 UTC, CI on a clean clone of c4e7d99 (signoff run signoff/pennon_ring.toml), transistors, extracted core. A dash is a corner the range is not judged at.

| corner | rng = 0 (1 MHz) | rng = 1 (250 kHz) |
|---|---|---|
| tt | 24, 00 (1.0053 MHz) | 23, 00 (0.2506 MHz) |
| slow | 5, 00 (0.9940 MHz) | 3, 00 (0.2504 MHz) |
| fast | 57, 01 (1.0018 MHz) | 57, 01 (0.2495 MHz) |
| ss_bcs | 56, 00 (0.9979 MHz) | - |
| ff_wcs | 5, 01 (0.9986 MHz) | - |
<!-- codes:end -->

## Electrical characteristics

<!-- electrical:begin -->
<!-- generated by tools/datasheet_table from build/signoff/pennon_ring/spec/values.csv; do not edit by hand -->
Run: sign-off run of 2026-12-26 16:56 UTC, CI on a clean clone of c4e7d99 (signoff run signoff/pennon_ring.toml). Each cell is the worst value at that corner over the row's temperatures, supplies
and samples; a dash is a corner the row does not run at.

| row | limit | tt | slow | fast | ss_bcs | ff_wcs | worst | view |
|---|---|---|---|---|---|---|---|---|
| main_typical | 0.95 to 1.05 MHz | 1.0033 | - | - | - | - | 1.0033 | transistors, extracted core |
| main_phases | at most 2 deg | 0.1015 | 0.0995 | 0.1023 | 0.1185 | 0.0918 | 0.1185 | transistors, extracted core |
| freq_trimmed | 0.99 to 1.01 MHz | 1.0053 | 0.99404 | 1.0018 | 0.99788 | 0.99858 | 0.99404 | transistors, extracted core |
| drift | at most 5 % | 1.4139 | 1.902 | 0.242 | 1.1509 | 1.5948 | 1.902 | transistors, extracted core |
| phase_error | at most 2 deg | - | 0.36927 | 0.63557 | - | - | 0.63557 | transistors, extracted core |
| sideband | at most -40 dBc | -46.412 | -47.318 | -48.489 | -42.785 | -45.923 | -42.785 | transistors, extracted core |
| thd | at most 3 % | 1.2936 | 1.7817 | 1.6698 | 1.3073 | 1.9867 | 1.9867 | transistors, extracted core |
| startup | at most 20 us | 4.8616 | 6.9002 | 3.2276 | 4.1234 | 5.6375 | 6.9002 | transistors, extracted core |
| power | at most 360 uW | 162.71 | - | - | - | - | 162.71 | transistors, extracted core |
| thd_typical | at most 1 % (stretch) | 0.911 | - | - | - | - | 0.911 | transistors, extracted core |
| amplitude | at least 300 mVpp (stretch) | 729.45 | 591.27 | 766.23 | 682.28 | 664.35 | 591.27 | transistors, extracted core |
| cmfb_stability | at least 60 deg | 87.148 | 85.078 | 87.031 | 77.399 | 87.702 | 77.399 | transistors, schematic |
| servo_stability | at least 60 deg | 71.78 | 80.379 | 68.041 | 72.76 | 72.198 | 68.041 | transistors, extracted core |
| model_agreement | at most 1 % | 0.2779 | 0.3649 | 0.9921 | 0.0167 | 0.4227 | 0.9921 | model against transistors, extracted core |
| trim_reads_k | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, extracted core |
| trim_reads_k_mismatch | at most 0 | - | - | 0 | - | - | 0 | transistors, extracted core |
| disabled_current | at most 100 nA | 2.7084 | 0.31506 | 60.414 | 0.31498 | 60.414 | 60.414 | transistors, extracted core |
| disabled_current_rng1 | at most 100 nA | 2.704 | 0.31539 | 60.111 | 0.31533 | 60.111 | 60.111 | transistors, extracted core |
| sideband_20k | at most -40 dBc | -47.066 | -46.618 | -38.472 | - | - | -38.472 | transistors, extracted core |

250 kHz range (rng = 1), judged at tt, slow and fast:

| row | limit | tt | slow | fast | ss_bcs | ff_wcs | worst | view |
|---|---|---|---|---|---|---|---|---|
| trim_reads_k_low_range | at most 0 | 0 | 0 | 0 | - | - | 0 | transistors, extracted core |
| freq_trimmed_low_range | 0.2475 to 0.2525 MHz | 0.25059 | 0.25038 | 0.24948 | - | - | 0.25059 | transistors, extracted core |
| drift_low_range | at most 5 % | 1.4741 | 1.7104 | 0.5394 | - | - | 1.7104 | transistors, extracted core |
| thd_low_range | at most 3 % | 1.5857 | 2.3232 | 1.7494 | - | - | 2.3232 | transistors, extracted core |
| main_low_range | 0.2375 to 0.2625 MHz | 0.24742 | - | - | - | - | 0.24742 | transistors, extracted core |
| phases_low_range | at most 2 deg | 0.1814 | 0.1684 | 0.1879 | - | - | 0.1879 | transistors, extracted core |
| startup_low_range | at most 80 us | 10.77 | 7.4593 | 13.059 | - | - | 13.059 | transistors, extracted core |
| power_low_range | at most 360 uW | 91.326 | - | - | - | - | 91.326 | transistors, extracted core |
| amplitude_low_range | at least 300 mVpp (stretch) | 718.66 | 662.64 | 678 | - | - | 662.64 | transistors, extracted core |
| sideband_low_range | at most -40 dBc | -50.413 | -37.357 | -50.546 | - | - | -37.357 | transistors, extracted core |
<!-- electrical:end -->

The model_agreement row compares the model's frequency at default codes with the transistor ring
at the same corner. At fast it is met with 0.008% to spare, because the model over-estimates the
ring's large-signal frequency shift there (design notes item 41). The frequency trimmed, drift and THD rows come from one production trim
a corner at 27 C, 1.2 V (the trim_box bench), drift and THD as the worst of the four corners of
-40 and 85 C and 1.08 and 1.32 V after that trim. The phase error row is
3 sigma of 30 fixed-seed mismatch samples. With rng = 1, ten fixed-seed samples of the ring give
mean + 3 sigma of 0.445 deg at slow and 1.171 deg at fast (`make model-mismatch RNG=1`, ring bench,
extracted core). The drawn core adds a fixed quadrature error of about 0.1 deg without mismatch
(main_phases; design notes item 40). The stretch rows gate nothing.

## The model

The model integrates the ring's equation, C dv/dt = i(v_prev, v), for the four differential
nodes with one crossover. The current i is a table of the stage's DC current into its output
against its input and its own voltage, and C(code) is a line through codes 0 and 63. Both come
from stage 2 characterised in place in the whole macro at the corner (the `model` bench). It gives
the frequency against code, temperature (both resistors' TC1) and k, the amplitude and THD
against k, the phase error under stage spreads, and an estimate of phase noise. The model's own
records are in doc/model-records.md.

Phase noise is an estimate only. ngspice has no periodic noise analysis, so it comes from .noise
of one stage (the white noise current at its output) and the ring's impulse sensitivity,
Gamma_rms^2 = 2/(N^2 cos^2(pi/N)) = 1/4 for each of the four nodes, which are taken as equal and
uncorrelated. Flicker noise and the bias's own noise are not in it. At the trimmed codes (gt = 00,
code 25 in the model) it reads -90.1 dBc/Hz at 10 kHz and -110.1 dBc/Hz at 100 kHz at tt, and
-90.0 and -110.0 dBc/Hz at slow, where the amplitude is smallest (`make model-records`, the
parameters of the `model` bench at each corner on the extracted core). The loads make about half of the stage's noise at
1 MHz, the loss resistors 15%, and the stage's noise factor over its loss resistors is 6.7 (`make
stage-noise` at tt, gt = 01, schematic).

## Curves

![the eight phases at tt, default codes](img/ring_tt.png)

*The eight phases and the start-up at tt, default codes (`make docs-plots`, ring bench,
extracted core).*

![start-up at tt](img/startup_tt.png)

*Start-up at tt, default codes: the differential envelopes from enable to the steady level
(`make datasheet-plots` from the ring bench's record of `make ring`, extracted core). 200 mVpp is
reached 4.86 us after en, as the sign-off's startup row at tt.*

![frequency against trim code](img/f_code.png)

*Frequency against the trim code at gt = 11 at the five corners (`make datasheet-plots`, model).
The model is within 0.5% of the transistor ring at codes 0, 24 and 63 at tt (`make ring-codes`,
extracted core: 1.4136, 1.0262 and 0.7097 MHz).*

![drift against temperature](img/drift_temp.png)

*Frequency against temperature after the model's trim to 1 MHz at each corner's trimmed gain code (`make
datasheet-plots`, model). The model moves only the loss resistor by both resistors' TC1 and holds
k and C, so supply and the devices' own temperature terms are not in this curve. The drift row
above is the transistor figure over temperature and supply.*

![THD against gain code](img/thd_gain.png)

*THD of the differential outputs against the gain code at the trimmed code of each corner (`make
datasheet-plots`, model). The thd row above is taken on the single-ended outputs of the
transistor ring.*

![one stage's DC transfer](img/stage_dc_tt.png)

*One stage's differential DC transfer and incremental gain at tt, gt = 11 (`make docs-plots`,
benches/stage_dc.sp, schematic).*

## Area

The drawn core (four stages with their loss resistors, 3R range segments, bypass gates and fixed
MIMs) is 423.3 x 502.6 um (212,750 um2), of which the fixed MIM is 12,106 um2, and passes DRC and
LVS (`signoff run signoff/pr_core.toml`). The bias, the eight trim arrays and the kick are not
drawn. The trim arrays' MIM alone is 8 x 63 x 31.1 um2 = 15,700 um2, so the macro holds
27,806 um2 of MIM in all (layout for the fixed MIM, schematic for the arrays), 15.9% of the kit's
recommended MIM area per chip (MIM.gR, 174,800 um2). The second range adds no MIM: it scales the
resistors and the transconductance instead.

![the drawn core](img/pr_core.png)

*pr_core as drawn by layout/pr_core.tcl (`make layout-png`): the eight fixed MIMs in one row, the
four stages' transistors, and below them the resistor rows (loss resistors and three-quarter Rs,
quarter Rs, the bypass gates, then the eight 3R segments as towers over two rows).*

## Not met

These stand in `signoff/pending` with their figures:

- The 20 kHz, 20 mV supply tone gives -38.5 dBc at fast against -40 dBc (tt and slow are met),
  and df/dVDD at the trimmed codes is +1.62%/V at ss_bcs and -0.56%/V at ff_wcs against the
  plan's 0.5%/V (design notes item 39).
- With rng = 1 at slow the ring runs at 0.189 MHz at default codes, so the lower sideband of the
  200 kHz tone falls at 11 kHz, where the supply bench cannot separate it from the record's
  low-frequency content (-37.4 dBc read).
- With rng = 1 the slow corner trims to code 3, one code short of the plan's reach of four codes
  at each end.
- The frequency step is 1.51 to 1.55% at codes 0 to 2 against the plan's 1.5%, and C(63) is 1.414
  of the centre code's C against the plan's 1.43.
- The model at 250 kHz gives 0.3487 MHz against the transistor ring's 0.3415 MHz at fast, 2.10%
  against the plan's 1%, and at tt and slow its DC table finds no operating point with rng = 1
  (`make model-low-range`, extracted core; design notes item 43).
- The amplitude-control loop (pin agc) is not built, and the bias, trim arrays and kick have no
  layout, so the macro is not assembled and has no LEF.
- signoff labels every row "on the schematic" because the bias, the trim arrays and the kick have
  no layout. The view column above says what was simulated, and tools/extracted_view checks it in
  CI.

# pennon-ring: review table

For each finding of the plan's design review (R1 to R9) and each case of the second review of the
plan, the test or run that shows it handled, or plainly that none does yet. View: every figure
here is from the schematic view (transistor netlists of spice/, kit models, ngspice 45); no layout
exists yet. "sign-off" means `signoff run signoff/pennon_ring.toml` (CI runs it whole); the figures
quoted from it are from the run of 2026-12-25 06:23 UTC on the design as committed. `make X`
targets run one bench at one corner (CORNER=tt unless a corner is named).

## Design review of the plan

| finding | handled by | shown by | status |
|---|---|---|---|
| R1 k window not held by degeneration | replica servo in pr_bias, k = (m/n) R/Ra, n and m from a unit sub-mirror; light degeneration; gain code on m | `make stage-fixed` (tt, -40/27/85 C): k 1.5879/1.5754/1.5842 with the servo against 1.7587/1.5754/1.4390 at a fixed tail current (5.73 uA, the servo's choice at 27 C); `make stage-k CORNER=slow/fast`; servo_stability row (sign-off: 65.0 deg slow, 70.5 tt, 73.9 fast); k under mismatch: sigma 1.38% over seeds 1..20 at tt (design-notes item 13); THD rows met at every corner (worst 2.12%) | handled; the 1% sigma aim for k is not reached (1.38%) |
| R2 degeneration formula; stack at slow | split-tail Rs (Rs/2 a side); vcmref from a Vgs replica; 8u/4u pair (design-notes item 14) | `make stack CORNER=slow` (benches/stack.sp, gt = 11, 15..25 us): least tail Vds 0.344 V, least load Vsd 0.234 V, least pair Vds 0.222 V, highest output 0.846 V (budget: tail >= 0.10 V, load >= 0.15 V) | handled |
| R3 kick before the ring has gain | rdy level in pr_bias; pr_kick holds stage 1 while rdy is low and 1.0 (ff) to 3.3 us (ss) after | startup row (sign-off: 4.29 us tt, 7.12 slow, 2.36 fast); mode runs at tt, slow, fast, all started and sustained: `make mode-en-ramp` (t_start from the ramp's start 10.8 / 14.4 / 9.8 us), `make mode-reenable` (en low at 26 us, high 0.5 us later: 3.80 / 6.45 / 1.98 us after the second edge), `make mode-vdd-ramp` (en high from t = 0, vdd over 10 us: 8.95 / 13.2 / 12.6 us from t = 0), `make mode-rail-high` (outputs pulled to vdd until 0.9 us: 4.28 / 7.12 / 2.37 us), `make mode-rail-low` (tt: 4.29 us); `make mode-kick-off` (kick held: 0.000 mVpp over the last 10 us at tt, slow and fast; rdy at 1.77 / 2.03 / 1.57 us) | handled |
| R4 gain code read from amplitude | k from the start-up growth rate below 150 mVpp, nominal parameters only (pennon/trim.py, pennon/nominal.py) | trim bench at every corner (sign-off: k read 1.5874 tt, 1.5877 slow, 1.5997 fast; gt = 01 chosen at each; project row trim_reads_k met: no flag); tests/test_measure.py (k from a synthetic growing sine; through a hold and release; a kick above small signal refused); tests/test_trim.py (no code meets the margin: flagged) | handled |
| R5 a decaying ring passes | one sustained check guards every ring figure; t_start is the last time below 200 mVpp; one ngspice process a chip run; T, V, codes, run id checked in a sidecar | tests/test_measure.py (decaying sine not sustained), tests/test_trim.py (stale record refused), tests/test_ring_post.py; `make mode-gt00 CORNER=slow`: at gt = 00 the ring is below 200 mVpp at 25 us and no figure is printed (at tt and fast, gt = 00 does oscillate: its figures are printed) | handled; a part that never oscillates is shown only on the synthetic chip (tests), not on a circuit |
| R6 model cannot match at default codes | the shift with k measured on the ring (pennon/nominal.py) for the trim | none: the model bench and its row are issue 3's | open: signoff/pending (pennon_ring:spec:model_agreement, pennon_ring_model) |
| R7 CMFB take-off trap | loads mirrored from the servoed tail (vload); CMFB drives a parallel PMOS share, sign stated in pr_cmfb; the ring's CM loop kept below 1 (8u/4u pair) | cmfb_stability row (sign-off: 90.1 to 90.8 deg); `make stage-cm` at tt/slow/fast: slope -0.22/-0.20/-0.25, -0.26 at fast 1.08 V; `make stage-dc`: output CM moves -3.2 mV from 0 to 0.4 V in | output CM at the ft/gt extremes not printed yet (issue 3) |
| R8 drift budget missed resistor corners | composite sized for TC1 = 0 at typ | `make res-tc CORNER=tt/slow/fast`: -0.3, -121, +182 ppm/K; drift row at every corner (sign-off: worst 1.31%) | handled |
| R9 CI time undercounted | trim in at most three runs plus one at the row's T, V; drift and THD from the same runs | CI wall time recorded in the README | handled |

## Second review of the plan (cases entered here, as this project's review table)

1. **The start-up kick too large for the trim to read k.** Held for the plan (100 mV on o1
   would start the mode near 540 mVpp). Built: pr_kick holds o1 near +11 mV with a push-pull
   current of ~2 uA into the shunted stage 1, so the ring is let go at ~70 mVpp at tt; the
   growth fit reads only below 150 mVpp and refuses a record that does not grow as one
   exponential there (tests/test_measure.py: test_growth_refuses_a_kick_above_small_signal, a
   540 mVpp kick; test_k_read_through_the_kick_hold_and_release). k read against the stage AC
   bench (`make stage-k`) at tt: 1.5899 against 1.5754 at gt = 11 (+0.9%), 1.5403/1.5279,
   1.4917/1.4808; the trim chooses gt = 01 at tt, slow and fast. The case stays as a row of the
   project's configuration: trim_reads_k (the trim raises no flag, every process corner),
   met. Status: fixed.
2. **A tester on the unbuffered outputs shifts the trimmed frequency.** Held for the plan: the
   ph pins are the integrator nodes, and 1 pF more on two of them moves f by about 5.6%.
   Handled in the chip interface (pennon/chip.py, module text) and the datasheet
   (docs/datasheet.md, "Outputs and their load" and "Production trim"): the tester reads the
   outputs only through the front end's permanently connected buffers, with the same 0.2 pF per
   phase in test and in service; no pad or probe may touch a ph node. Every simulated trim run
   and every row run connects the same 0.2 pF. Status: fixed (in the interface and the
   datasheet; no circuit change).

# pennon-ring: review table

For each finding of the plan's design review (R1 to R9) and each case of the second review of the
plan, the test or run that shows it handled, or plainly that none does yet. Views: every figure
here is from the schematic view (transistor netlists of spice/, kit models, ngspice 45); no
layout exists yet. "sign-off" means `signoff run signoff/pennon_ring.toml` (CI runs it whole);
`make X` targets run one bench at one corner (CORNER=tt unless named).

## Design review of the plan

| finding | handled by | shown by | status |
|---|---|---|---|
| R1 k window not held by degeneration | replica servo in pr_bias, k = (m/n) R/Ra; light degeneration; gain code on m | `make stage-fixed` (tt, -40/27/85 C): k 1.5735/1.5742/1.5757 with the servo against 1.7606/1.5742/1.4339 at a fixed tail current; servo_stability row at three corners (sign-off: 86.3 to 93.7 deg); THD rows | k over temperature shown at tt only; at slow and fast, and under mismatch (k spread ~6.5% sigma, design-notes item 13), still open for issue 3 |
| R2 degeneration formula; stack at slow | split-tail Rs (Rs/2 a side); vcmref from a Vgs replica (0.699 V tt, 0.736 V slow, `make stage-k`) | none yet: the transient at slow, gt = 11, printing the least tail and load Vds over a cycle is not built | open: listed in signoff/pending (pennon_ring_stack_slow) |
| R3 kick before the ring has gain | rdy level in pr_bias; pr_kick holds stage 1 while rdy is low and ~1.9 us after (1.0 us at ff) | startup row (sign-off); `make mode-en-ramp` (tt): starts, 0.9986 MHz, t_start 9.05 us after the ramp begins; `make mode-reenable` (tt): en low at 16 us, high 0.5 us later, restarts, t_start 2.78 us after the second edge; `make mode-kick-off` (tt): kick held, largest differential 0.000 mVpp over the last 10 us, rdy at 1.36 us | vdd ramped with en high and start from either output rail: not built yet (pending: pennon_ring_modes_vdd_rail) |
| R4 gain code read from amplitude | k from the start-up growth rate, nominal parameters only (pennon/trim.py, pennon/nominal.py) | trim bench at every corner (sign-off); tests/test_measure.py (k from a synthetic growing sine; through a hold and release; a kick above small signal refused); tests/test_trim.py (no code meets the margin: flagged) | handled at tt, slow, fast (see README) |
| R5 a decaying ring passes | one sustained check guards every ring figure; t_start is the last time below 200 mVpp; one ngspice process a chip run; T, V, codes, run id checked in a sidecar | tests/test_measure.py (decaying sine not sustained), tests/test_trim.py (stale record refused), tests/test_ring_post.py; sign-off: a mismatch sample that grew too slowly printed no figure (design-notes item 13) | handled; the run at gt = 00 on a part that does not oscillate is not built yet (pending: pennon_ring_gt00_dead) |
| R6 model cannot match at default codes | the shift with k measured on the ring (pennon/nominal.py) for the trim | none: the model bench and its row are issue 3's | open: pending (pennon_ring:spec:model_agreement, pennon_ring_model) |
| R7 CMFB take-off trap | loads mirrored from the servoed tail (vload); CMFB drives a parallel PMOS share, sign stated in pr_cmfb | cmfb_stability row at three corners (sign-off: 90.2 to 91.2 deg); `make stage-dc`: output CM moves -1.5 mV from 0 to 0.4 V in | output CM at ft/gt extremes not yet printed (issue 3) |
| R8 drift budget missed resistor corners | composite sized for TC1 = 0 at typ | `make res-tc CORNER=tt/slow/fast`: -0.3, -121, +182 ppm/K; drift row at every corner (sign-off) | handled |
| R9 CI time undercounted | trim in at most three runs plus one at the row's T, V; drift and THD from the same runs | CI wall time recorded in the README | handled |

## Second review of the plan (cases entered here, as this project's review table)

1. **The start-up kick too large for the trim to read k.** Held for the plan (100 mV on o1
   would start the mode near 540 mVpp). Built: pr_kick holds o1 near +11 mV with a push-pull
   current of ~2.1 uA into the shunted stage 1, so the ring is let go at ~70 mVpp (`make ring`,
   tt: the quadrature envelope is 66..72 mVpp at the release); the growth fit reads only below
   150 mVpp and refuses a record that does not grow as one exponential there
   (tests/test_measure.py: test_growth_refuses_a_kick_above_small_signal, a 540 mVpp kick;
   test_k_read_through_the_kick_hold_and_release). k read against the stage AC bench
   (`make stage-k`) at tt: 1.5844 against 1.5742 at gt = 11 (+0.65%), and the trim at tt
   chooses gt = 01 (k 1.473). Start-up at tt is 3.92 us. Status: fixed.
2. **A tester on the unbuffered outputs shifts the trimmed frequency.** Held for the plan: the
   ph pins are the integrator nodes, and 1 pF more on two of them moves f by about 5.6%.
   Handled in the chip interface (pennon/chip.py, the Chip class) and the datasheet
   (docs/datasheet.md, "Outputs" and "Production trim"): the tester reads the outputs only
   through the front end's permanently connected buffers, with the same 0.2 pF per phase in test
   and in service; no pad or probe may touch a ph node. Every simulated trim run and every row
   run connects the same 0.2 pF. Status: fixed (in the interface and datasheet; no circuit
   change).

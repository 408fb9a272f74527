* pennon_ring
.subckt pennon_ring vdd vss iref en rng ft5 ft4 ft3 ft2 ft1 ft0 gt1 gt0
+ ph000 ph045 ph090 ph135 ph180 ph225 ph270 ph315
Xcore vdd vss ph000 ph180 ph045 ph225 ph090 ph270 ph135 ph315 vtail vtail3 vload vload3 vcmb vcmref
+ rngi rngb pr_core
Xbias vdd vss iref en rng gt1 gt0 vtail vtail3 vload vload3 vcmb vcmref rngi rngb rdy pr_bias

* TRIM ARRAYS
* one array per output on the same code, so every tau moves together
Xt000 ph000 vss ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt045 ph045 vss ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt090 ph090 vss ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt135 ph135 vss ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt180 ph180 vss ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt225 ph225 vss ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt270 ph270 vss ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt315 ph315 vss ft5 ft4 ft3 ft2 ft1 ft0 pr_trim

* KICK
* Only stage 1's kick is active. The other three pairs carry its output devices alone, held off,
* so that every output is loaded alike.
Xkick vdd vss rdy ph000 ph180 pr_kick
Xkd2 vdd vss ph045 ph225 pr_kick_load
Xkd3 vdd vss ph090 ph270 pr_kick_load
Xkd4 vdd vss ph135 ph315 pr_kick_load
.ends pennon_ring

* pennon_ring: top of the macro (pennon-ring), 1 MHz sine in eight phases 45 degrees apart
* The core (four lossy integrators, one crossover), the bias with the replica servo that sets k,
* one capacitor trim array per output, and the start-up kick on stage 1. No logic: enable,
* trim codes and the reference are pins. phNNN lags ph000 by NNN degrees.
* Default codes (the trim register's reset, outside the macro): ft = 26 (tt design centre),
* gt = 11 (highest k).
.subckt pennon_ring vdd vss iref en ft5 ft4 ft3 ft2 ft1 ft0 gt1 gt0
+ ph000 ph045 ph090 ph135 ph180 ph225 ph270 ph315
Xcore vdd vss ph000 ph180 ph045 ph225 ph090 ph270 ph135 ph315 vtail vload vcmb vcmref pr_core
Xbias vdd vss iref en gt1 gt0 vtail vload vcmb vcmref rdy pr_bias
* one trim array per output, all on the same code: each tau = R*C(code) moves together
Xt000 ph000 vss ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt045 ph045 vss ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt090 ph090 vss ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt135 ph135 vss ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt180 ph180 vss ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt225 ph225 vss ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt270 ph270 vss ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
Xt315 ph315 vss ft5 ft4 ft3 ft2 ft1 ft0 pr_trim
* the kick on stage 1; the other three pairs carry identical released kicks (rdy tied high)
* so that every output is loaded alike (phase error budget: every output equally loaded)
Xkick vdd vss rdy ph000 ph180 pr_kick
Xkd2 vdd vss vdd ph045 ph225 pr_kick
Xkd3 vdd vss vdd ph090 ph270 pr_kick
Xkd4 vdd vss vdd ph135 ph315 pr_kick
.ends pennon_ring

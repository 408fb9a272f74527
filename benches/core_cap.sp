pennon-ring core bench: capacitance of each output of the drawn core
.include spice/pr_gm.spice
.include spice/pr_bias.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg
Ven en 0 {vdd}
Vg1 gt1 0 {vdd}
Vg0 gt0 0 {vdd}
Vrng rng 0 0
Xb vdd 0 iref en rng gt1 gt0 vtail vtail3 vload vload3 vcmb vcmref rngi rngb rdy pr_bias

* CORE AND PROBES
Xc vdd 0 o1p o1n o2p o2n o3p o3n o4p o4n vtail vtail3 vload vload3 vcmb vcmref rngi rngb pr_core
Io1p 0 o1p dc 0 ac 0
Io1n 0 o1n dc 0 ac 0
Io2p 0 o2p dc 0 ac 0
Io2n 0 o2n dc 0 ac 0
Io3p 0 o3p dc 0 ac 0
Io3n 0 o3n dc 0 ac 0
Io4p 0 o4p dc 0 ac 0
Io4n 0 o4n dc 0 ac 0

.control
set num_threads=1
set noaskquit
op
let vcm = (v(o1p) + v(o1n) + v(o2p) + v(o2n) + v(o3p) + v(o3n) + v(o4p) + v(o4n)) / 8
echo "vout_cm = $&vcm"

* NODE CAPACITANCE
* At 20 MHz a stage's gain is below 0.1 and R is 20 times the node's reactance, so Im(1/v) over
* 2 pi f is the output's own capacitance.
alter @io1p[acmag] = 1
ac lin 1 20meg 20meg
let cnode = 1e15 * imag(1 / v(o1p)) / (2 * pi * 20e6)
set co1p = "$&cnode"
echo "c_o1p_ff = $&cnode"
alter @io1p[acmag] = 0
alter @io1n[acmag] = 1
ac lin 1 20meg 20meg
let cnode = 1e15 * imag(1 / v(o1n)) / (2 * pi * 20e6)
set co1n = "$&cnode"
echo "c_o1n_ff = $&cnode"
alter @io1n[acmag] = 0
alter @io2p[acmag] = 1
ac lin 1 20meg 20meg
let cnode = 1e15 * imag(1 / v(o2p)) / (2 * pi * 20e6)
set co2p = "$&cnode"
echo "c_o2p_ff = $&cnode"
alter @io2p[acmag] = 0
alter @io2n[acmag] = 1
ac lin 1 20meg 20meg
let cnode = 1e15 * imag(1 / v(o2n)) / (2 * pi * 20e6)
set co2n = "$&cnode"
echo "c_o2n_ff = $&cnode"
alter @io2n[acmag] = 0
alter @io3p[acmag] = 1
ac lin 1 20meg 20meg
let cnode = 1e15 * imag(1 / v(o3p)) / (2 * pi * 20e6)
set co3p = "$&cnode"
echo "c_o3p_ff = $&cnode"
alter @io3p[acmag] = 0
alter @io3n[acmag] = 1
ac lin 1 20meg 20meg
let cnode = 1e15 * imag(1 / v(o3n)) / (2 * pi * 20e6)
set co3n = "$&cnode"
echo "c_o3n_ff = $&cnode"
alter @io3n[acmag] = 0
alter @io4p[acmag] = 1
ac lin 1 20meg 20meg
let cnode = 1e15 * imag(1 / v(o4p)) / (2 * pi * 20e6)
set co4p = "$&cnode"
echo "c_o4p_ff = $&cnode"
alter @io4p[acmag] = 0
alter @io4n[acmag] = 1
ac lin 1 20meg 20meg
let cnode = 1e15 * imag(1 / v(o4n)) / (2 * pi * 20e6)
set co4n = "$&cnode"
echo "c_o4n_ff = $&cnode"
alter @io4n[acmag] = 0

* SPREAD
compose caps values $co1p $co1n $co2p $co2n $co3p $co3n $co4p $co4n
let cmean = mean(caps)
let cdev = 100 * vecmax(abs(caps - cmean)) / cmean
echo "c_mean_ff = $&cmean"
echo "cap_dev_pct = $&cdev"
.endc
.end

pennon-ring block bench: loss-resistor composite (rsil + rhigh) against temperature, and its noise

* RESISTORS
* Each resistor is fed 1 uA, so its voltage is its resistance in MOhm.
* rsil alone
Is 0 a dc 1u ac 1
Rsa a 0 1e12
XRs a 0 0 rsil w=0.5u l=1274u b=0
* rhigh alone
Ih 0 b dc 1u ac 1
Rsb b 0 1e12
XRh b 0 0 rhigh w=2.5u l=40.7u b=0
* the loss resistor's composite, as in pr_stage
Ic 0 c 1u
Rsc c 0 1e12
XRc1 c m 0 rsil w=0.5u l=1274u b=0
XRc2 m 0 0 rhigh w=2.5u l=40.7u b=0

.control
set num_threads=1
set noaskquit

* TEMPERATURE SWEEP
dc temp -40 85 1
let rs = v(a)*1e6
let rh = v(b)*1e6
let rc = v(c)*1e6
meas dc rsil_27 find rs at=27
meas dc rhigh_27 find rh at=27
meas dc rcomp_27 find rc at=27
meas dc rsil_m40 find rs at=-40
meas dc rsil_85 find rs at=85
meas dc rhigh_m40 find rh at=-40
meas dc rhigh_85 find rh at=85
meas dc rcomp_m40 find rc at=-40
meas dc rcomp_85 find rc at=85
meas dc rcomp_max max rc
meas dc rcomp_min min rc
let tc1_rsil_ppm = (rsil_85 - rsil_m40)/125/rsil_27*1e6
let tc1_rhigh_ppm = (rhigh_85 - rhigh_m40)/125/rhigh_27*1e6
let tc1_comp_ppm = (rcomp_85 - rcomp_m40)/125/rcomp_27*1e6
let comp_span_pct = (rcomp_max - rcomp_min)/rcomp_27*100
let comp_m40_pct = (rcomp_m40/rcomp_27 - 1)*100
let comp_85_pct = (rcomp_85/rcomp_27 - 1)*100
print tc1_rsil_ppm tc1_rhigh_ppm tc1_comp_ppm comp_span_pct comp_m40_pct comp_85_pct

* THERMAL NOISE AT 27 C
* output noise over 1 kHz to 100 kHz against 4kTR in the same band, 1 for full thermal noise
option temp=27
noise v(a) Is lin 100 1k 100k
let noise_rsil = onoise_total/sqrt(4*1.380649e-23*300.15*dc1.rsil_27*99e3)
print noise_rsil
noise v(b) Ih lin 100 1k 100k
let noise_rhigh = onoise_total/sqrt(4*1.380649e-23*300.15*dc1.rhigh_27*99e3)
print noise_rhigh
.endc
.end

pennon-ring block bench: loss-resistor composite (rsil + rhigh) against temperature, and its noise
* Answers two questions of the tool notes before sizing: do rsil and rhigh keep their TC1 in the
* kit's model, and do both make thermal noise in .noise. The composite is the one in pr_stage
* (rsil 0.5u x 1274u + rhigh 2.5u x 40.7u = 40 kOhm at tt). Each resistor is fed 1 uA; its voltage
* is its resistance in MOhm. The resistor corner (typ, wcs, bcs) is the sign-off corner's.
Is 0 a dc 1u ac 1
Rsa a 0 1e12
XRs a 0 0 rsil w=0.5u l=1274u b=0
Ih 0 b dc 1u ac 1
Rsb b 0 1e12
XRh b 0 0 rhigh w=2.5u l=40.7u b=0
Ic 0 c 1u
Rsc c 0 1e12
XRc1 c m 0 rsil w=0.5u l=1274u b=0
XRc2 m 0 0 rhigh w=2.5u l=40.7u b=0
.control
set noaskquit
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
* thermal noise at 27 C: integrated output noise (1 kHz..100 kHz) of each resistor fed by a
* noiseless current source, against 4kTR over the same band (1 means full thermal noise)
option temp=27
noise v(a) Is lin 100 1k 100k
let noise_rsil = onoise_total/sqrt(4*1.380649e-23*300.15*dc1.rsil_27*99e3)
print noise_rsil
noise v(b) Ih lin 100 1k 100k
let noise_rhigh = onoise_total/sqrt(4*1.380649e-23*300.15*dc1.rhigh_27*99e3)
print noise_rhigh
.endc
.end

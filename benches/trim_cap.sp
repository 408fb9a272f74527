* trim_cap: capacitance of one pr_trim array at `top` per code, .ac at 1 MHz (pennon-ring)

* CODE BITS
.param code=24
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32) - 2*floor(code/64)}

* PROBE AND PINS
* top held at the ring's output common mode
Vtop top 0 dc 0.70 ac 1
Vg5 g5 0 {vdd*b5}
Rg5 g5 ft5 1k
Vg4 g4 0 {vdd*b4}
Rg4 g4 ft4 1k
Vg3 g3 0 {vdd*b3}
Rg3 g3 ft3 1k
Vg2 g2 0 {vdd*b2}
Rg2 g2 ft2 1k
Vg1 g1 0 {vdd*b1}
Rg1 g1 ft1 1k
Vg0 g0 0 {vdd*b0}
Rg0 g0 ft0 1k

* ARRAY
Xt top 0 ft5 ft4 ft3 ft2 ft1 ft0 pr_trim

.control
set num_threads=1
set rp = $curplot
* results start at zero, so a run that fails leaves C = 0 (never a plausible old value)
let yr = vector(64)*0
let yi = vector(64)*0
let hr = vector(64)*0
let hi = vector(64)*0

* EVERY CODE AT 1 MHz AND 200 MHz
let n = 0
while n < 64
  alterparam code = $&n
  reset
  ac lin 1 1meg 1meg
  let y = -i(vtop)
  set ap = $curplot
  ac lin 1 200meg 200meg
  let y = -i(vtop)
  set hp = $curplot
  setplot $rp
  let yr[n] = real({$ap}.y)
  let yi[n] = imag({$ap}.y)
  let hr[n] = real({$hp}.y)
  let hi[n] = imag({$hp}.y)
  let n = n + 1
end

* STEPS
let w = 2*pi*1e6
let cc = yi/w
let cu = (cc[63] - cc[0])/63
* The rest of the node is taken as a fixed multiple of C(24), because all of it is MIM and scales
* with the array. The factor puts the array's 1.168 pF C(24) on the 4.12 pF node of the model at tt.
let cfix = cc[24]*(4.12/1.168 - 1)
let dstep = 0
let fstep = 0
let n = 0
while n < 63
  let dc = cc[n+1] - cc[n]
  let d = abs(dc/cu - 1)
  if d > dstep
    let dstep = d
  end
  let s = dc/(cc[n+1] + cfix)
  if s > fstep
    let fstep = s
  end
  let n = n + 1
end

* SWITCH TIME CONSTANTS
* At 200 MHz Ron shows above the off bits' leakage, and 1/(Y(2^k) - Y(0)) = Ron + 1/(jwC).
let tmax = 0
let k = 0
let b = 1
while k < 6
  let zr = hr[b] - hr[0]
  let zi = hi[b] - hi[0]
  let m2 = zr*zr + zi*zi
  let rs = zr/m2
  let cb = cc[b] - cc[0]
  let tau = rs*cb*1e9
  echo "tau_ns_bit$&k = $&tau"
  if tau > tmax
    let tmax = tau
  end
  let k = k + 1
  let b = 2*b
end

* FIGURES
let f0 = cc[0]*1e15
let f1 = cc[1]*1e15
let f24 = cc[24]*1e15
let f31 = cc[31]*1e15
let f32 = cc[32]*1e15
let f62 = cc[62]*1e15
let f63 = cc[63]*1e15
let fu = cu*1e15
let dpct = dstep*100
let fpct = fstep*100
let r0 = (cc[0] + cfix)/(cc[24] + cfix)
let r63 = (cc[63] + cfix)/(cc[24] + cfix)
let cuc0 = cu/(cc[0] + cfix)*100
echo "c_ft00_ff = $&f0"
echo "c_ft01_ff = $&f1"
echo "c_ft24_ff = $&f24"
echo "c_ft31_ff = $&f31"
echo "c_ft32_ff = $&f32"
echo "c_ft62_ff = $&f62"
echo "c_ft63_ff = $&f63"
echo "cu_ff = $&fu"
echo "residual_ff = $&f0"
echo "step_dnl_pct = $&dpct"
echo "fstep_max_pct = $&fpct"
echo "c0_ratio = $&r0"
echo "c63_ratio = $&r63"
echo "cu_c0_pct = $&cuc0"
echo "tau_max_ns = $&tmax"
.endc
.end

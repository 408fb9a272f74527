* pr_trim: 6-bit binary capacitor trim array on one ring output (pennon-ring)
* C(code) = C0 + code*Cu at `top`. Bit k is 2^k unit cap_cmim, each a separate instance so the
* binary weights match (the MIM has a perimeter term, CJSW = 40 aF/um, besides 1.5 fF/um2 of
* area: equal units keep the ratio exact, and each unit draws its own mismatch sample).
* Each bit's bottom plates join on one net b<k>, switched to vss by one NMOS whose width is
* 2^k unit widths (switch scaled with the bit, so Ron*Cbit is the same for every bit).
* Gate on ft<k>: static CMOS level, 1.08..1.32 V; high = bit in.
* Off, the bottom plate floats on the switch's drain junction, gate overlap and its wiring (~0.45 fF a
* unit): that residual is in series with the unit and counts in C(0) (benches/trim_cap.sp).
* Unit: 5.40u x 5.40u = 1.5*29.16 + 0.04*21.6 = 44.60 fF drawn; less the series residual it
*   steps C by Cu ~44.1 fF (architecture section 3: Cu/C0 in 1.502..1.522%, C0 ~2.92 pF).
* Switch: unit W/L = 0.15u/0.13u, Ron ~5.7 kOhm at ss, -40 C, 1.08 V gate (851 Ohm*um):
*   Ron*Cu ~0.25 ns <= 1 ns with 4x margin; minimum width keeps the off residual small.
.subckt pr_trim top vss ft5 ft4 ft3 ft2 ft1 ft0
* switches: W = 2^k * 0.15u, one finger each (<= 10 um a finger); ng=1: as=ad=W*0.34u,
* ps=pd=2*(W+0.34u)
XM5 b5 ft5 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
XM4 b4 ft4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XM3 b3 ft3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XM2 b2 ft2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM1 b1 ft1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM0 b0 ft0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* bit 5: 32 units
XC5_01 top b5 cap_cmim w=5.58u l=5.58u
XC5_02 top b5 cap_cmim w=5.58u l=5.58u
XC5_03 top b5 cap_cmim w=5.58u l=5.58u
XC5_04 top b5 cap_cmim w=5.58u l=5.58u
XC5_05 top b5 cap_cmim w=5.58u l=5.58u
XC5_06 top b5 cap_cmim w=5.58u l=5.58u
XC5_07 top b5 cap_cmim w=5.58u l=5.58u
XC5_08 top b5 cap_cmim w=5.58u l=5.58u
XC5_09 top b5 cap_cmim w=5.58u l=5.58u
XC5_10 top b5 cap_cmim w=5.58u l=5.58u
XC5_11 top b5 cap_cmim w=5.58u l=5.58u
XC5_12 top b5 cap_cmim w=5.58u l=5.58u
XC5_13 top b5 cap_cmim w=5.58u l=5.58u
XC5_14 top b5 cap_cmim w=5.58u l=5.58u
XC5_15 top b5 cap_cmim w=5.58u l=5.58u
XC5_16 top b5 cap_cmim w=5.58u l=5.58u
XC5_17 top b5 cap_cmim w=5.58u l=5.58u
XC5_18 top b5 cap_cmim w=5.58u l=5.58u
XC5_19 top b5 cap_cmim w=5.58u l=5.58u
XC5_20 top b5 cap_cmim w=5.58u l=5.58u
XC5_21 top b5 cap_cmim w=5.58u l=5.58u
XC5_22 top b5 cap_cmim w=5.58u l=5.58u
XC5_23 top b5 cap_cmim w=5.58u l=5.58u
XC5_24 top b5 cap_cmim w=5.58u l=5.58u
XC5_25 top b5 cap_cmim w=5.58u l=5.58u
XC5_26 top b5 cap_cmim w=5.58u l=5.58u
XC5_27 top b5 cap_cmim w=5.58u l=5.58u
XC5_28 top b5 cap_cmim w=5.58u l=5.58u
XC5_29 top b5 cap_cmim w=5.58u l=5.58u
XC5_30 top b5 cap_cmim w=5.58u l=5.58u
XC5_31 top b5 cap_cmim w=5.58u l=5.58u
XC5_32 top b5 cap_cmim w=5.58u l=5.58u
* bit 4: 16 units
XC4_01 top b4 cap_cmim w=5.58u l=5.58u
XC4_02 top b4 cap_cmim w=5.58u l=5.58u
XC4_03 top b4 cap_cmim w=5.58u l=5.58u
XC4_04 top b4 cap_cmim w=5.58u l=5.58u
XC4_05 top b4 cap_cmim w=5.58u l=5.58u
XC4_06 top b4 cap_cmim w=5.58u l=5.58u
XC4_07 top b4 cap_cmim w=5.58u l=5.58u
XC4_08 top b4 cap_cmim w=5.58u l=5.58u
XC4_09 top b4 cap_cmim w=5.58u l=5.58u
XC4_10 top b4 cap_cmim w=5.58u l=5.58u
XC4_11 top b4 cap_cmim w=5.58u l=5.58u
XC4_12 top b4 cap_cmim w=5.58u l=5.58u
XC4_13 top b4 cap_cmim w=5.58u l=5.58u
XC4_14 top b4 cap_cmim w=5.58u l=5.58u
XC4_15 top b4 cap_cmim w=5.58u l=5.58u
XC4_16 top b4 cap_cmim w=5.58u l=5.58u
* bit 3: 8 units
XC3_01 top b3 cap_cmim w=5.58u l=5.58u
XC3_02 top b3 cap_cmim w=5.58u l=5.58u
XC3_03 top b3 cap_cmim w=5.58u l=5.58u
XC3_04 top b3 cap_cmim w=5.58u l=5.58u
XC3_05 top b3 cap_cmim w=5.58u l=5.58u
XC3_06 top b3 cap_cmim w=5.58u l=5.58u
XC3_07 top b3 cap_cmim w=5.58u l=5.58u
XC3_08 top b3 cap_cmim w=5.58u l=5.58u
* bit 2: 4 units
XC2_01 top b2 cap_cmim w=5.58u l=5.58u
XC2_02 top b2 cap_cmim w=5.58u l=5.58u
XC2_03 top b2 cap_cmim w=5.58u l=5.58u
XC2_04 top b2 cap_cmim w=5.58u l=5.58u
* bit 1: 2 units
XC1_01 top b1 cap_cmim w=5.58u l=5.58u
XC1_02 top b1 cap_cmim w=5.58u l=5.58u
* bit 0: 1 unit
XC0_01 top b0 cap_cmim w=5.58u l=5.58u
* estimated wire loads (estimates, to be replaced by extraction): the Metal5 bottom plates and
* their straps to the switches, ~0.3 fF a unit (M5 over field, ~7 aF/um2 on 29 um2, plus
* fringe); the TopMetal1 top-plate bus across the 8x8 array (~55 um a side), ~8 fF
XWb5 b5 vss cparasitic c=9.6f
XWb4 b4 vss cparasitic c=4.8f
XWb3 b3 vss cparasitic c=2.4f
XWb2 b2 vss cparasitic c=1.2f
XWb1 b1 vss cparasitic c=0.6f
XWb0 b0 vss cparasitic c=0.3f
XWt top vss cparasitic c=8f
.ends pr_trim

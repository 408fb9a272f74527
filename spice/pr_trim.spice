* pr_trim
.subckt pr_trim top vss ft5 ft4 ft3 ft2 ft1 ft0

* BIT SWITCHES
* W scales with the bit for equal Ron*Cbit, 0.33 ns at most at slow
XM5 b5 ft5 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
XM4 b4 ft4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XM3 b3 ft3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XM2 b2 ft2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM1 b1 ft1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM0 b0 ft0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* UNITS
* 5.58u x 5.58u: Cu 47 fF at tt
* Every unit is a separate instance, so the binary weights keep their ratio and each unit draws
* its own mismatch. An off bit's bottom plate floats on its switch, and that residual counts in C0.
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

* ESTIMATED WIRE LOADS
* bottom plates ~0.3 fF a unit, top-plate bus ~8 fF
XWb5 b5 vss cparasitic c=9.6f
XWb4 b4 vss cparasitic c=4.8f
XWb3 b3 vss cparasitic c=2.4f
XWb2 b2 vss cparasitic c=1.2f
XWb1 b1 vss cparasitic c=0.6f
XWb0 b0 vss cparasitic c=0.3f
XWt top vss cparasitic c=8f
.ends pr_trim

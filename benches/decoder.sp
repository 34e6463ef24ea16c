odec decoder and clock path, latency, spread, skew and power

.param fclk=4e9
.param tlaunch=169p
.param tstart=0.3n
.param tstop={tstart+31/fclk+tlaunch+1n}

.include $ROOT/circuits/odec_decoder.spice
.include $ROOT/circuits/odec_clock.spice

* supplies, one per block for the power figures
vdec VDDD 0 {vdd}
vclk VDDC 0 {vdd}

* parameters read back by the control block
vpfclk pfclk 0 {fclk}
vptl ptl 0 {tlaunch}
vpvdd pvdd 0 {vdd}

* clock, 0.3 V per side at the pins, common mode vdd - 0.3 V
vcp sp 0 pulse({vdd-0.6} {vdd} tstart 25p 25p {0.5/fclk-25p} {1/fclk})
vcn sn 0 pulse({vdd} {vdd-0.6} tstart 25p 25p {0.5/fclk-25p} {1/fclk})
rcp sp CLKP 50
rcn sn CLKN 50

* gray code sequence 45 2 27 55 32 46 29 59 5 54 44 25 51 38 13 26 1 53 42 21 34 43 23 47 31 0 63 62 60 56 33
* each word is launched tlaunch after a rising clock crossing
vd5 sd5 0 pwl(0 {vdd}
+ {tstart+12.5p+tlaunch+1/fclk-15p} {vdd} {tstart+12.5p+tlaunch+1/fclk+15p} 0
+ {tstart+12.5p+tlaunch+3/fclk-15p} 0 {tstart+12.5p+tlaunch+3/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+6/fclk-15p} {vdd} {tstart+12.5p+tlaunch+6/fclk+15p} 0
+ {tstart+12.5p+tlaunch+7/fclk-15p} 0 {tstart+12.5p+tlaunch+7/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+8/fclk-15p} {vdd} {tstart+12.5p+tlaunch+8/fclk+15p} 0
+ {tstart+12.5p+tlaunch+9/fclk-15p} 0 {tstart+12.5p+tlaunch+9/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+11/fclk-15p} {vdd} {tstart+12.5p+tlaunch+11/fclk+15p} 0
+ {tstart+12.5p+tlaunch+12/fclk-15p} 0 {tstart+12.5p+tlaunch+12/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+14/fclk-15p} {vdd} {tstart+12.5p+tlaunch+14/fclk+15p} 0
+ {tstart+12.5p+tlaunch+17/fclk-15p} 0 {tstart+12.5p+tlaunch+17/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+19/fclk-15p} {vdd} {tstart+12.5p+tlaunch+19/fclk+15p} 0
+ {tstart+12.5p+tlaunch+20/fclk-15p} 0 {tstart+12.5p+tlaunch+20/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+22/fclk-15p} {vdd} {tstart+12.5p+tlaunch+22/fclk+15p} 0
+ {tstart+12.5p+tlaunch+23/fclk-15p} 0 {tstart+12.5p+tlaunch+23/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+24/fclk-15p} {vdd} {tstart+12.5p+tlaunch+24/fclk+15p} 0
+ {tstart+12.5p+tlaunch+26/fclk-15p} 0 {tstart+12.5p+tlaunch+26/fclk+15p} {vdd}
+ )
rd5 sd5 D5 100
vd4 sd4 0 pwl(0 0
+ {tstart+12.5p+tlaunch+2/fclk-15p} 0 {tstart+12.5p+tlaunch+2/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+4/fclk-15p} {vdd} {tstart+12.5p+tlaunch+4/fclk+15p} 0
+ {tstart+12.5p+tlaunch+6/fclk-15p} 0 {tstart+12.5p+tlaunch+6/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+8/fclk-15p} {vdd} {tstart+12.5p+tlaunch+8/fclk+15p} 0
+ {tstart+12.5p+tlaunch+9/fclk-15p} 0 {tstart+12.5p+tlaunch+9/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+10/fclk-15p} {vdd} {tstart+12.5p+tlaunch+10/fclk+15p} 0
+ {tstart+12.5p+tlaunch+11/fclk-15p} 0 {tstart+12.5p+tlaunch+11/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+13/fclk-15p} {vdd} {tstart+12.5p+tlaunch+13/fclk+15p} 0
+ {tstart+12.5p+tlaunch+15/fclk-15p} 0 {tstart+12.5p+tlaunch+15/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+16/fclk-15p} {vdd} {tstart+12.5p+tlaunch+16/fclk+15p} 0
+ {tstart+12.5p+tlaunch+17/fclk-15p} 0 {tstart+12.5p+tlaunch+17/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+18/fclk-15p} {vdd} {tstart+12.5p+tlaunch+18/fclk+15p} 0
+ {tstart+12.5p+tlaunch+19/fclk-15p} 0 {tstart+12.5p+tlaunch+19/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+20/fclk-15p} {vdd} {tstart+12.5p+tlaunch+20/fclk+15p} 0
+ {tstart+12.5p+tlaunch+22/fclk-15p} 0 {tstart+12.5p+tlaunch+22/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+23/fclk-15p} {vdd} {tstart+12.5p+tlaunch+23/fclk+15p} 0
+ {tstart+12.5p+tlaunch+24/fclk-15p} 0 {tstart+12.5p+tlaunch+24/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+25/fclk-15p} {vdd} {tstart+12.5p+tlaunch+25/fclk+15p} 0
+ {tstart+12.5p+tlaunch+26/fclk-15p} 0 {tstart+12.5p+tlaunch+26/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+30/fclk-15p} {vdd} {tstart+12.5p+tlaunch+30/fclk+15p} 0
+ )
rd4 sd4 D4 100
vd3 sd3 0 pwl(0 {vdd}
+ {tstart+12.5p+tlaunch+1/fclk-15p} {vdd} {tstart+12.5p+tlaunch+1/fclk+15p} 0
+ {tstart+12.5p+tlaunch+2/fclk-15p} 0 {tstart+12.5p+tlaunch+2/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+3/fclk-15p} {vdd} {tstart+12.5p+tlaunch+3/fclk+15p} 0
+ {tstart+12.5p+tlaunch+5/fclk-15p} 0 {tstart+12.5p+tlaunch+5/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+8/fclk-15p} {vdd} {tstart+12.5p+tlaunch+8/fclk+15p} 0
+ {tstart+12.5p+tlaunch+10/fclk-15p} 0 {tstart+12.5p+tlaunch+10/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+12/fclk-15p} {vdd} {tstart+12.5p+tlaunch+12/fclk+15p} 0
+ {tstart+12.5p+tlaunch+14/fclk-15p} 0 {tstart+12.5p+tlaunch+14/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+16/fclk-15p} {vdd} {tstart+12.5p+tlaunch+16/fclk+15p} 0
+ {tstart+12.5p+tlaunch+18/fclk-15p} 0 {tstart+12.5p+tlaunch+18/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+19/fclk-15p} {vdd} {tstart+12.5p+tlaunch+19/fclk+15p} 0
+ {tstart+12.5p+tlaunch+21/fclk-15p} 0 {tstart+12.5p+tlaunch+21/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+22/fclk-15p} {vdd} {tstart+12.5p+tlaunch+22/fclk+15p} 0
+ {tstart+12.5p+tlaunch+23/fclk-15p} 0 {tstart+12.5p+tlaunch+23/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+25/fclk-15p} {vdd} {tstart+12.5p+tlaunch+25/fclk+15p} 0
+ {tstart+12.5p+tlaunch+26/fclk-15p} 0 {tstart+12.5p+tlaunch+26/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+30/fclk-15p} {vdd} {tstart+12.5p+tlaunch+30/fclk+15p} 0
+ )
rd3 sd3 D3 100
vd2 sd2 0 pwl(0 {vdd}
+ {tstart+12.5p+tlaunch+1/fclk-15p} {vdd} {tstart+12.5p+tlaunch+1/fclk+15p} 0
+ {tstart+12.5p+tlaunch+3/fclk-15p} 0 {tstart+12.5p+tlaunch+3/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+4/fclk-15p} {vdd} {tstart+12.5p+tlaunch+4/fclk+15p} 0
+ {tstart+12.5p+tlaunch+5/fclk-15p} 0 {tstart+12.5p+tlaunch+5/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+7/fclk-15p} {vdd} {tstart+12.5p+tlaunch+7/fclk+15p} 0
+ {tstart+12.5p+tlaunch+8/fclk-15p} 0 {tstart+12.5p+tlaunch+8/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+11/fclk-15p} {vdd} {tstart+12.5p+tlaunch+11/fclk+15p} 0
+ {tstart+12.5p+tlaunch+13/fclk-15p} 0 {tstart+12.5p+tlaunch+13/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+15/fclk-15p} {vdd} {tstart+12.5p+tlaunch+15/fclk+15p} 0
+ {tstart+12.5p+tlaunch+17/fclk-15p} 0 {tstart+12.5p+tlaunch+17/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+18/fclk-15p} {vdd} {tstart+12.5p+tlaunch+18/fclk+15p} 0
+ {tstart+12.5p+tlaunch+19/fclk-15p} 0 {tstart+12.5p+tlaunch+19/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+20/fclk-15p} {vdd} {tstart+12.5p+tlaunch+20/fclk+15p} 0
+ {tstart+12.5p+tlaunch+22/fclk-15p} 0 {tstart+12.5p+tlaunch+22/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+25/fclk-15p} {vdd} {tstart+12.5p+tlaunch+25/fclk+15p} 0
+ {tstart+12.5p+tlaunch+26/fclk-15p} 0 {tstart+12.5p+tlaunch+26/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+29/fclk-15p} {vdd} {tstart+12.5p+tlaunch+29/fclk+15p} 0
+ )
rd2 sd2 D2 100
vd1 sd1 0 pwl(0 0
+ {tstart+12.5p+tlaunch+1/fclk-15p} 0 {tstart+12.5p+tlaunch+1/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+4/fclk-15p} {vdd} {tstart+12.5p+tlaunch+4/fclk+15p} 0
+ {tstart+12.5p+tlaunch+5/fclk-15p} 0 {tstart+12.5p+tlaunch+5/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+6/fclk-15p} {vdd} {tstart+12.5p+tlaunch+6/fclk+15p} 0
+ {tstart+12.5p+tlaunch+7/fclk-15p} 0 {tstart+12.5p+tlaunch+7/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+8/fclk-15p} {vdd} {tstart+12.5p+tlaunch+8/fclk+15p} 0
+ {tstart+12.5p+tlaunch+9/fclk-15p} 0 {tstart+12.5p+tlaunch+9/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+10/fclk-15p} {vdd} {tstart+12.5p+tlaunch+10/fclk+15p} 0
+ {tstart+12.5p+tlaunch+12/fclk-15p} 0 {tstart+12.5p+tlaunch+12/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+14/fclk-15p} {vdd} {tstart+12.5p+tlaunch+14/fclk+15p} 0
+ {tstart+12.5p+tlaunch+15/fclk-15p} 0 {tstart+12.5p+tlaunch+15/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+16/fclk-15p} {vdd} {tstart+12.5p+tlaunch+16/fclk+15p} 0
+ {tstart+12.5p+tlaunch+18/fclk-15p} 0 {tstart+12.5p+tlaunch+18/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+19/fclk-15p} {vdd} {tstart+12.5p+tlaunch+19/fclk+15p} 0
+ {tstart+12.5p+tlaunch+20/fclk-15p} 0 {tstart+12.5p+tlaunch+20/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+25/fclk-15p} {vdd} {tstart+12.5p+tlaunch+25/fclk+15p} 0
+ {tstart+12.5p+tlaunch+26/fclk-15p} 0 {tstart+12.5p+tlaunch+26/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+28/fclk-15p} {vdd} {tstart+12.5p+tlaunch+28/fclk+15p} 0
+ )
rd1 sd1 D1 100
vd0 sd0 0 pwl(0 {vdd}
+ {tstart+12.5p+tlaunch+1/fclk-15p} {vdd} {tstart+12.5p+tlaunch+1/fclk+15p} 0
+ {tstart+12.5p+tlaunch+2/fclk-15p} 0 {tstart+12.5p+tlaunch+2/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+4/fclk-15p} {vdd} {tstart+12.5p+tlaunch+4/fclk+15p} 0
+ {tstart+12.5p+tlaunch+6/fclk-15p} 0 {tstart+12.5p+tlaunch+6/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+9/fclk-15p} {vdd} {tstart+12.5p+tlaunch+9/fclk+15p} 0
+ {tstart+12.5p+tlaunch+11/fclk-15p} 0 {tstart+12.5p+tlaunch+11/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+13/fclk-15p} {vdd} {tstart+12.5p+tlaunch+13/fclk+15p} 0
+ {tstart+12.5p+tlaunch+14/fclk-15p} 0 {tstart+12.5p+tlaunch+14/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+15/fclk-15p} {vdd} {tstart+12.5p+tlaunch+15/fclk+15p} 0
+ {tstart+12.5p+tlaunch+16/fclk-15p} 0 {tstart+12.5p+tlaunch+16/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+18/fclk-15p} {vdd} {tstart+12.5p+tlaunch+18/fclk+15p} 0
+ {tstart+12.5p+tlaunch+19/fclk-15p} 0 {tstart+12.5p+tlaunch+19/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+20/fclk-15p} {vdd} {tstart+12.5p+tlaunch+20/fclk+15p} 0
+ {tstart+12.5p+tlaunch+21/fclk-15p} 0 {tstart+12.5p+tlaunch+21/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+25/fclk-15p} {vdd} {tstart+12.5p+tlaunch+25/fclk+15p} 0
+ {tstart+12.5p+tlaunch+26/fclk-15p} 0 {tstart+12.5p+tlaunch+26/fclk+15p} {vdd}
+ {tstart+12.5p+tlaunch+27/fclk-15p} {vdd} {tstart+12.5p+tlaunch+27/fclk+15p} 0
+ {tstart+12.5p+tlaunch+30/fclk-15p} 0 {tstart+12.5p+tlaunch+30/fclk+15p} {vdd}
+ )
rd0 sd0 D0 100

xdec D5 D4 D3 D2 D1 D0 M1 M1B M2 M2B M3 M3B M4 M4B M5 M5B M6 M6B M7 M7B L2 L2B L1 L1B L0 L0B VDDD 0 odec_decoder
xclk CLKP CLKN CKM1 CKBM1 CKM2 CKBM2 CKM3 CKBM3 CKM4 CKBM4 CKM5 CKBM5 CKM6 CKBM6 CKM7 CKBM7 CKL2 CKBL2 CKL1 CKBL1 CKL0 CKBL0 VBT VDDC 0 odec_clock

* receiver bias, one unit-source diode
ibt 0 VBT 158.7u
xmbt VBT VBT 0 0 sg13_lv_nmos w=10u l=0.3u ng=2

* flip-flop data inputs
cdm1 M1 0 20f
cdm1b M1B 0 20f
cdm2 M2 0 20f
cdm2b M2B 0 20f
cdm3 M3 0 20f
cdm3b M3B 0 20f
cdm4 M4 0 20f
cdm4b M4B 0 20f
cdm5 M5 0 20f
cdm5b M5B 0 20f
cdm6 M6 0 20f
cdm6b M6B 0 20f
cdm7 M7 0 20f
cdm7b M7B 0 20f
cdl2 L2 0 10f
cdl2b L2B 0 10f
cdl1 L1 0 6f
cdl1b L1B 0 6f
cdl0 L0 0 3f
cdl0b L0B 0 3f

* flip-flop clock pins, measured on odec_retimer
ccm1 CKM1 0 88f
ccm1b CKBM1 0 104f
ccm2 CKM2 0 88f
ccm2b CKBM2 0 104f
ccm3 CKM3 0 88f
ccm3b CKBM3 0 104f
ccm4 CKM4 0 88f
ccm4b CKBM4 0 104f
ccm5 CKM5 0 88f
ccm5b CKBM5 0 104f
ccm6 CKM6 0 88f
ccm6b CKBM6 0 104f
ccm7 CKM7 0 88f
ccm7b CKBM7 0 104f
ccl2 CKL2 0 47f
ccl2b CKBL2 0 55f
ccl1 CKL1 0 26f
ccl1b CKBL1 0 31f
ccl0 CKL0 0 16f
ccl0b CKBL0 0 19f

.option method=gear reltol=1e-4
.tran 2p {tstop}

.control
save CLKP CLKN pfclk ptl pvdd vdec#branch vclk#branch xclk.ya xclk.rept xclk.repc M1 M1B M2 M2B M3 M3B M4 M4B M5 M5B M6 M6B M7 M7B L2 L2B L1 L1B L0 L0B CKM1 CKBM1 CKM2 CKBM2 CKM3 CKBM3 CKM4 CKBM4 CKM5 CKBM5 CKM6 CKBM6 CKM7 CKBM7 CKL2 CKBL2 CKL1 CKBL1 CKL0 CKBL0
run
let per = v(pfclk)[0]
let per = 1/per
let tl = v(ptl)[0]
let vdd = v(pvdd)[0]
let vh = vdd/2
let v10 = 0.1*vdd
let v90 = 0.9*vdd
meas tran tclk_first when v(CLKP)=v(CLKN) rise=1
let tp2 = tclk_first + tl + 30*per

* decoder latency from the 50% point of each launching edge
* each target is preset to 1 s, so that a missed edge shows up as a failure
let d_m1_f1 = 1
let tk = tclk_first + tl + 1*per
meas tran d_m1_f1 trig at=$&tk targ v(M1) val=$&vh fall=1 td=$&tk
let d_m1_r1 = 1
let tk = tclk_first + tl + 2*per
meas tran d_m1_r1 trig at=$&tk targ v(M1) val=$&vh rise=1 td=$&tk
let d_m1_f2 = 1
let tk = tclk_first + tl + 8*per
meas tran d_m1_f2 trig at=$&tk targ v(M1) val=$&vh fall=1 td=$&tk
let d_m1_r2 = 1
let tk = tclk_first + tl + 9*per
meas tran d_m1_r2 trig at=$&tk targ v(M1) val=$&vh rise=1 td=$&tk
let d_m1_f3 = 1
let tk = tclk_first + tl + 16*per
meas tran d_m1_f3 trig at=$&tk targ v(M1) val=$&vh fall=1 td=$&tk
let d_m1_r3 = 1
let tk = tclk_first + tl + 17*per
meas tran d_m1_r3 trig at=$&tk targ v(M1) val=$&vh rise=1 td=$&tk
let d_m1b_r1 = 1
let tk = tclk_first + tl + 1*per
meas tran d_m1b_r1 trig at=$&tk targ v(M1B) val=$&vh rise=1 td=$&tk
let d_m1b_f1 = 1
let tk = tclk_first + tl + 2*per
meas tran d_m1b_f1 trig at=$&tk targ v(M1B) val=$&vh fall=1 td=$&tk
let d_m1b_r2 = 1
let tk = tclk_first + tl + 8*per
meas tran d_m1b_r2 trig at=$&tk targ v(M1B) val=$&vh rise=1 td=$&tk
let d_m1b_f2 = 1
let tk = tclk_first + tl + 9*per
meas tran d_m1b_f2 trig at=$&tk targ v(M1B) val=$&vh fall=1 td=$&tk
let d_m1b_r3 = 1
let tk = tclk_first + tl + 16*per
meas tran d_m1b_r3 trig at=$&tk targ v(M1B) val=$&vh rise=1 td=$&tk
let d_m1b_f3 = 1
let tk = tclk_first + tl + 17*per
meas tran d_m1b_f3 trig at=$&tk targ v(M1B) val=$&vh fall=1 td=$&tk
compose lat values $&d_m1_f1 $&d_m1_r1 $&d_m1_f2 $&d_m1_r2 $&d_m1_f3 $&d_m1_r3 $&d_m1b_r1 $&d_m1b_f1 $&d_m1b_r2 $&d_m1b_f2 $&d_m1b_r3 $&d_m1b_f3
let lat_m1 = mean(lat)
echo "lat_m1 = $&lat_m1"
let d_m2_f1 = 1
let tk = tclk_first + tl + 1*per
meas tran d_m2_f1 trig at=$&tk targ v(M2) val=$&vh fall=1 td=$&tk
let d_m2_r1 = 1
let tk = tclk_first + tl + 2*per
meas tran d_m2_r1 trig at=$&tk targ v(M2) val=$&vh rise=1 td=$&tk
let d_m2_f2 = 1
let tk = tclk_first + tl + 8*per
meas tran d_m2_f2 trig at=$&tk targ v(M2) val=$&vh fall=1 td=$&tk
let d_m2_r2 = 1
let tk = tclk_first + tl + 9*per
meas tran d_m2_r2 trig at=$&tk targ v(M2) val=$&vh rise=1 td=$&tk
let d_m2_f3 = 1
let tk = tclk_first + tl + 14*per
meas tran d_m2_f3 trig at=$&tk targ v(M2) val=$&vh fall=1 td=$&tk
let d_m2_r3 = 1
let tk = tclk_first + tl + 15*per
meas tran d_m2_r3 trig at=$&tk targ v(M2) val=$&vh rise=1 td=$&tk
let d_m2b_r1 = 1
let tk = tclk_first + tl + 1*per
meas tran d_m2b_r1 trig at=$&tk targ v(M2B) val=$&vh rise=1 td=$&tk
let d_m2b_f1 = 1
let tk = tclk_first + tl + 2*per
meas tran d_m2b_f1 trig at=$&tk targ v(M2B) val=$&vh fall=1 td=$&tk
let d_m2b_r2 = 1
let tk = tclk_first + tl + 8*per
meas tran d_m2b_r2 trig at=$&tk targ v(M2B) val=$&vh rise=1 td=$&tk
let d_m2b_f2 = 1
let tk = tclk_first + tl + 9*per
meas tran d_m2b_f2 trig at=$&tk targ v(M2B) val=$&vh fall=1 td=$&tk
let d_m2b_r3 = 1
let tk = tclk_first + tl + 14*per
meas tran d_m2b_r3 trig at=$&tk targ v(M2B) val=$&vh rise=1 td=$&tk
let d_m2b_f3 = 1
let tk = tclk_first + tl + 15*per
meas tran d_m2b_f3 trig at=$&tk targ v(M2B) val=$&vh fall=1 td=$&tk
compose lat values $&d_m2_f1 $&d_m2_r1 $&d_m2_f2 $&d_m2_r2 $&d_m2_f3 $&d_m2_r3 $&d_m2b_r1 $&d_m2b_f1 $&d_m2b_r2 $&d_m2b_f2 $&d_m2b_r3 $&d_m2b_f3
let lat_m2 = mean(lat)
echo "lat_m2 = $&lat_m2"
let d_m3_f1 = 1
let tk = tclk_first + tl + 1*per
meas tran d_m3_f1 trig at=$&tk targ v(M3) val=$&vh fall=1 td=$&tk
let d_m3_r1 = 1
let tk = tclk_first + tl + 3*per
meas tran d_m3_r1 trig at=$&tk targ v(M3) val=$&vh rise=1 td=$&tk
let d_m3_f2 = 1
let tk = tclk_first + tl + 6*per
meas tran d_m3_f2 trig at=$&tk targ v(M3) val=$&vh fall=1 td=$&tk
let d_m3_r2 = 1
let tk = tclk_first + tl + 7*per
meas tran d_m3_r2 trig at=$&tk targ v(M3) val=$&vh rise=1 td=$&tk
let d_m3_f3 = 1
let tk = tclk_first + tl + 8*per
meas tran d_m3_f3 trig at=$&tk targ v(M3) val=$&vh fall=1 td=$&tk
let d_m3_r3 = 1
let tk = tclk_first + tl + 9*per
meas tran d_m3_r3 trig at=$&tk targ v(M3) val=$&vh rise=1 td=$&tk
let d_m3b_r1 = 1
let tk = tclk_first + tl + 1*per
meas tran d_m3b_r1 trig at=$&tk targ v(M3B) val=$&vh rise=1 td=$&tk
let d_m3b_f1 = 1
let tk = tclk_first + tl + 3*per
meas tran d_m3b_f1 trig at=$&tk targ v(M3B) val=$&vh fall=1 td=$&tk
let d_m3b_r2 = 1
let tk = tclk_first + tl + 6*per
meas tran d_m3b_r2 trig at=$&tk targ v(M3B) val=$&vh rise=1 td=$&tk
let d_m3b_f2 = 1
let tk = tclk_first + tl + 7*per
meas tran d_m3b_f2 trig at=$&tk targ v(M3B) val=$&vh fall=1 td=$&tk
let d_m3b_r3 = 1
let tk = tclk_first + tl + 8*per
meas tran d_m3b_r3 trig at=$&tk targ v(M3B) val=$&vh rise=1 td=$&tk
let d_m3b_f3 = 1
let tk = tclk_first + tl + 9*per
meas tran d_m3b_f3 trig at=$&tk targ v(M3B) val=$&vh fall=1 td=$&tk
compose lat values $&d_m3_f1 $&d_m3_r1 $&d_m3_f2 $&d_m3_r2 $&d_m3_f3 $&d_m3_r3 $&d_m3b_r1 $&d_m3b_f1 $&d_m3b_r2 $&d_m3b_f2 $&d_m3b_r3 $&d_m3b_f3
let lat_m3 = mean(lat)
echo "lat_m3 = $&lat_m3"
let d_m4_f1 = 1
let tk = tclk_first + tl + 1*per
meas tran d_m4_f1 trig at=$&tk targ v(M4) val=$&vh fall=1 td=$&tk
let d_m4_r1 = 1
let tk = tclk_first + tl + 3*per
meas tran d_m4_r1 trig at=$&tk targ v(M4) val=$&vh rise=1 td=$&tk
let d_m4_f2 = 1
let tk = tclk_first + tl + 6*per
meas tran d_m4_f2 trig at=$&tk targ v(M4) val=$&vh fall=1 td=$&tk
let d_m4_r2 = 1
let tk = tclk_first + tl + 7*per
meas tran d_m4_r2 trig at=$&tk targ v(M4) val=$&vh rise=1 td=$&tk
let d_m4_f3 = 1
let tk = tclk_first + tl + 8*per
meas tran d_m4_f3 trig at=$&tk targ v(M4) val=$&vh fall=1 td=$&tk
let d_m4_r3 = 1
let tk = tclk_first + tl + 9*per
meas tran d_m4_r3 trig at=$&tk targ v(M4) val=$&vh rise=1 td=$&tk
let d_m4b_r1 = 1
let tk = tclk_first + tl + 1*per
meas tran d_m4b_r1 trig at=$&tk targ v(M4B) val=$&vh rise=1 td=$&tk
let d_m4b_f1 = 1
let tk = tclk_first + tl + 3*per
meas tran d_m4b_f1 trig at=$&tk targ v(M4B) val=$&vh fall=1 td=$&tk
let d_m4b_r2 = 1
let tk = tclk_first + tl + 6*per
meas tran d_m4b_r2 trig at=$&tk targ v(M4B) val=$&vh rise=1 td=$&tk
let d_m4b_f2 = 1
let tk = tclk_first + tl + 7*per
meas tran d_m4b_f2 trig at=$&tk targ v(M4B) val=$&vh fall=1 td=$&tk
let d_m4b_r3 = 1
let tk = tclk_first + tl + 8*per
meas tran d_m4b_r3 trig at=$&tk targ v(M4B) val=$&vh rise=1 td=$&tk
let d_m4b_f3 = 1
let tk = tclk_first + tl + 9*per
meas tran d_m4b_f3 trig at=$&tk targ v(M4B) val=$&vh fall=1 td=$&tk
compose lat values $&d_m4_f1 $&d_m4_r1 $&d_m4_f2 $&d_m4_r2 $&d_m4_f3 $&d_m4_r3 $&d_m4b_r1 $&d_m4b_f1 $&d_m4b_r2 $&d_m4b_f2 $&d_m4b_r3 $&d_m4b_f3
let lat_m4 = mean(lat)
echo "lat_m4 = $&lat_m4"
let d_m5_f1 = 1
let tk = tclk_first + tl + 1*per
meas tran d_m5_f1 trig at=$&tk targ v(M5) val=$&vh fall=1 td=$&tk
let d_m5_r1 = 1
let tk = tclk_first + tl + 4*per
meas tran d_m5_r1 trig at=$&tk targ v(M5) val=$&vh rise=1 td=$&tk
let d_m5_f2 = 1
let tk = tclk_first + tl + 6*per
meas tran d_m5_f2 trig at=$&tk targ v(M5) val=$&vh fall=1 td=$&tk
let d_m5_r2 = 1
let tk = tclk_first + tl + 7*per
meas tran d_m5_r2 trig at=$&tk targ v(M5) val=$&vh rise=1 td=$&tk
let d_m5_f3 = 1
let tk = tclk_first + tl + 8*per
meas tran d_m5_f3 trig at=$&tk targ v(M5) val=$&vh fall=1 td=$&tk
let d_m5_r3 = 1
let tk = tclk_first + tl + 10*per
meas tran d_m5_r3 trig at=$&tk targ v(M5) val=$&vh rise=1 td=$&tk
let d_m5b_r1 = 1
let tk = tclk_first + tl + 1*per
meas tran d_m5b_r1 trig at=$&tk targ v(M5B) val=$&vh rise=1 td=$&tk
let d_m5b_f1 = 1
let tk = tclk_first + tl + 4*per
meas tran d_m5b_f1 trig at=$&tk targ v(M5B) val=$&vh fall=1 td=$&tk
let d_m5b_r2 = 1
let tk = tclk_first + tl + 6*per
meas tran d_m5b_r2 trig at=$&tk targ v(M5B) val=$&vh rise=1 td=$&tk
let d_m5b_f2 = 1
let tk = tclk_first + tl + 7*per
meas tran d_m5b_f2 trig at=$&tk targ v(M5B) val=$&vh fall=1 td=$&tk
let d_m5b_r3 = 1
let tk = tclk_first + tl + 8*per
meas tran d_m5b_r3 trig at=$&tk targ v(M5B) val=$&vh rise=1 td=$&tk
let d_m5b_f3 = 1
let tk = tclk_first + tl + 10*per
meas tran d_m5b_f3 trig at=$&tk targ v(M5B) val=$&vh fall=1 td=$&tk
compose lat values $&d_m5_f1 $&d_m5_r1 $&d_m5_f2 $&d_m5_r2 $&d_m5_f3 $&d_m5_r3 $&d_m5b_r1 $&d_m5b_f1 $&d_m5b_r2 $&d_m5b_f2 $&d_m5b_r3 $&d_m5b_f3
let lat_m5 = mean(lat)
echo "lat_m5 = $&lat_m5"
let d_m6_f1 = 1
let tk = tclk_first + tl + 1*per
meas tran d_m6_f1 trig at=$&tk targ v(M6) val=$&vh fall=1 td=$&tk
let d_m6_r1 = 1
let tk = tclk_first + tl + 4*per
meas tran d_m6_r1 trig at=$&tk targ v(M6) val=$&vh rise=1 td=$&tk
let d_m6_f2 = 1
let tk = tclk_first + tl + 6*per
meas tran d_m6_f2 trig at=$&tk targ v(M6) val=$&vh fall=1 td=$&tk
let d_m6_r2 = 1
let tk = tclk_first + tl + 10*per
meas tran d_m6_r2 trig at=$&tk targ v(M6) val=$&vh rise=1 td=$&tk
let d_m6_f3 = 1
let tk = tclk_first + tl + 11*per
meas tran d_m6_f3 trig at=$&tk targ v(M6) val=$&vh fall=1 td=$&tk
let d_m6_r3 = 1
let tk = tclk_first + tl + 13*per
meas tran d_m6_r3 trig at=$&tk targ v(M6) val=$&vh rise=1 td=$&tk
let d_m6b_r1 = 1
let tk = tclk_first + tl + 1*per
meas tran d_m6b_r1 trig at=$&tk targ v(M6B) val=$&vh rise=1 td=$&tk
let d_m6b_f1 = 1
let tk = tclk_first + tl + 4*per
meas tran d_m6b_f1 trig at=$&tk targ v(M6B) val=$&vh fall=1 td=$&tk
let d_m6b_r2 = 1
let tk = tclk_first + tl + 6*per
meas tran d_m6b_r2 trig at=$&tk targ v(M6B) val=$&vh rise=1 td=$&tk
let d_m6b_f2 = 1
let tk = tclk_first + tl + 10*per
meas tran d_m6b_f2 trig at=$&tk targ v(M6B) val=$&vh fall=1 td=$&tk
let d_m6b_r3 = 1
let tk = tclk_first + tl + 11*per
meas tran d_m6b_r3 trig at=$&tk targ v(M6B) val=$&vh rise=1 td=$&tk
let d_m6b_f3 = 1
let tk = tclk_first + tl + 13*per
meas tran d_m6b_f3 trig at=$&tk targ v(M6B) val=$&vh fall=1 td=$&tk
compose lat values $&d_m6_f1 $&d_m6_r1 $&d_m6_f2 $&d_m6_r2 $&d_m6_f3 $&d_m6_r3 $&d_m6b_r1 $&d_m6b_f1 $&d_m6b_r2 $&d_m6b_f2 $&d_m6b_r3 $&d_m6b_f3
let lat_m6 = mean(lat)
echo "lat_m6 = $&lat_m6"
let d_m7_r1 = 1
let tk = tclk_first + tl + 4*per
meas tran d_m7_r1 trig at=$&tk targ v(M7) val=$&vh rise=1 td=$&tk
let d_m7_f1 = 1
let tk = tclk_first + tl + 5*per
meas tran d_m7_f1 trig at=$&tk targ v(M7) val=$&vh fall=1 td=$&tk
let d_m7_r2 = 1
let tk = tclk_first + tl + 13*per
meas tran d_m7_r2 trig at=$&tk targ v(M7) val=$&vh rise=1 td=$&tk
let d_m7_f2 = 1
let tk = tclk_first + tl + 14*per
meas tran d_m7_f2 trig at=$&tk targ v(M7) val=$&vh fall=1 td=$&tk
let d_m7_r3 = 1
let tk = tclk_first + tl + 20*per
meas tran d_m7_r3 trig at=$&tk targ v(M7) val=$&vh rise=1 td=$&tk
let d_m7_f3 = 1
let tk = tclk_first + tl + 21*per
meas tran d_m7_f3 trig at=$&tk targ v(M7) val=$&vh fall=1 td=$&tk
let d_m7b_f1 = 1
let tk = tclk_first + tl + 4*per
meas tran d_m7b_f1 trig at=$&tk targ v(M7B) val=$&vh fall=1 td=$&tk
let d_m7b_r1 = 1
let tk = tclk_first + tl + 5*per
meas tran d_m7b_r1 trig at=$&tk targ v(M7B) val=$&vh rise=1 td=$&tk
let d_m7b_f2 = 1
let tk = tclk_first + tl + 13*per
meas tran d_m7b_f2 trig at=$&tk targ v(M7B) val=$&vh fall=1 td=$&tk
let d_m7b_r2 = 1
let tk = tclk_first + tl + 14*per
meas tran d_m7b_r2 trig at=$&tk targ v(M7B) val=$&vh rise=1 td=$&tk
let d_m7b_f3 = 1
let tk = tclk_first + tl + 20*per
meas tran d_m7b_f3 trig at=$&tk targ v(M7B) val=$&vh fall=1 td=$&tk
let d_m7b_r3 = 1
let tk = tclk_first + tl + 21*per
meas tran d_m7b_r3 trig at=$&tk targ v(M7B) val=$&vh rise=1 td=$&tk
compose lat values $&d_m7_r1 $&d_m7_f1 $&d_m7_r2 $&d_m7_f2 $&d_m7_r3 $&d_m7_f3 $&d_m7b_f1 $&d_m7b_r1 $&d_m7b_f2 $&d_m7b_r2 $&d_m7b_f3 $&d_m7b_r3
let lat_m7 = mean(lat)
echo "lat_m7 = $&lat_m7"
let d_l2_f1 = 1
let tk = tclk_first + tl + 1*per
meas tran d_l2_f1 trig at=$&tk targ v(L2) val=$&vh fall=1 td=$&tk
let d_l2_r1 = 1
let tk = tclk_first + tl + 3*per
meas tran d_l2_r1 trig at=$&tk targ v(L2) val=$&vh rise=1 td=$&tk
let d_l2_f2 = 1
let tk = tclk_first + tl + 11*per
meas tran d_l2_f2 trig at=$&tk targ v(L2) val=$&vh fall=1 td=$&tk
let d_l2_r2 = 1
let tk = tclk_first + tl + 17*per
meas tran d_l2_r2 trig at=$&tk targ v(L2) val=$&vh rise=1 td=$&tk
let d_l2_f3 = 1
let tk = tclk_first + tl + 18*per
meas tran d_l2_f3 trig at=$&tk targ v(L2) val=$&vh fall=1 td=$&tk
let d_l2_r3 = 1
let tk = tclk_first + tl + 20*per
meas tran d_l2_r3 trig at=$&tk targ v(L2) val=$&vh rise=1 td=$&tk
let d_l2b_r1 = 1
let tk = tclk_first + tl + 1*per
meas tran d_l2b_r1 trig at=$&tk targ v(L2B) val=$&vh rise=1 td=$&tk
let d_l2b_f1 = 1
let tk = tclk_first + tl + 3*per
meas tran d_l2b_f1 trig at=$&tk targ v(L2B) val=$&vh fall=1 td=$&tk
let d_l2b_r2 = 1
let tk = tclk_first + tl + 11*per
meas tran d_l2b_r2 trig at=$&tk targ v(L2B) val=$&vh rise=1 td=$&tk
let d_l2b_f2 = 1
let tk = tclk_first + tl + 17*per
meas tran d_l2b_f2 trig at=$&tk targ v(L2B) val=$&vh fall=1 td=$&tk
let d_l2b_r3 = 1
let tk = tclk_first + tl + 18*per
meas tran d_l2b_r3 trig at=$&tk targ v(L2B) val=$&vh rise=1 td=$&tk
let d_l2b_f3 = 1
let tk = tclk_first + tl + 20*per
meas tran d_l2b_f3 trig at=$&tk targ v(L2B) val=$&vh fall=1 td=$&tk
compose lat values $&d_l2_f1 $&d_l2_r1 $&d_l2_f2 $&d_l2_r2 $&d_l2_f3 $&d_l2_r3 $&d_l2b_r1 $&d_l2b_f1 $&d_l2b_r2 $&d_l2b_f2 $&d_l2b_r3 $&d_l2b_f3
let lat_l2 = mean(lat)
echo "lat_l2 = $&lat_l2"
let d_l1_f1 = 1
let tk = tclk_first + tl + 3*per
meas tran d_l1_f1 trig at=$&tk targ v(L1) val=$&vh fall=1 td=$&tk
let d_l1_r1 = 1
let tk = tclk_first + tl + 4*per
meas tran d_l1_r1 trig at=$&tk targ v(L1) val=$&vh rise=1 td=$&tk
let d_l1_f2 = 1
let tk = tclk_first + tl + 5*per
meas tran d_l1_f2 trig at=$&tk targ v(L1) val=$&vh fall=1 td=$&tk
let d_l1_r2 = 1
let tk = tclk_first + tl + 6*per
meas tran d_l1_r2 trig at=$&tk targ v(L1) val=$&vh rise=1 td=$&tk
let d_l1_f3 = 1
let tk = tclk_first + tl + 7*per
meas tran d_l1_f3 trig at=$&tk targ v(L1) val=$&vh fall=1 td=$&tk
let d_l1_r3 = 1
let tk = tclk_first + tl + 8*per
meas tran d_l1_r3 trig at=$&tk targ v(L1) val=$&vh rise=1 td=$&tk
let d_l1b_r1 = 1
let tk = tclk_first + tl + 3*per
meas tran d_l1b_r1 trig at=$&tk targ v(L1B) val=$&vh rise=1 td=$&tk
let d_l1b_f1 = 1
let tk = tclk_first + tl + 4*per
meas tran d_l1b_f1 trig at=$&tk targ v(L1B) val=$&vh fall=1 td=$&tk
let d_l1b_r2 = 1
let tk = tclk_first + tl + 5*per
meas tran d_l1b_r2 trig at=$&tk targ v(L1B) val=$&vh rise=1 td=$&tk
let d_l1b_f2 = 1
let tk = tclk_first + tl + 6*per
meas tran d_l1b_f2 trig at=$&tk targ v(L1B) val=$&vh fall=1 td=$&tk
let d_l1b_r3 = 1
let tk = tclk_first + tl + 7*per
meas tran d_l1b_r3 trig at=$&tk targ v(L1B) val=$&vh rise=1 td=$&tk
let d_l1b_f3 = 1
let tk = tclk_first + tl + 8*per
meas tran d_l1b_f3 trig at=$&tk targ v(L1B) val=$&vh fall=1 td=$&tk
compose lat values $&d_l1_f1 $&d_l1_r1 $&d_l1_f2 $&d_l1_r2 $&d_l1_f3 $&d_l1_r3 $&d_l1b_r1 $&d_l1b_f1 $&d_l1b_r2 $&d_l1b_f2 $&d_l1b_r3 $&d_l1b_f3
let lat_l1 = mean(lat)
echo "lat_l1 = $&lat_l1"
let d_l0_r1 = 1
let tk = tclk_first + tl + 1*per
meas tran d_l0_r1 trig at=$&tk targ v(L0) val=$&vh rise=1 td=$&tk
let d_l0_f1 = 1
let tk = tclk_first + tl + 2*per
meas tran d_l0_f1 trig at=$&tk targ v(L0) val=$&vh fall=1 td=$&tk
let d_l0_r2 = 1
let tk = tclk_first + tl + 3*per
meas tran d_l0_r2 trig at=$&tk targ v(L0) val=$&vh rise=1 td=$&tk
let d_l0_f2 = 1
let tk = tclk_first + tl + 5*per
meas tran d_l0_f2 trig at=$&tk targ v(L0) val=$&vh fall=1 td=$&tk
let d_l0_r3 = 1
let tk = tclk_first + tl + 7*per
meas tran d_l0_r3 trig at=$&tk targ v(L0) val=$&vh rise=1 td=$&tk
let d_l0_f3 = 1
let tk = tclk_first + tl + 8*per
meas tran d_l0_f3 trig at=$&tk targ v(L0) val=$&vh fall=1 td=$&tk
let d_l0b_f1 = 1
let tk = tclk_first + tl + 1*per
meas tran d_l0b_f1 trig at=$&tk targ v(L0B) val=$&vh fall=1 td=$&tk
let d_l0b_r1 = 1
let tk = tclk_first + tl + 2*per
meas tran d_l0b_r1 trig at=$&tk targ v(L0B) val=$&vh rise=1 td=$&tk
let d_l0b_f2 = 1
let tk = tclk_first + tl + 3*per
meas tran d_l0b_f2 trig at=$&tk targ v(L0B) val=$&vh fall=1 td=$&tk
let d_l0b_r2 = 1
let tk = tclk_first + tl + 5*per
meas tran d_l0b_r2 trig at=$&tk targ v(L0B) val=$&vh rise=1 td=$&tk
let d_l0b_f3 = 1
let tk = tclk_first + tl + 7*per
meas tran d_l0b_f3 trig at=$&tk targ v(L0B) val=$&vh fall=1 td=$&tk
let d_l0b_r3 = 1
let tk = tclk_first + tl + 8*per
meas tran d_l0b_r3 trig at=$&tk targ v(L0B) val=$&vh rise=1 td=$&tk
compose lat values $&d_l0_r1 $&d_l0_f1 $&d_l0_r2 $&d_l0_f2 $&d_l0_r3 $&d_l0_f3 $&d_l0b_f1 $&d_l0b_r1 $&d_l0b_f2 $&d_l0b_r2 $&d_l0b_f3 $&d_l0b_r3
let lat_l0 = mean(lat)
echo "lat_l0 = $&lat_l0"
compose lat values $&d_m1_f1 $&d_m1_r1 $&d_m1_f2 $&d_m1_r2 $&d_m1_f3 $&d_m1_r3 $&d_m1b_r1 $&d_m1b_f1 $&d_m1b_r2 $&d_m1b_f2 $&d_m1b_r3 $&d_m1b_f3 $&d_m2_f1 $&d_m2_r1 $&d_m2_f2 $&d_m2_r2 $&d_m2_f3 $&d_m2_r3 $&d_m2b_r1 $&d_m2b_f1 $&d_m2b_r2 $&d_m2b_f2 $&d_m2b_r3 $&d_m2b_f3 $&d_m3_f1 $&d_m3_r1 $&d_m3_f2 $&d_m3_r2 $&d_m3_f3 $&d_m3_r3 $&d_m3b_r1 $&d_m3b_f1 $&d_m3b_r2 $&d_m3b_f2 $&d_m3b_r3 $&d_m3b_f3 $&d_m4_f1 $&d_m4_r1 $&d_m4_f2 $&d_m4_r2 $&d_m4_f3 $&d_m4_r3 $&d_m4b_r1 $&d_m4b_f1 $&d_m4b_r2 $&d_m4b_f2 $&d_m4b_r3 $&d_m4b_f3 $&d_m5_f1 $&d_m5_r1 $&d_m5_f2 $&d_m5_r2 $&d_m5_f3 $&d_m5_r3 $&d_m5b_r1 $&d_m5b_f1 $&d_m5b_r2 $&d_m5b_f2 $&d_m5b_r3 $&d_m5b_f3 $&d_m6_f1 $&d_m6_r1 $&d_m6_f2 $&d_m6_r2 $&d_m6_f3 $&d_m6_r3 $&d_m6b_r1 $&d_m6b_f1 $&d_m6b_r2 $&d_m6b_f2 $&d_m6b_r3 $&d_m6b_f3 $&d_m7_r1 $&d_m7_f1 $&d_m7_r2 $&d_m7_f2 $&d_m7_r3 $&d_m7_f3 $&d_m7b_f1 $&d_m7b_r1 $&d_m7b_f2 $&d_m7b_r2 $&d_m7b_f3 $&d_m7b_r3 $&d_l2_f1 $&d_l2_r1 $&d_l2_f2 $&d_l2_r2 $&d_l2_f3 $&d_l2_r3 $&d_l2b_r1 $&d_l2b_f1 $&d_l2b_r2 $&d_l2b_f2 $&d_l2b_r3 $&d_l2b_f3 $&d_l1_f1 $&d_l1_r1 $&d_l1_f2 $&d_l1_r2 $&d_l1_f3 $&d_l1_r3 $&d_l1b_r1 $&d_l1b_f1 $&d_l1b_r2 $&d_l1b_f2 $&d_l1b_r3 $&d_l1b_f3 $&d_l0_r1 $&d_l0_f1 $&d_l0_r2 $&d_l0_f2 $&d_l0_r3 $&d_l0_f3 $&d_l0b_f1 $&d_l0b_r1 $&d_l0b_f2 $&d_l0b_r2 $&d_l0b_f3 $&d_l0b_r3
let dec_fail = mean(lat gt 0.5)*length(lat)
echo "dec_fail = $&dec_fail"
let dec_min = vecmin(lat)
let dec_max = vecmax(lat)
let dec_spread = dec_max - dec_min
let dec_latency = mean(lat)
echo "dec_min = $&dec_min"
echo "dec_max = $&dec_max"
echo "dec_latency = $&dec_latency"
echo "dec_spread = $&dec_spread"

* clock latency, taken on a late edge once the receiver has settled
meas tran tck_first when v(CKM4)=$&vh rise=1
meas tran tclk_late when v(CLKP)=v(CLKN) rise=25
let tfrom = tclk_late + tck_first - tclk_first - per/2
meas tran ck_m1 when v(CKM1)=$&vh rise=1 td=$&tfrom
meas tran ckb_m1 when v(CKBM1)=$&vh fall=1 td=$&tfrom
meas tran ck_m2 when v(CKM2)=$&vh rise=1 td=$&tfrom
meas tran ckb_m2 when v(CKBM2)=$&vh fall=1 td=$&tfrom
meas tran ck_m3 when v(CKM3)=$&vh rise=1 td=$&tfrom
meas tran ckb_m3 when v(CKBM3)=$&vh fall=1 td=$&tfrom
meas tran ck_m4 when v(CKM4)=$&vh rise=1 td=$&tfrom
meas tran ckb_m4 when v(CKBM4)=$&vh fall=1 td=$&tfrom
meas tran ck_m5 when v(CKM5)=$&vh rise=1 td=$&tfrom
meas tran ckb_m5 when v(CKBM5)=$&vh fall=1 td=$&tfrom
meas tran ck_m6 when v(CKM6)=$&vh rise=1 td=$&tfrom
meas tran ckb_m6 when v(CKBM6)=$&vh fall=1 td=$&tfrom
meas tran ck_m7 when v(CKM7)=$&vh rise=1 td=$&tfrom
meas tran ckb_m7 when v(CKBM7)=$&vh fall=1 td=$&tfrom
meas tran ck_l2 when v(CKL2)=$&vh rise=1 td=$&tfrom
meas tran ckb_l2 when v(CKBL2)=$&vh fall=1 td=$&tfrom
meas tran ck_l1 when v(CKL1)=$&vh rise=1 td=$&tfrom
meas tran ckb_l1 when v(CKBL1)=$&vh fall=1 td=$&tfrom
meas tran ck_l0 when v(CKL0)=$&vh rise=1 td=$&tfrom
meas tran ckb_l0 when v(CKBL0)=$&vh fall=1 td=$&tfrom
compose tck values $&ck_m1 $&ck_m2 $&ck_m3 $&ck_m4 $&ck_m5 $&ck_m6 $&ck_m7 $&ck_l2 $&ck_l1 $&ck_l0
compose tckb values $&ckb_m1 $&ckb_m2 $&ckb_m3 $&ckb_m4 $&ckb_m5 $&ckb_m6 $&ckb_m7 $&ckb_l2 $&ckb_l1 $&ckb_l0
let ck_skew = vecmax(tck) - vecmin(tck)
let ckb_offset = vecmax(abs(tckb - tck))
let clk_latency = mean(tck) - tclk_late
let clk_dec_ratio = clk_latency/dec_latency
echo "clk_latency = $&clk_latency"
echo "clk_dec_ratio = $&clk_dec_ratio"
echo "ck_skew = $&ck_skew"
echo "ckb_offset = $&ckb_offset"

* replica path, receiver output to the last aoi level, on a settled edge
meas tran rep_in_r when v(xclk.ya)=$&vh rise=1 td=$&tfrom
meas tran rep_out_r when v(xclk.rept)=$&vh rise=1 td=$&rep_in_r
meas tran rep_in_f when v(xclk.ya)=$&vh fall=1 td=$&tfrom
meas tran rep_out_f when v(xclk.rept)=$&vh fall=1 td=$&rep_in_f
let rep_latency = (rep_out_r - rep_in_r + rep_out_f - rep_in_f)/2
let rep_dec_ratio = rep_latency/dec_latency
echo "rep_latency = $&rep_latency"
echo "rep_dec_ratio = $&rep_dec_ratio"

* clock pin edges and the ck/ckb crossing level
meas tran ck_r10 when v(CKM1)=$&v10 rise=1 td=$&tfrom
meas tran ck_r90 when v(CKM1)=$&v90 rise=1 td=$&ck_r10
meas tran ck_f90 when v(CKM1)=$&v90 fall=1 td=$&tfrom
meas tran ck_f10 when v(CKM1)=$&v10 fall=1 td=$&ck_f90
meas tran ckb_f90 when v(CKBM1)=$&v90 fall=1 td=$&tfrom
meas tran ckb_f10 when v(CKBM1)=$&v10 fall=1 td=$&ckb_f90
meas tran ckl0_r10 when v(CKL0)=$&v10 rise=1 td=$&tfrom
meas tran ckl0_r90 when v(CKL0)=$&v90 rise=1 td=$&ckl0_r10
let ck_rise = ck_r90 - ck_r10
let ck_fall = ck_f10 - ck_f90
let ckb_fall = ckb_f10 - ckb_f90
let ckl0_rise = ckl0_r90 - ckl0_r10
meas tran ck_max max v(CKM1) from=$&tfrom to=$&tp2
meas tran ck_min min v(CKM1) from=$&tfrom to=$&tp2
let ck_swing = ck_max - ck_min
meas tran ck_cross find v(CKM1) when v(CKM1)=v(CKBM1) rise=1 td=$&tfrom
echo "ck_rise = $&ck_rise"
echo "ck_fall = $&ck_fall"
echo "ckb_fall = $&ckb_fall"
echo "ckl0_rise = $&ckl0_rise"
echo "ck_swing = $&ck_swing"
echo "ck_cross = $&ck_cross"

* sampling edge against the centre of the data window
let offset = clk_latency - tl - (dec_min + dec_max)/2 - per/2
let window_offset = offset - per*floor(offset/per + 0.5)
echo "window_offset = $&window_offset"

* supply power over the code sequence
let tp1 = tclk_first + tl + 2*per + 0.6n
let tp2 = tclk_first + tl + 30*per
meas tran idec avg vdec#branch from=$&tp1 to=$&tp2
meas tran iclk avg vclk#branch from=$&tp1 to=$&tp2
let dec_power_mw = -idec*vdd*1e3
let clk_power_mw = -iclk*vdd*1e3
echo "dec_power_mw = $&dec_power_mw"
echo "clk_power_mw = $&clk_power_mw"
.endc

.end

odec decoder and clock tree with their flip-flops: swing and edges at the clock pins, spread, latency, window
.param fclk=4e9
.param per={1/fclk}
.param tlaunch=133p
.csparam stop={219*per}

.include $ROOT/circuits/odec_decoder.spice
.include $ROOT/circuits/odec_clock.spice
.include $ROOT/circuits/odec_retimer.spice
.include $ROOT/benches/clock.inc
.include $ROOT/benches/stim_decoder.inc

* supplies, one per block for the power figures
vdec vddd 0 {vdd}
vclk vddc 0 {vdd}
vff vddf 0 {vdd}

* data, 100 ohm sources
rd5 d5s d5 100
rd4 d4s d4 100
rd3 d3s d3 100
rd2 d2s d2 100
rd1 d1s d1 100
rd0 d0s d0 100

xdec d5 d4 d3 d2 d1 d0 m1 m1b m2 m2b m3 m3b m4 m4b m5 m5b m6 m6b m7 m7b l2 l2b l1 l1b l0 l0b vddd 0 odec_decoder
xclk clkp clkn ckm1 ckbm1 ckm2 ckbm2 ckm3 ckbm3 ckm4 ckbm4 ckm5 ckbm5 ckm6 ckbm6 ckm7 ckbm7 ckl2 ckbl2 ckl1 ckbl1 ckl0 ckbl0 vbt vddc 0 odec_clock

* flip-flops as the load of both blocks
xff1 m1 m1b ckm1 ckbm1 qp1 qn1 vbt vddf 0 odec_retimer units=8
xff2 m2 m2b ckm2 ckbm2 qp2 qn2 vbt vddf 0 odec_retimer units=8
xff3 m3 m3b ckm3 ckbm3 qp3 qn3 vbt vddf 0 odec_retimer units=8
xff4 m4 m4b ckm4 ckbm4 qp4 qn4 vbt vddf 0 odec_retimer units=8
xff5 m5 m5b ckm5 ckbm5 qp5 qn5 vbt vddf 0 odec_retimer units=8
xff6 m6 m6b ckm6 ckbm6 qp6 qn6 vbt vddf 0 odec_retimer units=8
xff7 m7 m7b ckm7 ckbm7 qp7 qn7 vbt vddf 0 odec_retimer units=8
xffl2 l2 l2b ckl2 ckbl2 qpl2 qnl2 vbt vddf 0 odec_retimer units=4
xffl1 l1 l1b ckl1 ckbl1 qpl1 qnl1 vbt vddf 0 odec_retimer units=2
xffl0 l0 l0b ckl0 ckbl0 qpl0 qnl0 vbt vddf 0 odec_retimer units=1

* switch-pair gates, estimated
cqp1 qp1 0 40f
cqn1 qn1 0 40f
cqp2 qp2 0 40f
cqn2 qn2 0 40f
cqp3 qp3 0 40f
cqn3 qn3 0 40f
cqp4 qp4 0 40f
cqn4 qn4 0 40f
cqp5 qp5 0 40f
cqn5 qn5 0 40f
cqp6 qp6 0 40f
cqn6 qn6 0 40f
cqp7 qp7 0 40f
cqn7 qn7 0 40f
cqpl2 qpl2 0 20f
cqnl2 qnl2 0 20f
cqpl1 qpl1 0 10f
cqnl1 qnl1 0 10f
cqpl0 qpl0 0 5f
cqnl0 qnl0 0 5f

* tail bias, one unit-source diode
ibt vddf vbt 158.7u
xmbt vbt vbt 0 0 sg13_lv_nmos w=10u l=0.3u ng=2

* flip-flops start in the state of code 0
.ic v(qp1)={vdd-0.4} v(qn1)={vdd} v(xff1.mp)={vdd-0.45} v(xff1.mn)={vdd} v(xff1.sp)={vdd-0.5} v(xff1.sn)={vdd}
.ic v(qp2)={vdd-0.4} v(qn2)={vdd} v(xff2.mp)={vdd-0.45} v(xff2.mn)={vdd} v(xff2.sp)={vdd-0.5} v(xff2.sn)={vdd}
.ic v(qp3)={vdd-0.4} v(qn3)={vdd} v(xff3.mp)={vdd-0.45} v(xff3.mn)={vdd} v(xff3.sp)={vdd-0.5} v(xff3.sn)={vdd}
.ic v(qp4)={vdd-0.4} v(qn4)={vdd} v(xff4.mp)={vdd-0.45} v(xff4.mn)={vdd} v(xff4.sp)={vdd-0.5} v(xff4.sn)={vdd}
.ic v(qp5)={vdd-0.4} v(qn5)={vdd} v(xff5.mp)={vdd-0.45} v(xff5.mn)={vdd} v(xff5.sp)={vdd-0.5} v(xff5.sn)={vdd}
.ic v(qp6)={vdd-0.4} v(qn6)={vdd} v(xff6.mp)={vdd-0.45} v(xff6.mn)={vdd} v(xff6.sp)={vdd-0.5} v(xff6.sn)={vdd}
.ic v(qp7)={vdd-0.4} v(qn7)={vdd} v(xff7.mp)={vdd-0.45} v(xff7.mn)={vdd} v(xff7.sp)={vdd-0.5} v(xff7.sn)={vdd}
.ic v(qpl2)={vdd-0.4} v(qnl2)={vdd} v(xffl2.mp)={vdd-0.45} v(xffl2.mn)={vdd} v(xffl2.sp)={vdd-0.5} v(xffl2.sn)={vdd}
.ic v(qpl1)={vdd-0.4} v(qnl1)={vdd} v(xffl1.mp)={vdd-0.45} v(xffl1.mn)={vdd} v(xffl1.sp)={vdd-0.5} v(xffl1.sn)={vdd}
.ic v(qpl0)={vdd-0.4} v(qnl0)={vdd} v(xffl0.mp)={vdd-0.45} v(xffl0.mn)={vdd} v(xffl0.sp)={vdd-0.5} v(xffl0.sn)={vdd}

* parameters read back by the post step
vpper pper 0 {per}
vptl ptl 0 {tlaunch}

.control
tran 2p $&stop 0 10p
set wr_singlescale
set wr_vecnames
wrdata decoder.dat v(pper) v(ptl) v(vddd) i(vdec) i(vclk) v(clkp) v(clkn) v(xclk.rxt) v(xclk.q2t) v(xclk.q4t) v(xclk.rept) v(m1) v(m1b) v(m2) v(m2b) v(m3) v(m3b) v(m4) v(m4b) v(m5) v(m5b) v(m6) v(m6b) v(m7) v(m7b) v(l2) v(l2b) v(l1) v(l1b) v(l0) v(l0b) v(ckm1) v(ckbm1) v(ckm2) v(ckbm2) v(ckm3) v(ckbm3) v(ckm4) v(ckbm4) v(ckm5) v(ckbm5) v(ckm6) v(ckbm6) v(ckm7) v(ckbm7) v(ckl2) v(ckbl2) v(ckl1) v(ckbl1) v(ckl0) v(ckbl0) v(qp1) v(qn1) v(qp2) v(qn2) v(qp3) v(qn3) v(qp4) v(qn4) v(qp5) v(qn5) v(qp6) v(qn6) v(qp7) v(qn7) v(qpl2) v(qnl2) v(qpl1) v(qnl1) v(qpl0) v(qnl0)
.endc
.end

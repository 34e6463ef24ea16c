ODEC inl: static ramp, power-up calibration in the transient, static ramp again
* the blocks that set the static transfer and take part in calibration: bias, core, termination,
* switch drivers, calibration drivers, comparator and the calibration logic. the decoder, clock tree
* and retiming latches only align the codes in time, so the switch drivers take each code from
* slave-level sources and every code is held 2 ns, long enough to read its settled level
.param slave=0.55
.param rslave=700
* a current from VDD into SENSE that raises it by sense_offset against SENSEREF, zero in the
* sign-off run, for runs that put a decision next to the trip point (--at sense_offset=...)
.param sense_offset=0
* xspice bridges would cut trtol to 1 and double the timepoints of the analog part
* reltol 1e-4, because at 1e-3 a comparator decision now and then stopped the run with a timestep too
* small (doc/notes/calibration-numeric-stop.rst)
.option xtrtol=7 reltol=1e-4

.include $ROOT/circuits/odec_bias.spice
.include $ROOT/circuits/odec_core.spice
.include $ROOT/circuits/odec_term.spice
.include $ROOT/circuits/odec_retimer.spice
.include $ROOT/circuits/odec_caldrv.spice
.include $ROOT/circuits/odec_comparator.spice
.include $ROOT/benches/stim_inl.inc
.include $ROOT/benches/cal_logic.inc

* supply and reference
vvdd vdd 0 {vdd}
iref vdd iref 100u
vvss VSS 0 0

* bench load, 50 ohm and 0.3 pF a side
rlp outp vdd 50
clp outp vdd 0.3p
rln outn vdd 50
cln outn vdd 0.3p

* calibration clock and controls
* the clock is a raised cosine squared up by two cmos inverters, which gives real edges without the
* breakpoints of a pulse source and takes a fifth off the run. it crosses mid-supply a quarter period
* after each cycle starts and runs 76 cycles from the end of the first ramp. reset is synchronous and
* spans two rising edges. the second ramp starts 176 ns after the last cycle, because the last cell's
* CM line pulls VBC as it recharges
.param calper=4n
.param calpulses=76
bcalsine calsine 0 v = {vdd/2}*(1 - cos(2*pi*(time - tcal)/calper)) * (time > tcal) * (time < tcal + calpulses*calper)
xcalbuf1 calsine calclkb vdd 0 cal_logic_inv
xcalbuf2 calclkb CALCLK vdd 0 cal_logic_inv
vcalrst CALRST 0 pwl(0 {vdd} {tcal+1.75*calper} {vdd} {tcal+1.75*calper+50p} 0)
vcalstart CALSTART 0 pwl(0 0 {tcal+2.5*calper} 0 {tcal+2.5*calper+50p} {vdd})

xbias iref vbn vbc vbt vdd 0 odec_bias

* switch drivers
xdm1 spm1 snm1 qp1 qn1 vbt vdd 0 odec_swdrv units=8
xdm2 spm2 snm2 qp2 qn2 vbt vdd 0 odec_swdrv units=8
xdm3 spm3 snm3 qp3 qn3 vbt vdd 0 odec_swdrv units=8
xdm4 spm4 snm4 qp4 qn4 vbt vdd 0 odec_swdrv units=8
xdm5 spm5 snm5 qp5 qn5 vbt vdd 0 odec_swdrv units=8
xdm6 spm6 snm6 qp6 qn6 vbt vdd 0 odec_swdrv units=8
xdm7 spm7 snm7 qp7 qn7 vbt vdd 0 odec_swdrv units=8
xdl2 spl2 snl2 qpl2 qnl2 vbt vdd 0 odec_swdrv units=4
xdl1 spl1 snl1 qpl1 qnl1 vbt vdd 0 odec_swdrv units=2
xdl0 spl0 snl0 qpl0 qnl0 vbt vdd 0 odec_swdrv units=1

xcore vdd 0 vbn vbc outp outn sense senseref qp1 qn1 qp2 qn2 qp3 qn3 qp4 qn4 qp5 qn5 qp6 qn6 qp7 qn7 qpl2 qnl2 qpl1 qnl1 qpl0 qnl0
+ t1_0 t1_0b t1_1 t1_1b t1_2 t1_2b t1_3 t1_3b t2_0 t2_0b t2_1 t2_1b t2_2 t2_2b t2_3 t2_3b
+ t3_0 t3_0b t3_1 t3_1b t3_2 t3_2b t3_3 t3_3b t4_0 t4_0b t4_1 t4_1b t4_2 t4_2b t4_3 t4_3b
+ t5_0 t5_0b t5_1 t5_1b t5_2 t5_2b t5_3 t5_3b t6_0 t6_0b t6_1 t6_1b t6_2 t6_2b t6_3 t6_3b
+ t7_0 t7_0b t7_1 t7_1b t7_2 t7_2b t7_3 t7_3b cm1 cm2 cm3 cm4 cm5 cm6 cm7 cc1 cc2 cc3 cc4 cc5 cc6 cc7 odec_core
xterm outp outn vdd 0 odec_term

* calibration path
xdrv vbc vdd 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13
+ TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27
+ CALSEL0 CALSEL1 CALSEL2 CALSEL3 CALSEL4 CALSEL5 CALSEL6 SWAP
+ t1_0 t1_0b t1_1 t1_1b t1_2 t1_2b t1_3 t1_3b t2_0 t2_0b t2_1 t2_1b t2_2 t2_2b t2_3 t2_3b
+ t3_0 t3_0b t3_1 t3_1b t3_2 t3_2b t3_3 t3_3b t4_0 t4_0b t4_1 t4_1b t4_2 t4_2b t4_3 t4_3b
+ t5_0 t5_0b t5_1 t5_1b t5_2 t5_2b t5_3 t5_3b t6_0 t6_0b t6_1 t6_1b t6_2 t6_2b t6_3 t6_3b
+ t7_0 t7_0b t7_1 t7_1b t7_2 t7_2b t7_3 t7_3b cm1 cm2 cm3 cm4 cm5 cm6 cm7 cc1 cc2 cc3 cc4 cc5 cc6 cc7 sw swb odec_caldrv
isenseofs vdd sense {sense_offset/200}
xcmp sense senseref sw swb CALCLK CMPOUT vbt vdd 0 odec_comparator

* the comparator's sr latch has no defined state in an operating point
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
save v(outp) v(outn) v(vdd) v(caldone) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27)
tran 1n $&stop
set wr_singlescale
set wr_vecnames
wrdata inl.dat v(outp) v(outn) v(vdd)
meas tran caldone find v(caldone) at=$&tread
meas tran trim0 find v(trim0) at=$&tread
meas tran trim1 find v(trim1) at=$&tread
meas tran trim2 find v(trim2) at=$&tread
meas tran trim3 find v(trim3) at=$&tread
meas tran trim4 find v(trim4) at=$&tread
meas tran trim5 find v(trim5) at=$&tread
meas tran trim6 find v(trim6) at=$&tread
meas tran trim7 find v(trim7) at=$&tread
meas tran trim8 find v(trim8) at=$&tread
meas tran trim9 find v(trim9) at=$&tread
meas tran trim10 find v(trim10) at=$&tread
meas tran trim11 find v(trim11) at=$&tread
meas tran trim12 find v(trim12) at=$&tread
meas tran trim13 find v(trim13) at=$&tread
meas tran trim14 find v(trim14) at=$&tread
meas tran trim15 find v(trim15) at=$&tread
meas tran trim16 find v(trim16) at=$&tread
meas tran trim17 find v(trim17) at=$&tread
meas tran trim18 find v(trim18) at=$&tread
meas tran trim19 find v(trim19) at=$&tread
meas tran trim20 find v(trim20) at=$&tread
meas tran trim21 find v(trim21) at=$&tread
meas tran trim22 find v(trim22) at=$&tread
meas tran trim23 find v(trim23) at=$&tread
meas tran trim24 find v(trim24) at=$&tread
meas tran trim25 find v(trim25) at=$&tread
meas tran trim26 find v(trim26) at=$&tread
meas tran trim27 find v(trim27) at=$&tread
print caldone trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 > inl_trim.txt
rusage totcputime
let timepoints = length(time)
print timepoints
.endc
.end

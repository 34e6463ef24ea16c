ODEC inl: ramp, power-up calibration in the transient, ramp again
.param per=0.5n
.param tlaunch=158p
* xspice bridges would cut trtol to 1 and double the timepoints of the analog part
.option xtrtol=7

.include $ROOT/circuits/odec_top.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/start.inc
.include $ROOT/benches/stim_inl.inc
.include $ROOT/benches/cal_logic.inc

* ground of the calibration logic's drivers
vvss VSS 0 0

* calibration clock and controls, cmos through 100 ohm
* the clock starts when the first ramp ends and runs 80 cycles, so the comparator does not toggle
* under the ramps. reset is synchronous and spans two rising edges. the second ramp waits 150 ns
* after the last cycle, because the last cell's CM line pulls VBC as it recharges
.param calper=4n
.param calpulses=80
vcalclk calclks 0 pulse(0 {vdd} {tcal} 50p 50p {calper/2-50p} {calper} {calpulses})
rcalclk calclks CALCLK 100
vcalrst CALRST 0 pwl(0 {vdd} {tcal+1.5*calper} {vdd} {tcal+1.5*calper+50p} 0)
vcalstart CALSTART 0 pwl(0 0 {tcal+2.25*calper} 0 {tcal+2.25*calper+50p} {vdd})

xdut vdd 0 iref clkp clkn d5 d4 d3 d2 d1 d0 outp outn
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 
+ CALSEL0 CALSEL1 CALSEL2 CALSEL3 CALSEL4 CALSEL5 CALSEL6  SWAP CALCLK CMPOUT odec_top

.control
save v(outp) v(outn) v(vdd) v(xdut.ckm1) v(replica) i(virep) v(caldone) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) 
tran 100p $&stop 0 500p
set wr_singlescale
set wr_vecnames
wrdata inl.dat v(outp) v(outn) v(vdd) v(xdut.ckm1) v(replica) i(virep)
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

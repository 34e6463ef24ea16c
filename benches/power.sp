ODEC power: supply power with the 53-cycle tone
.param fclk=4e9
.param per={1/fclk}
.param tlaunch=133p
.csparam stop={142*per}

.include $ROOT/circuits/odec_top.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/start.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/odec_top_split.inc

* one supply for each kind of block, so the power splits by block
vbias vdd_bias 0 {vdd}
vdec vdd_decoder 0 {vdd}
vclk vdd_clock 0 {vdd}
vret vdd_retimer 0 {vdd}
vcore vdd_core 0 {vdd}
vterm vdd_term 0 {vdd}
vdrv vdd_caldrv 0 {vdd}
vcmp vdd_comparator 0 {vdd}

* device, trims at zero and calibration idle
xdut vdd_bias vdd_decoder vdd_clock vdd_retimer vdd_core vdd_term vdd_caldrv vdd_comparator
+ vdd 0 iref clkp clkn d5 d4 d3 d2 d1 d0 outp outn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 cmpout odec_top_split
ccmp cmpout 0 5f
.include $ROOT/benches/stim_tone53.inc

.control
save v(outp) v(outn) v(vdd) v(xdut.ckm1) v(replica) i(virep) vvdd#branch vbias#branch vdec#branch vclk#branch vret#branch vcore#branch vterm#branch vdrv#branch vcmp#branch
tran 5p $&stop 0 20p
set wr_singlescale
set wr_vecnames
wrdata power.dat v(outp) v(outn) v(vdd) v(xdut.ckm1) v(replica) i(virep) i(vvdd) i(vbias) i(vdec) i(vclk) i(vret) i(vcore) i(vterm) i(vdrv) i(vcmp)
let timepoints = length(time)
print timepoints
.endc
.end

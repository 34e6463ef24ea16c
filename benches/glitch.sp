ODEC glitch: the seven MSB-boundary steps and back, each code held four periods
.param fclk=4e9
.param per={1/fclk}
.param tlaunch=133p
.csparam stop={94*per}

.include $ROOT/circuits/odec_top.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/start.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/idle.inc
.include $ROOT/benches/stim_glitch.inc

.control
save v(outp) v(outn) v(vdd) v(xdut.ckm1) v(replica) i(virep) v(xdut.ckm2) v(xdut.ckm3) v(xdut.ckm4) v(xdut.ckm5) v(xdut.ckm6) v(xdut.ckm7) v(xdut.ckl2) v(xdut.ckl1) v(xdut.ckl0) v(xdut.qp1) v(xdut.qn1) v(xdut.qp2) v(xdut.qn2) v(xdut.qp3) v(xdut.qn3) v(xdut.qp4) v(xdut.qn4) v(xdut.qp5) v(xdut.qn5) v(xdut.qp6) v(xdut.qn6) v(xdut.qp7) v(xdut.qn7) v(xdut.qpl2) v(xdut.qnl2) v(xdut.qpl1) v(xdut.qnl1) v(xdut.qpl0) v(xdut.qnl0)
tran 5p $&stop 0 20p
set wr_singlescale
set wr_vecnames
wrdata glitch.dat v(outp) v(outn) v(vdd) v(xdut.ckm1) v(replica) i(virep) v(xdut.ckm2) v(xdut.ckm3) v(xdut.ckm4) v(xdut.ckm5) v(xdut.ckm6) v(xdut.ckm7) v(xdut.ckl2) v(xdut.ckl1) v(xdut.ckl0) v(xdut.qp1) v(xdut.qn1) v(xdut.qp2) v(xdut.qn2) v(xdut.qp3) v(xdut.qn3) v(xdut.qp4) v(xdut.qn4) v(xdut.qp5) v(xdut.qn5) v(xdut.qp6) v(xdut.qn6) v(xdut.qp7) v(xdut.qn7) v(xdut.qpl2) v(xdut.qnl2) v(xdut.qpl1) v(xdut.qnl1) v(xdut.qpl0) v(xdut.qnl0)
let timepoints = length(time)
print timepoints
.endc
.end

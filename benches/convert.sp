ODEC convert: 64 Gray codes in a fixed shuffled order, then a ramp up and down, one period each
.param fclk=4e9
.param per={1/fclk}
.param tlaunch=133p
.csparam stop={210*per}

.include $ROOT/circuits/odec_top.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/start.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/idle.inc
.include $ROOT/benches/stim_convert.inc

.control
save v(outp) v(outn) v(vdd) v(xdut.ckm1) v(replica) i(virep)
tran 5p $&stop 0 20p
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(outp) v(outn) v(vdd) v(xdut.ckm1) v(replica) i(virep)
let timepoints = length(time)
print timepoints
.endc
.end

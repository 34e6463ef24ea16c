ODEC settle: full-scale steps up and down, each held eight periods
.param fclk=4e9
.param per={1/fclk}
.param tlaunch=133p
.csparam stop={30*per}

.include $ROOT/circuits/odec_top.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/start.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/idle.inc
.include $ROOT/benches/stim_settle.inc

* ac probe of the output node, idle in the transient
iprobe 0 outp dc 0 ac 1

.control
save v(outp) v(outn) v(vdd) v(xdut.ckm1) v(replica) i(virep)
tran 5p $&stop 0 20p
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(outp) v(outn) v(vdd) v(xdut.ckm1) v(replica) i(virep)
let timepoints = length(time)
print timepoints
ac lin 1 1e9 1e9
let outp_cap_ff = imag(1/v(outp))/(2*pi*1e9)*1e15 - 300
print outp_cap_ff
.endc
.end

ODEC core: full-scale current of the drawn core into the termination, every cell on OUTP

.include $ROOT/circuits/odec_bias.spice
.include $ROOT/circuits/odec_core.spice
.include $ROOT/circuits/odec_term.spice
.include $ROOT/circuits/odec_retimer.spice

* supply and reference
vvdd vdd 0 {vdd}
iref vdd iref 100u

* switch drivers at the slave latch levels, every cell to OUTP
* the driver sets both gate levels, so the off switches carry what they carry in operation
.param slave=0.55
vsh sh 0 {vdd}
vsl sl 0 {vdd-slave}
xd1 sh sl qp1 qn1 vbt vdd 0 odec_swdrv units=8
xd2 sh sl qp2 qn2 vbt vdd 0 odec_swdrv units=8
xd3 sh sl qp3 qn3 vbt vdd 0 odec_swdrv units=8
xd4 sh sl qp4 qn4 vbt vdd 0 odec_swdrv units=8
xd5 sh sl qp5 qn5 vbt vdd 0 odec_swdrv units=8
xd6 sh sl qp6 qn6 vbt vdd 0 odec_swdrv units=8
xd7 sh sl qp7 qn7 vbt vdd 0 odec_swdrv units=8
xdl2 sh sl qpl2 qnl2 vbt vdd 0 odec_swdrv units=4
xdl1 sh sl qpl1 qnl1 vbt vdd 0 odec_swdrv units=2
xdl0 sh sl qpl0 qnl0 vbt vdd 0 odec_swdrv units=1

* trims at zero, main cascodes on
* the trim level comes from a source of its own, because ngspice rewrites a node named
* like the vdd parameter late on a long instance line
vth th 0 {vdd}

xbias iref vbn vbc vbt vdd 0 odec_bias
xcore vdd 0 vbn vbc outpc outnc sense senseref qp1 qn1 qp2 qn2 qp3 qn3 qp4 qn4 qp5 qn5 qp6 qn6 qp7 qn7 qpl2 qnl2 qpl1 qnl1 qpl0 qnl0
+ 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th
+ 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th
+ vbc vbc vbc vbc vbc vbc vbc 0 0 0 0 0 0 0
+ odec_core
vout outp outpc 0
voutn outn outnc 0

* termination and bench load, 50 ohm and 0.3 pF a side
xterm outp outn vdd 0 odec_term
rlp outp vdd 50
clp outp vdd 0.3p
rln outn vdd 50
cln outn vdd 0.3p

* comparator input loads
rsense sense vdd 200
rref senseref vdd 200

.control
save i(vout) i(voutn) v(outp) v(outn) v(qp1) v(qn1)
op
let fullscale = i(vout) * 1000
let offside = i(voutn) * 1000
let offside_pct = offside / fullscale * 100
let swing = v(outp) - v(outn)
let gate_swing = v(qp1) - v(qn1)
echo "fullscale_ma = $&fullscale"
echo "offside_ma = $&offside"
echo "offside_pct = $&offside_pct"
echo "swing_v = $&swing"
echo "gate_swing_v = $&gate_swing"
.endc
.end

ODEC core: full-scale current of the drawn core into the termination, every cell on OUTP

.include $ROOT/circuits/odec_bias.spice
.include $ROOT/circuits/odec_core.spice
.include $ROOT/circuits/odec_term.spice

* supply and reference
vvdd vdd 0 {vdd}
iref vdd iref 100u

* switch gates at the CML levels, trims at zero, main cascodes on
* the gate levels come from sources of their own, because ngspice rewrites a node named
* like the vdd parameter late on a long instance line
vqh qh 0 {vdd}
vql ql 0 {vdd-0.5}
vth th 0 {vdd}

xbias iref vbn vbc vbt vdd 0 odec_bias
xcore vdd 0 vbn vbc outpc outn sense senseref qh ql qh ql qh ql qh ql qh ql qh ql qh ql qh ql qh ql qh ql
+ 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th
+ 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th 0 th
+ vbc vbc vbc vbc vbc vbc vbc 0 0 0 0 0 0 0
+ odec_core
vout outp outpc 0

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
save i(vout) v(outp) v(outn)
op
let fullscale = i(vout) * 1000
let swing = v(outp) - v(outn)
echo "fullscale_ma = $&fullscale"
echo "swing_v = $&swing"
.endc
.end

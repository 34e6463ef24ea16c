ODEC bias start-up: supply and reference ramp from zero, and the VBC loop gain
.param ramp=100n
.csparam ramp={ramp}
.csparam stop=3u
.csparam supply={vdd}

.include $ROOT/circuits/odec_bias.spice

* start-up, every node from 0 V
* the bench draws the 100 uA reference from the same supply, so it is taken off the supply current
* the dc values serve the operating point only
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iref vdd iref dc 100u pwl(0 0 {ramp} 100u)
xbias iref vbn vbc vbt vdd 0 odec_bias

* loop broken at the cascode gate: VBC forced, VBC to VBN through the reference leg
vvdd2 vdd2 0 {vdd}
iref2 vdd2 iref2 100u
vforcec vbc2 0 dc 0.7 ac 1
xcut2 iref2 vbn2 vbc2 vbt2 vdd2 0 odec_bias

* and VBN forced, VBN to VBC through the cascode-gate branch
* both forced lines drive gates only, so each transfer sees its real load
vvdd3 vdd3 0 {vdd}
iref3 vdd3 iref3 100u
vforcen vbn3 0 dc 0.5 ac 1
xcut3 iref3 vbn3 vbc3 vbt3 vdd3 0 odec_bias

.control
* operating point of the closed loop sets both forced lines
op
let vbn_op = v(vbn)
let vbc_op = v(vbc)
let bias_supply_ua = -i(vvdd) * 1e6 - 100
set vbn_op = "$&vbn_op"
set vbc_op = "$&vbc_op"
alter vforcec dc = $vbc_op
alter vforcen dc = $vbn_op
print vbn_op vbc_op bias_supply_ua
echo $vbn_op $vbc_op > startup_op.dat

* loop gain -H1 H2, positive for negative feedback
ac dec 10 1 1e10
let loop = -v(vbn2) * v(vbc3)
let loop_gain = real(loop[0])
let loop_gain_peak = vecmax(abs(loop))
let stage_vbc_to_vbn = real(v(vbn2)[0])
let stage_vbn_to_vbc = real(v(vbc3)[0])
print loop_gain loop_gain_peak stage_vbc_to_vbn stage_vbn_to_vbc
set loop_gain = "$&loop_gain"
destroy all
setplot const

* start-up from 0 V with uic
tran 1n $&stop 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(vbn) v(vbc) v(vbt) v(iref)
.endc
.end

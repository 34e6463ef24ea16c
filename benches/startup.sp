ODEC bias start-up: supply and reference ramp from zero with the whole converter on the bias lines, and the VBC loop gain
.param ramp=100n
.csparam ramp={ramp}
.csparam stop=3u
.csparam supply={vdd}

.include $ROOT/circuits/odec_top.spice
.include $ROOT/benches/odec_top_split.inc

* supply and reference, the bias on its own ammeter
* the dc values serve the operating point only
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iref vdd iref dc 100u pwl(0 0 {ramp} 100u)
vbias vdd vdd_bias 0

* device, trims at zero, calibration idle and CALCLK low
xdut vdd_bias vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 iref clkp clkn 0 0 0 0 0 0 outp outn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 cmpout odec_top_split
ccmp cmpout 0 5f

* bench load, 50 ohm and 0.3 pF a side
rlp outp vdd 50
clp outp vdd 0.3p
rln outn vdd 50
cln outn vdd 0.3p

* clock pins held with CLKP high, 50 ohm a side, following the supply
* a stopped clock costs a few timepoints where a running one costs thousands, and the receiver
* tails, retimer tails and switch drivers draw the same current from VBT either way
vckp ckps 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vckn ckns 0 dc {vdd-0.6} pwl(0 0 {ramp} {vdd-0.6})
rckp ckps clkp 50
rckn ckns clkn 50

* loop breaks at VBC and VBN inside the converter
* each source is tied on through a resistor that is lowered only for its own ac run, which forces
* the line at its operating point and leaves the other line loaded by every gate and pull-up on it
vforcec forcec 0 dc 0.7 ac 1
rforcec forcec xdut.vbc 1e12
vforcen forcen 0 dc 0.5 ac 1
rforcen forcen xdut.vbn 1e12

.control
save v(vdd) v(xdut.vbn) v(xdut.vbc) v(xdut.vbt) v(iref) vvdd#branch vbias#branch

* operating point of the closed loop sets both forcing sources
op
let vbn_op = v(xdut.vbn)
let vbc_op = v(xdut.vbc)
let vbt_op = v(xdut.vbt)
let bias_supply_ua = i(vbias) * 1e6
let supply_ma = -i(vvdd) * 1e3
set vbn_op = "$&vbn_op"
set vbc_op = "$&vbc_op"
set vbt_op = "$&vbt_op"
alter vforcec dc = $vbc_op
alter vforcen dc = $vbn_op
print vbn_op vbc_op vbt_op bias_supply_ua supply_ma
echo $vbn_op $vbc_op $vbt_op > startup_op.dat
destroy all
setplot const

* VBC to VBN through the reference leg
alter rforcec = 1m
ac dec 10 1 1e10
set reference_leg = $curplot
let transfer = v(xdut.vbn)
alter rforcec = 1e12

* VBN to VBC through the cascode-gate branch
alter rforcen = 1m
ac dec 10 1 1e10
let stage_vbn_to_vbc = real(v(xdut.vbc)[0])
alter rforcen = 1e12

* loop gain -H1 H2, positive for negative feedback
let loop = -v(xdut.vbc) * {$reference_leg}.transfer
let loop_gain = real(loop[0])
let loop_gain_peak = vecmax(abs(loop))
let stage_vbc_to_vbn = real({$reference_leg}.transfer[0])
print loop_gain loop_gain_peak stage_vbc_to_vbn stage_vbn_to_vbc
destroy all
setplot const

* start-up from 0 V with uic
tran 1n $&stop 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(xdut.vbn) v(xdut.vbc) v(xdut.vbt) v(iref) i(vbias)
.endc
.end

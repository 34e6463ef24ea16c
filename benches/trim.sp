ODEC trim: every trim code of MSB cell 1 against the reference cell
.param swing=0.4
.csparam supply={vdd}
.csparam drive={vdd-swing}

.include $ROOT/circuits/odec_bias.spice
.include $ROOT/circuits/odec_core.spice
.include $ROOT/circuits/odec_term.spice
.include $ROOT/circuits/odec_caldrv.spice
.include $ROOT/circuits/odec_comparator.spice

* supply and reference
vvdd vdd 0 {vdd}
iref vdd iref 100u

* bench load, 50 ohm and 0.3 pF a side
rlp outp vdd 50
clp outp vdd 0.3p
rln outn vdd 50
cln outn vdd 0.3p

* switch gates at the driver's levels, cell 1 on OUTP and every other cell on OUTN
vqp1 qp1 0 {vdd}
vqn1 qn1 0 {vdd-swing}
vqon qon 0 {vdd}
vqoff qoff 0 {vdd-swing}

* trim word of cell 1, the rest at zero
* the op loop sets each bit's dc value, the transient steps from code -1 to 0 and back
vtrim0 trim0 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 25n 0 25.05n {vdd})
vtrim1 trim1 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 25n 0 25.05n {vdd})
vtrim2 trim2 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 25n 0 25.05n {vdd})
vtrim3 trim3 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 25n 0 25.05n {vdd})
vcalsel calsel0 0 0

* comparator held in reset, CALCLK high
vcalclk calclk 0 {vdd}

* ammeters on the sense lines and the output
vsense sense sense_core 0
vsenseref senseref senseref_core 0
voutp outp outp_core 0

xbias iref vbn vbc vbt vdd 0 odec_bias
xcore vdd 0 vbn vbc outp_core outn sense_core senseref_core qp1 qn1 qoff qon qoff qon qoff qon qoff qon
+ qoff qon qoff qon qoff qon qoff qon qoff qon t1_0 t1_0b t1_1 t1_1b t1_2 t1_2b t1_3 t1_3b
+ t2_0 t2_0b t2_1 t2_1b t2_2 t2_2b t2_3 t2_3b t3_0 t3_0b t3_1 t3_1b t3_2 t3_2b t3_3 t3_3b
+ t4_0 t4_0b t4_1 t4_1b t4_2 t4_2b t4_3 t4_3b t5_0 t5_0b t5_1 t5_1b t5_2 t5_2b t5_3 t5_3b
+ t6_0 t6_0b t6_1 t6_1b t6_2 t6_2b t6_3 t6_3b t7_0 t7_0b t7_1 t7_1b t7_2 t7_2b t7_3 t7_3b
+ cm1 cm2 cm3 cm4 cm5 cm6 cm7 cc1 cc2 cc3 cc4 cc5 cc6 cc7 odec_core
xterm outp outn vdd 0 odec_term
xdrv vbc vdd 0 trim0 trim1 trim2 trim3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ calsel0 0 0 0 0 0 0 0 t1_0 t1_0b t1_1 t1_1b t1_2 t1_2b t1_3 t1_3b
+ t2_0 t2_0b t2_1 t2_1b t2_2 t2_2b t2_3 t2_3b t3_0 t3_0b t3_1 t3_1b t3_2 t3_2b t3_3 t3_3b
+ t4_0 t4_0b t4_1 t4_1b t4_2 t4_2b t4_3 t4_3b t5_0 t5_0b t5_1 t5_1b t5_2 t5_2b t5_3 t5_3b
+ t6_0 t6_0b t6_1 t6_1b t6_2 t6_2b t6_3 t6_3b t7_0 t7_0b t7_1 t7_1b t7_2 t7_2b t7_3 t7_3b
+ cm1 cm2 cm3 cm4 cm5 cm6 cm7 cc1 cc2 cc3 cc4 cc5 cc6 cc7 sw swb odec_caldrv
xcmp sense senseref sw swb calclk cmpout vbt vdd 0 odec_comparator
ccmp cmpout 0 5f

* the comparator's sr latch has no defined state in an operating point
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
echo mode word current reference n sign trim2 trim1 trim0 > trim.dat

* calibration: cell 1 into SENSE through its cal cascode
alter vcalsel dc = $&supply
let word = 0
while word < 16
  let b0 = word - 2*floor(word/2)
  let b1 = floor(word/2) - 2*floor(word/4)
  let b2 = floor(word/4) - 2*floor(word/8)
  let b3 = floor(word/8)
  alter vtrim0 dc = $&b0 * $&supply
  alter vtrim1 dc = $&b1 * $&supply
  alter vtrim2 dc = $&b2 * $&supply
  alter vtrim3 dc = $&b3 * $&supply
  op
  echo cal $&word $&i(vsense) $&i(vsenseref) $&v(xcore.xm1.n) $&v(xcore.xm1.sign) $&v(xcore.xm1.trim2) $&v(xcore.xm1.trim1) $&v(xcore.xm1.trim0) >> trim.dat
  let word = word + 1
end

* operation: the cell's step into OUTP, from OUTN to OUTP
alter vcalsel dc = 0
let word = 0
while word < 16
  let b0 = word - 2*floor(word/2)
  let b1 = floor(word/2) - 2*floor(word/4)
  let b2 = floor(word/4) - 2*floor(word/8)
  let b3 = floor(word/8)
  alter vtrim0 dc = $&b0 * $&supply
  alter vtrim1 dc = $&b1 * $&supply
  alter vtrim2 dc = $&b2 * $&supply
  alter vtrim3 dc = $&b3 * $&supply
  alter vqp1 dc = $&supply
  alter vqn1 dc = $&drive
  op
  echo op $&word $&i(voutp) $&i(vsenseref) $&v(xcore.xm1.n) $&v(xcore.xm1.sign) $&v(xcore.xm1.trim2) $&v(xcore.xm1.trim1) $&v(xcore.xm1.trim0) >> trim.dat
  alter vqp1 dc = $&drive
  alter vqn1 dc = $&supply
  op
  echo off $&word $&i(voutp) $&i(vsenseref) $&v(xcore.xm1.n) $&v(xcore.xm1.sign) $&v(xcore.xm1.trim2) $&v(xcore.xm1.trim1) $&v(xcore.xm1.trim0) >> trim.dat
  let word = word + 1
end

* settling of a whole-word change in calibration, code -1 to 0 at 10 ns and back at 25 ns
alter vcalsel dc = $&supply
alter vqp1 dc = $&supply
alter vqn1 dc = $&drive
tran 20p 40n
set wr_singlescale
set wr_vecnames
wrdata trim_tran.dat v(sense) v(senseref)
.endc
.end

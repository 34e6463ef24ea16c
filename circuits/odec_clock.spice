.subckt odec_clock_inv a y vdd vss wn=0.5u wp=1.25u ngn=1 ngp=1
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends odec_clock_inv

* cml to cmos comparator, output follows inp
.subckt odec_clock_rx inp inn y vbt vdd vss
xn1 x inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xn2 y inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4
xp1 x x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xp2 y x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
* four units, 635 uA
xt tail vbt vss vss sg13_lv_nmos w=40u l=0.3u ng=8
.ends odec_clock_rx

.subckt odec_clock CLKP CLKN CKM1 CKBM1 CKM2 CKBM2 CKM3 CKBM3 CKM4 CKBM4 CKM5 CKBM5 CKM6 CKBM6 CKM7 CKBM7 CKL2 CKBL2 CKL1 CKBL1 CKL0 CKBL0 VBT VDD VSS

* 100 ohm line termination
xrt CLKP CLKN VSS rppd w=4u l=1.28u

* receiver, one comparator per rail
xrxp CLKP CLKN rxt VBT VDD VSS odec_clock_rx
xrxn CLKN CLKP yb VBT VDD VSS odec_clock_rx
* low trip point restores the duty cycle lost in the mirror pull-up
xra rxt ra VDD VSS odec_clock_inv wn=1.6u wp=2.4u ngn=2 ngp=2
xrb yb rb VDD VSS odec_clock_inv wn=1.6u wp=2.4u ngn=2 ngp=2
xka ra rb VDD VSS odec_clock_inv wn=0.6u wp=1.2u ngn=1 ngp=1
xkb rb ra VDD VSS odec_clock_inv wn=0.6u wp=1.2u ngn=1 ngp=1

* replica delay line, tapered by 2 towards the trunk
* each stage carries a cross-coupled pair of a sixth of its size. it holds the two rails
* complementary, so that each rail keeps half duty whatever the rise and fall delays
* of the corner; without it the trunk saw a 44% pulse at the slow corner. a third of
* the stage made the chain a string of latches that took ten periods to start at slow
xq1t ra q1t VDD VSS odec_clock_inv wn=1.50u wp=3.00u ngn=1 ngp=2
xq1c rb q1c VDD VSS odec_clock_inv wn=1.50u wp=3.00u ngn=1 ngp=2
xk1t q1t q1c VDD VSS odec_clock_inv wn=0.25u wp=0.50u ngn=1 ngp=1
xk1c q1c q1t VDD VSS odec_clock_inv wn=0.25u wp=0.50u ngn=1 ngp=1
xq2t q1t q2t VDD VSS odec_clock_inv wn=3.00u wp=6.00u ngn=2 ngp=4
xq2c q1c q2c VDD VSS odec_clock_inv wn=3.00u wp=6.00u ngn=2 ngp=4
xk2t q2t q2c VDD VSS odec_clock_inv wn=0.50u wp=1.00u ngn=1 ngp=1
xk2c q2c q2t VDD VSS odec_clock_inv wn=0.50u wp=1.00u ngn=1 ngp=1
xq3t q2t q3t VDD VSS odec_clock_inv wn=6.00u wp=12.00u ngn=4 ngp=8
xq3c q2c q3c VDD VSS odec_clock_inv wn=6.00u wp=12.00u ngn=4 ngp=8
xk3t q3t q3c VDD VSS odec_clock_inv wn=1.00u wp=2.00u ngn=1 ngp=1
xk3c q3c q3t VDD VSS odec_clock_inv wn=1.00u wp=2.00u ngn=1 ngp=1
xq4t q3t q4t VDD VSS odec_clock_inv wn=12.00u wp=24.00u ngn=8 ngp=16
xq4c q3c q4c VDD VSS odec_clock_inv wn=12.00u wp=24.00u ngn=8 ngp=16
xk4t q4t q4c VDD VSS odec_clock_inv wn=2.00u wp=4.00u ngn=1 ngp=3
xk4c q4c q4t VDD VSS odec_clock_inv wn=2.00u wp=4.00u ngn=1 ngp=3
xq5t q4t rept VDD VSS odec_clock_inv wn=20.00u wp=40.00u ngn=13 ngp=27
xq5c q4c repc VDD VSS odec_clock_inv wn=20.00u wp=40.00u ngn=13 ngp=27
xk5t rept repc VDD VSS odec_clock_inv wn=3.30u wp=6.60u ngn=2 ngp=4
xk5c repc rept VDD VSS odec_clock_inv wn=3.30u wp=6.60u ngn=2 ngp=4

* trunk
xtrt rept trt VDD VSS odec_clock_inv wn=32.00u wp=64.00u ngn=21 ngp=43
xtrc repc trc VDD VSS odec_clock_inv wn=32.00u wp=64.00u ngn=21 ngp=43
* wire estimate
cwtrt trt VSS 30f
* wire estimate
cwtrc trc VSS 30f

* leaf drivers, 0.085 um of nmos per fF of flip-flop pin (53 and 62 fF for an msb cell). the binary pins are taken a
* few fF heavier than the retimer gives them, because their wire does not shrink with them
* the pmos is 2.2 times the nmos because the retimer pulls its ckb pin down as its
* tails switch, and at 1.9 times that pin stalled below 90% of vdd in some periods at slow
xdckm1 trt CKM1 VDD VSS odec_clock_inv wn=4.83u wp=10.62u ngn=3 ngp=7
xdckbm1 trc CKBM1 VDD VSS odec_clock_inv wn=5.64u wp=12.42u ngn=4 ngp=8
xdckm2 trt CKM2 VDD VSS odec_clock_inv wn=4.83u wp=10.62u ngn=3 ngp=7
xdckbm2 trc CKBM2 VDD VSS odec_clock_inv wn=5.64u wp=12.42u ngn=4 ngp=8
xdckm3 trt CKM3 VDD VSS odec_clock_inv wn=4.83u wp=10.62u ngn=3 ngp=7
xdckbm3 trc CKBM3 VDD VSS odec_clock_inv wn=5.64u wp=12.42u ngn=4 ngp=8
xdckm4 trt CKM4 VDD VSS odec_clock_inv wn=4.83u wp=10.62u ngn=3 ngp=7
xdckbm4 trc CKBM4 VDD VSS odec_clock_inv wn=5.64u wp=12.42u ngn=4 ngp=8
xdckm5 trt CKM5 VDD VSS odec_clock_inv wn=4.83u wp=10.62u ngn=3 ngp=7
xdckbm5 trc CKBM5 VDD VSS odec_clock_inv wn=5.64u wp=12.42u ngn=4 ngp=8
xdckm6 trt CKM6 VDD VSS odec_clock_inv wn=4.83u wp=10.62u ngn=3 ngp=7
xdckbm6 trc CKBM6 VDD VSS odec_clock_inv wn=5.64u wp=12.42u ngn=4 ngp=8
xdckm7 trt CKM7 VDD VSS odec_clock_inv wn=4.83u wp=10.62u ngn=3 ngp=7
xdckbm7 trc CKBM7 VDD VSS odec_clock_inv wn=5.64u wp=12.42u ngn=4 ngp=8
xdckl2 trt CKL2 VDD VSS odec_clock_inv wn=2.95u wp=6.48u ngn=2 ngp=4
xdckbl2 trc CKBL2 VDD VSS odec_clock_inv wn=3.25u wp=7.14u ngn=2 ngp=5
xdckl1 trt CKL1 VDD VSS odec_clock_inv wn=1.96u wp=4.32u ngn=1 ngp=3
xdckbl1 trc CKBL1 VDD VSS odec_clock_inv wn=2.05u wp=4.51u ngn=1 ngp=3
xdckl0 trt CKL0 VDD VSS odec_clock_inv wn=1.46u wp=3.22u ngn=1 ngp=2
xdckbl0 trc CKBL0 VDD VSS odec_clock_inv wn=1.45u wp=3.20u ngn=1 ngp=2

* leaf wires
* wire estimate
cwckm1 CKM1 VSS 4f
* wire estimate
cwckbm1 CKBM1 VSS 4f
* wire estimate
cwckm2 CKM2 VSS 4f
* wire estimate
cwckbm2 CKBM2 VSS 4f
* wire estimate
cwckm3 CKM3 VSS 4f
* wire estimate
cwckbm3 CKBM3 VSS 4f
* wire estimate
cwckm4 CKM4 VSS 4f
* wire estimate
cwckbm4 CKBM4 VSS 4f
* wire estimate
cwckm5 CKM5 VSS 4f
* wire estimate
cwckbm5 CKBM5 VSS 4f
* wire estimate
cwckm6 CKM6 VSS 4f
* wire estimate
cwckbm6 CKBM6 VSS 4f
* wire estimate
cwckm7 CKM7 VSS 4f
* wire estimate
cwckbm7 CKBM7 VSS 4f
* wire estimate
cwckl2 CKL2 VSS 4f
* wire estimate
cwckbl2 CKBL2 VSS 4f
* wire estimate
cwckl1 CKL1 VSS 4f
* wire estimate
cwckbl1 CKBL1 VSS 4f
* wire estimate
cwckl0 CKL0 VSS 4f
* wire estimate
cwckbl0 CKBL0 VSS 4f

.ends odec_clock

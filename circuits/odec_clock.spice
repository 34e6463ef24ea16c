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
xrxp CLKP CLKN ya VBT VDD VSS odec_clock_rx
xrxn CLKN CLKP yb VBT VDD VSS odec_clock_rx
* low trip point restores the duty cycle lost in the mirror pull-up
xra ya ra VDD VSS odec_clock_inv wn=1.6u wp=2.4u ngn=2 ngp=2
xrb yb rb VDD VSS odec_clock_inv wn=1.6u wp=2.4u ngn=2 ngp=2
xka ra rb VDD VSS odec_clock_inv wn=0.6u wp=1.2u ngn=1 ngp=1
xkb rb ra VDD VSS odec_clock_inv wn=0.6u wp=1.2u ngn=1 ngp=1

* replica delay line
* inverters stand in for the decoder splitter and aoi levels, because an aoi
* chain does not pass a 125 ps half period. tapered by about 2 a stage, with
* the pmos at 1.8x to hold the duty cycle through the chain
xq1t ra q1t VDD VSS odec_clock_inv wn=1.5u wp=2.8u ngn=1 ngp=3
xq1c rb q1c VDD VSS odec_clock_inv wn=1.5u wp=2.8u ngn=1 ngp=3
xi1t q1t i1t VDD VSS odec_clock_inv wn=1.2u wp=2.2u ngn=1 ngp=3
xi1c q1c i1c VDD VSS odec_clock_inv wn=1.2u wp=2.2u ngn=1 ngp=3
xi2t i1t i2t VDD VSS odec_clock_inv wn=2.4u wp=4.4u ngn=2 ngp=4
xi2c i1c i2c VDD VSS odec_clock_inv wn=2.4u wp=4.4u ngn=2 ngp=4
xi3t i2t i3t VDD VSS odec_clock_inv wn=4.5u wp=8.2u ngn=3 ngp=7
xi3c i2c i3c VDD VSS odec_clock_inv wn=4.5u wp=8.2u ngn=3 ngp=7
xrept i3t rept VDD VSS odec_clock_inv wn=9u wp=16u ngn=5 ngp=12
xrepc i3c repc VDD VSS odec_clock_inv wn=9u wp=16u ngn=5 ngp=12
* weak cross-coupled pair centres the rail crossing
xkrt rept repc VDD VSS odec_clock_inv wn=0.3u wp=0.6u ngn=1 ngp=1
xkrc repc rept VDD VSS odec_clock_inv wn=0.3u wp=0.6u ngn=1 ngp=1

* trunk, one inverter per rail at a fanout of about 3
xtrt rept trt VDD VSS odec_clock_inv wn=14.00u wp=36.40u ngn=10 ngp=24
xtrc repc trc VDD VSS odec_clock_inv wn=14.00u wp=36.40u ngn=10 ngp=24
xkt trt trc VDD VSS odec_clock_inv wn=1.5u wp=3.75u ngn=1 ngp=3
xkc trc trt VDD VSS odec_clock_inv wn=1.5u wp=3.75u ngn=1 ngp=3
* wire estimate
cwtrt trt VSS 30f
* wire estimate
cwtrc trc VSS 30f

* leaf drivers, each sized to its own flip-flop pin and wire at a fanout of 3
xdckm1 trt CKM1 VDD VSS odec_clock_inv wn=4.80u wp=12.02u ngn=4 ngp=8
xdckbm1 trc CKBM1 VDD VSS odec_clock_inv wn=5.65u wp=14.12u ngn=4 ngp=10
xdckm2 trt CKM2 VDD VSS odec_clock_inv wn=4.80u wp=12.02u ngn=4 ngp=8
xdckbm2 trc CKBM2 VDD VSS odec_clock_inv wn=5.65u wp=14.12u ngn=4 ngp=10
xdckm3 trt CKM3 VDD VSS odec_clock_inv wn=4.80u wp=12.02u ngn=4 ngp=8
xdckbm3 trc CKBM3 VDD VSS odec_clock_inv wn=5.65u wp=14.12u ngn=4 ngp=10
xdckm4 trt CKM4 VDD VSS odec_clock_inv wn=4.80u wp=12.02u ngn=4 ngp=8
xdckbm4 trc CKBM4 VDD VSS odec_clock_inv wn=5.65u wp=14.12u ngn=4 ngp=10
xdckm5 trt CKM5 VDD VSS odec_clock_inv wn=4.80u wp=12.02u ngn=4 ngp=8
xdckbm5 trc CKBM5 VDD VSS odec_clock_inv wn=5.65u wp=14.12u ngn=4 ngp=10
xdckm6 trt CKM6 VDD VSS odec_clock_inv wn=4.80u wp=12.02u ngn=4 ngp=8
xdckbm6 trc CKBM6 VDD VSS odec_clock_inv wn=5.65u wp=14.12u ngn=4 ngp=10
xdckm7 trt CKM7 VDD VSS odec_clock_inv wn=4.80u wp=12.02u ngn=4 ngp=8
xdckbm7 trc CKBM7 VDD VSS odec_clock_inv wn=5.65u wp=14.12u ngn=4 ngp=10
xdckl2 trt CKL2 VDD VSS odec_clock_inv wn=2.66u wp=6.65u ngn=2 ngp=5
xdckbl2 trc CKBL2 VDD VSS odec_clock_inv wn=3.08u wp=7.69u ngn=2 ngp=6
xdckl1 trt CKL1 VDD VSS odec_clock_inv wn=1.56u wp=3.91u ngn=1 ngp=3
xdckbl1 trc CKBL1 VDD VSS odec_clock_inv wn=1.84u wp=4.59u ngn=1 ngp=3
xdckl0 trt CKL0 VDD VSS odec_clock_inv wn=1.04u wp=2.60u ngn=1 ngp=2
xdckbl0 trc CKBL0 VDD VSS odec_clock_inv wn=1.20u wp=2.99u ngn=1 ngp=2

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

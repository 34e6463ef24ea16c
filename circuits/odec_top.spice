.include odec_bias.spice
.include odec_core.spice
.include odec_term.spice
.include odec_decoder.spice
.include odec_clock.spice
.include odec_retimer.spice
.include odec_comparator.spice
.include odec_caldrv.spice

.subckt odec_top VDD VSS IREF CLKP CLKN D5 D4 D3 D2 D1 D0 OUTP OUTN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27
+ CALSEL0 CALSEL1 CALSEL2 CALSEL3 CALSEL4 CALSEL5 CALSEL6 SWAP CALCLK CMPOUT

xbias IREF VBN VBC VBT VDD VSS odec_bias

* decoder and clock
xdec D5 D4 D3 D2 D1 D0 M1 M1B M2 M2B M3 M3B M4 M4B M5 M5B M6 M6B M7 M7B L2 L2B L1 L1B L0 L0B VDD VSS odec_decoder
xclk CLKP CLKN CKM1 CKBM1 CKM2 CKBM2 CKM3 CKBM3 CKM4 CKBM4 CKM5 CKBM5 CKM6 CKBM6 CKM7 CKBM7 CKL2 CKBL2 CKL1 CKBL1 CKL0 CKBL0 VBT VDD VSS odec_clock

* retimers
xff1 M1 M1B CKM1 CKBM1 QP1 QN1 VBT VDD VSS odec_retimer units=8
xff2 M2 M2B CKM2 CKBM2 QP2 QN2 VBT VDD VSS odec_retimer units=8
xff3 M3 M3B CKM3 CKBM3 QP3 QN3 VBT VDD VSS odec_retimer units=8
xff4 M4 M4B CKM4 CKBM4 QP4 QN4 VBT VDD VSS odec_retimer units=8
xff5 M5 M5B CKM5 CKBM5 QP5 QN5 VBT VDD VSS odec_retimer units=8
xff6 M6 M6B CKM6 CKBM6 QP6 QN6 VBT VDD VSS odec_retimer units=8
xff7 M7 M7B CKM7 CKBM7 QP7 QN7 VBT VDD VSS odec_retimer units=8
xffl2 L2 L2B CKL2 CKBL2 QPL2 QNL2 VBT VDD VSS odec_retimer units=4
xffl1 L1 L1B CKL1 CKBL1 QPL1 QNL1 VBT VDD VSS odec_retimer units=2
xffl0 L0 L0B CKL0 CKBL0 QPL0 QNL0 VBT VDD VSS odec_retimer units=1

* cell array and switches
xcore VDD VSS VBN VBC OUTP OUTN SENSE SENSEREF QP1 QN1 QP2 QN2 QP3 QN3 QP4 QN4 QP5 QN5 QP6 QN6 QP7 QN7 QPL2 QNL2 QPL1 QNL1 QPL0 QNL0
+ T1_0 T1_0B T1_1 T1_1B T1_2 T1_2B T1_3 T1_3B T2_0 T2_0B T2_1 T2_1B T2_2 T2_2B T2_3 T2_3B T3_0 T3_0B T3_1 T3_1B T3_2 T3_2B T3_3 T3_3B T4_0 T4_0B T4_1 T4_1B T4_2 T4_2B T4_3 T4_3B T5_0 T5_0B T5_1 T5_1B T5_2 T5_2B T5_3 T5_3B T6_0 T6_0B T6_1 T6_1B T6_2 T6_2B T6_3 T6_3B T7_0 T7_0B T7_1 T7_1B T7_2 T7_2B T7_3 T7_3B
+ CM1 CM2 CM3 CM4 CM5 CM6 CM7 CC1 CC2 CC3 CC4 CC5 CC6 CC7
+ odec_core
xterm OUTP OUTN VDD VSS odec_term

* calibration path
xdrv VBC VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27
+ CALSEL0 CALSEL1 CALSEL2 CALSEL3 CALSEL4 CALSEL5 CALSEL6 SWAP
+ T1_0 T1_0B T1_1 T1_1B T1_2 T1_2B T1_3 T1_3B T2_0 T2_0B T2_1 T2_1B T2_2 T2_2B T2_3 T2_3B T3_0 T3_0B T3_1 T3_1B T3_2 T3_2B T3_3 T3_3B T4_0 T4_0B T4_1 T4_1B T4_2 T4_2B T4_3 T4_3B T5_0 T5_0B T5_1 T5_1B T5_2 T5_2B T5_3 T5_3B T6_0 T6_0B T6_1 T6_1B T6_2 T6_2B T6_3 T6_3B T7_0 T7_0B T7_1 T7_1B T7_2 T7_2B T7_3 T7_3B
+ CM1 CM2 CM3 CM4 CM5 CM6 CM7 CC1 CC2 CC3 CC4 CC5 CC6 CC7 SW SWB odec_caldrv
xcmp SENSE SENSEREF SW SWB CALCLK CMPOUT VBT VDD VSS odec_comparator

.ends

* supplies and bias come first, because ngspice 45 rewrites node names past about the
* 100th node of an instance line when they match a .param name (vdd)
.subckt odec_core VDD VSS VBN VBC OUTP OUTN SENSE SENSEREF QP1 QN1 QP2 QN2 QP3 QN3 QP4 QN4 QP5 QN5 QP6 QN6 QP7 QN7 QPL2 QNL2 QPL1 QNL1 QPL0 QNL0
+ T1_0 T1_0B T1_1 T1_1B T1_2 T1_2B T1_3 T1_3B T2_0 T2_0B T2_1 T2_1B T2_2 T2_2B T2_3 T2_3B
+ T3_0 T3_0B T3_1 T3_1B T3_2 T3_2B T3_3 T3_3B T4_0 T4_0B T4_1 T4_1B T4_2 T4_2B T4_3 T4_3B
+ T5_0 T5_0B T5_1 T5_1B T5_2 T5_2B T5_3 T5_3B T6_0 T6_0B T6_1 T6_1B T6_2 T6_2B T6_3 T6_3B
+ T7_0 T7_0B T7_1 T7_1B T7_2 T7_2B T7_3 T7_3B CM1 CM2 CM3 CM4 CM5 CM6 CM7 CC1 CC2 CC3 CC4 CC5 CC6 CC7

* msb cells
xm1 S1 SENSE T1_0 T1_0B T1_1 T1_1B T1_2 T1_2B T1_3 T1_3B CM1 CC1 VBN VBC VDD VSS odec_msb_cell
xm2 S2 SENSE T2_0 T2_0B T2_1 T2_1B T2_2 T2_2B T2_3 T2_3B CM2 CC2 VBN VBC VDD VSS odec_msb_cell
xm3 S3 SENSE T3_0 T3_0B T3_1 T3_1B T3_2 T3_2B T3_3 T3_3B CM3 CC3 VBN VBC VDD VSS odec_msb_cell
xm4 S4 SENSE T4_0 T4_0B T4_1 T4_1B T4_2 T4_2B T4_3 T4_3B CM4 CC4 VBN VBC VDD VSS odec_msb_cell
xm5 S5 SENSE T5_0 T5_0B T5_1 T5_1B T5_2 T5_2B T5_3 T5_3B CM5 CC5 VBN VBC VDD VSS odec_msb_cell
xm6 S6 SENSE T6_0 T6_0B T6_1 T6_1B T6_2 T6_2B T6_3 T6_3B CM6 CC6 VBN VBC VDD VSS odec_msb_cell
xm7 S7 SENSE T7_0 T7_0B T7_1 T7_1B T7_2 T7_2B T7_3 T7_3B CM7 CC7 VBN VBC VDD VSS odec_msb_cell

* binary cell of four units
xl2u1 nl2 VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xl2u2 nl2 VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xl2u3 nl2 VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xl2u4 nl2 VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xl2c SL2 VBC nl2 VSS sg13_lv_nmos w=32u l=0.25u ng=4

* binary cell of two units
xl1u1 nl1 VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xl1u2 nl1 VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xl1c SL1 VBC nl1 VSS sg13_lv_nmos w=16u l=0.25u ng=2

* binary cell of one unit
xl0u1 nl0 VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xl0c SL0 VBC nl0 VSS sg13_lv_nmos w=8u l=0.25u ng=1

* reference cell, always into SENSEREF
xru1 nr VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xru2 nr VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xru3 nr VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xru4 nr VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xru5 nr VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xru6 nr VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xru7 nr VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xru8 nr VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xrc SENSEREF VBC nr VSS sg13_lv_nmos w=64u l=0.25u ng=8

* switch pairs
* 3.5u a unit. narrower switches move less charge at their source when they change, but the
* source sits lower, 0.28 V at the slow corner against 0.33 V at 5.25u a unit
xsp1 OUTP QP1 S1 VSS sg13_lv_nmos w=28u l=0.13u ng=16
xsn1 OUTN QN1 S1 VSS sg13_lv_nmos w=28u l=0.13u ng=16
xsp2 OUTP QP2 S2 VSS sg13_lv_nmos w=28u l=0.13u ng=16
xsn2 OUTN QN2 S2 VSS sg13_lv_nmos w=28u l=0.13u ng=16
xsp3 OUTP QP3 S3 VSS sg13_lv_nmos w=28u l=0.13u ng=16
xsn3 OUTN QN3 S3 VSS sg13_lv_nmos w=28u l=0.13u ng=16
xsp4 OUTP QP4 S4 VSS sg13_lv_nmos w=28u l=0.13u ng=16
xsn4 OUTN QN4 S4 VSS sg13_lv_nmos w=28u l=0.13u ng=16
xsp5 OUTP QP5 S5 VSS sg13_lv_nmos w=28u l=0.13u ng=16
xsn5 OUTN QN5 S5 VSS sg13_lv_nmos w=28u l=0.13u ng=16
xsp6 OUTP QP6 S6 VSS sg13_lv_nmos w=28u l=0.13u ng=16
xsn6 OUTN QN6 S6 VSS sg13_lv_nmos w=28u l=0.13u ng=16
xsp7 OUTP QP7 S7 VSS sg13_lv_nmos w=28u l=0.13u ng=16
xsn7 OUTN QN7 S7 VSS sg13_lv_nmos w=28u l=0.13u ng=16
xspl2 OUTP QPL2 SL2 VSS sg13_lv_nmos w=14u l=0.13u ng=8
xsnl2 OUTN QNL2 SL2 VSS sg13_lv_nmos w=14u l=0.13u ng=8
xspl1 OUTP QPL1 SL1 VSS sg13_lv_nmos w=7u l=0.13u ng=4
xsnl1 OUTN QNL1 SL1 VSS sg13_lv_nmos w=7u l=0.13u ng=4
xspl0 OUTP QPL0 SL0 VSS sg13_lv_nmos w=3.5u l=0.13u ng=2
xsnl0 OUTN QNL0 SL0 VSS sg13_lv_nmos w=3.5u l=0.13u ng=2

.ends

.subckt odec_msb_cell S SENSE T0 T0B T1 T1B T2 T2B T3 T3B CM CC VBN VBC VDD VSS

* seven units on the summing node
xu1 n VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xu2 n VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xu3 n VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xu4 n VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xu5 n VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xu6 n VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
xu7 n VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2

* sign unit, to VDD when T3 is set
* the sign unit and the trim sources are 1.1 units. the summing node moves with the
* current that is switched onto it, and the units' drain conductance takes 9% of
* every switched current, so 1.1 units deliver one unit at SENSE
xu8 sign VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2
* the tenth of a unit that makes the sign unit 1.1 units, four fingers in series beside
* the trim sources, so that the unit in the array stays a plain unit
xu8a sign VBN s8m1 VSS sg13_lv_nmos w=5.5u l=0.3u ng=1
xu8b s8m1 VBN s8m2 VSS sg13_lv_nmos w=5.5u l=0.3u ng=1
xu8c s8m2 VBN s8m3 VSS sg13_lv_nmos w=5.5u l=0.3u ng=1
xu8d s8m3 VBN VSS VSS sg13_lv_nmos w=5.5u l=0.3u ng=1
xs3n n T3B sign VSS sg13_lv_nmos w=16u l=0.13u ng=8
xs3v VDD T3 sign VSS sg13_lv_nmos w=16u l=0.13u ng=8

* trim sources of 4/8, 2/8 and 1/8 from fingers of the sign unit's width
* the 2/8 and 1/8 sources are two and four fingers in series, because single narrow
* devices carried 15% and 26% less than their width at slow
xt2 trim2 VBN VSS VSS sg13_lv_nmos w=5.6u l=0.3u ng=1
xs2n n T2 trim2 VSS sg13_lv_nmos w=8u l=0.13u ng=4
xs2v VDD T2B trim2 VSS sg13_lv_nmos w=8u l=0.13u ng=4
xt1a trim1 VBN t1m VSS sg13_lv_nmos w=5.5u l=0.3u ng=1
xt1b t1m VBN VSS VSS sg13_lv_nmos w=5.5u l=0.3u ng=1
xs1n n T1 trim1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
xs1v VDD T1B trim1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
xt0a trim0 VBN t0m1 VSS sg13_lv_nmos w=5.5u l=0.3u ng=1
xt0b t0m1 VBN t0m2 VSS sg13_lv_nmos w=5.5u l=0.3u ng=1
xt0c t0m2 VBN t0m3 VSS sg13_lv_nmos w=5.5u l=0.3u ng=1
xt0d t0m3 VBN VSS VSS sg13_lv_nmos w=5.5u l=0.3u ng=1
xs0n n T0 trim0 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
xs0v VDD T0B trim0 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1

* main and cal cascodes
* l=0.25u, because a short cascode let switch-node steps reach the units and left a tail on the output
* equal devices, so the summing node sits at the same voltage in both modes. the units' current
* moves about 0.8%/10 mV with their drain, so the cascodes must match the reference cell's one.
* 64u halves what the cascodes put on the summing node and the switch source
xcm S CM n VSS sg13_lv_nmos w=64u l=0.25u ng=8
xcc SENSE CC n VSS sg13_lv_nmos w=64u l=0.25u ng=8

* main cascode gate decoupling
* the gate follows the summing node through cgs unless it is held, and the pull-up in odec_caldrv
* alone is too weak at 1 GHz
xdcm CM VSS cap_cmim w=25.8u l=25.8u

.ends

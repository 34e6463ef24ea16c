* supplies come first: ngspice 45 rewrites node names past about the 100th node of an
* instance line when they match a .param name, so a late VDD port would float
.subckt odec_caldrv VBC VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18
+ TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 CALSEL0 CALSEL1 CALSEL2
+ CALSEL3 CALSEL4 CALSEL5 CALSEL6 SWAP T1_0 T1_0B T1_1 T1_1B T1_2 T1_2B T1_3
+ T1_3B T2_0 T2_0B T2_1 T2_1B T2_2 T2_2B T2_3 T2_3B T3_0 T3_0B T3_1
+ T3_1B T3_2 T3_2B T3_3 T3_3B T4_0 T4_0B T4_1 T4_1B T4_2 T4_2B T4_3
+ T4_3B T5_0 T5_0B T5_1 T5_1B T5_2 T5_2B T5_3 T5_3B T6_0 T6_0B T6_1
+ T6_1B T6_2 T6_2B T6_3 T6_3B T7_0 T7_0B T7_1 T7_1B T7_2 T7_2B T7_3
+ T7_3B CM1 CM2 CM3 CM4 CM5 CM6 CM7 CC1 CC2 CC3 CC4
+ CC5 CC6 CC7 SW SWB

* trim switch drivers, true and complement
xpt1_0b T1_0B TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u    $ static lines, settle well inside a cycle
xnt1_0b T1_0B TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt1_0 T1_0 T1_0B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt1_0 T1_0 T1_0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt1_1b T1_1B TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt1_1b T1_1B TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt1_1 T1_1 T1_1B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt1_1 T1_1 T1_1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt1_2b T1_2B TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt1_2b T1_2B TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt1_2 T1_2 T1_2B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt1_2 T1_2 T1_2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt1_3b T1_3B TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt1_3b T1_3B TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt1_3 T1_3 T1_3B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt1_3 T1_3 T1_3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt2_0b T2_0B TRIM4 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt2_0b T2_0B TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt2_0 T2_0 T2_0B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt2_0 T2_0 T2_0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt2_1b T2_1B TRIM5 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt2_1b T2_1B TRIM5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt2_1 T2_1 T2_1B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt2_1 T2_1 T2_1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt2_2b T2_2B TRIM6 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt2_2b T2_2B TRIM6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt2_2 T2_2 T2_2B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt2_2 T2_2 T2_2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt2_3b T2_3B TRIM7 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt2_3b T2_3B TRIM7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt2_3 T2_3 T2_3B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt2_3 T2_3 T2_3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt3_0b T3_0B TRIM8 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt3_0b T3_0B TRIM8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt3_0 T3_0 T3_0B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt3_0 T3_0 T3_0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt3_1b T3_1B TRIM9 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt3_1b T3_1B TRIM9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt3_1 T3_1 T3_1B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt3_1 T3_1 T3_1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt3_2b T3_2B TRIM10 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt3_2b T3_2B TRIM10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt3_2 T3_2 T3_2B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt3_2 T3_2 T3_2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt3_3b T3_3B TRIM11 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt3_3b T3_3B TRIM11 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt3_3 T3_3 T3_3B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt3_3 T3_3 T3_3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt4_0b T4_0B TRIM12 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt4_0b T4_0B TRIM12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt4_0 T4_0 T4_0B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt4_0 T4_0 T4_0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt4_1b T4_1B TRIM13 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt4_1b T4_1B TRIM13 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt4_1 T4_1 T4_1B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt4_1 T4_1 T4_1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt4_2b T4_2B TRIM14 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt4_2b T4_2B TRIM14 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt4_2 T4_2 T4_2B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt4_2 T4_2 T4_2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt4_3b T4_3B TRIM15 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt4_3b T4_3B TRIM15 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt4_3 T4_3 T4_3B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt4_3 T4_3 T4_3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt5_0b T5_0B TRIM16 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt5_0b T5_0B TRIM16 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt5_0 T5_0 T5_0B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt5_0 T5_0 T5_0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt5_1b T5_1B TRIM17 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt5_1b T5_1B TRIM17 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt5_1 T5_1 T5_1B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt5_1 T5_1 T5_1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt5_2b T5_2B TRIM18 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt5_2b T5_2B TRIM18 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt5_2 T5_2 T5_2B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt5_2 T5_2 T5_2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt5_3b T5_3B TRIM19 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt5_3b T5_3B TRIM19 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt5_3 T5_3 T5_3B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt5_3 T5_3 T5_3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt6_0b T6_0B TRIM20 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt6_0b T6_0B TRIM20 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt6_0 T6_0 T6_0B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt6_0 T6_0 T6_0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt6_1b T6_1B TRIM21 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt6_1b T6_1B TRIM21 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt6_1 T6_1 T6_1B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt6_1 T6_1 T6_1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt6_2b T6_2B TRIM22 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt6_2b T6_2B TRIM22 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt6_2 T6_2 T6_2B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt6_2 T6_2 T6_2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt6_3b T6_3B TRIM23 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt6_3b T6_3B TRIM23 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt6_3 T6_3 T6_3B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt6_3 T6_3 T6_3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt7_0b T7_0B TRIM24 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt7_0b T7_0B TRIM24 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt7_0 T7_0 T7_0B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt7_0 T7_0 T7_0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt7_1b T7_1B TRIM25 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt7_1b T7_1B TRIM25 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt7_1 T7_1 T7_1B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt7_1 T7_1 T7_1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt7_2b T7_2B TRIM26 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt7_2b T7_2B TRIM26 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt7_2 T7_2 T7_2B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt7_2 T7_2 T7_2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt7_3b T7_3B TRIM27 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt7_3b T7_3B TRIM27 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpt7_3 T7_3 T7_3B VDD VDD sg13_lv_pmos w=1u l=0.13u
xnt7_3 T7_3 T7_3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* trim lines run to the cell array
* wire estimate
ct1_0 T1_0 VSS 10f
* wire estimate
ct1_0b T1_0B VSS 10f
* wire estimate
ct1_1 T1_1 VSS 10f
* wire estimate
ct1_1b T1_1B VSS 10f
* wire estimate
ct1_2 T1_2 VSS 10f
* wire estimate
ct1_2b T1_2B VSS 10f
* wire estimate
ct1_3 T1_3 VSS 10f
* wire estimate
ct1_3b T1_3B VSS 10f
* wire estimate
ct2_0 T2_0 VSS 10f
* wire estimate
ct2_0b T2_0B VSS 10f
* wire estimate
ct2_1 T2_1 VSS 10f
* wire estimate
ct2_1b T2_1B VSS 10f
* wire estimate
ct2_2 T2_2 VSS 10f
* wire estimate
ct2_2b T2_2B VSS 10f
* wire estimate
ct2_3 T2_3 VSS 10f
* wire estimate
ct2_3b T2_3B VSS 10f
* wire estimate
ct3_0 T3_0 VSS 10f
* wire estimate
ct3_0b T3_0B VSS 10f
* wire estimate
ct3_1 T3_1 VSS 10f
* wire estimate
ct3_1b T3_1B VSS 10f
* wire estimate
ct3_2 T3_2 VSS 10f
* wire estimate
ct3_2b T3_2B VSS 10f
* wire estimate
ct3_3 T3_3 VSS 10f
* wire estimate
ct3_3b T3_3B VSS 10f
* wire estimate
ct4_0 T4_0 VSS 10f
* wire estimate
ct4_0b T4_0B VSS 10f
* wire estimate
ct4_1 T4_1 VSS 10f
* wire estimate
ct4_1b T4_1B VSS 10f
* wire estimate
ct4_2 T4_2 VSS 10f
* wire estimate
ct4_2b T4_2B VSS 10f
* wire estimate
ct4_3 T4_3 VSS 10f
* wire estimate
ct4_3b T4_3B VSS 10f
* wire estimate
ct5_0 T5_0 VSS 10f
* wire estimate
ct5_0b T5_0B VSS 10f
* wire estimate
ct5_1 T5_1 VSS 10f
* wire estimate
ct5_1b T5_1B VSS 10f
* wire estimate
ct5_2 T5_2 VSS 10f
* wire estimate
ct5_2b T5_2B VSS 10f
* wire estimate
ct5_3 T5_3 VSS 10f
* wire estimate
ct5_3b T5_3B VSS 10f
* wire estimate
ct6_0 T6_0 VSS 10f
* wire estimate
ct6_0b T6_0B VSS 10f
* wire estimate
ct6_1 T6_1 VSS 10f
* wire estimate
ct6_1b T6_1B VSS 10f
* wire estimate
ct6_2 T6_2 VSS 10f
* wire estimate
ct6_2b T6_2B VSS 10f
* wire estimate
ct6_3 T6_3 VSS 10f
* wire estimate
ct6_3b T6_3B VSS 10f
* wire estimate
ct7_0 T7_0 VSS 10f
* wire estimate
ct7_0b T7_0B VSS 10f
* wire estimate
ct7_1 T7_1 VSS 10f
* wire estimate
ct7_1b T7_1B VSS 10f
* wire estimate
ct7_2 T7_2 VSS 10f
* wire estimate
ct7_2b T7_2B VSS 10f
* wire estimate
ct7_3 T7_3 VSS 10f
* wire estimate
ct7_3b T7_3B VSS 10f

* cascode gate select
* CM and CC swing between 0 V and VBC. Their pull-ups take VBC as source, so
* once settled nothing draws dc current from the bias line.
xpsel1 selb1 CALSEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnsel1 selb1 CALSEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpcm1 CM1 CALSEL0 VBC VBC sg13_lv_pmos w=20u l=0.13u ng=4    $ wide, because 2u let the gate follow the summing node; body on VBC
xncm1 CM1 CALSEL0 VSS VSS sg13_lv_nmos w=1u l=0.13u    $ cascode gate settles within the settling cycle
xpcc1 CC1 selb1 VBC VBC sg13_lv_pmos w=2u l=0.13u
xncc1 CC1 selb1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xpsel2 selb2 CALSEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnsel2 selb2 CALSEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpcm2 CM2 CALSEL1 VBC VBC sg13_lv_pmos w=20u l=0.13u ng=4
xncm2 CM2 CALSEL1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xpcc2 CC2 selb2 VBC VBC sg13_lv_pmos w=2u l=0.13u
xncc2 CC2 selb2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xpsel3 selb3 CALSEL2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnsel3 selb3 CALSEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpcm3 CM3 CALSEL2 VBC VBC sg13_lv_pmos w=20u l=0.13u ng=4
xncm3 CM3 CALSEL2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xpcc3 CC3 selb3 VBC VBC sg13_lv_pmos w=2u l=0.13u
xncc3 CC3 selb3 VSS VSS sg13_lv_nmos w=1u l=0.13u
xpsel4 selb4 CALSEL3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnsel4 selb4 CALSEL3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpcm4 CM4 CALSEL3 VBC VBC sg13_lv_pmos w=20u l=0.13u ng=4
xncm4 CM4 CALSEL3 VSS VSS sg13_lv_nmos w=1u l=0.13u
xpcc4 CC4 selb4 VBC VBC sg13_lv_pmos w=2u l=0.13u
xncc4 CC4 selb4 VSS VSS sg13_lv_nmos w=1u l=0.13u
xpsel5 selb5 CALSEL4 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnsel5 selb5 CALSEL4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpcm5 CM5 CALSEL4 VBC VBC sg13_lv_pmos w=20u l=0.13u ng=4
xncm5 CM5 CALSEL4 VSS VSS sg13_lv_nmos w=1u l=0.13u
xpcc5 CC5 selb5 VBC VBC sg13_lv_pmos w=2u l=0.13u
xncc5 CC5 selb5 VSS VSS sg13_lv_nmos w=1u l=0.13u
xpsel6 selb6 CALSEL5 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnsel6 selb6 CALSEL5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpcm6 CM6 CALSEL5 VBC VBC sg13_lv_pmos w=20u l=0.13u ng=4
xncm6 CM6 CALSEL5 VSS VSS sg13_lv_nmos w=1u l=0.13u
xpcc6 CC6 selb6 VBC VBC sg13_lv_pmos w=2u l=0.13u
xncc6 CC6 selb6 VSS VSS sg13_lv_nmos w=1u l=0.13u
xpsel7 selb7 CALSEL6 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnsel7 selb7 CALSEL6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpcm7 CM7 CALSEL6 VBC VBC sg13_lv_pmos w=20u l=0.13u ng=4
xncm7 CM7 CALSEL6 VSS VSS sg13_lv_nmos w=1u l=0.13u
xpcc7 CC7 selb7 VBC VBC sg13_lv_pmos w=2u l=0.13u
xncc7 CC7 selb7 VSS VSS sg13_lv_nmos w=1u l=0.13u

* cascode gate lines
* wire estimate
ccm1 CM1 VSS 20f
* wire estimate
ccc1 CC1 VSS 20f
* wire estimate
ccm2 CM2 VSS 20f
* wire estimate
ccc2 CC2 VSS 20f
* wire estimate
ccm3 CM3 VSS 20f
* wire estimate
ccc3 CC3 VSS 20f
* wire estimate
ccm4 CM4 VSS 20f
* wire estimate
ccc4 CC4 VSS 20f
* wire estimate
ccm5 CM5 VSS 20f
* wire estimate
ccc5 CC5 VSS 20f
* wire estimate
ccm6 CM6 VSS 20f
* wire estimate
ccc6 CC6 VSS 20f
* wire estimate
ccm7 CM7 VSS 20f
* wire estimate
ccc7 CC7 VSS 20f

* comparator swap
xpswb SWB SWAP VDD VDD sg13_lv_pmos w=1u l=0.13u
xnswb SWB SWAP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpsw SW SWB VDD VDD sg13_lv_pmos w=2u l=0.13u    $ drives four 2u swap gates
xnsw SW SWB VSS VSS sg13_lv_nmos w=1u l=0.13u
* wire estimate
csw SW VSS 10f
* wire estimate
cswb SWB VSS 10f

.ends odec_caldrv

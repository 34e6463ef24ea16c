* analog nets: TRIM0..TRIM27 CALSEL0..CALSEL6 SWAP CALDONE CMPOUT VDD VSS
* bench drives: CALCLK CALRST CALSTART

* standard cell output stage
.subckt cal_logic_inv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn out in vss vss sg13_lv_nmos w=0.74u l=0.13u
.ends

* comparator output through two gates, the first one as the logic input load
xcal_cmp1 CMPOUT cal_cmpout_b VDD VSS cal_logic_inv
xcal_cmp2 cal_cmpout_b cal_cmpout_a VDD VSS cal_logic_inv

* to digital
acal_in [cal_cmpout_a CALCLK CALRST CALSTART] [cal_d_cmpout cal_d_clk cal_d_rst cal_d_start] cal_adc
.model cal_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)

* calibration logic
acal_logic [cal_d_start cal_d_rst cal_d_clk cal_d_cmpout]
+ [cal_d_done cal_d_swap cal_d_calsel6 cal_d_calsel5 cal_d_calsel4
+ cal_d_calsel3 cal_d_calsel2 cal_d_calsel1 cal_d_calsel0 cal_d_trim27
+ cal_d_trim26 cal_d_trim25 cal_d_trim24 cal_d_trim23 cal_d_trim22
+ cal_d_trim21 cal_d_trim20 cal_d_trim19 cal_d_trim18 cal_d_trim17
+ cal_d_trim16 cal_d_trim15 cal_d_trim14 cal_d_trim13 cal_d_trim12
+ cal_d_trim11 cal_d_trim10 cal_d_trim9 cal_d_trim8 cal_d_trim7 cal_d_trim6
+ cal_d_trim5 cal_d_trim4 cal_d_trim3 cal_d_trim2 cal_d_trim1 cal_d_trim0]
+ cal_cosim
.model cal_cosim d_cosim (simulation="$ROOT/build/rtl/odec_cal_cosim.so" delay=100p)

* back to analog, inverted in the bridge so the output gates restore polarity
acal_caldone [cal_d_done] [cal_caldone_b] cal_dac
acal_swap [cal_d_swap] [cal_swap_b] cal_dac
acal_calsel6 [cal_d_calsel6] [cal_calsel6_b] cal_dac
acal_calsel5 [cal_d_calsel5] [cal_calsel5_b] cal_dac
acal_calsel4 [cal_d_calsel4] [cal_calsel4_b] cal_dac
acal_calsel3 [cal_d_calsel3] [cal_calsel3_b] cal_dac
acal_calsel2 [cal_d_calsel2] [cal_calsel2_b] cal_dac
acal_calsel1 [cal_d_calsel1] [cal_calsel1_b] cal_dac
acal_calsel0 [cal_d_calsel0] [cal_calsel0_b] cal_dac
acal_trim27 [cal_d_trim27] [cal_trim27_b] cal_dac
acal_trim26 [cal_d_trim26] [cal_trim26_b] cal_dac
acal_trim25 [cal_d_trim25] [cal_trim25_b] cal_dac
acal_trim24 [cal_d_trim24] [cal_trim24_b] cal_dac
acal_trim23 [cal_d_trim23] [cal_trim23_b] cal_dac
acal_trim22 [cal_d_trim22] [cal_trim22_b] cal_dac
acal_trim21 [cal_d_trim21] [cal_trim21_b] cal_dac
acal_trim20 [cal_d_trim20] [cal_trim20_b] cal_dac
acal_trim19 [cal_d_trim19] [cal_trim19_b] cal_dac
acal_trim18 [cal_d_trim18] [cal_trim18_b] cal_dac
acal_trim17 [cal_d_trim17] [cal_trim17_b] cal_dac
acal_trim16 [cal_d_trim16] [cal_trim16_b] cal_dac
acal_trim15 [cal_d_trim15] [cal_trim15_b] cal_dac
acal_trim14 [cal_d_trim14] [cal_trim14_b] cal_dac
acal_trim13 [cal_d_trim13] [cal_trim13_b] cal_dac
acal_trim12 [cal_d_trim12] [cal_trim12_b] cal_dac
acal_trim11 [cal_d_trim11] [cal_trim11_b] cal_dac
acal_trim10 [cal_d_trim10] [cal_trim10_b] cal_dac
acal_trim9 [cal_d_trim9] [cal_trim9_b] cal_dac
acal_trim8 [cal_d_trim8] [cal_trim8_b] cal_dac
acal_trim7 [cal_d_trim7] [cal_trim7_b] cal_dac
acal_trim6 [cal_d_trim6] [cal_trim6_b] cal_dac
acal_trim5 [cal_d_trim5] [cal_trim5_b] cal_dac
acal_trim4 [cal_d_trim4] [cal_trim4_b] cal_dac
acal_trim3 [cal_d_trim3] [cal_trim3_b] cal_dac
acal_trim2 [cal_d_trim2] [cal_trim2_b] cal_dac
acal_trim1 [cal_d_trim1] [cal_trim1_b] cal_dac
acal_trim0 [cal_d_trim0] [cal_trim0_b] cal_dac
.model cal_dac dac_bridge (out_low={vdd} out_high=0 t_rise=50p t_fall=50p)

* output gates
xcal_caldone cal_caldone_b CALDONE VDD VSS cal_logic_inv
xcal_swap cal_swap_b SWAP VDD VSS cal_logic_inv
xcal_calsel6 cal_calsel6_b CALSEL6 VDD VSS cal_logic_inv
xcal_calsel5 cal_calsel5_b CALSEL5 VDD VSS cal_logic_inv
xcal_calsel4 cal_calsel4_b CALSEL4 VDD VSS cal_logic_inv
xcal_calsel3 cal_calsel3_b CALSEL3 VDD VSS cal_logic_inv
xcal_calsel2 cal_calsel2_b CALSEL2 VDD VSS cal_logic_inv
xcal_calsel1 cal_calsel1_b CALSEL1 VDD VSS cal_logic_inv
xcal_calsel0 cal_calsel0_b CALSEL0 VDD VSS cal_logic_inv
xcal_trim27 cal_trim27_b TRIM27 VDD VSS cal_logic_inv
xcal_trim26 cal_trim26_b TRIM26 VDD VSS cal_logic_inv
xcal_trim25 cal_trim25_b TRIM25 VDD VSS cal_logic_inv
xcal_trim24 cal_trim24_b TRIM24 VDD VSS cal_logic_inv
xcal_trim23 cal_trim23_b TRIM23 VDD VSS cal_logic_inv
xcal_trim22 cal_trim22_b TRIM22 VDD VSS cal_logic_inv
xcal_trim21 cal_trim21_b TRIM21 VDD VSS cal_logic_inv
xcal_trim20 cal_trim20_b TRIM20 VDD VSS cal_logic_inv
xcal_trim19 cal_trim19_b TRIM19 VDD VSS cal_logic_inv
xcal_trim18 cal_trim18_b TRIM18 VDD VSS cal_logic_inv
xcal_trim17 cal_trim17_b TRIM17 VDD VSS cal_logic_inv
xcal_trim16 cal_trim16_b TRIM16 VDD VSS cal_logic_inv
xcal_trim15 cal_trim15_b TRIM15 VDD VSS cal_logic_inv
xcal_trim14 cal_trim14_b TRIM14 VDD VSS cal_logic_inv
xcal_trim13 cal_trim13_b TRIM13 VDD VSS cal_logic_inv
xcal_trim12 cal_trim12_b TRIM12 VDD VSS cal_logic_inv
xcal_trim11 cal_trim11_b TRIM11 VDD VSS cal_logic_inv
xcal_trim10 cal_trim10_b TRIM10 VDD VSS cal_logic_inv
xcal_trim9 cal_trim9_b TRIM9 VDD VSS cal_logic_inv
xcal_trim8 cal_trim8_b TRIM8 VDD VSS cal_logic_inv
xcal_trim7 cal_trim7_b TRIM7 VDD VSS cal_logic_inv
xcal_trim6 cal_trim6_b TRIM6 VDD VSS cal_logic_inv
xcal_trim5 cal_trim5_b TRIM5 VDD VSS cal_logic_inv
xcal_trim4 cal_trim4_b TRIM4 VDD VSS cal_logic_inv
xcal_trim3 cal_trim3_b TRIM3 VDD VSS cal_logic_inv
xcal_trim2 cal_trim2_b TRIM2 VDD VSS cal_logic_inv
xcal_trim1 cal_trim1_b TRIM1 VDD VSS cal_logic_inv
xcal_trim0 cal_trim0_b TRIM0 VDD VSS cal_logic_inv

.subckt odec_retimer DP DN CK CKB QP QN VBN VDD VSS params: units=8
* widths follow size and load resistors its inverse, so every cell has the rc of an msb cell.
* size is 0.4 unit above units because wire and end-diffusion load do not shrink with the cell.
* without it the one-unit cell is about 8 ps slower than an msb cell.
.param size={units+0.4}

* master tail, 95 uA per unit
* the master has only the second half of the period to settle before the slave opens, and a
* slower master left the slave creeping towards its level through the whole next period
xmtail MT VBN VSS VSS sg13_lv_nmos w={size*6u} l=0.3u ng={2*units}

* master clock steering, transparent while ck is low
xmtrack MA CKB MT VSS sg13_lv_nmos w={size*1.8u} l=0.13u ng={2*units}
xmhold MB CK MT VSS sg13_lv_nmos w={size*1.8u} l=0.13u ng={2*units}

* master input pair
* ma is pulled to vdd while the master holds. left floating, it is charged through the input
* device whose gate rises, and that charge is taken from the held output (15 ps of hold time).
xmpre MA CKB VDD VDD sg13_lv_pmos w={size*0.6u} l=0.13u ng={units}
xmin1 MN DP MA VSS sg13_lv_nmos w={size*1.2u} l=0.13u ng={2*units}
xmin2 MP DN MA VSS sg13_lv_nmos w={size*1.2u} l=0.13u ng={2*units}

* master keeper
xmkeep1 MN MP MB VSS sg13_lv_nmos w={size*1.5u} l=0.13u ng={2*units}
xmkeep2 MP MN MB VSS sg13_lv_nmos w={size*1.5u} l=0.13u ng={2*units}

* master loads, 0.46 V swing
* master and slave are 0.6 of their first widths and currents with loads in proportion, which keeps
* every latch rc. a resistor below the kit's 0.5 um is drawn at 0.5 um and lengthened in proportion
xmload1 VDD MP VSS rppd w={max(size*0.3u,0.5u)} l={5.5u*max(size*0.3u,0.5u)/(size*0.3u)}
xmload2 VDD MN VSS rppd w={max(size*0.3u,0.5u)} l={5.5u*max(size*0.3u,0.5u)/(size*0.3u)}

* wire estimate
cwm1 MP VSS 0.5f
* wire estimate
cwm2 MN VSS 0.5f

* slave tail, 105 uA per unit
* the slave sets how fast the driver and the switch gates move at the slow corner, where its
* tail runs near triode
xstail ST VBN VSS VSS sg13_lv_nmos w={size*6.6u} l=0.3u ng={2*units}

* slave clock steering, transparent while ck is high
xstrack SA CK ST VSS sg13_lv_nmos w={size*1.44u} l=0.13u ng={2*units}
xshold SB CKB ST VSS sg13_lv_nmos w={size*1.44u} l=0.13u ng={2*units}

* slave input pair
xsin1 SN MP SA VSS sg13_lv_nmos w={size*1.44u} l=0.13u ng={2*units}
xsin2 SP MN SA VSS sg13_lv_nmos w={size*1.44u} l=0.13u ng={2*units}

* slave keeper
xskeep1 SN SP SB VSS sg13_lv_nmos w={size*1.44u} l=0.13u ng={2*units}
xskeep2 SP SN SB VSS sg13_lv_nmos w={size*1.44u} l=0.13u ng={2*units}

* slave loads, about 0.55 V swing
xsload1 VDD SP VSS rppd w={max(size*0.3u,0.5u)} l={6.75u*max(size*0.3u,0.5u)/(size*0.3u)}
xsload2 VDD SN VSS rppd w={max(size*0.3u,0.5u)} l={6.75u*max(size*0.3u,0.5u)/(size*0.3u)}

* wire estimate
cws1 SP VSS 0.5f
* wire estimate
cws2 SN VSS 0.5f

* switch driver, unclocked
xdrv SP SN QP QN VBN VDD VSS odec_swdrv units={units}
.ends odec_retimer

* switch driver, 175 uA per unit
* an unclocked pair between latch and switch gates. it settles the gates with its own rc and
* keeps the slave's clock kick and the master's feedthrough in hold off the switch sources.
.subckt odec_swdrv SP SN QP QN VBN VDD VSS params: units=8
.param size={units+0.4}
xbtail BT VBN VSS VSS sg13_lv_nmos w={size*11u} l=0.3u ng={2*units}
* the narrow input pair keeps the slave's load in scale and leaves the driver tail near triode
* at slow, where the smaller gate swing moves less charge at the switch source
xbin1 QN SP BT VSS sg13_lv_nmos w={size*1.2u} l=0.13u ng={2*units}
xbin2 QP SN BT VSS sg13_lv_nmos w={size*1.2u} l=0.13u ng={2*units}

* driver loads, 0.32 to 0.34 V swing at slow (0.36 V with the wider input pair)
* every 10 mV of swing is charge moved at the switch source at each change, and 0.46 V left a
* full-scale step 0.43 LSB off at the end of its period against 0.28 LSB. the off switches carry
* 0.23%, 0.44% and 0.37% of full scale at typical, slow and fast in dc (core bench, extracted core)
xbload1 VDD QP VSS rppd w={size*0.5u} l=3.8u
xbload2 VDD QN VSS rppd w={size*0.5u} l=3.8u

* wire estimate
cwq1 QP VSS 1f
* wire estimate
cwq2 QN VSS 1f
.ends odec_swdrv

.subckt odec_retimer DP DN CK CKB QP QN VBN VDD VSS params: units=8
* widths follow size and load resistors its inverse, so every cell has the rc of an msb cell.
* size is 0.4 unit above units because wire and end-diffusion load do not shrink with the cell.
* without it the one-unit cell is about 8 ps slower than an msb cell.
.param size={units+0.4}

* master tail, 159 uA per unit
xmtail MT VBN VSS VSS sg13_lv_nmos w={size*10u} l=0.3u ng={2*units}

* master clock steering, transparent while ck is low
xmtrack MA CKB MT VSS sg13_lv_nmos w={size*3u} l=0.13u ng={4*units}
xmhold MB CK MT VSS sg13_lv_nmos w={size*3u} l=0.13u ng={4*units}

* master input pair
* ma is pulled to vdd while the master holds. left floating, it is charged through the input
* device whose gate rises, and that charge is taken from the held output (15 ps of hold time).
xmpre MA CKB VDD VDD sg13_lv_pmos w={size*1u} l=0.13u ng={units}
xmin1 MN DP MA VSS sg13_lv_nmos w={size*2u} l=0.13u ng={4*units}
xmin2 MP DN MA VSS sg13_lv_nmos w={size*2u} l=0.13u ng={4*units}

* master keeper
xmkeep1 MN MP MB VSS sg13_lv_nmos w={size*2.5u} l=0.13u ng={4*units}
xmkeep2 MP MN MB VSS sg13_lv_nmos w={size*2.5u} l=0.13u ng={4*units}

* master loads, 0.46 V swing
xmload1 VDD MP VSS rppd w={size*0.5u} l=5.5u
xmload2 VDD MN VSS rppd w={size*0.5u} l=5.5u

* wire estimate
cwm1 MP VSS 0.5f
* wire estimate
cwm2 MN VSS 0.5f

* slave tail, 175 uA per unit
xstail ST VBN VSS VSS sg13_lv_nmos w={size*11u} l=0.3u ng={2*units}

* slave clock steering, transparent while ck is high
xstrack SA CK ST VSS sg13_lv_nmos w={size*6u} l=0.13u ng={4*units}
xshold SB CKB ST VSS sg13_lv_nmos w={size*6u} l=0.13u ng={4*units}

* slave input pair
xsin1 QN MP SA VSS sg13_lv_nmos w={size*3u} l=0.13u ng={4*units}
xsin2 QP MN SA VSS sg13_lv_nmos w={size*3u} l=0.13u ng={4*units}

* slave keeper
xskeep1 QN QP SB VSS sg13_lv_nmos w={size*3u} l=0.13u ng={4*units}
xskeep2 QP QN SB VSS sg13_lv_nmos w={size*3u} l=0.13u ng={4*units}

* slave loads, about 0.5 V swing to keep the off switch under 1e-3 of the cell current at ff
xsload1 VDD QP VSS rppd w={size*0.5u} l=5.4u
xsload2 VDD QN VSS rppd w={size*0.5u} l=5.4u

* wire estimate
cwq1 QP VSS 1f
* wire estimate
cwq2 QN VSS 1f
.ends odec_retimer

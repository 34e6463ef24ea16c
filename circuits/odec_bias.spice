.subckt odec_bias IREF VBN VBC VBT VDD VSS

* reference leg, cascoded like a unit
* about 7u against a 10u unit gives 100 x IREF in 63 units, trimmed in simulation for the narrower fingers
* and for the MSB cells' sign unit (doc/notes/trim-steps.rst). xbs and xts follow it, so only the units move
* a replica switch puts the reference cascode's drain where an MSB cell's switch source sits, so
* at the slow corner, where the cell cascodes run near triode, the units still copy the reference
xref refd IREF VSS VSS sg13_lv_nmos w=7u l=0.3u ng=2
xrefc srep VBC refd VSS sg13_lv_nmos w=5u l=0.25u ng=1
xrsw IREF VDD srep VSS sg13_lv_nmos w=2.2u l=0.13u ng=1

* unit gate line
* a small series resistor and a large decap keep switching kickback off the mirror
xrn IREF VBN VSS rppd w=2u l=2u
xcn1 VBN VSS cap_cmim w=40u l=40u
xcn2 VBN VSS cap_cmim w=40u l=40u

* cascode gate
* a cascode at cell density on a resistor drop, so every unit drain sits near 0.19 V at typical
* and 0.15 V at slow, where the cell cascodes keep 0.13 V to the switch source
* 200 uA keeps the node near 1.6 kohm, so cascode kickback settles within a few ns
xbs pgate VBN VSS VSS sg13_lv_nmos w=13.16u l=0.3u ng=4
xbp pgate pgate VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
xbm VBC pgate VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4
xbd VBC VBC vbcs VSS sg13_lv_nmos w=10u l=0.25u ng=2
xbr vbcs VSS VSS rppd w=4u l=13u
xcc1 VBC VSS cap_cmim w=40u l=40u
xcc2 VBC VSS cap_cmim w=40u l=40u

* tail gate line for the retimers and comparator
* its own diode, so the flip-flop tails do not disturb the units
xts tgate VBN VSS VSS sg13_lv_nmos w=6.58u l=0.3u ng=2
xtp tgate tgate VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
xtm VBT tgate VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
xtd VBT VBT VSS VSS sg13_lv_nmos w=6.3u l=0.3u ng=2
xct VBT VSS cap_cmim w=30u l=30u

.ends

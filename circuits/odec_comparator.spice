* with SW low CMPOUT is high when SENSE is below SENSEREF, that is
* when the cell under test carries more than the reference. SW exchanges the
* inputs only, so with SW high CMPOUT is inverted and the logic takes
* CMPOUT xor SWAP as its decision.

.subckt odec_comparator SENSE SENSEREF SW SWB CALCLK CMPOUT VBN VDD VSS

* sense resistors
xrsense VDD SENSE VSS rppd w=20u l=15.1u       $ 200 ohm, wide for 0.5 % matching
xrref   VDD SENSEREF VSS rppd w=20u l=15.1u

* input swap
xswp1 SENSE    SW  inp VDD sg13_lv_pmos w=2u l=0.13u    $ gate load only, no dc current
xswp2 SENSEREF SW  inm VDD sg13_lv_pmos w=2u l=0.13u
xswp3 SENSE    SWB inm VDD sg13_lv_pmos w=2u l=0.13u
xswp4 SENSEREF SWB inp VDD sg13_lv_pmos w=2u l=0.13u
* wire estimate
cinp inp VSS 5f
* wire estimate
cinm inm VSS 5f

* preamplifier
xpa1 prem inp ptail VSS sg13_lv_nmos w=32u l=0.4u ng=4   $ large area for offset, near weak inversion for gm
xpa2 prep inm ptail VSS sg13_lv_nmos w=32u l=0.4u ng=4
xptail ptail VBN VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2  $ one unit, 159 uA
xrlm VDD prem VSS rppd w=2u l=36u                        $ 4.7 kohm, gain 3.4 (ff) to 5.8 (ss)
xrlp VDD prep VSS rppd w=2u l=36u
* wire estimate
cprem prem VSS 5f
* wire estimate
cprep prep VSS 5f

* clock, latch evaluates while CALCLK is low
xckp clkb CALCLK VDD VDD sg13_lv_pmos w=2u l=0.13u
xckn clkb CALCLK VSS VSS sg13_lv_nmos w=1u l=0.13u

* strongarm latch
* a wide input pair, because the preamplifier gains only about 2.3 at the fast corner and
* 4u left 13.8 mV of offset at 3 sigma there
xltail ltail clkb VSS VSS sg13_lv_nmos w=4u l=0.13u
xlin1 dm prem ltail VSS sg13_lv_nmos w=48u l=0.2u ng=12     $ offset divided by preamp gain
xlin2 dp prep ltail VSS sg13_lv_nmos w=48u l=0.2u ng=12
xlnx1 setb rstb dm VSS sg13_lv_nmos w=2u l=0.13u
xlnx2 rstb setb dp VSS sg13_lv_nmos w=2u l=0.13u
xlpx1 setb rstb VDD VDD sg13_lv_pmos w=2u l=0.13u
xlpx2 rstb setb VDD VDD sg13_lv_pmos w=2u l=0.13u
xlrs1 setb clkb VDD VDD sg13_lv_pmos w=1u l=0.13u
xlrs2 rstb clkb VDD VDD sg13_lv_pmos w=1u l=0.13u
xlrs3 dm clkb VDD VDD sg13_lv_pmos w=1u l=0.13u
xlrs4 dp clkb VDD VDD sg13_lv_pmos w=1u l=0.13u

* buffers keep the sr latch state off the strongarm nodes
xbsp set setb VDD VDD sg13_lv_pmos w=1u l=0.13u
xbsn set setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xbrp rst rstb VDD VDD sg13_lv_pmos w=1u l=0.13u
xbrn rst rstb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* nor sr latch, holds while the strongarm is in reset
xsrp1 q1 rst VDD VDD sg13_lv_pmos w=2u l=0.13u
xsrp2 q qb q1 VDD sg13_lv_pmos w=2u l=0.13u
xsrn1 q rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsrn2 q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsrp3 qb1 set VDD VDD sg13_lv_pmos w=2u l=0.13u
xsrp4 qb q qb1 VDD sg13_lv_pmos w=2u l=0.13u
xsrn3 qb set VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsrn4 qb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* output driver
xop CMPOUT qb VDD VDD sg13_lv_pmos w=2u l=0.13u
xon CMPOUT qb VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends odec_comparator

* and-or-invert y = not(a1.b1 + a2.b2), the only logic gate of the decoder
.subckt odec_decoder_aoi a1 b1 a2 b2 y vdd vss wn=1u wp=2u ngn=1 ngp=2
xn1 y a1 n1 vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xn2 n1 b1 vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xn3 y a2 n2 vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xn4 n2 b2 vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xp1 p1 a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xp2 p1 b1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xp3 y a2 p1 vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xp4 y b2 p1 vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends odec_decoder_aoi

.subckt odec_decoder_inv a y vdd vss wn=1u wp=2.5u ngn=1 ngp=2
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends odec_decoder_inv

.subckt odec_decoder D5 D4 D3 D2 D1 D0 M1 M1B M2 M2B M3 M3B M4 M4B M5 M5B M6 M6B M7 M7B L2 L2B L1 L1B L0 L0B VDD VSS

* every aoi is sized to its own load at a fanout of 1.5, so each level has the
* same delay whichever path an edge takes. a pass stage is an aoi with one
* stack tied, which keeps two series devices per edge as in the xor stages

* input splitters
* the complement rail is one inverter at fanout 9 and the true rail two
* inverters at fanout 3, so both rails arrive together within 6 ps at every
* corner. the lower pmos ratio of the single stage evens its rise and fall
xin5a D5 d5n VDD VSS odec_decoder_inv wn=5.08u wp=12.7u ngn=4 ngp=9
xin5t d5n d5t VDD VSS odec_decoder_inv wn=15.24u wp=38.1u ngn=11 ngp=26
xin5c D5 d5c VDD VSS odec_decoder_inv wn=5.08u wp=9.14u ngn=4 ngp=7
xin4a D4 d4n VDD VSS odec_decoder_inv wn=5.08u wp=12.7u ngn=4 ngp=9
xin4t d4n d4t VDD VSS odec_decoder_inv wn=15.24u wp=38.1u ngn=11 ngp=26
xin4c D4 d4c VDD VSS odec_decoder_inv wn=5.08u wp=9.14u ngn=4 ngp=7
xin3a D3 d3n VDD VSS odec_decoder_inv wn=3.56u wp=8.9u ngn=3 ngp=6
xin3t d3n d3t VDD VSS odec_decoder_inv wn=10.68u wp=26.7u ngn=8 ngp=18
xin3c D3 d3c VDD VSS odec_decoder_inv wn=3.56u wp=6.41u ngn=3 ngp=5
xin2a D2 d2n VDD VSS odec_decoder_inv wn=2.26u wp=5.64u ngn=2 ngp=4
xin2t d2n d2t VDD VSS odec_decoder_inv wn=6.77u wp=16.93u ngn=5 ngp=12
xin2c D2 d2c VDD VSS odec_decoder_inv wn=2.26u wp=4.06u ngn=2 ngp=3
xin1a D1 d1n VDD VSS odec_decoder_inv wn=0.61u wp=1.52u ngn=1 ngp=2
xin1t d1n d1t VDD VSS odec_decoder_inv wn=1.82u wp=4.55u ngn=2 ngp=4
xin1c D1 d1c VDD VSS odec_decoder_inv wn=0.61u wp=1.09u ngn=1 ngp=1
xin0a D0 d0n VDD VSS odec_decoder_inv wn=0.38u wp=0.94u ngn=1 ngp=1
xin0t d0n d0t VDD VSS odec_decoder_inv wn=1.13u wp=2.81u ngn=1 ngp=2
xin0c D0 d0c VDD VSS odec_decoder_inv wn=0.38u wp=0.68u ngn=1 ngp=1

* level 1, gray pairs and thermometer terms
xx54t d5t d4t d5c d4c x54t VDD VSS odec_decoder_aoi wn=18.69u wp=31.77u ngn=13 ngp=22
xx54c d5t d4c d5c d4t x54c VDD VSS odec_decoder_aoi wn=18.69u wp=31.77u ngn=13 ngp=22
xx32t d3t d2t d3c d2c x32t VDD VSS odec_decoder_aoi wn=11.85u wp=20.14u ngn=8 ngp=14
xx32c d3t d2c d3c d2t x32c VDD VSS odec_decoder_aoi wn=11.85u wp=20.14u ngn=8 ngp=14
xx10t d1t d0t d1c d0c x10t VDD VSS odec_decoder_aoi wn=1.97u wp=3.35u ngn=2 ngp=3
xx10c d1t d0c d1c d0t x10c VDD VSS odec_decoder_aoi wn=1.97u wp=3.35u ngn=2 ngp=3
xx43t d4t d3t d4c d3c x43t VDD VSS odec_decoder_aoi wn=4.56u wp=7.75u ngn=4 ngp=6
xx43c d4t d3c d4c d3t x43c VDD VSS odec_decoder_aoi wn=4.56u wp=7.75u ngn=4 ngp=6
xp1t d1c VDD VSS VDD p1t VDD VSS odec_decoder_aoi wn=2.43u wp=4.13u ngn=2 ngp=3
xp1c d1t VDD VSS VDD p1c VDD VSS odec_decoder_aoi wn=2.43u wp=4.13u ngn=2 ngp=3
xq5t d5c VDD VSS VDD q5t VDD VSS odec_decoder_aoi wn=13.68u wp=23.26u ngn=10 ngp=16
xq5c d5t VDD VSS VDD q5c VDD VSS odec_decoder_aoi wn=13.68u wp=23.26u ngn=10 ngp=16
xa54t d5c VDD d4t VDD a54t VDD VSS odec_decoder_aoi wn=2.28u wp=3.88u ngn=2 ngp=3
xa54c d5t d4c VSS VDD a54c VDD VSS odec_decoder_aoi wn=2.28u wp=3.88u ngn=2 ngp=3
xa43t d4c VDD d3t VDD a43t VDD VSS odec_decoder_aoi wn=4.56u wp=7.75u ngn=4 ngp=6
xa43c d4t d3c VSS VDD a43c VDD VSS odec_decoder_aoi wn=4.56u wp=7.75u ngn=4 ngp=6

* level 2
* m1, m2 and m7 are decoded through x54 and x43, so that a word which flips
* several gray bits moves only one input of most and/or gates. two series
* inputs switching together shrink a one-period pulse enough to lose it at
* the slow corner
xb2t x54t x32t x54c x32c b2t VDD VSS odec_decoder_aoi wn=8.89u wp=15.11u ngn=6 ngp=11
xb2c x54t x32c x54c x32t b2c VDD VSS odec_decoder_aoi wn=8.89u wp=15.11u ngn=6 ngp=11
xr1t p1c VDD VSS VDD r1t VDD VSS odec_decoder_aoi wn=3.65u wp=6.21u ngn=3 ngp=5
xr1c p1t VDD VSS VDD r1c VDD VSS odec_decoder_aoi wn=3.65u wp=6.21u ngn=3 ngp=5
xr10t x10c VDD VSS VDD r10t VDD VSS odec_decoder_aoi wn=2.96u wp=5.03u ngn=2 ngp=4
xr10c x10t VDD VSS VDD r10c VDD VSS odec_decoder_aoi wn=2.96u wp=5.03u ngn=2 ngp=4
xy1t x54c x43c VSS VDD y1t VDD VSS odec_decoder_aoi wn=3.42u wp=5.81u ngn=3 ngp=4
xy1c x54t VDD x43t VDD y1c VDD VSS odec_decoder_aoi wn=3.42u wp=5.81u ngn=3 ngp=4
xs2t q5c x54c VSS VDD s2t VDD VSS odec_decoder_aoi wn=3.42u wp=5.81u ngn=3 ngp=4
xs2c q5t VDD x54t VDD s2c VDD VSS odec_decoder_aoi wn=3.42u wp=5.81u ngn=3 ngp=4
xs3t q5c a43c VSS VDD s3t VDD VSS odec_decoder_aoi wn=3.42u wp=5.81u ngn=3 ngp=4
xs3c q5t VDD a43t VDD s3c VDD VSS odec_decoder_aoi wn=3.42u wp=5.81u ngn=3 ngp=4
xs4t q5c VDD VSS VDD s4t VDD VSS odec_decoder_aoi wn=10.26u wp=17.44u ngn=7 ngp=12
xs4c q5t VDD VSS VDD s4c VDD VSS odec_decoder_aoi wn=10.26u wp=17.44u ngn=7 ngp=12
xs5t q5c VDD a43t VDD s5t VDD VSS odec_decoder_aoi wn=3.42u wp=5.81u ngn=3 ngp=4
xs5c q5t a43c VSS VDD s5c VDD VSS odec_decoder_aoi wn=3.42u wp=5.81u ngn=3 ngp=4
xs6t a54c VDD VSS VDD s6t VDD VSS odec_decoder_aoi wn=3.42u wp=5.81u ngn=3 ngp=4
xs6c a54t VDD VSS VDD s6c VDD VSS odec_decoder_aoi wn=3.42u wp=5.81u ngn=3 ngp=4
xw7t x54c VDD x43t VDD w7t VDD VSS odec_decoder_aoi wn=3.42u wp=5.81u ngn=3 ngp=4
xw7c x54t x43c VSS VDD w7c VDD VSS odec_decoder_aoi wn=3.42u wp=5.81u ngn=3 ngp=4

* level 3, output stages
xm1 s4c y1c VSS VDD M1 VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm1b s4t VDD y1t VDD M1B VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm7 s4c VDD w7c VDD M7 VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm7b s4t w7t VSS VDD M7B VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm2 s2c VDD VSS VDD M2 VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm2b s2t VDD VSS VDD M2B VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm3 s3c VDD VSS VDD M3 VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm3b s3t VDD VSS VDD M3B VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm4 s4c VDD VSS VDD M4 VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm4b s4t VDD VSS VDD M4B VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm5 s5c VDD VSS VDD M5 VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm5b s5t VDD VSS VDD M5B VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm6 s6c VDD VSS VDD M6 VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm6b s6t VDD VSS VDD M6B VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xl2 b2c VDD VSS VDD L2 VDD VSS odec_decoder_aoi wn=3.42u wp=5.81u ngn=3 ngp=4
xl2b b2t VDD VSS VDD L2B VDD VSS odec_decoder_aoi wn=3.42u wp=5.81u ngn=3 ngp=4
xl1 b2t r1t b2c r1c L1 VDD VSS odec_decoder_aoi wn=2.74u wp=4.66u ngn=2 ngp=4
xl1b b2t r1c b2c r1t L1B VDD VSS odec_decoder_aoi wn=2.74u wp=4.66u ngn=2 ngp=4
xl0 b2t r10t b2c r10c L0 VDD VSS odec_decoder_aoi wn=2.22u wp=3.77u ngn=2 ngp=3
xl0b b2t r10c b2c r10t L0B VDD VSS odec_decoder_aoi wn=2.22u wp=3.77u ngn=2 ngp=3

* routing to the retimer row
* wire estimate
cwm1 M1 VSS 10f
* wire estimate
cwm1b M1B VSS 10f
* wire estimate
cwm2 M2 VSS 10f
* wire estimate
cwm2b M2B VSS 10f
* wire estimate
cwm3 M3 VSS 10f
* wire estimate
cwm3b M3B VSS 10f
* wire estimate
cwm4 M4 VSS 10f
* wire estimate
cwm4b M4B VSS 10f
* wire estimate
cwm5 M5 VSS 10f
* wire estimate
cwm5b M5B VSS 10f
* wire estimate
cwm6 M6 VSS 10f
* wire estimate
cwm6b M6B VSS 10f
* wire estimate
cwm7 M7 VSS 10f
* wire estimate
cwm7b M7B VSS 10f
* wire estimate
cwl2 L2 VSS 10f
* wire estimate
cwl2b L2B VSS 10f
* wire estimate
cwl1 L1 VSS 10f
* wire estimate
cwl1b L1B VSS 10f
* wire estimate
cwl0 L0 VSS 10f
* wire estimate
cwl0b L0B VSS 10f

.ends odec_decoder

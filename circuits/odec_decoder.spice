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

* every aoi is sized to its own load at a fanout of 1.5. both rails of every
* thermometer output come from the same multiplexer with complemented data, so they
* rise and fall through the same gates. a pass stage is an aoi with one stack tied

* input splitters
xin5a D5 d5n VDD VSS odec_decoder_inv wn=3.40u wp=8.50u ngn=2 ngp=6
xin5t d5n d5t VDD VSS odec_decoder_inv wn=10.20u wp=25.51u ngn=7 ngp=18
xin5c D5 d5c VDD VSS odec_decoder_inv wn=4.25u wp=7.65u ngn=3 ngp=5
xin4a D4 d4n VDD VSS odec_decoder_inv wn=4.38u wp=10.94u ngn=3 ngp=8
xin4t d4n d4t VDD VSS odec_decoder_inv wn=13.13u wp=32.83u ngn=9 ngp=23
xin4c D4 d4c VDD VSS odec_decoder_inv wn=5.47u wp=9.85u ngn=4 ngp=7
xin3a D3 d3n VDD VSS odec_decoder_inv wn=5.16u wp=12.90u ngn=4 ngp=9
xin3t d3n d3t VDD VSS odec_decoder_inv wn=15.48u wp=38.70u ngn=11 ngp=27
xin3c D3 d3c VDD VSS odec_decoder_inv wn=6.45u wp=11.61u ngn=4 ngp=8
xin2a D2 d2n VDD VSS odec_decoder_inv wn=2.03u wp=5.08u ngn=1 ngp=4
xin2t d2n d2t VDD VSS odec_decoder_inv wn=6.10u wp=15.25u ngn=4 ngp=11
xin2c D2 d2c VDD VSS odec_decoder_inv wn=2.54u wp=4.57u ngn=2 ngp=3
* the d1 and d0 paths up to level 2 are twice the widths that their loads ask. they
* carry one-period pulses (4, 5, 6 of a ramp), which the smaller gates left as runts at slow
xin1a D1 d1n VDD VSS odec_decoder_inv wn=1.10u wp=2.74u ngn=1 ngp=2
xin1t d1n d1t VDD VSS odec_decoder_inv wn=3.28u wp=8.20u ngn=2 ngp=6
xin1c D1 d1c VDD VSS odec_decoder_inv wn=1.36u wp=2.46u ngn=1 ngp=2
xin0a D0 d0n VDD VSS odec_decoder_inv wn=0.68u wp=1.70u ngn=1 ngp=1
xin0t d0n d0t VDD VSS odec_decoder_inv wn=2.02u wp=5.08u ngn=1 ngp=4
xin0c D0 d0c VDD VSS odec_decoder_inv wn=0.84u wp=1.52u ngn=1 ngp=1

* level 1, gray pairs and pass stages
xx54t d5t d4t d5c d4c x54t VDD VSS odec_decoder_aoi wn=11.86u wp=20.16u ngn=8 ngp=14
xx54c d5t d4c d5c d4t x54c VDD VSS odec_decoder_aoi wn=11.86u wp=20.16u ngn=8 ngp=14
xx32t d3t d2t d3c d2c x32t VDD VSS odec_decoder_aoi wn=11.86u wp=20.16u ngn=8 ngp=14
xx32c d3t d2c d3c d2t x32c VDD VSS odec_decoder_aoi wn=11.86u wp=20.16u ngn=8 ngp=14
xx10t d1t d0t d1c d0c x10t VDD VSS odec_decoder_aoi wn=3.94u wp=6.70u ngn=3 ngp=5
xx10c d1t d0c d1c d0t x10c VDD VSS odec_decoder_aoi wn=3.94u wp=6.70u ngn=3 ngp=5
xp5t d5c VDD VSS VDD p5t VDD VSS odec_decoder_aoi wn=15.96u wp=27.13u ngn=11 ngp=19
xp5c d5t VDD VSS VDD p5c VDD VSS odec_decoder_aoi wn=15.96u wp=27.13u ngn=11 ngp=19
xp4t d4c VDD VSS VDD p4t VDD VSS odec_decoder_aoi wn=27.36u wp=46.51u ngn=19 ngp=32
xp4c d4t VDD VSS VDD p4c VDD VSS odec_decoder_aoi wn=27.36u wp=46.51u ngn=19 ngp=32
xp3t d3c VDD VSS VDD p3t VDD VSS odec_decoder_aoi wn=36.48u wp=62.02u ngn=25 ngp=43
xp3c d3t VDD VSS VDD p3c VDD VSS odec_decoder_aoi wn=36.48u wp=62.02u ngn=25 ngp=43
xp1t d1c VDD VSS VDD p1t VDD VSS odec_decoder_aoi wn=4.88u wp=8.28u ngn=3 ngp=6
xp1c d1t VDD VSS VDD p1c VDD VSS odec_decoder_aoi wn=4.88u wp=8.28u ngn=3 ngp=6

* level 2
* a = g4 + g3 and c = g4 and not g3 are multiplexers on g3, b is g4
xb2t x54t x32t x54c x32c b2t VDD VSS odec_decoder_aoi wn=8.89u wp=15.12u ngn=6 ngp=10
xb2c x54t x32c x54c x32t b2c VDD VSS odec_decoder_aoi wn=8.89u wp=15.12u ngn=6 ngp=10
xr1t p1c VDD VSS VDD r1t VDD VSS odec_decoder_aoi wn=7.30u wp=12.42u ngn=5 ngp=9
xr1c p1t VDD VSS VDD r1c VDD VSS odec_decoder_aoi wn=7.30u wp=12.42u ngn=5 ngp=9
xr10t x10c VDD VSS VDD r10t VDD VSS odec_decoder_aoi wn=5.92u wp=10.06u ngn=4 ngp=7
xr10c x10t VDD VSS VDD r10c VDD VSS odec_decoder_aoi wn=5.92u wp=10.06u ngn=4 ngp=7
xs5t p5c VDD VSS VDD s5t VDD VSS odec_decoder_aoi wn=23.94u wp=40.70u ngn=17 ngp=28
xs5c p5t VDD VSS VDD s5c VDD VSS odec_decoder_aoi wn=23.94u wp=40.70u ngn=17 ngp=28
xat p3t VSS p3c p4c at VDD VSS odec_decoder_aoi wn=13.68u wp=23.26u ngn=9 ngp=16
xac p3t VDD p3c p4t ac VDD VSS odec_decoder_aoi wn=13.68u wp=23.26u ngn=9 ngp=16
xct p3t VDD p3c p4c ct VDD VSS odec_decoder_aoi wn=13.68u wp=23.26u ngn=9 ngp=16
xcc p3t VSS p3c p4t cc VDD VSS odec_decoder_aoi wn=13.68u wp=23.26u ngn=9 ngp=16
xbt p4c VDD VSS VDD bt VDD VSS odec_decoder_aoi wn=13.68u wp=23.26u ngn=9 ngp=16
xbc p4t VDD VSS VDD bc VDD VSS odec_decoder_aoi wn=13.68u wp=23.26u ngn=9 ngp=16

* level 3, output stages
* m1, m2, m3 = a, b, c ? 1 : g5 and m7, m6, m5 = a, b, c ? 0 : g5, m4 = g5
xm1 at VSS ac s5c M1 VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm1b at VDD ac s5t M1B VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm7 at VDD ac s5c M7 VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm7b at VSS ac s5t M7B VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm2 bt VSS bc s5c M2 VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm2b bt VDD bc s5t M2B VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm6 bt VDD bc s5c M6 VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm6b bt VSS bc s5t M6B VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm3 ct VSS cc s5c M3 VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm3b ct VDD cc s5t M3B VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm5 ct VDD cc s5c M5 VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm5b ct VSS cc s5t M5B VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm4 s5c VDD VSS VDD M4 VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xm4b s5t VDD VSS VDD M4B VDD VSS odec_decoder_aoi wn=5.13u wp=8.72u ngn=4 ngp=6
xl2 b2c VDD VSS VDD L2 VDD VSS odec_decoder_aoi wn=3.42u wp=5.81u ngn=2 ngp=4
xl2b b2t VDD VSS VDD L2B VDD VSS odec_decoder_aoi wn=3.42u wp=5.81u ngn=2 ngp=4
xl1 b2t r1t b2c r1c L1 VDD VSS odec_decoder_aoi wn=2.74u wp=4.66u ngn=2 ngp=3
xl1b b2t r1c b2c r1t L1B VDD VSS odec_decoder_aoi wn=2.74u wp=4.66u ngn=2 ngp=3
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

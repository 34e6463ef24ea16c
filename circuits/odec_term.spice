.subckt odec_term OUTP OUTN VDD VSS

* 50 ohm a side, four parallel strips each, wide for 10 mA of DC
xrp1 VDD OUTP VSS rppd w=5u l=3.6u
xrp2 VDD OUTP VSS rppd w=5u l=3.6u
xrp3 VDD OUTP VSS rppd w=5u l=3.6u
xrp4 VDD OUTP VSS rppd w=5u l=3.6u
xrn1 VDD OUTN VSS rppd w=5u l=3.6u
xrn2 VDD OUTN VSS rppd w=5u l=3.6u
xrn3 VDD OUTN VSS rppd w=5u l=3.6u
xrn4 VDD OUTN VSS rppd w=5u l=3.6u

.ends

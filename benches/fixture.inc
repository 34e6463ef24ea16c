* supply and reference
vvdd vdd 0 {vdd}
iref vdd iref 100u

* data, 100 ohm sources
rd5 d5s d5 100
rd4 d4s d4 100
rd3 d3s d3 100
rd2 d2s d2 100
rd1 d1s d1 100
rd0 d0s d0 100

* bench load, 50 ohm and 0.3 pF a side
rlp outp vdd 50
clp outp vdd 0.3p
rln outn vdd 50
cln outn vdd 0.3p

* termination replica for the full-scale current, on its own supply
vrep vddr 0 {vdd}
xrep replica replican vddr 0 odec_term
virep replica replicaf 0
irep replicaf 0 5m
irepn replican 0 5m

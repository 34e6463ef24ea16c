* cml clock, 50 ohm a side into the 100 ohm termination: 0.6 vpp differential at the pins, common mode vdd - 0.3 v
vckp ckps 0 pulse({vdd-0.6} {vdd} 0 25p 25p {per/2-25p} {per})
vckn ckns 0 pulse({vdd} {vdd-0.6} 0 25p 25p {per/2-25p} {per})
rckp ckps clkp 50
rckn ckns clkn 50

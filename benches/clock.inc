* cml clock, 50 ohm a side
vckp ckps 0 pulse({vdd-0.45} {vdd-0.15} 0 25p 25p {per/2-25p} {per})
vckn ckns 0 pulse({vdd-0.15} {vdd-0.45} 0 25p 25p {per/2-25p} {per})
rckp ckps clkp 50
rckn ckns clkn 50

* device, trims at zero and calibration idle
xdut vdd 0 iref clkp clkn d5 d4 d3 d2 d1 d0 outp outn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 cmpout odec_top
ccmp cmpout 0 5f

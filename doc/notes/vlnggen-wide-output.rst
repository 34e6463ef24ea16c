Calibration outputs above bit 31 wrong in d_cosim
=================================================

The Verilator shim that ``ngspice vlnggen`` compiles reads output bits with ``1 << i`` on an int, so bits 32
to 36 of the 37-bit output vector of odec_cal_cosim (done, swap, calsel[6:4]) came out wrong.

The Makefile copies the shim into build/rtl/shim, changes the shift to ``1ULL``, and puts the copy first
on the source path that vlnggen searches. vlnggen also names the library ``.so`` when the sources end in
``.sv``, so the build renames it.

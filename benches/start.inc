* flip-flops start in the state of code 0, so the operating point matches the running circuit
.ic v(xdut.qp1)={vdd-0.4} v(xdut.qn1)={vdd} v(xdut.xff1.mp)={vdd-0.45} v(xdut.xff1.mn)={vdd} v(xdut.xff1.sp)={vdd-0.5} v(xdut.xff1.sn)={vdd}
.ic v(xdut.qp2)={vdd-0.4} v(xdut.qn2)={vdd} v(xdut.xff2.mp)={vdd-0.45} v(xdut.xff2.mn)={vdd} v(xdut.xff2.sp)={vdd-0.5} v(xdut.xff2.sn)={vdd}
.ic v(xdut.qp3)={vdd-0.4} v(xdut.qn3)={vdd} v(xdut.xff3.mp)={vdd-0.45} v(xdut.xff3.mn)={vdd} v(xdut.xff3.sp)={vdd-0.5} v(xdut.xff3.sn)={vdd}
.ic v(xdut.qp4)={vdd-0.4} v(xdut.qn4)={vdd} v(xdut.xff4.mp)={vdd-0.45} v(xdut.xff4.mn)={vdd} v(xdut.xff4.sp)={vdd-0.5} v(xdut.xff4.sn)={vdd}
.ic v(xdut.qp5)={vdd-0.4} v(xdut.qn5)={vdd} v(xdut.xff5.mp)={vdd-0.45} v(xdut.xff5.mn)={vdd} v(xdut.xff5.sp)={vdd-0.5} v(xdut.xff5.sn)={vdd}
.ic v(xdut.qp6)={vdd-0.4} v(xdut.qn6)={vdd} v(xdut.xff6.mp)={vdd-0.45} v(xdut.xff6.mn)={vdd} v(xdut.xff6.sp)={vdd-0.5} v(xdut.xff6.sn)={vdd}
.ic v(xdut.qp7)={vdd-0.4} v(xdut.qn7)={vdd} v(xdut.xff7.mp)={vdd-0.45} v(xdut.xff7.mn)={vdd} v(xdut.xff7.sp)={vdd-0.5} v(xdut.xff7.sn)={vdd}
.ic v(xdut.qpl2)={vdd-0.4} v(xdut.qnl2)={vdd} v(xdut.xffl2.mp)={vdd-0.45} v(xdut.xffl2.mn)={vdd} v(xdut.xffl2.sp)={vdd-0.5} v(xdut.xffl2.sn)={vdd}
.ic v(xdut.qpl1)={vdd-0.4} v(xdut.qnl1)={vdd} v(xdut.xffl1.mp)={vdd-0.45} v(xdut.xffl1.mn)={vdd} v(xdut.xffl1.sp)={vdd-0.5} v(xdut.xffl1.sn)={vdd}
.ic v(xdut.qpl0)={vdd-0.4} v(xdut.qnl0)={vdd} v(xdut.xffl0.mp)={vdd-0.45} v(xdut.xffl0.mn)={vdd} v(xdut.xffl0.sp)={vdd-0.5} v(xdut.xffl0.sn)={vdd}

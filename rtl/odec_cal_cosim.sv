// ngspice d_cosim shell. vlnggen orders ports by its own rules, so every
// signal goes through one input and one output vector. Bits are listed msb
// first on the d_cosim instance.
//   cal_in  = {start, rst, clk, cmpout}
//   cal_out = {done, swap, calsel[6:0], trim[27:0]}
module odec_cal_cosim (
  input  logic [3:0]  cal_in,
  output logic [36:0] cal_out
);

  odec_cal cal (
    .clk    (cal_in[1]),
    .rst    (cal_in[2]),
    .start  (cal_in[3]),
    .cmpout (cal_in[0]),
    .trim   (cal_out[27:0]),
    .calsel (cal_out[34:28]),
    .swap   (cal_out[35]),
    .done   (cal_out[36])
  );

endmodule

// Wraps cal_sar in one input and one output vector for ngspice's d_cosim.
`timescale 1ns/1ps
module cal_sar_cosim (
  input  logic [2:0]  in,        // clk, rst_n, cmp, in the order of the d_cosim instance
  output logic [10:0] out        // code[0:5], preset, window, chop, strobe_en, done
);

  logic [5:0] code;

  cal_sar search (
    .clk      (in[2]),
    .rst_n    (in[1]),
    .cmp      (in[0]),
    .code     (code),
    .preset   (out[4]),
    .window   (out[3]),
    .chop     (out[2]),
    .strobe_en(out[1]),
    .done     (out[0])
  );

  assign out[10:5] = {code[0], code[1], code[2], code[3], code[4], code[5]};

endmodule

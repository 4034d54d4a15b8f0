// Hand-written stand-in for a cal_sar netlist whose done flip-flop has lost its reset.
module cal_sar (
  input            clk,
  input            rst_n,
  input            cmp,
  output reg [5:0] code,
  output reg       preset,
  output reg       window,
  output reg       chop,
  output reg       strobe_en,
  output reg       done
);

  always @(posedge clk or negedge rst_n)
    if (!rst_n) {code, preset, window, chop, strobe_en} <= {6'b100000, 4'b1000};
    else        code <= {code[4:0], cmp};

  always @(posedge clk) done <= !done;

endmodule

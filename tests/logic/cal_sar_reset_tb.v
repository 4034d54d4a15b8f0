// Gate-level reset test of cal_sar: every output must be known once rst_n is asserted.
`timescale 1ns/1ps
module cal_sar_reset_tb;

  localparam real PERIOD = 100.0;                 // 10 MHz
  localparam integer SAMPLES = 8;

  reg         rst_n = 1'b1;
  reg         cmp = 1'b0;
  reg         clk_run = 1'b0;
  reg         run_ticks = 1'b1;
  wire        clk_low = 1'b0;
  wire        clk_high = 1'b1;
  wire [10:0] out_run, out_low, out_high;
  integer     unknown_outputs = 0;
  integer     cycle;

  // DEVICES UNDER TEST
  // Each instance powers up with every flip-flop unknown. Two of them never see a clock edge.
  cal_sar ticking (.clk(clk_run), .rst_n(rst_n), .cmp(cmp), .code(out_run[10:5]), .preset(out_run[4]),
                   .window(out_run[3]), .chop(out_run[2]), .strobe_en(out_run[1]), .done(out_run[0]));
  cal_sar parked_low (.clk(clk_low), .rst_n(rst_n), .cmp(cmp), .code(out_low[10:5]), .preset(out_low[4]),
                      .window(out_low[3]), .chop(out_low[2]), .strobe_en(out_low[1]), .done(out_low[0]));
  cal_sar parked_high (.clk(clk_high), .rst_n(rst_n), .cmp(cmp), .code(out_high[10:5]), .preset(out_high[4]),
                       .window(out_high[3]), .chop(out_high[2]), .strobe_en(out_high[1]), .done(out_high[0]));

  always #(PERIOD / 2) if (run_ticks) clk_run = !clk_run;
  always @(negedge clk_run) cmp <= !cmp;

  // UNKNOWN COUNT
  // A bit counts once per case, however many samples show it unknown.
  task automatic watch(input [8*24-1:0] name, input integer which);
    reg [10:0] seen;
    reg [10:0] value;
    integer sample, bit_index, count;
    begin
      seen = 11'b0;
      for (sample = 0; sample < SAMPLES; sample = sample + 1) begin
        #(PERIOD / 4);
        value = which == 0 ? out_run : which == 1 ? out_low : out_high;
        for (bit_index = 0; bit_index < 11; bit_index = bit_index + 1)
          if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) seen[bit_index] = 1'b1;
      end
      count = 0;
      for (bit_index = 0; bit_index < 11; bit_index = bit_index + 1) count = count + seen[bit_index];
      unknown_outputs = unknown_outputs + count;
      $display("%0s: %0d unknown of 11 (code, preset, window, chop, strobe_en, done: %b)", name, count, value);
    end
  endtask

  initial begin
    // POWER-UP
    #(PERIOD * 1.3);
    $display("before reset: %b %b %b", out_run, out_low, out_high);
    rst_n = 1'b0;
    #1;
    fork
      watch("reset, clock running", 0);
      watch("reset, clock low", 1);
      watch("reset, clock high", 2);
    join

    // RESET IN A SEARCH
    rst_n = 1'b1;
    for (cycle = 0; cycle < 9; cycle = cycle + 1) @(posedge clk_run);
    #(PERIOD / 3) rst_n = 1'b0;
    #1 watch("search reset, running", 0);

    // RESET WITH THE CLOCK STOPPED
    rst_n = 1'b1;
    for (cycle = 0; cycle < 7; cycle = cycle + 1) @(posedge clk_run);
    #(PERIOD / 4) run_ticks = 1'b0;
    #(PERIOD * 2) rst_n = 1'b0;
    #1 watch("search reset, stopped", 0);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

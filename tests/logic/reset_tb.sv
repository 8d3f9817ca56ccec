`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic test_en = 1'bx;
  logic [5:0] code_in = 6'bx;
  logic cmp = 1'bx;
  wire sq, tune, cmp_clk, done;
  wire [5:0] code;

  tuner dut (
      .clk(clk),
      .rst_n(rst_n),
      .test_en(test_en),
      .code_in(code_in),
      .cmp(cmp),
      .sq(sq),
      .tune(tune),
      .cmp_clk(cmp_clk),
      .code(code),
      .done(done)
  );

  logic [4:0] unknown = '0;

  // an output counts once, however many of its bits or samples are unknown
  task automatic sample();
    unknown |= {$isunknown(sq), $isunknown(tune), $isunknown(cmp_clk), $isunknown(code), $isunknown(done)};
  endtask

  initial begin
    #100;
    rst_n = 1'b0;
    #10;
    sample();

    // the clock runs in reset while the other inputs stay unknown
    repeat (4) begin
      clk = 1'b0;
      #125;
      clk = 1'b1;
      #1;
      sample();
      #124;
    end

    if (unknown[4]) $display("unknown output: sq");
    if (unknown[3]) $display("unknown output: tune");
    if (unknown[2]) $display("unknown output: cmp_clk");
    if (unknown[1]) $display("unknown output: code");
    if (unknown[0]) $display("unknown output: done");
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

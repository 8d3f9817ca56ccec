`timescale 1ns / 1ps

module tuner (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [5:0] code_in,
    input  logic       cmp,
    output logic       sq,
    output logic       tune,
    output logic       cmp_clk,
    output logic [5:0] code,
    output logic       done
);

  localparam logic [1:0] WAIT = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] DECIDE = 2'd2;
  localparam logic [1:0] FINISHED = 2'd3;

  localparam int WAIT_CYCLES = 64;
  localparam int SETTLE_CYCLES = 24;
  localparam int DECIDE_CYCLES = 16;

  logic [1:0] phase;
  logic [5:0] count;
  logic       odd;
  logic [5:0] trial;
  logic signed [4:0] sum;
  logic [5:0] resolved;

  // a sum of zero counts as above, because an offset at bp splits the votes of rising and falling
  // edges near the lock point, and clearing the bit there pulls the lock down against the square
  // wave's harmonic bias instead of adding to it
  assign resolved = (sum >= 0) ? (code & ~trial) : code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase   <= WAIT;
      count   <= '0;
      odd     <= 1'b0;
      trial   <= 6'b100000;
      sum     <= '0;
      code    <= 6'b100000;
      sq      <= 1'b0;
      tune    <= 1'b1;
      cmp_clk <= 1'b0;
      done    <= 1'b0;
    end else if (phase != FINISHED) begin

      // divider, sq and cmp_clk change on the same edge
      odd     <= ~odd;
      sq      <= sq ^ odd;
      cmp_clk <= odd;
      count   <= count + 6'd1;

      case (phase)
        WAIT: begin
          // test_en and code_in are taken at the first edge after reset release
          if (count == 6'd0 && test_en) begin
            code  <= {code_in[5:2], 2'b10};
            trial <= 6'b000010;
          end
          if (count == 6'(WAIT_CYCLES - 1)) begin
            phase <= SETTLE;
            count <= '0;
          end
        end

        SETTLE: begin
          if (count == 6'(SETTLE_CYCLES - 1)) begin
            phase <= DECIDE;
            count <= '0;
            sum   <= '0;
          end
        end

        DECIDE: begin
          // cmp is read one cycle after the sq edge that clocked the comparator
          if (!odd) sum <= sum + ((cmp == sq) ? 5'sd1 : -5'sd1);
          if (count == 6'(DECIDE_CYCLES - 1)) begin
            count <= '0;
            if (trial[0]) begin
              code    <= resolved;
              phase   <= FINISHED;
              sq      <= 1'b0;
              tune    <= 1'b0;
              cmp_clk <= 1'b0;
              done    <= 1'b1;
            end else begin
              code  <= resolved | (trial >> 1);
              trial <= trial >> 1;
              phase <= SETTLE;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule

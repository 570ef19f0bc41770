`timescale 1ns / 1ps

module tb_reset;

  logic clk = 1'b0, rst_n, cal, cmp_hi, cmp_lo;
  logic [4:0] code_hi, code_lo;
  logic fe_rst, req, dir, sat;

  lc_ctrl dut (.*);

  always #5_000 clk = ~clk;

  int unknown = 0;
  int seed = 7;

  task automatic look(input string when);
    logic [13:0] outputs;
    outputs = {code_hi, code_lo, fe_rst, req, dir, sat};
    for (int i = 0; i < 14; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        $display("unknown output bit %0d %s at %0t", i, when, $time);
      end
  endtask

  initial begin
    // unknown inputs while reset is low
    rst_n = 1'b0;
    cal = 1'bx;
    cmp_hi = 1'bx;
    cmp_lo = 1'bx;
    #1;
    repeat (20) begin
      @(negedge clk);
      look("in reset");
    end

    // random inputs after release
    @(negedge clk);
    rst_n = 1'b1;
    cal = 1'b0;
    cmp_hi = 1'b0;
    cmp_lo = 1'b0;
    repeat (2000) begin
      @(negedge clk);
      cmp_hi = $random(seed);
      cmp_lo = $random(seed);
      cal = ($random(seed) % 64) == 0 ? ~cal : cal;
      look("after reset");
    end

    $display("x_outputs = %0d", unknown);
    $finish;
  end

endmodule

`timescale 1ns / 1ps

module tb_lc_ctrl;

  localparam real PERIOD = 10_000.0;
  localparam real VCM = 0.6;
  localparam real LSB = VCM / 40.0;
  localparam real CMP_DELAY = 1_500.0;

  logic clk = 1'b0, rst_n = 1'b0, cal = 1'b0;
  logic cmp_hi = 1'b0, cmp_lo = 1'b0;
  logic [4:0] code_hi, code_lo;
  logic fe_rst, req, dir, sat;

  lc_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // comparators on ideal levels
  real va = VCM;

  function automatic real level(input int k);
    return VCM + (k - 16) * LSB;
  endfunction

  always @(va or code_hi or code_lo) begin
    cmp_hi <= #(CMP_DELAY) (va > level(code_hi));
    cmp_lo <= #(CMP_DELAY) (va < level(code_lo));
  end

  // pointer as the receiver sees it
  int failures = 0;
  int ups = 0, downs = 0;
  int pointer = 16;
  int last_req_cycle = -100;
  int cycle = 0;
  int dir_change_cycle = -100;
  bit counted = 1'b0;

  always @(posedge clk) cycle <= cycle + 1;

  always @(dir) dir_change_cycle = cycle;

  always @(posedge req) begin
    if (!cal) begin
      if (cycle - last_req_cycle < 4) begin
        failures++;
        $display("FAIL: requests %0d cycles apart at %0t", cycle - last_req_cycle, $time);
      end
      if (dir_change_cycle == cycle) begin
        failures++;
        $display("FAIL: dir changed in the cycle of the request at %0t", $time);
      end
      last_req_cycle = cycle;
      counted = 1'b1;
      if (dir) begin
        ups++;
        pointer++;
      end else begin
        downs++;
        pointer--;
      end
    end
  end

  always @(negedge req) begin
    if (counted && cycle - last_req_cycle != 1) begin
      failures++;
      $display("FAIL: request lasted %0d cycles at %0t", cycle - last_req_cycle, $time);
    end
    counted = 1'b0;
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL: %s at %0t (p %0d, codes %0d/%0d)", what, $time, pointer, code_hi, code_lo);
    end
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #1;
  endtask

  task automatic codes_match(input string what);
    int hi, lo;
    hi = pointer == 31 ? 31 : pointer + 1;
    lo = pointer == 0 ? 0 : pointer - 1;
    check(code_hi == hi && code_lo == lo, what);
  endtask

  task automatic ramp(input real to, input real volts_per_ms);
    real step;
    step = volts_per_ms * 1e-3 * 1_000.0;
    while ((step > 0.0 && va < to) || (step < 0.0 && va > to)) begin
      #1_000;
      va = va + (to > va ? step : -step);
    end
    va = to;
  endtask

  int up0, down0, req_cycle;

  initial begin
    // reset
    va = VCM;
    cycles(3);
    check(fe_rst === 1'b1, "fe_rst high in reset");
    check(req === 1'b0 && dir === 1'b0, "req and dir low in reset");
    check(code_hi == 17 && code_lo == 15, "codes 17/15 in reset");
    rst_n = 1'b1;
    cycles(1);
    check(fe_rst === 1'b0, "fe_rst low after reset");

    // held between levels
    va = VCM + 0.4 * LSB;
    cycles(50);
    check(ups == 0 && downs == 0, "no request between levels");

    // slow ramp to the top and past it
    ramp(0.9, 0.05);
    cycles(600);
    check(ups == 15 && downs == 0, $sformatf("15 steps up to the top, saw %0d up %0d down", ups, downs));
    check(pointer == 31, "pointer at 31");
    codes_match("codes at the top");

    // slow ramp to the bottom and past it
    up0 = ups;
    down0 = downs;
    ramp(0.3, 0.05);
    cycles(600);
    check(downs - down0 == 31 && ups == up0, $sformatf("31 steps down to the bottom, saw %0d", downs - down0));
    check(pointer == 0, "pointer at 0");
    codes_match("codes at the bottom");

    // steep ramp: one level in four clocks at most
    va = VCM;
    cycles(200);
    codes_match("back at mid");
    up0 = ups;
    ramp(0.82, 1.0);
    cycles(400);
    check(pointer == 30, $sformatf("steep ramp settles at 30, saw %0d", pointer));
    codes_match("codes after the steep ramp");

    // latency of one crossing
    va = level(pointer) + 0.4 * LSB;
    cycles(40);
    req_cycle = last_req_cycle;
    va = level(pointer + 1) + 0.3 * LSB;
    cycles(6);
    check(last_req_cycle != req_cycle && last_req_cycle >= cycle - 6, "request within five clocks of a crossing");
    check(pointer == 31, "pointer follows the crossing");

    // cal exit with stale synchroniser samples
    va = VCM;
    cycles(300);
    va = VCM + 0.35 * LSB;
    cycles(20);
    codes_match("before cal");
    cal = 1'b1;
    cycles(4);
    check(code_hi == 16 && code_lo == 16, "codes 16/16 in cal");
    cycles(4);
    check(req === 1'b1 && dir === 1'b0, "in cal req follows cmp_hi and dir cmp_lo");
    va = VCM - 0.35 * LSB;
    cycles(4);
    check(req === 1'b0 && dir === 1'b1, "in cal req and dir follow a falling input");
    va = VCM + 0.35 * LSB;
    cycles(4);
    up0 = ups;
    down0 = downs;
    cal = 1'b0;
    cycles(30);
    check(ups == up0 && downs == down0, "no request after leaving cal");
    codes_match("codes restored after cal");

    // reset release with the input beyond a threshold
    rst_n = 1'b0;
    pointer = 16;
    last_req_cycle = -100;
    va = level(17) + 0.5 * LSB;
    cycles(5);
    check(fe_rst === 1'b1 && req === 1'b0, "reset asserted again");
    up0 = ups;
    rst_n = 1'b1;
    cycles(3);
    check(ups == up0, "nothing accepted in the two edges after release");
    cycles(10);
    check(ups == up0 + 1 && pointer == 17, "one step after release");
    codes_match("codes after release");

    // saturation at the bottom
    va = 0.3;
    cycles(2000);
    up0 = ups;
    down0 = downs;
    cycles(500);
    check(ups == up0 && downs == down0, "no request while held below L0");
    check(sat === 1'b0 || sat === 1'b1, "sat known");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

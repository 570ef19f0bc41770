`timescale 1ns / 1ps

module replay_phases;

  localparam int COPIES = 6;
  localparam real PERIOD = 10_000.0;

  logic rst_n = 1'b0, cal = 1'b0, cmp_hi = 1'b0, cmp_lo = 1'b0;
  longint start_ps, stop_ps;
  longint offset_ps[COPIES];
  int requests[COPIES];

  // window
  initial begin
    if (!$value$plusargs("start=%d", start_ps)) $fatal(1, "no +start=");
    if (!$value$plusargs("stop=%d", stop_ps)) $fatal(1, "no +stop=");
  end

  // one control for each clock phase
  for (genvar i = 0; i < COPIES; i++) begin : copy
    logic clk = 1'b0;
    logic [4:0] code_hi, code_lo;
    logic fe_rst, req, dir, sat;
    longint offset;

    lc_ctrl control (.*);

    initial begin
      if (!$value$plusargs($sformatf("phase%0d=%%d", i), offset))
        $fatal(1, "no +phase%0d=", i);
      if (offset < 0) $fatal(1, "phase%0d is negative", i);
      offset_ps[i] = offset;
      #(offset / 1000.0);
      forever begin
        clk = 1'b1;
        #(PERIOD / 2);
        clk = 1'b0;
        #(PERIOD / 2);
      end
    end

    always @(posedge req) begin
      if ($realtime * 1000.0 >= start_ps && $realtime * 1000.0 <= stop_ps) requests[i]++;
    end
  end

  // replay of the recorded inputs
  string path;
  int file, fields, count = 0;
  longint time_ps, last_ps = 0;
  int rst_bit, cal_bit, hi_bit, lo_bit;

  initial begin
    if (!$value$plusargs("events=%s", path)) $fatal(1, "no +events=");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d %d %d\n", time_ps, rst_bit, cal_bit, hi_bit, lo_bit);
      if (fields == -1) break;
      if (fields != 5 || $isunknown({time_ps, rst_bit, cal_bit, hi_bit, lo_bit})
          || ((rst_bit | cal_bit | hi_bit | lo_bit) & ~1) != 0)
        $fatal(1, "%s: garbled line after %0d events", path, count);
      if (time_ps < last_ps) $fatal(1, "%s: time runs backwards at %0d ps", path, time_ps);
      #((time_ps - last_ps) / 1000.0);
      last_ps = time_ps;

      // Non-blocking, so that an input changing at the very time of a clock edge is taken at
      // the next edge in every copy alike, whatever order the simulator runs them in.
      rst_n  <= rst_bit[0];
      cal    <= cal_bit[0];
      cmp_hi <= hi_bit[0];
      cmp_lo <= lo_bit[0];
      count++;
    end
    $fclose(file);
    if (count == 0) $fatal(1, "%s: no events", path);

    if (last_ps <= stop_ps) #((stop_ps - last_ps) / 1000.0 + 0.001);
    else #0.001;

    $display("events %0d", count);
    for (int i = 0; i < COPIES; i++) $display("phase %0d requests %0d", offset_ps[i], requests[i]);
    $finish(0);
  end

endmodule

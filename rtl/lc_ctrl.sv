`timescale 1ns / 1ps

module lc_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    output logic [4:0] code_hi,
    output logic [4:0] code_lo,
    output logic       fe_rst,
    output logic       req,
    output logic       dir,
    output logic       sat
);

  localparam logic [4:0] MID = 5'd16;
  localparam logic [4:0] TOP = 5'd31;

  // synchronisers
  logic [1:0] sync_hi, sync_lo, sync_cal;
  logic       seen_hi, seen_lo, cal_s;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_hi  <= 2'b00;
      sync_lo  <= 2'b00;
      sync_cal <= 2'b00;
    end else begin
      sync_hi  <= {sync_hi[0], cmp_hi};
      sync_lo  <= {sync_lo[0], cmp_lo};
      sync_cal <= {sync_cal[0], cal};
    end
  end

  assign seen_hi = sync_hi[1];
  assign seen_lo = sync_lo[1];
  assign cal_s   = sync_cal[1];

  // level pointer and acceptance
  logic [4:0] level;
  logic       cal_q;
  logic [1:0] blank;
  logic       last_hi, last_lo;
  logic       step;

  // the end comparator at level 31 or 0 marks saturation, not a crossing
  wire tracking    = !cal_s && !cal_q && blank == 2'd0;
  wire accept_up   = tracking && seen_hi && last_hi && level != TOP;
  wire accept_down = tracking && seen_lo && last_lo && level != 5'd0;
  wire moved       = accept_up || accept_down;
  wire mode_change = cal_s != cal_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      level   <= MID;
      cal_q   <= 1'b0;
      blank   <= 2'd2;
      last_hi <= 1'b0;
      last_lo <= 1'b0;
      step    <= 1'b0;
      dir     <= 1'b0;
    end else begin
      cal_q <= cal_s;
      step  <= moved;

      if (accept_up) begin
        level <= level + 5'd1;
        dir   <= 1'b1;
      end else if (accept_down) begin
        level <= level - 5'd1;
        dir   <= 1'b0;
      end else if (cal_q) begin
        dir <= seen_lo;
      end

      // every code change clears the history and blanks two edges while the taps settle
      if (moved || mode_change) begin
        blank   <= 2'd2;
        last_hi <= 1'b0;
        last_lo <= 1'b0;
      end else if (blank != 2'd0) begin
        blank   <= blank - 2'd1;
        last_hi <= 1'b0;
        last_lo <= 1'b0;
      end else begin
        last_hi <= seen_hi;
        last_lo <= seen_lo;
      end
    end
  end

  // request for the clock period after the one in which dir was set; in cal it shows cmp_hi
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) req <= 1'b0;
    else req <= cal_q ? seen_hi : step;
  end

  // tap codes, registered so that the muxes see no decode glitch
  logic [4:0] next_level;
  assign next_level = accept_up ? level + 5'd1 : accept_down ? level - 5'd1 : level;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_hi <= MID + 5'd1;
      code_lo <= MID - 5'd1;
    end else if (cal_s) begin
      code_hi <= MID;
      code_lo <= MID;
    end else begin
      code_hi <= next_level == TOP ? TOP : next_level + 5'd1;
      code_lo <= next_level == 5'd0 ? 5'd0 : next_level - 5'd1;
    end
  end

  assign fe_rst = !rst_n;
  assign sat    = 1'b0;

endmodule

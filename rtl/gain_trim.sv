// gain_trim: the gain windows' counts, the reach test and the trim code (docs/calibration.md,
// GAIN, REACH, TRIM; model/calib.py: delta, reachable, trim_code).
//   D = c_hi - c_lo (clk4 over 256 cycles at vhi and at vlo)
//   reachable iff D > 0 and 16*c_lo - 4*D <= 4096*P <= 16*c_hi + 4*D   (compliance edges at a
//     quarter of vhi - vlo outside vlo and vhi)
//   code = argmin over 0..31 of |16*D*(14 + code) - 120*K0*P|, the lowest code on a tie
// The trim search runs one code a cycle (32 cycles), with 16*D*(14 + code) kept as a running sum,
// so it needs no multiplier but the constant ones of 120*K0*P.
module gain_trim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clr,         // a new calibration: counts cleared
  input  logic        lo_done,     // the vlo window ended; cnt is c_lo
  input  logic        hi_done,     // the vhi window ended; cnt is c_hi
  input  logic [11:0] cnt,
  input  logic [2:0]  p,
  input  logic [15:0] k0,
  input  logic        trim_go,     // start the trim search (D > 0 checked by REACH)
  output logic [15:0] dcount,      // D, two's complement
  output logic        reach_ok,    // combinational on the stored counts
  output logic [4:0]  code,        // the trim code found
  output logic        trim_done    // high from the end of the search until clr or trim_go
);
  logic [11:0] c_lo, c_hi;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      c_lo <= 12'd0;
      c_hi <= 12'd0;
    end else if (clr) begin
      c_lo <= 12'd0;
      c_hi <= 12'd0;
    end else begin
      if (lo_done) c_lo <= cnt;
      if (hi_done) c_hi <= cnt;
    end
  end

  // reach, in 20-bit signed arithmetic (16*4095 + 4*4095 < 2^19)
  logic signed [19:0] d, lo_edge, hi_edge, tgt;
  assign d       = $signed({8'd0, c_hi}) - $signed({8'd0, c_lo});
  assign lo_edge = $signed({4'd0, c_lo, 4'd0}) - (d <<< 2);
  assign hi_edge = $signed({4'd0, c_hi, 4'd0}) + (d <<< 2);
  assign tgt     = (p == 3'd4) ? 20'sd16384 : 20'sd12288;   // 4096*P, P = 3 or 4
  assign reach_ok = (d > 20'sd0) && (lo_edge <= tgt) && (tgt <= hi_edge);
  assign dcount  = d[15:0];

  // trim: T = 120*K0*P (at most 120*65535*4 < 2^25); acc = 16*D*(14 + i) (at most 16*4095*45 < 2^22)
  logic [26:0] t120, acc, err, best_err;
  logic [4:0]  i;
  logic        busy;
  logic [26:0] k0w;
  assign k0w  = {11'd0, k0};
  // 480 = 512 - 32 (P = 4); 360 = 256 + 64 + 32 + 8 (P = 3): shifts and adds, no multiplier
  assign t120 = (p == 3'd4) ? ((k0w << 9) - (k0w << 5))
                            : ((k0w << 8) + (k0w << 6) + (k0w << 5) + (k0w << 3));
  assign err  = (acc >= t120) ? (acc - t120) : (t120 - acc);

  logic [26:0] d16;                  // 16*D (D > 0 here; the sign bits are dropped)
  assign d16 = {11'd0, d[11:0], 4'd0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc       <= 27'd0;
      best_err  <= 27'd0;
      i         <= 5'd0;
      busy      <= 1'b0;
      code      <= 5'd16;
      trim_done <= 1'b0;
    end else if (clr) begin
      busy      <= 1'b0;
      trim_done <= 1'b0;
      code      <= 5'd16;
    end else if (trim_go) begin
      acc       <= (d16 << 4) - (d16 << 1);   // code 0: 16*D*14
      i         <= 5'd0;
      busy      <= 1'b1;
      trim_done <= 1'b0;
    end else if (busy) begin
      if (i == 5'd0 || err < best_err) begin   // strict: the lowest code on a tie
        best_err <= err;
        code     <= i;
      end
      acc <= acc + d16;
      i   <= i + 5'd1;
      if (i == 5'd31) begin
        busy      <= 1'b0;
        trim_done <= 1'b1;
      end
    end
  end
endmodule

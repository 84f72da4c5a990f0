// tb_top: the cocotb wrapper of majclk_ctrl, with the edges of the analog side driven from HDL.
// Python (tb/test_majclk.py) runs once a reference cycle: at each rising `tick` it reads the
// logic's analog controls, asks the time model (model/timemodel.py) for the coming period, and
// writes the fb and clk4 edge times (fs after the tick) into fb_tv / c4_tv and flips `kick`; this
// module then schedules the pulses with delayed non-blocking assignments, so Python does not wake
// for each edge. For the long runs (DR-5, 10^4 windows) `gen` = 1 makes fb and clk4 here, from
// ref, at the offset gen_off_fs, and Python wakes once a window.
// The reference: `tick` runs at ref_half_fs always; ref = tick while ref_en, plus a runt pulse
// on request (runt_at_fs after a tick edge, runt_w_fs wide).
`timescale 1ps / 1fs
module tb_top;
  // ---- controls written by Python ----
  logic [31:0]  ref_half_fs = 32'd10_000_000;   // 10 ns
  logic         ref_en = 1'b1;
  logic         runt_go = 1'b0;                   // flip: one runt pulse in the coming period
  logic [31:0]  runt_at_fs = 32'd5_000_000;
  logic [31:0]  runt_w_fs = 32'd1_000_000;
  logic         kick = 1'b0;                      // flip: schedule the edges below
  logic [3:0]   fb_n = 4'd0;                      // fb edges in fb_tv (at most 8)
  logic [255:0] fb_tv = '0;                       // 8 x 32-bit fs after the tick edge
  logic [4:0]   c4_n = 5'd0;                      // clk4 edges in c4_tv (at most 16)
  logic [511:0] c4_tv = '0;
  logic [31:0]  fb_w_fs = 32'd1_000_000;          // pulse widths
  logic [31:0]  c4_w_fs = 32'd700_000;
  logic         gen = 1'b0;                       // HDL generator in place of Python's edges
  logic signed [31:0] gen_off_fs = 32'sd0;        // fb edge - ref edge, generator mode
  logic [2:0]   gen_p = 3'd4;                     // clk4 edges per fb period, generator mode

  logic por_n = 1'b1;                             // Python drives it low, then high (a real edge)
  logic rdy = 1'b0;
  logic lkd = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'd0;
  logic        we = 1'b0;

  // ---- reference ----
  logic tick = 1'b0, runt = 1'b0, ref_en_q = 1'b1;
  always #(ref_half_fs / 1000.0) tick = ~tick;
  always @(negedge tick) ref_en_q <= ref_en;      // Python writes ref_en after a rising tick
  always @(runt_go) begin
    runt <= #((runt_at_fs - 1) / 1000.0) 1'b1;
    runt <= #((runt_at_fs - 1 + runt_w_fs) / 1000.0) 1'b0;
  end
  wire ref_clk = (tick & ref_en_q) | runt;

  // ---- fb and clk4 from Python's edge lists (Python writes 1 fs after the tick) ----
  logic fb_py = 1'b0, c4_py = 1'b0;
  always @(kick) begin
    for (int i = 0; i < 8; i++) begin
      if (i < fb_n) begin
        fb_py <= #((fb_tv[32*i +: 32] - 1) / 1000.0) 1'b1;
        fb_py <= #((fb_tv[32*i +: 32] - 1 + fb_w_fs) / 1000.0) 1'b0;
      end
    end
    for (int i = 0; i < 16; i++) begin
      if (i < c4_n) begin
        c4_py <= #((c4_tv[32*i +: 32] - 1) / 1000.0) 1'b1;
        c4_py <= #((c4_tv[32*i +: 32] - 1 + c4_w_fs) / 1000.0) 1'b0;
      end
    end
  end

  // ---- generator mode: fb one period after each ref edge, plus gen_off_fs; gen_p clk4 edges ----
  logic fb_gen = 1'b0, c4_gen = 1'b0;
  real  d0;
  always @(posedge tick) begin
    if (gen) begin
      d0 = (2.0 * ref_half_fs + gen_off_fs) / 1000.0;
      fb_gen <= #(d0) 1'b1;
      fb_gen <= #(d0 + 1000.0) 1'b0;
      for (int k = 0; k < 4; k++) begin
        if (k < gen_p) begin
          c4_gen <= #(d0 + k * 2.0 * ref_half_fs / 1000.0 / gen_p) 1'b1;
          c4_gen <= #(d0 + k * 2.0 * ref_half_fs / 1000.0 / gen_p + 700.0) 1'b0;
        end
      end
    end
  end

  wire fb = fb_py | fb_gen;
  wire clk4 = c4_py | c4_gen;

  // ---- the logic ----
  wire [15:0] rdata;
  wire        bias_en, fast, preset, en_pfd, hold, div_rst_n, locked, irq;
  wire [1:0]  psel;
  wire [3:0]  band;
  wire [4:0]  trim, n;
  majclk_ctrl dut (
    .ref_clk(ref_clk), .por_n(por_n), .fb(fb), .clk4(clk4), .rdy(rdy), .lkd(lkd),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .bias_en(bias_en), .fast(fast), .preset(preset), .psel(psel), .band(band), .trim(trim),
    .n(n), .en_pfd(en_pfd), .hold(hold), .div_rst_n(div_rst_n), .locked(locked), .irq(irq)
  );

  // ---- monitors for the long runs: falls of locked, counted in HDL ----
  int unsigned locked_falls = 0;
  always @(negedge locked) if (por_n) locked_falls <= locked_falls + 1;
endmodule

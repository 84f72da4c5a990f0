// tb_top_gl: tb_top (tb/tb_top.sv) for the routed gate-level netlist of majclk_ctrl, run by
// benches/logic_gl.py with tb/test_majclk_gl.py (the same tests, through tb/harness_gl.py).
//
// What differs from tb_top, and why:
//  - The gates' registers change their outputs after a clock-to-output delay, so Python must not
//    read at the reference edge itself. `ref_tick` is the reference; `tick`, which Python waits
//    on, is ref_tick delayed by gl_lag_fs (+gl_lag_fs=N; benches/logic_gl.py gives 2.5 ns),
//    when every ref-domain output has settled. Python's edge times still count from the
//    reference edge: each edge is scheduled gl_lag_fs sooner than tb_top would. An edge that
//    falls within the lag (before Python could know the controls of its period) goes out at the
//    lag instead, and the edges after it are moved on so that no spacing shrinks below
//    min(its own, clk4's constrained period): they stay in the same reference period, so every
//    window count is unchanged. An edge moved out of its period counts as a clash (gl_clash,
//    which the harness asserts unchanged after each reset).
//  - The runt pulse and the generator (gen) count from ref_tick, as tb_top's count from tick.
//  - late_changes counts changes of the ref-domain flop outputs later than gl_lag_fs after a
//    reference edge (Python would have read them unsettled); the harness asserts it stays 0.
//    locked and en_pfd are left out: the fb-domain watchdog clears them at any time (DR-5).
//  - +sdf=FILE annotates the netlist with that SDF (benches/logic_gl.py writes it).
//  - gl_probe.svh (written by benches/logic_gl.py from the netlist's register names) gives the
//    registers the harness reads, p_<rtl path>, from the gates' flip-flops.
//  - ld_win: lock_detect's window count, `win` in the RTL, which synthesis removes (nothing
//    reads it), rebuilt from the gates' registers by the RTL's rule: at a reference edge with
//    the detector running and its cycle count at 63, win <= fb count - s_prev.
`timescale 1ps / 1fs
module tb_top_gl;
  // ---- controls written by Python (as tb_top) ----
  logic [31:0]  ref_half_fs = 32'd10_000_000;
  logic         ref_en = 1'b1;
  logic         runt_go = 1'b0;
  logic [31:0]  runt_at_fs = 32'd5_000_000;
  logic [31:0]  runt_w_fs = 32'd1_000_000;
  logic         kick = 1'b0;
  logic [3:0]   fb_n = 4'd0;
  logic [255:0] fb_tv = '0;
  logic [4:0]   c4_n = 5'd0;
  logic [511:0] c4_tv = '0;
  logic [31:0]  fb_w_fs = 32'd1_000_000;
  logic [31:0]  c4_w_fs = 32'd700_000;
  logic         gen = 1'b0;
  logic signed [31:0] gen_off_fs = 32'sd0;
  logic [2:0]   gen_p = 3'd4;

  logic por_n = 1'b1;
  logic rdy = 1'b0;
  logic lkd = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'd0;
  logic        we = 1'b0;

  // ---- the lag ----
  logic [31:0] gl_lag_fs = 32'd1_000_000;
  initial begin
    if ($value$plusargs("gl_lag_fs=%d", gl_lag_fs)) ;
  end

  // ---- reference ----
  logic ref_tick = 1'b0, tick = 1'b0, runt = 1'b0, ref_en_q = 1'b1;
  always #(ref_half_fs / 1000.0) ref_tick = ~ref_tick;
  always @(ref_tick) tick <= #(gl_lag_fs / 1000.0) ref_tick;
  always @(negedge ref_tick) ref_en_q <= ref_en;   // Python writes ref_en after a rising tick
  always @(runt_go) begin
    runt <= #((runt_at_fs - 1 - gl_lag_fs) / 1000.0) 1'b1;
    runt <= #((runt_at_fs - 1 - gl_lag_fs + runt_w_fs) / 1000.0) 1'b0;
  end
  wire ref_clk = (ref_tick & ref_en_q) | runt;

  // ---- fb and clk4 from Python's edge lists, counted from the reference edge ----
  // Python writes at the lag (+1 fs), so an edge due earlier goes out at the lag. The edges after
  // a moved one are moved on as needed to stay at least min(their own spacing, 2.5 ns) after
  // the edge before them (2.5 ns: clk4's period in flow/constraint.sdc; closer pairs keep the
  // spacing tb_top gives them), across periods too. An edge moved past its period's end would
  // change a count: that is a clash.
  localparam longint MIN_SPACING_FS = 2_500_000;
  int unsigned gl_clash = 0;
  logic fb_py = 1'b0, c4_py = 1'b0;
  longint fb_prev_t = -64'sd1_000_000_000, fb_prev_d = -64'sd1_000_000_000;
  longint c4_prev_t = -64'sd1_000_000_000, c4_prev_d = -64'sd1_000_000_000;
  task automatic deliver(input int n, input logic [511:0] tv, input logic [31:0] w_fs,
                         input bit is_fb);
    longint now_fs, ref_fs, t, d, prev_t, prev_d, sp;
    now_fs = longint'($realtime * 1000.0);
    ref_fs = now_fs - gl_lag_fs - 1;             // the reference edge of this period
    prev_t = is_fb ? fb_prev_t : c4_prev_t;
    prev_d = is_fb ? fb_prev_d : c4_prev_d;
    for (int i = 0; i < n; i++) begin
      t = ref_fs + tv[32*i +: 32];               // when tb_top would put it
      d = t;
      if (d < now_fs + 1) d = now_fs + 1;
      sp = t - prev_t;
      if (sp > MIN_SPACING_FS) sp = MIN_SPACING_FS;
      if (d < prev_d + sp) d = prev_d + sp;
      if (d != t && d - ref_fs >= 2 * ref_half_fs) begin
        gl_clash = gl_clash + 1;
        $display("tb_top_gl: clash: %s edge %0d of %0d due at %0d fs, moved to %0d fs",
                 is_fb ? "fb" : "clk4", i, n, t - ref_fs, d - ref_fs);
      end
      prev_t = t;
      prev_d = d;
      if (is_fb) begin
        fb_py <= #((d - now_fs) / 1000.0) 1'b1;
        fb_py <= #((d - now_fs + w_fs) / 1000.0) 1'b0;
      end else begin
        c4_py <= #((d - now_fs) / 1000.0) 1'b1;
        c4_py <= #((d - now_fs + w_fs) / 1000.0) 1'b0;
      end
    end
    if (is_fb) begin
      fb_prev_t = prev_t;
      fb_prev_d = prev_d;
    end else begin
      c4_prev_t = prev_t;
      c4_prev_d = prev_d;
    end
  endtask
  always @(kick) begin
    deliver(fb_n, {256'd0, fb_tv}, fb_w_fs, 1'b1);
    deliver(c4_n, c4_tv, c4_w_fs, 1'b0);
  end

  // ---- generator mode: fb one period after each reference edge, plus gen_off_fs ----
  logic fb_gen = 1'b0, c4_gen = 1'b0;
  real  d0;
  always @(posedge ref_tick) begin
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

  // ---- the routed netlist ----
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

  // ---- the flow's SDF, when benches/logic_gl.py names one (+sdf=FILE) ----
  string sdf_file;
  initial begin
    if ($value$plusargs("sdf=%s", sdf_file)) begin
      $sdf_annotate(sdf_file, dut);
      $display("sdf_annotated %s", sdf_file);
    end
  end

  // ---- its registers, by their RTL names ----
`include "gl_probe.svh"

  // ---- lock_detect's window count, by the RTL's rule (see the header) ----
  logic [9:0] ld_win = 10'd0;
  always @(posedge ref_clk or negedge por_n) begin
    if (!por_n) ld_win <= 10'd0;
    else if ((p_u_seq_state == 4'd9 || p_u_seq_state == 4'd10) && p_u_seq_u_ld_tc == 6'd63)
      ld_win <= p_u_cnt_fb_count - p_u_seq_u_ld_s_prev;
  end

  // ---- outputs that change too late for Python's read ----
  wire [38:0] ref_outs = {rdata, bias_en, fast, preset, hold, div_rst_n, irq, psel, band, trim, n};
  time last_ref = 0;
  int unsigned late_changes = 0;
  always @(posedge ref_clk) last_ref = $time;
  always @(ref_outs) if (por_n && ($time - last_ref) * 1000 > gl_lag_fs) late_changes++;

  // ---- monitors for the long runs: falls of locked, counted in HDL (as tb_top) ----
  int unsigned locked_falls = 0;
  always @(negedge locked) if (por_n) locked_falls <= locked_falls + 1;
endmodule

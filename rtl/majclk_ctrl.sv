// majclk_ctrl: the logic of majclk (architecture, "Logic"; docs/calibration.md is its contract).
// Clocks: ref (50 MHz) clocks everything but the counters' fast sides (fb, clk4) and the reference
// watchdog's fb side. por_n resets every domain asynchronously; each domain releases it on its own
// edges (rst_sync). Outputs to the analog blocks are flops, but for `locked` and `en_pfd`, which the
// fb-domain watchdog clears asynchronously when ref stops (DR-5).
module majclk_ctrl
  import majclk_regs_pkg::*;
(
  input  logic        ref_clk,    // ref, 50 MHz
  input  logic        por_n,
  input  logic        fb,         // divctl fb (f/N)
  input  logic        clk4,       // divctl clk4_out (average f*P/N)
  input  logic        rdy,        // bias ready (asynchronous)
  input  logic        lkd,        // pfd lock-detect flag
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic        bias_en,
  output logic        fast,
  output logic        preset,
  output logic [1:0]  psel,
  output logic [3:0]  band,
  output logic [4:0]  trim,
  output logic [4:0]  n,
  output logic        en_pfd,
  output logic        hold,
  output logic        div_rst_n,
  output logic        locked,
  output logic        irq
);
  logic rst_ref_n, rst_fb_n, rst_c4_n;
  rst_sync u_rst_ref (.clk(ref_clk), .por_n(por_n), .rst_n(rst_ref_n));
  rst_sync u_rst_fb  (.clk(fb),      .por_n(por_n), .rst_n(rst_fb_n));
  rst_sync u_rst_c4  (.clk(clk4),    .por_n(por_n), .rst_n(rst_c4_n));

  logic rdy_s, lkd_s;
  sync2 u_sync_rdy (.clk(ref_clk), .rst_n(rst_ref_n), .d(rdy), .q(rdy_s));
  sync2 u_sync_lkd (.clk(ref_clk), .rst_n(rst_ref_n), .d(lkd), .q(lkd_s));

  logic [9:0]  fb_cnt;
  logic [11:0] c4_cnt;
  gray_count #(.W(10)) u_cnt_fb (
    .clk(fb), .rst_n(rst_fb_n), .ref_clk(ref_clk), .ref_rst_n(rst_ref_n), .count(fb_cnt));
  gray_count #(.W(12)) u_cnt_c4 (
    .clk(clk4), .rst_n(rst_c4_n), .ref_clk(ref_clk), .ref_rst_n(rst_ref_n), .count(c4_cnt));

  logic lost, lost_ref;
  ref_watchdog u_wd (
    .ref_clk(ref_clk), .ref_rst_n(rst_ref_n), .fb(fb), .fb_rst_n(rst_fb_n),
    .lost(lost), .lost_ref(lost_ref));

  logic        en, band_ovr, trim_ovr, ctrl_wr, ovr_wr, restart_req;
  logic [4:0]  n_reg, ovr_trim;
  logic [3:0]  ovr_band;
  logic [15:0] k0, settle, dcount;
  state_t      state;
  logic        en_pfd_q, locked_q;
  logic        set_bad_n, set_unreach, set_fb_dead, set_lol, set_ref_lost, set_cal_done;

  seq u_seq (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .en(en), .n_reg(n_reg), .ctrl_wr(ctrl_wr), .ovr_wr(ovr_wr), .restart_req(restart_req),
    .band_ovr(band_ovr), .ovr_band(ovr_band), .trim_ovr(trim_ovr), .ovr_trim(ovr_trim),
    .k0(k0), .settle(settle),
    .rdy_s(rdy_s), .lkd_s(lkd_s), .lost_ref(lost_ref), .fb_cnt(fb_cnt), .c4_cnt(c4_cnt),
    .bias_en(bias_en), .fast(fast), .preset(preset), .psel(psel), .band(band), .trim(trim),
    .n(n), .en_pfd_q(en_pfd_q), .hold(hold), .div_rst_n(div_rst_n), .locked_q(locked_q),
    .state(state), .dcount(dcount),
    .set_bad_n(set_bad_n), .set_unreach(set_unreach), .set_fb_dead(set_fb_dead),
    .set_lol(set_lol), .set_ref_lost(set_ref_lost), .set_cal_done(set_cal_done)
  );

  regs u_regs (
    .clk(ref_clk), .rst_n(rst_ref_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .en(en), .n(n_reg), .band_ovr(band_ovr), .ovr_band(ovr_band), .trim_ovr(trim_ovr),
    .ovr_trim(ovr_trim), .k0(k0), .settle(settle),
    .ctrl_wr(ctrl_wr), .ovr_wr(ovr_wr), .restart_req(restart_req),
    .state(state), .locked(locked_q & ~lost_ref), .band(band), .dcount(dcount), .trim(trim),
    .set_lol(set_lol), .set_unreach(set_unreach), .set_ref_lost(set_ref_lost),
    .set_bad_n(set_bad_n), .set_fb_dead(set_fb_dead), .set_cal_done(set_cal_done), .irq(irq)
  );

  // the watchdog's asynchronous clear (DR-5): both are flop outputs ANDed, so no glitch
  assign en_pfd = en_pfd_q & ~lost;
  assign locked = locked_q & ~lost;
endmodule

// seq: the start-up and calibration sequencer of majclk (docs/calibration.md, "Sequence").
// IDLE -> START -> SEARCH (-> RETREAT -> SEARCH) -> NEAREST -> GAIN -> REACH -> TRIM -> RELEASE
// -> ACQUIRE -> LOCKED, and ERROR. The loop is open (en_pfd 0, hold 1, preset 1) from START to the
// release edge and in ERROR (DR-1).
//
// Every analog control is a flop, set one ref edge after the state it belongs to (edge 1 of a step
// whose state was entered at edge 0). A counting step is settle 16, count W, sync 4 = W + 20
// cycles: the window runs from edge 17 to edge 17 + W; gray_count's read lags two edges, so the
// window's first read is taken at tc = 19 and its count, read - first, is decided at tc = 19 + W.
module seq
  import majclk_regs_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  // registers (ref domain)
  input  logic        en,
  input  logic [4:0]  n_reg,
  input  logic        ctrl_wr,      // CTRL was written (one cycle, with the new values)
  input  logic        ovr_wr,       // OVR was written
  input  logic        restart_req,  // CTRL.restart written 1
  input  logic        band_ovr,
  input  logic [3:0]  ovr_band,
  input  logic        trim_ovr,
  input  logic [4:0]  ovr_trim,
  input  logic [15:0] k0,
  input  logic [15:0] settle,
  // synchronised inputs
  input  logic        rdy_s,
  input  logic        lkd_s,
  input  logic        lost_ref,     // reference watchdog, read in the ref domain
  input  logic [9:0]  fb_cnt,       // gray_count reads
  input  logic [11:0] c4_cnt,
  // analog controls (flops)
  output logic        bias_en,
  output logic        fast,
  output logic        preset,
  output logic [1:0]  psel,
  output logic [3:0]  band,
  output logic [4:0]  trim,
  output logic [4:0]  n,
  output logic        en_pfd_q,     // gated with the watchdog at the top
  output logic        hold,
  output logic        div_rst_n,
  output logic        locked_q,
  // status
  output state_t      state,
  output logic [15:0] dcount,
  output logic        set_bad_n,
  output logic        set_unreach,
  output logic        set_fb_dead,
  output logic        set_lol,
  output logic        set_ref_lost,
  output logic        set_cal_done
);
  localparam logic [1:0] PS_VLO = 2'd0, PS_VMID = 2'd1, PS_VHI = 2'd2;

  state_t      nstate;
  logic [15:0] tc, ntc;          // cycles in this step
  logic [1:0]  sp, nsp;          // sub-step: START phase, NEAREST / GAIN window
  logic [11:0] s0;               // first read of the window
  logic        retreated;        // a retreat was made in this calibration
  logic [4:0]  trim_cur;         // trim code in force (16 until TRIM ends)
  logic [4:0]  n_q;              // N in force (latched when the sequence starts)

  // ---- window engine --------------------------------------------------------------------------
  logic        c4_src, win_long;
  logic [9:0]  win_fb;
  logic [11:0] win_c4;
  logic [15:0] step_last;        // tc of the decision: 19 + W
  logic        step_end, win_zero;
  assign win_long  = (state == S_GAIN);
  assign c4_src    = (state == S_NEAREST) || (state == S_GAIN);
  assign win_fb    = fb_cnt - s0[9:0];
  assign win_c4    = c4_cnt - s0;
  assign step_last = win_long ? 16'd275 : 16'd83;
  assign step_end  = (tc == step_last);
  assign win_zero  = c4_src ? (win_c4 == 12'd0) : (win_fb == 10'd0);

  // ---- sub-blocks ------------------------------------------------------------------------------
  logic       bs_start, bs_fb_done, bs_c4_done, last_step, retreat_nx, near_end;
  logic [3:0] bs_band;
  logic [2:0] p;
  assign p = n_q[4:2];            // P = N >> 2: 3 for N 12..15, 4 for 16..19

  band_search u_bs (
    .clk(clk), .rst_n(rst_n), .start(bs_start),
    .fb_done(bs_fb_done), .fb_win(win_fb), .c4_done(bs_c4_done), .c4_win(win_c4), .p(p),
    .band(bs_band), .last_step(last_step), .retreat_nx(retreat_nx), .near_end(near_end)
  );

  logic        gt_clr, lo_done, hi_done, trim_go, reach_ok, trim_done;
  logic [4:0]  code;
  gain_trim u_gt (
    .clk(clk), .rst_n(rst_n), .clr(gt_clr), .lo_done(lo_done), .hi_done(hi_done), .cnt(win_c4),
    .p(p), .k0(k0), .trim_go(trim_go), .dcount(dcount), .reach_ok(reach_ok), .code(code),
    .trim_done(trim_done)
  );

  logic       ld_run, ld_end, ld_ok, ld_bad, ld_dead;
  logic [9:0] ld_win;
  assign ld_run = (state == S_ACQUIRE) || (state == S_LOCKED);
  lock_detect u_ld (
    .clk(clk), .rst_n(rst_n), .run(ld_run), .fb_cnt(fb_cnt), .lkd_s(lkd_s),
    .win_end(ld_end), .lock_ok(ld_ok), .bad(ld_bad), .dead(ld_dead), .win(ld_win)
  );

  // ---- next state ------------------------------------------------------------------------------
  logic n_legal, running, go_restart, go_start;
  assign n_legal = (n_reg >= 5'd12) && (n_reg <= 5'd19);
  assign running = !(state == S_IDLE || state == S_LOCKED || state == S_ERROR);

  always_comb begin
    nstate       = state;
    ntc          = tc + 16'd1;
    nsp          = sp;
    go_restart   = 1'b0;
    bs_start     = 1'b0;
    bs_fb_done   = 1'b0;
    bs_c4_done   = 1'b0;
    lo_done      = 1'b0;
    hi_done      = 1'b0;
    trim_go      = 1'b0;
    set_bad_n    = 1'b0;
    set_unreach  = 1'b0;
    set_fb_dead  = 1'b0;
    set_lol      = 1'b0;
    set_cal_done = 1'b0;
    set_ref_lost = lost_ref;

    if (!en) begin
      nstate = S_IDLE;
      ntc    = 16'd0;
      nsp    = 2'd0;
    end else if (lost_ref && state != S_IDLE && state != S_ERROR) begin
      // ref came back after the watchdog fired: restart (a lock is lost with it)
      set_lol    = (state == S_LOCKED);
      go_restart = 1'b1;
    end else if (restart_req
                 || ((ctrl_wr || ovr_wr) && running)
                 || (ctrl_wr && state == S_ERROR)
                 || (ctrl_wr && state == S_LOCKED && n_reg != n_q)) begin
      go_restart = 1'b1;
    end else begin
      unique case (state)
        S_IDLE: begin
          ntc = 16'd0;
          if (n_legal) go_restart = 1'b1;
          else set_bad_n = 1'b1;
        end
        S_START: begin
          // sp 0: wait for rdy; sp 1: 32 cycles; sp 2: fast released, SETTLE cycles
          if (sp == 2'd0) begin
            ntc = 16'd0;
            if (rdy_s) nsp = 2'd1;
          end else if (sp == 2'd1) begin
            if (tc == 16'd31) begin
              nsp = 2'd2;
              ntc = 16'd0;
            end
          end else if (({1'b0, tc} + 17'd1) >= {1'b0, settle}) begin
            ntc = 16'd0;
            nsp = 2'd0;
            if (band_ovr) nstate = S_GAIN;
            else begin
              nstate   = S_SEARCH;
              bs_start = 1'b1;
            end
          end
        end
        S_SEARCH: begin
          if (step_end) begin
            ntc = 16'd0;
            if (win_zero) begin
              set_fb_dead = 1'b1;
              nstate      = S_ERROR;
            end else begin
              bs_fb_done = 1'b1;
              if (last_step) begin
                if (retreat_nx && retreated) begin     // a second far-slow result at band 15
                  set_unreach = 1'b1;
                  nstate      = S_ERROR;
                end else if (retreat_nx) nstate = S_RETREAT;
                else nstate = S_NEAREST;
              end
            end
          end
        end
        S_RETREAT: begin
          // band 0 for 16 cycles, then the search once more
          if (tc == 16'd15) begin
            ntc      = 16'd0;
            nstate   = S_SEARCH;
            bs_start = 1'b1;
          end
        end
        S_NEAREST: begin
          if (step_end) begin
            ntc = 16'd0;
            if (win_zero) begin
              set_fb_dead = 1'b1;
              nstate      = S_ERROR;
            end else begin
              bs_c4_done = 1'b1;
              if (sp == 2'd1) begin
                nsp    = 2'd0;
                nstate = S_GAIN;
              end else nsp = 2'd1;
            end
          end
        end
        S_GAIN: begin
          if (step_end) begin
            ntc = 16'd0;
            if (win_zero) begin
              set_fb_dead = 1'b1;
              nstate      = S_ERROR;
            end else if (sp == 2'd0) begin
              lo_done = 1'b1;
              nsp     = 2'd1;
            end else begin
              hi_done = 1'b1;
              nsp     = 2'd0;
              nstate  = S_REACH;
            end
          end
        end
        S_REACH: begin
          if (tc == 16'd1) begin
            ntc = 16'd0;
            if (!reach_ok) begin
              set_unreach = 1'b1;
              nstate      = S_ERROR;
            end else begin
              trim_go = 1'b1;
              nstate  = S_TRIM;
            end
          end
        end
        S_TRIM: begin
          if (trim_done) begin
            ntc    = 16'd0;
            nstate = S_RELEASE;
          end
        end
        S_RELEASE: begin
          if (tc == 16'd17) begin
            ntc    = 16'd0;
            nstate = S_ACQUIRE;
          end
        end
        S_ACQUIRE: begin
          ntc = 16'd0;
          if (ld_end && ld_dead) begin
            set_fb_dead = 1'b1;
            nstate      = S_ERROR;
          end else if (ld_end && ld_ok) begin
            set_cal_done = 1'b1;
            nstate       = S_LOCKED;
          end
        end
        S_LOCKED: begin
          ntc = 16'd0;
          if (ld_end && ld_dead) begin
            set_fb_dead = 1'b1;
            set_lol     = 1'b1;
            nstate      = S_ERROR;
          end else if (ld_end && ld_bad) begin
            set_lol    = 1'b1;
            go_restart = 1'b1;
          end
        end
        S_ERROR: ntc = 16'd0;
        default: nstate = S_IDLE;
      endcase
    end

    go_start = 1'b0;
    if (go_restart) begin
      ntc = 16'd0;
      nsp = 2'd0;
      if (n_legal) begin
        nstate   = S_START;
        go_start = 1'b1;
      end else begin
        nstate    = S_IDLE;
        set_bad_n = 1'b1;
      end
    end
  end
  assign gt_clr = go_start;

  // ---- registers -------------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
      tc        <= 16'd0;
      sp        <= 2'd0;
      s0        <= 12'd0;
      retreated <= 1'b0;
      trim_cur  <= 5'd16;
      n_q       <= 5'd16;
    end else begin
      state <= nstate;
      tc    <= ntc;
      sp    <= nsp;
      if (tc == 16'd19) s0 <= c4_src ? c4_cnt : {2'b00, fb_cnt};
      if (go_start) begin
        n_q       <= n_reg;
        retreated <= 1'b0;
        trim_cur  <= 5'd16;
      end
      if (state == S_RETREAT) retreated <= 1'b1;
      if (state == S_IDLE) trim_cur <= 5'd16;
      if (state == S_TRIM && trim_done) trim_cur <= code;
    end
  end

  // ---- analog controls: decoded from the state, then registered --------------------------------
  logic       d_bias, d_fast, d_preset, d_hold, d_en, d_rst, d_lock;
  logic [1:0] d_psel;
  logic [3:0] d_band;
  always_comb begin
    // calibration values: loop open, vint at vmid
    d_bias   = 1'b1;
    d_fast   = 1'b0;
    d_preset = 1'b1;
    d_psel   = PS_VMID;
    d_hold   = 1'b1;
    d_en     = 1'b0;
    d_rst    = 1'b1;
    d_lock   = 1'b0;
    d_band   = bs_band;
    unique case (state)
      S_IDLE: begin
        d_bias = 1'b0;
        d_fast = 1'b1;
        d_rst  = 1'b0;
        d_band = 4'd8;
      end
      S_START: begin
        d_fast = (sp != 2'd2);
        d_band = 4'd8;
      end
      S_RETREAT: d_band = 4'd0;
      S_GAIN: d_psel = (sp == 2'd0) ? PS_VLO : PS_VHI;
      S_RELEASE: begin
        if (tc == 16'd16) d_rst = 1'b0;          // divctl reset for one cycle before the release
        if (tc == 16'd17) begin                  // the release edge
          d_preset = 1'b0;
          d_hold   = 1'b0;
          d_en     = 1'b1;
        end
      end
      S_ACQUIRE: begin
        d_preset = 1'b0;
        d_hold   = 1'b0;
        d_en     = 1'b1;
      end
      S_LOCKED: begin
        d_preset = 1'b0;
        d_hold   = 1'b0;
        d_en     = 1'b1;
        d_lock   = 1'b1;
      end
      default: ;
    endcase
    if (band_ovr) d_band = ovr_band;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en   <= 1'b0;
      fast      <= 1'b1;
      preset    <= 1'b1;
      psel      <= PS_VMID;
      band      <= 4'd8;
      trim      <= 5'd16;
      n         <= 5'd16;
      en_pfd_q  <= 1'b0;
      hold      <= 1'b1;
      div_rst_n <= 1'b0;
      locked_q  <= 1'b0;
    end else begin
      bias_en   <= d_bias;
      fast      <= d_fast;
      preset    <= d_preset;
      psel      <= d_psel;
      band      <= d_band;
      trim      <= trim_ovr ? ovr_trim : trim_cur;
      n         <= n_q;
      en_pfd_q  <= d_en;
      hold      <= d_hold;
      div_rst_n <= d_rst;
      locked_q  <= d_lock && (nstate == S_LOCKED);
    end
  end

  // unused: near_end (NEAREST is timed by its two windows), ld_win (kept for debug reads)
  logic unused_ok;
  assign unused_ok = ^{near_end, ld_win};
endmodule

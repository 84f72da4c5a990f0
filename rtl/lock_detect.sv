// lock_detect: back-to-back windows of 64 ref cycles while `run` (ACQUIRE and LOCKED).
//   good window: |count - 64| <= 1 and no lkd in it; two good windows in a row: lock_ok
//   bad window (loss of lock): |count - 64| >= 2, or lkd in 8 or more of its 64 cycles (DR-5)
//   dead: a count of 0 (the divider has stopped)
// The count is the difference of two reads of the fb Gray counter 64 cycles apart, so a locked
// count reads 63 to 65 whatever the phase of fb against the sampling edge.
module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic [9:0] fb_cnt,     // gray_count's binary read
  input  logic       lkd_s,      // lkd, synchronised
  output logic       win_end,    // one cycle: a window ended; the flags below are valid with it
  output logic       lock_ok,    // this window and the one before were good
  output logic       bad,        // this window is a loss of lock
  output logic       dead,       // this window's count is 0
  output logic [9:0] win         // this window's count
);
  logic [5:0] tc;
  logic [9:0] s_prev;
  logic [6:0] nlkd, nlkd_nx;
  logic       good_prev;
  logic [9:0] c;
  logic       near1, far2;

  assign c       = fb_cnt - s_prev;
  assign near1   = (c >= 10'd63) && (c <= 10'd65);
  assign far2    = !near1;
  assign nlkd_nx = nlkd + {6'd0, lkd_s};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tc        <= 6'd0;
      s_prev    <= 10'd0;
      nlkd      <= 7'd0;
      good_prev <= 1'b0;
      win_end   <= 1'b0;
      lock_ok   <= 1'b0;
      bad       <= 1'b0;
      dead      <= 1'b0;
      win       <= 10'd0;
    end else if (!run) begin
      tc        <= 6'd0;
      s_prev    <= fb_cnt;
      nlkd      <= 7'd0;
      good_prev <= 1'b0;
      win_end   <= 1'b0;
      lock_ok   <= 1'b0;
      bad       <= 1'b0;
      dead      <= 1'b0;
    end else begin
      tc      <= tc + 6'd1;
      win_end <= (tc == 6'd63);
      if (tc == 6'd63) begin
        s_prev    <= fb_cnt;
        nlkd      <= 7'd0;
        win       <= c;
        lock_ok   <= good_prev && near1 && (nlkd_nx == 7'd0);
        good_prev <= near1 && (nlkd_nx == 7'd0);
        bad       <= far2 || (nlkd_nx >= 7'd8);
        dead      <= (c == 10'd0);
      end else begin
        nlkd    <= nlkd_nx;
        lock_ok <= 1'b0;
        bad     <= 1'b0;
        dead    <= 1'b0;
      end
    end
  end
endmodule

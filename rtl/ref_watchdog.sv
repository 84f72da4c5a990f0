// ref_watchdog (DR-5): the reference watched from the fb domain.
// A 3-bit Gray count of ref edges is sampled by fb through two flops; each fb edge that sees it
// unchanged advances a counter, a change clears it. After 8 fb edges with no ref edge, `lost` (an
// fb-domain flop) rises: the top clears `locked` and drops pfd `en` with it asynchronously, so vint
// holds while ref is gone. `lost` falls a few fb edges after ref returns; the ref domain reads it
// through sync2 (it is still high at the first returning ref edge, so the read cannot miss it) and
// restarts the sequence.
// Why a 3-bit count and not a toggle: fb runs anywhere from ~23 to ~125 MHz during calibration; a
// toggle (ref/2) sampled at fb = ref/2 never looks changed. A 3-bit Gray count looks unchanged only
// if fb's period is a multiple of 8 ref periods, or fb is faster than ref (then at most 3 fb edges
// in a row see no ref edge, against the 8 needed).
module ref_watchdog (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic fb,
  input  logic fb_rst_n,
  output logic lost,      // fb domain: 8 fb edges without a ref edge
  output logic lost_ref   // the same, synchronised into the ref domain
);
  // ref side: 3-bit Gray counter of ref edges
  logic [2:0] rbin, rgray, rbin_nx;
  assign rbin_nx = rbin + 3'd1;
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      rbin  <= 3'd0;
      rgray <= 3'd0;
    end else begin
      rbin  <= rbin_nx;
      rgray <= rbin_nx ^ (rbin_nx >> 1);
    end
  end

  // fb side
  logic [2:0] f1, f2, f3;
  logic [3:0] quiet;       // fb edges since the last ref edge seen, saturating at 8
  logic       seen;
  assign seen = (f2 != f3);
  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      f1    <= 3'd0;
      f2    <= 3'd0;
      f3    <= 3'd0;
      quiet <= 4'd0;
      lost  <= 1'b0;
    end else begin
      f1 <= rgray;
      f2 <= f1;
      f3 <= f2;
      if (seen) begin
        quiet <= 4'd0;
        lost  <= 1'b0;
      end else begin
        if (quiet != 4'd8) quiet <= quiet + 4'd1;
        if (quiet == 4'd7) lost <= 1'b1;   // the 8th quiet edge
      end
    end
  end

  sync2 u_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(lost), .q(lost_ref));
endmodule

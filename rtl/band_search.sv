// band_search: the binary band search (bit 3 down to 0, fb over 64 cycles against 64) and the
// nearest-band step (the result and its neighbour, clk4 over 64 cycles against 64*P; DR-2, case 4).
// seq times the windows; this block holds the bits and makes the decisions
// (docs/calibration.md, SEARCH and NEAREST; model/calib.py: search_step, nearest).
module band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,      // begin a search: found bits 0, bit 3
  input  logic        fb_done,    // a search window ended; fb_win is its count
  input  logic [9:0]  fb_win,
  input  logic        c4_done,    // a nearest-band window ended; c4_win is its count
  input  logic [11:0] c4_win,
  input  logic [2:0]  p,          // program count P = N >> 2 (3 or 4)
  output logic [3:0]  band,       // the trial band, then the candidate, then the result
  output logic        last_step,  // the search step under way is the last (bit 0)
  output logic        retreat_nx, // with fb_done of the last step: the result is 15 and its count
                                  // below 32 (DR-7)
  output logic        near_end    // the nearest band is chosen (in `band`)
);
  typedef enum logic [1:0] {PH_SRCH, PH_NEAR0, PH_NEAR1, PH_DONE} ph_t;
  ph_t        ph;
  logic [3:0] found, bitmask;
  logic [1:0] bitn;
  logic [11:0] d0;                // |count - 64P| of the search result b
  logic [11:0] target, dev;

  assign bitmask = 4'b0001 << bitn;
  assign target  = {3'b000, p, 6'b000000};   // 64*P
  assign dev    = (c4_win >= target) ? (c4_win - target) : (target - c4_win);

  // the second candidate: b + 1, or b - 1 when b = 15
  logic [3:0] nbr;
  assign nbr = (found == 4'd15) ? 4'd14 : (found + 4'd1);

  logic pick_nbr;                 // the neighbour is kept (strictly nearer)

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ph       <= PH_DONE;
      found    <= 4'd0;
      bitn     <= 2'd3;
      d0       <= 12'd0;
      pick_nbr <= 1'b0;
    end else if (start) begin
      ph       <= PH_SRCH;
      found    <= 4'd0;
      bitn     <= 2'd3;
      pick_nbr <= 1'b0;
    end else begin
      case (ph)
        PH_SRCH: if (fb_done) begin
          if (fb_win < 10'd64) found <= found | bitmask;   // trial still too slow: keep the bit
          if (bitn == 2'd0) ph <= PH_NEAR0;
          else bitn <= bitn - 2'd1;
        end
        PH_NEAR0: if (c4_done) begin
          d0 <= dev;
          ph <= PH_NEAR1;
        end
        PH_NEAR1: if (c4_done) begin
          pick_nbr <= (dev < d0);                          // b on a tie
          ph       <= PH_DONE;
        end
        default: ;
      endcase
    end
  end

  always_comb begin
    case (ph)
      PH_SRCH:  band = found | bitmask;
      PH_NEAR0: band = found;
      PH_NEAR1: band = nbr;
      default:  band = pick_nbr ? nbr : found;
    endcase
  end

  assign last_step  = (ph == PH_SRCH) && (bitn == 2'd0);
  assign retreat_nx = last_step && ((found | bitmask) == 4'd15) && (fb_win < 10'd32);
  assign near_end = (ph == PH_DONE);
endmodule

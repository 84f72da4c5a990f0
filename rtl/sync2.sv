// sync2: two-flop synchroniser of a level into the clk domain (rdy, lkd, ref_lost).
// A plain pair of flops; the second flop's output is the only one used.
module sync2 #(
  parameter bit RESET_VAL = 1'b0
) (
  input  logic clk,
  input  logic rst_n,   // async assert, release synchronous to clk (rst_sync)
  input  logic d,       // asynchronous to clk
  output logic q
);
  logic meta;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= RESET_VAL;
      q    <= RESET_VAL;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end
endmodule

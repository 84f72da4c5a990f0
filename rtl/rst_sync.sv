// rst_sync: power-on reset for one clock domain; asserts asynchronously with por_n and releases on
// the second clk edge after por_n rises (no release near an edge, no recovery violation).
module rst_sync (
  input  logic clk,
  input  logic por_n,   // async power-on reset, active low
  output logic rst_n    // this domain's reset: async assert, synchronous release
);
  logic r1;
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      r1    <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      r1    <= 1'b1;
      rst_n <= r1;
    end
  end
endmodule

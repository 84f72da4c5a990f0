// gray_count: a free-running W-bit edge counter in a fast domain (fb or clk4), read in the ref
// domain. The fast side keeps a binary count and a registered Gray copy, so only one bit changes a
// fast edge; the ref side samples the Gray word through two flops and converts it to binary.
// No handshake: a dead fast clock just stops the count (DR-5). A count over a window is the
// difference of two reads, modulo 2^W.
// Latency: `count` during the ref cycle after edge t is the fast count at ref edge t-2.
// Width: fb needs 10 bits (at most ~2.5 edges a ref cycle, 64-cycle windows); clk4 needs 12: its
// 256-cycle gain windows reach 256*P*(1+x) counts, past 1024 at P = 4 (see docs/calibration.md's
// 10-bit note in the logic report).
module gray_count #(
  parameter int W = 10
) (
  input  logic         clk,        // fb or clk4
  input  logic         rst_n,      // that domain's reset (rst_sync)
  input  logic         ref_clk,
  input  logic         ref_rst_n,
  output logic [W-1:0] count       // binary, ref domain
);
  logic [W-1:0] bin_q, gray_q, bin_nx;
  assign bin_nx = bin_q + {{(W-1){1'b0}}, 1'b1};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bin_q  <= '0;
      gray_q <= '0;
    end else begin
      bin_q  <= bin_nx;
      gray_q <= bin_nx ^ (bin_nx >> 1);
    end
  end

  // ref domain: two synchroniser flops on the Gray word, then Gray to binary, registered
  function automatic logic [W-1:0] gray2bin(input logic [W-1:0] g);
    logic [W-1:0] r;
    r[W-1] = g[W-1];
    for (int i = W - 2; i >= 0; i--) r[i] = r[i+1] ^ g[i];
    return r;
  endfunction

  logic [W-1:0] s1, s2;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      s1    <= '0;
      s2    <= '0;
      count <= '0;
    end else begin
      s1    <= gray_q;
      s2    <= s1;
      count <= gray2bin(s2);
    end
  end
endmodule

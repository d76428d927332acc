// Foyl loss of reference, timed in the pclk domain (design review R8).
module foyl_lor
  import foyl_pkg::*;
(
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic pclk,
  input  logic p_rst_n,
  output logic lor,        // pclk domain: no ref edge for LOR_PCLK pclk cycles
  output logic lor_tgl,    // pclk domain: toggles at each new loss (sticky status)
  output logic ref_t       // ref domain: toggles at each ref rise (also read by foyl_align)
);
  // ref domain: a toggle per ref edge; with no ref at all (even held in reset) it never moves
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) ref_t <= 1'b0;
    else            ref_t <= ~ref_t;

  logic ref_t_s, ref_t_d;
  foyl_sync #(.N(1)) u_sync (.clk(pclk), .rst_n(p_rst_n), .d(ref_t), .q(ref_t_s));

  logic [4:0] gap;     // pclk cycles since the last ref edge
  logic [3:0] back;    // ref edges in a row while lost
  logic       edge_s;
  assign edge_s = ref_t_s ^ ref_t_d;

  always_ff @(posedge pclk or negedge p_rst_n)
    if (!p_rst_n) begin
      ref_t_d <= 1'b0;
      gap     <= '0;
      back    <= '0;
      lor     <= 1'b0;
      lor_tgl <= 1'b0;
    end else begin
      ref_t_d <= ref_t_s;
      if (edge_s) gap <= '0;
      else if (gap != 5'(LOR_PCLK)) gap <= gap + 1'b1;
      if (!lor) begin
        back <= '0;
        if (gap == 5'(LOR_PCLK - 1) && !edge_s) begin
          lor     <= 1'b1;
          lor_tgl <= ~lor_tgl;
        end
      end else if (gap == 5'(LOR_PCLK)) begin
        back <= '0;                          // a new gap restarts the count of edges
      end else if (edge_s) begin
        if (back == 4'(LOR_BACK - 1)) lor <= 1'b0;
        back <= back + 1'b1;
      end
    end
endmodule

// Foyl fb counter: Gray count in the fb domain, read in the ref domain over W reference cycles.
module foyl_fcnt
  import foyl_pkg::*;
(
  input  logic                 fb,          // psdiv output, the counted clock
  input  logic                 fb_rst_n,    // reset synchronised to fb
  input  logic                 ref_clk,
  input  logic                 ref_rst_n,   // reset synchronised to ref
  input  logic                 win_start,   // restart the window (sequencer, one ref cycle)
  output logic                 cnt_valid,   // one ref cycle at each window's end
  output logic [FCNT_BITS-1:0] count        // fb edges in the last W ref cycles
);
  localparam int B = FCNT_BITS;

  // fb domain: binary counter with a registered Gray copy, so one bit moves an fb edge
  logic [B-1:0] bin_fb, gray_fb;
  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      bin_fb  <= '0;
      gray_fb <= '0;
    end else begin
      bin_fb  <= bin_fb + 1'b1;
      gray_fb <= (bin_fb + 1'b1) ^ ((bin_fb + 1'b1) >> 1);
    end

  // ref domain: synchronise the Gray word (one bit changes at a time) and turn it to binary
  logic [B-1:0] gray_r, bin_r;
  foyl_sync #(.N(B)) u_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(gray_fb), .q(gray_r));
  always_comb begin
    bin_r[B-1] = gray_r[B-1];
    for (int i = B - 2; i >= 0; i--) bin_r[i] = bin_r[i+1] ^ gray_r[i];
  end

  // window of W ref cycles; the synchroniser's latency is the same at both ends
  logic [B-1:0] start_ptr;
  logic [5:0]   win;
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      start_ptr <= '0;
      win       <= '0;
      cnt_valid <= 1'b0;
      count     <= '0;
    end else begin
      cnt_valid <= 1'b0;
      if (win_start) begin
        start_ptr <= bin_r;
        win       <= '0;
      end else if (win == 6'(W - 1)) begin
        count     <= bin_r - start_ptr;   // modulo 2^B: fb stays below 2^B / W times ref
        start_ptr <= bin_r;
        cnt_valid <= 1'b1;
        win       <= '0;
      end else begin
        win <= win + 1'b1;
      end
    end
endmodule

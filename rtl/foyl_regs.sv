// Foyl register block (APB, pclk domain).
module foyl_regs (
  input  logic        pclk,
  input  logic        p_rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,       // byte address: 0 CTRL, 4 OVR, 8 STATUS
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // control, to the ref domain (quasi-static levels, synchronised there)
  output logic [1:0]  rate,        // S: 0, 1, 2 for 320, 360, 400 MHz
  output logic        standby,
  output logic        bypass,
  output logic        recal_tgl,   // toggles once a recalibrate request is sent to ref
  input  logic        recal_ack,   // recal_tgl as the ref domain took it, synchronised to pclk
  output logic [14:0] ovr,         // {s_en, s[1:0], cpi_en, cpi[1:0], trim_en, trim[3:0], band_en, band[2:0]}
  // status, from the ref domain (already synchronised) and from foyl_lor
  input  logic        lock,
  input  logic        cal_fail,
  input  logic [2:0]  band,
  input  logic [3:0]  trim,
  input  logic [3:0]  state,
  input  logic [3:0]  seen,        // quadrants the slip detector has seen since its last clear
  input  logic        lol_tgl,     // toggles at each loss of lock
  input  logic        slip_tgl,    // toggles at each divider slip
  input  logic        lor,
  input  logic        lor_tgl
);
  // CTRL   [1:0] rate (3 is refused), [2] standby, [3] bypass, [4] recalibrate (write 1)
  // OVR    [3:0] band_en+band, [8:4] trim_en+trim, [11:9] cpi_en+cpi, [14:12] s_en+s
  //        (s_en with S = 3 is refused)
  // STATUS [0] lock, [1] loss of lock (sticky), [2] divider slip (sticky), [3] loss of ref,
  //        [4] loss of ref (sticky), [5] calibration failure, [8:6] band, [12:9] trim,
  //        [16:13] state, [20:17] quadrants seen; write 1 to a sticky bit to clear it
  logic wr, rd;
  assign wr = psel & penable & pwrite;
  assign rd = psel & ~pwrite;
  assign pready = 1'b1;

  // S = 3 is no rate, as a rate or as an override: the write is refused whole (pslverr) and
  // changes nothing
  logic bad_ctrl, bad_ovr, refused;
  assign bad_ctrl = (paddr == 4'h0) && (pwdata[1:0] == 2'd3);
  assign bad_ovr  = (paddr == 4'h4) && pwdata[14] && (pwdata[13:12] == 2'd3);
  assign refused  = bad_ctrl | bad_ovr;

  // a recalibrate is held here until the ref domain has taken the request before it: the toggle
  // moves only when its last move has come back, so it never moves twice between two samples
  logic recal_pend;
  logic recal_wr;
  assign recal_wr = wr && paddr == 4'h0 && !bad_ctrl && pwdata[4];

  logic lol_d, slip_d, lor_d;
  logic lol_st, slip_st, lor_st;

  always_ff @(posedge pclk or negedge p_rst_n)
    if (!p_rst_n) begin
      rate       <= 2'd2;
      standby    <= 1'b0;
      bypass     <= 1'b0;
      recal_tgl  <= 1'b0;
      recal_pend <= 1'b0;
      ovr        <= '0;
      lol_d      <= 1'b0;
      slip_d     <= 1'b0;
      lor_d      <= 1'b0;
      lol_st     <= 1'b0;
      slip_st    <= 1'b0;
      lor_st     <= 1'b0;
    end else begin
      lol_d  <= lol_tgl;
      slip_d <= slip_tgl;
      lor_d  <= lor_tgl;
      if (wr && paddr == 4'h0 && !bad_ctrl) begin
        rate    <= pwdata[1:0];
        standby <= pwdata[2];
        bypass  <= pwdata[3];
      end
      if (wr && paddr == 4'h4 && !bad_ovr) ovr <= pwdata[14:0];
      // send a held request once the last one is back; a write while one is on its way waits
      if (recal_pend && recal_tgl == recal_ack) recal_tgl <= ~recal_tgl;
      recal_pend <= (recal_pend && recal_tgl != recal_ack) || recal_wr;
      // an event sets its sticky bit even in the cycle it is cleared
      lol_st  <= (lol_st  & ~(wr && paddr == 4'h8 && pwdata[1])) | (lol_tgl  ^ lol_d);
      slip_st <= (slip_st & ~(wr && paddr == 4'h8 && pwdata[2])) | (slip_tgl ^ slip_d);
      lor_st  <= (lor_st  & ~(wr && paddr == 4'h8 && pwdata[4])) | (lor_tgl  ^ lor_d);
    end

  assign pslverr = wr & refused;

  always_comb begin
    prdata = '0;
    if (rd) begin
      case (paddr)
        4'h0: prdata = {27'd0, 1'b0, bypass, standby, rate};
        4'h4: prdata = {17'd0, ovr};
        4'h8: prdata = {11'd0, seen, state, trim, band, cal_fail, lor_st, lor, slip_st, lol_st, lock};
        default: prdata = '0;
      endcase
    end
  end
endmodule

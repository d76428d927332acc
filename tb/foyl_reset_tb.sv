// Foyl reset test: every output of the logic known once reset is applied, from unknown flops.
`timescale 1ps / 1ps
module foyl_reset_tb;
  logic        rst_n;                  // unknown until the test drives it low
  logic        pclk = 1'b0, ref_clk = 1'b0, fb = 1'b0, tap_o = 1'b0;
  logic        psel = 1'b1, penable = 1'b0, pwrite = 1'b0;   // reading STATUS throughout
  logic [3:0]  paddr = 4'h8;
  logic [31:0] pwdata = 32'h0;
  logic        late = 1'b0, miss = 1'b0, q0 = 1'b0, q1 = 1'b0;
  logic [31:0] prdata;
  logic        pready, pslverr, pd, en_cp, preset, i0, i1, b0, b1, b2, t0, t1, t2, t3;
  logic        sel_tap, s0, s1, rst_div, byp, en_o, lock;

  foyl_logic u_logic (.*);

  localparam int NOUT = 54;
  wire [NOUT-1:0] outs = {prdata, pready, pslverr, pd, en_cp, preset, i0, i1, b0, b1, b2,
                          t0, t1, t2, t3, sel_tap, s0, s1, rst_div, byp, en_o, lock};
  logic [NOUT-1:0] unknown = '0;      // bits seen x or z at any check after reset is applied
  logic            run_clk = 1'b0;

  always #5000  if (run_clk) pclk = ~pclk;
  always #12500 if (run_clk) ref_clk = ~ref_clk;
  always #14000 if (run_clk) fb = ~fb;          // about 36 MHz
  always #1250  if (run_clk) tap_o = ~tap_o;    // 400 MHz

  task automatic check;
    for (int i = 0; i < NOUT; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  initial begin
    #1000 rst_n = 1'b0;                          // applied with every clock stopped
    #1000 check();
    run_clk = 1'b1;                              // clocks running in reset
    repeat (100) begin #10000 check(); end
    rst_n = 1'b1;                                // released: the synchronisers let each domain go
    repeat (200) begin #10000 check(); end
    rst_n = 1'b0;                                // and applied again mid-run
    #1000 check();
    $display("checked_outputs = %0d", NOUT);
    $display("unknown_outputs = %0d", $countones(unknown));
    for (int i = 0; i < NOUT; i++) if (unknown[i]) $display("unknown: output bit %0d", i);
    $finish;
  end
endmodule

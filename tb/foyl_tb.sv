// Foyl cal bench harness: the logic with its pclk; the plant drives the analog side.
`timescale 1ps / 1ps
module foyl_tb;
  logic        rst_n;             // unknown at power-up; the bench drives it low
  logic        pclk = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0]  paddr = 4'h0;
  logic [31:0] pwdata = 32'h0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        ref_clk = 1'b0, fb = 1'b0, late = 1'b0, miss = 1'b0, q0 = 1'b0, q1 = 1'b0;
  logic        tap_o = 1'b0;
  logic        pd, en_cp, preset, i0, i1, b0, b1, b2, t0, t1, t2, t3, sel_tap, s0, s1, rst_div;
  logic        byp, en_o, lock;

  always #5000 pclk = ~pclk;   // APB at 100 MHz

  foyl_logic u_logic (.*);
endmodule

// A foyl_pkg with every count the start-up model reads.
package foyl_pkg;
  localparam int W = 32;
  localparam int W_STEP = 36;        // W + 4
  localparam int T_BIAS = 40;
  localparam int T_PRESET = 40;
  localparam int BAND_COUNTS = 4;
  localparam int T_TAP_LOCK = 120;
  localparam int TRIM_MAX_TESTS = 9;
  localparam int T_ALIGN = 2;
  localparam int LOCK_RUN = 32;
  localparam int T_CLOSE = 112;
  localparam logic [1:0] CP_I_S2_B4 = 2'd3;
endpackage

// ============================================================================
// el_cal_unknown.sv  Stand-in controller with two unknown outputs
// ============================================================================

// ready is never driven (X) and trim[0] floats (Z), so the reset test must
// count two unknown bits at every check.
module el_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       recal,
  input  logic       comp,
  output logic       pd,
  output logic       cal,
  output tri   [4:0] trim,
  output logic       ready
);

  assign pd   = 1'b1;
  assign cal  = 1'b0;
  assign trim = 5'b0000z;

endmodule

// ============================================================================
// el_comparator.sv  Real-number model of the EMBER-LATCH analog macro
// ============================================================================

`timescale 1ns / 1ps

module el_comparator #(
  // Per-corner figures, fitted from the transistor runs of the model bench
  parameter real OFFSET           = 0.0,     // V, trip point at code 0, CAL low
  parameter real TRIM_STEP        = 2.4e-3,  // V, first step of the trim law
  parameter real TRIM_COMPRESSION = 0.020,   // 1/unit
  parameter real T0               = 0.60,    // ns
  parameter real TAU              = 0.118    // ns
) (
  input  real  inp,
  input  real  inn,
  input  real  vcm,
  input  logic clk,
  input  logic pd,
  input  logic cal,
  input  logic trim_s,
  input  logic trim_m3,
  input  logic trim_m2,
  input  logic trim_m1,
  input  logic trim_m0,
  output logic out,
  output logic outb,
  input  real  vdd,
  input  real  vss
);

  localparam real V1       = 1.0;   // V, reference overdrive of the delay law
  localparam real HALF     = 0.5;   // units, rounding half unit during CAL
  localparam real VDD_MIN  = 1.2;   // V, below this no decision is defined

  real    magnitude;
  real    units_dp;
  real    units_dn;
  real    v_trip;
  real    v_diff;
  real    v_od;
  real    t_d;
  logic   pd_gate;
  integer decision_id;

  // Trim law: a bank of k units shifts the trip point by TRIM_STEP k / (1 + c k)
  function automatic real trim_shift(input real units);
    return TRIM_STEP * units / (1.0 + TRIM_COMPRESSION * units);
  endfunction

  // Delay law, valid for v_od other than zero
  function automatic real delay_ns(input real overdrive);
    return T0 + TAU * $ln(V1 / (overdrive < 0.0 ? -overdrive : overdrive));
  endfunction

  // ==========================================================================
  // Trim bank and trip point
  // ==========================================================================

  // TRIM_S steers the magnitude to the D+ bank, which raises the trip point.
  // While CAL is high the half unit of the other bank is on.
  always @* begin
    magnitude = 8.0 * trim_m3 + 4.0 * trim_m2 + 2.0 * trim_m1 + 1.0 * trim_m0;
    units_dp  = (trim_s ? magnitude : 0.0) + ((cal && !trim_s) ? HALF : 0.0);
    units_dn  = (trim_s ? 0.0 : magnitude) + ((cal &&  trim_s) ? HALF : 0.0);
    v_trip    = OFFSET + trim_shift(units_dp) - trim_shift(units_dn);
  end

  // Input switches short both inputs to VCM while CAL is high
  assign v_diff = cal ? 0.0 : inp - inn;

  // ==========================================================================
  // Clock gate
  // ==========================================================================

  // Transparent while CLK is low, as the latch of el_clkgate
  always_latch
    if (!clk)
      pd_gate = pd;

  // ==========================================================================
  // Decision
  // ==========================================================================

  initial begin
    out         = 1'b0;
    decision_id = 0;
  end

  // OUT takes the sign of v_od after t_d. A decision that has not resolved
  // when CLK falls, v_od = 0 included, leaves OUT at its previous value.
  always @(posedge clk) begin
    if (!pd_gate && vdd - vss >= VDD_MIN) begin
      v_od        = v_diff - v_trip;
      decision_id = decision_id + 1;
      if (v_od != 0.0) begin
        t_d = delay_ns(v_od);
        fork
          resolve(decision_id, v_od > 0.0, t_d);
        join_none
      end
    end
  end

  task automatic resolve(input integer id, input logic value, input real delay);
    #(delay);
    if (id == decision_id && clk === 1'b1)
      out = value;
  endtask

  assign outb = ~out;

endmodule

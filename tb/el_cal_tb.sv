// ============================================================================
// el_cal_tb.sv  Self-checking bench of the calibration controller
// ============================================================================

`timescale 1ns / 1ps

// Model parameter sets near the corners' delays at 5 mV (2.06, 1.44 and
// 1.13 ns against the transistors' 2.10, 1.38 and 1.15 ns)
`define SS_STEP         1.8e-3
`define SS_COMPRESSION  0.022
`define SS_SET          .TRIM_STEP(`SS_STEP), .TRIM_COMPRESSION(`SS_COMPRESSION), .T0(1.00), .TAU(0.20)
`define TT_STEP         2.2e-3
`define TT_COMPRESSION  0.020
`define TT_SET          .TRIM_STEP(`TT_STEP), .TRIM_COMPRESSION(`TT_COMPRESSION), .T0(0.70), .TAU(0.14)
`define FF_STEP         2.7e-3
`define FF_COMPRESSION  0.018
`define FF_SET          .TRIM_STEP(`FF_STEP), .TRIM_COMPRESSION(`FF_COMPRESSION), .T0(0.55), .TAU(0.11)

// Trim law shift of UNITS units, written as the model computes it
`define SHIFT(STEP, COMPRESSION, UNITS)  ((STEP) * (UNITS) / (1.0 + (COMPRESSION) * (UNITS)))

module el_cal_tb;

  localparam int  SWEEP     = 32;       // mV either side, 1 mV apart
  localparam int  CASES     = 2 * (2 * SWEEP + 1) + 8 + 5 + 21 + 4 + 2 + 3;
  localparam real TIME_OUT  = 100000.0;  // ns

  integer failures = 0;
  integer finished = 0;

  // ==========================================================================
  // Offsets across the trim range
  // ==========================================================================

  for (genvar index = 0; index <= 2 * SWEEP; index++) begin : sweep_ss
    el_cal_rig #(.OFFSET((index - SWEEP) * 1.0e-3), `SS_SET) rig ();
    initial rig.offset_case($sformatf("sweep_ss_%0s%0d_mv", index < SWEEP ? "m" : "p",
                                      index < SWEEP ? SWEEP - index : index - SWEEP));
  end

  for (genvar index = 0; index <= 2 * SWEEP; index++) begin : sweep_ff
    el_cal_rig #(.OFFSET((index - SWEEP) * 1.0e-3), `FF_SET) rig ();
    initial rig.offset_case($sformatf("sweep_ff_%0s%0d_mv", index < SWEEP ? "m" : "p",
                                      index < SWEEP ? SWEEP - index : index - SWEEP));
  end

  // ==========================================================================
  // Zero offset, exact steps and offsets at a decision boundary
  // ==========================================================================

  // v_od = 0 after calibration, so zero inputs leave OUT as it was
  el_cal_rig #(.OFFSET(0.0), `TT_SET) zero_offset ();
  initial zero_offset.special_case("zero_offset", 1);

  el_cal_rig #(.OFFSET(-`SHIFT(`TT_STEP, `TT_COMPRESSION, 3.0)), `TT_SET) exact_three_steps ();
  initial exact_three_steps.special_case("exact_three_steps", 1);

  // v_od = 0 at the sign test: code 0 with the half unit on D+
  el_cal_rig #(.OFFSET(-`SHIFT(`TT_STEP, `TT_COMPRESSION, 0.5)), `TT_SET) zero_at_sign_test ();
  initial zero_at_sign_test.special_case("zero_at_sign_test", 0);

  // v_od = 0 at the TRIM_M0 trial, code -1 with the half unit on D+. The
  // difference of the two shifts is exact, so the model's sum is zero.
  el_cal_rig #(.OFFSET(`SHIFT(`FF_STEP, `FF_COMPRESSION, 1.0) - `SHIFT(`FF_STEP, `FF_COMPRESSION, 0.5)),
               `FF_SET) zero_at_m0_trial ();
  initial zero_at_m0_trial.special_case("zero_at_m0_trial", 0);

  // Just under one step, where a truncating search ends at code 0
  el_cal_rig #(.OFFSET(`SHIFT(`FF_STEP, `FF_COMPRESSION, 1.0) - 0.1e-3), `FF_SET) under_step_ff_p ();
  initial under_step_ff_p.special_case("under_one_step_ff_p", 0);

  el_cal_rig #(.OFFSET(0.1e-3 - `SHIFT(`FF_STEP, `FF_COMPRESSION, 1.0)), `FF_SET) under_step_ff_m ();
  initial under_step_ff_m.special_case("under_one_step_ff_m", 0);

  el_cal_rig #(.OFFSET(`SHIFT(`SS_STEP, `SS_COMPRESSION, 1.0) - 0.1e-3), `SS_SET) under_step_ss_p ();
  initial under_step_ss_p.special_case("under_one_step_ss_p", 0);

  el_cal_rig #(.OFFSET(0.1e-3 - `SHIFT(`SS_STEP, `SS_COMPRESSION, 1.0)), `SS_SET) under_step_ss_m ();
  initial under_step_ss_m.special_case("under_one_step_ss_m", 0);

  // ==========================================================================
  // READY, power-down, wake and recal
  // ==========================================================================

  el_cal_rig #(.OFFSET(-6.3e-3), `TT_SET) ready_rig ();
  initial ready_rig.ready_case("ready_after_calibration");

  el_cal_rig #(.OFFSET(9.1e-3), `TT_SET) wake_tt ();
  initial wake_tt.wake_case("wake_tt");

  el_cal_rig #(.OFFSET(-8.2e-3), `SS_SET) wake_ss ();
  initial wake_ss.wake_case("wake_ss");

  el_cal_rig #(.OFFSET(4.4e-3), `TT_SET) recal_rig ();
  initial recal_rig.recal_case("recal_renews_code");

  el_cal_rig #(.OFFSET(-17.6e-3), `FF_SET) recal_ff ();
  initial recal_ff.recal_case("recal_renews_code_ff");

  // ==========================================================================
  // en falling during a search, seen low at E1 to E20, and at E21
  // ==========================================================================

  for (genvar stop = 1; stop <= 21; stop++) begin : abort
    el_cal_rig #(.OFFSET(-11.3e-3), `TT_SET) rig ();
    initial rig.abort_case($sformatf("en_low_at_e%0d", stop), stop);
  end

  // ==========================================================================
  // Asynchronous reset
  // ==========================================================================

  el_cal_rig #(.OFFSET(7.7e-3), `TT_SET) reset_cal_low ();
  initial reset_cal_low.reset_case("reset_in_search_low", 0, 0);

  el_cal_rig #(.OFFSET(7.7e-3), `TT_SET) reset_cal_high ();
  initial reset_cal_high.reset_case("reset_in_search_high", 0, 1);

  el_cal_rig #(.OFFSET(-3.6e-3), `TT_SET) reset_decide_low ();
  initial reset_decide_low.reset_case("reset_in_decisions_low", 1, 0);

  el_cal_rig #(.OFFSET(-3.6e-3), `TT_SET) reset_decide_high ();
  initial reset_decide_high.reset_case("reset_in_decisions_high", 1, 1);

  // ==========================================================================
  // Decisions of +-5 mV, and the majority of three
  // ==========================================================================

  el_cal_rig #(.OFFSET(8.6e-3), `SS_SET) decisions_ss ();
  initial decisions_ss.decisions_case("decisions_ss");

  el_cal_rig #(.OFFSET(-13.9e-3), `FF_SET) decisions_ff ();
  initial decisions_ff.decisions_case("decisions_ff");

  for (genvar vote = 1; vote <= 3; vote++) begin : majority
    el_cal_rig #(.OFFSET(-13.3e-3), `TT_SET) rig ();
    initial rig.majority_case($sformatf("majority_vote_%0d_disturbed", vote), vote);
  end

  // ==========================================================================
  // Result
  // ==========================================================================

  initial begin
    while (finished < CASES && $realtime < TIME_OUT)
      #100;
    if (finished != CASES) begin
      $display("%0d of %0d cases did not finish", CASES - finished, CASES);
      failures = failures + CASES - finished;
    end
    $display("cases = %0d", CASES);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

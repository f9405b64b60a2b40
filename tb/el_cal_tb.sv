// ============================================================================
// el_cal_tb.sv  Self-checking bench of the calibration controller
// ============================================================================

`timescale 1ns / 1ps

`include "model_corners.svh"

// Parameter sets fitted at ss_cold, tt and ff_hot
`define SS_SET  .TRIM_STEP(`SS_COLD_STEP), .TRIM_COMPRESSION(`SS_COLD_COMPRESSION), .T0(`SS_COLD_T0), .TAU(`SS_COLD_TAU)
`define TT_SET  .TRIM_STEP(`TT_STEP), .TRIM_COMPRESSION(`TT_COMPRESSION), .T0(`TT_T0), .TAU(`TT_TAU)
`define FF_SET  .TRIM_STEP(`FF_HOT_STEP), .TRIM_COMPRESSION(`FF_HOT_COMPRESSION), .T0(`FF_HOT_T0), .TAU(`FF_HOT_TAU)

// Trim law shift of UNITS units, written as the model computes it
`define SHIFT(STEP, COMPRESSION, UNITS)  ((STEP) * (UNITS) / (1.0 + (COMPRESSION) * (UNITS)))
`define SS_SHIFT(UNITS)  `SHIFT(`SS_COLD_STEP, `SS_COLD_COMPRESSION, UNITS)
`define TT_SHIFT(UNITS)  `SHIFT(`TT_STEP, `TT_COMPRESSION, UNITS)
`define FF_SHIFT(UNITS)  `SHIFT(`FF_HOT_STEP, `FF_HOT_COMPRESSION, UNITS)

module el_cal_tb;

  localparam int  SWEEP     = 32;       // points either side of zero
  localparam int  SKEWS     = 6;        // skews of rst_n and en from an edge
  localparam int  CASES     = 2 * (2 * SWEEP + 1) + 14 + 5 + 21 + 4 + 3 * SKEWS + 2 + 3;
  localparam int  LISTED    = 100;
  localparam real TIME_OUT  = 100000.0;  // ns
  localparam real BEYOND    = 5.0e-3;    // V, outside the trim range

  integer failures      = 0;
  integer listed_misses = 0;
  integer finished      = 0;

  // ==========================================================================
  // Known misses
  // ==========================================================================

  // One case a line, its name and then its reason. A rig that finds its own
  // name marks the entry as used.
  string  listed_names [LISTED];
  bit     listed_used  [LISTED];
  integer listed_count = 0;

  initial begin : read_misses
    string  path, line, name, reason;
    integer file;
    integer start;

    if (!$value$plusargs("misses=%s", path))
      path = "tb/known_misses.txt";
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot read the known misses in %s", path);
      failures = failures + 1;
    end else begin
      while ($fgets(line, file)) begin
        while (line.len() > 0 && (line[line.len() - 1] == 8'h0a || line[line.len() - 1] == " "))
          line = line.substr(0, line.len() - 2);
        if (line.len() == 0 || line[0] == "#")
          continue;
        void'($sscanf(line, "%s", name));
        start = name.len();
        while (start < line.len() && line[start] == " ")
          start++;
        reason = "";
        if (start < line.len())
          reason = line.substr(start, line.len() - 1);
        if (reason.len() == 0) begin
          $display("error: known miss %s has no reason", name);
          failures = failures + 1;
        end else if (listed_count == LISTED) begin
          $display("error: more than %0d known misses", LISTED);
          failures = failures + 1;
        end else begin
          listed_names[listed_count] = name;
          listed_used[listed_count]  = 1'b0;
          listed_count = listed_count + 1;
        end
      end
      $fclose(file);
    end
  end

  // ==========================================================================
  // Offsets across the trim range, in 32nds of the range
  // ==========================================================================

  for (genvar index = 0; index <= 2 * SWEEP; index++) begin : sweep_ss
    el_cal_rig #(.OFFSET((index - SWEEP) * `SS_SHIFT(15.0) / SWEEP), `SS_SET) rig ();
    initial rig.offset_case($sformatf("sweep_ss_%0s%0d", index < SWEEP ? "m" : "p",
                                      index < SWEEP ? SWEEP - index : index - SWEEP));
  end

  for (genvar index = 0; index <= 2 * SWEEP; index++) begin : sweep_ff
    el_cal_rig #(.OFFSET((index - SWEEP) * `FF_SHIFT(15.0) / SWEEP), `FF_SET) rig ();
    initial rig.offset_case($sformatf("sweep_ff_%0s%0d", index < SWEEP ? "m" : "p",
                                      index < SWEEP ? SWEEP - index : index - SWEEP));
  end

  // Beyond the range, where the code must end at +15 or -15
  el_cal_rig #(.OFFSET(`SS_SHIFT(15.0) + BEYOND), `SS_SET) beyond_ss_p ();
  initial beyond_ss_p.offset_case("beyond_range_ss_p");

  el_cal_rig #(.OFFSET(-`SS_SHIFT(15.0) - BEYOND), `SS_SET) beyond_ss_m ();
  initial beyond_ss_m.offset_case("beyond_range_ss_m");

  el_cal_rig #(.OFFSET(`FF_SHIFT(15.0) + BEYOND), `FF_SET) beyond_ff_p ();
  initial beyond_ff_p.offset_case("beyond_range_ff_p");

  el_cal_rig #(.OFFSET(-`FF_SHIFT(15.0) - BEYOND), `FF_SET) beyond_ff_m ();
  initial beyond_ff_m.offset_case("beyond_range_ff_m");

  // ==========================================================================
  // Zero offset, exact steps and offsets at a decision boundary
  // ==========================================================================

  // v_od = 0 after calibration, so zero inputs leave OUT as it was
  el_cal_rig #(.OFFSET(0.0), `TT_SET) zero_offset ();
  initial zero_offset.special_case("zero_offset", 1);

  el_cal_rig #(.OFFSET(-`TT_SHIFT(3.0)), `TT_SET) exact_three_steps ();
  initial exact_three_steps.special_case("exact_three_steps", 1);

  el_cal_rig #(.OFFSET(`TT_SHIFT(15.0)), `TT_SET) exact_fifteen_p ();
  initial exact_fifteen_p.special_case("exact_fifteen_steps_p", 1);

  el_cal_rig #(.OFFSET(-`TT_SHIFT(15.0)), `TT_SET) exact_fifteen_m ();
  initial exact_fifteen_m.special_case("exact_fifteen_steps_m", 1);

  // v_od = 0 at the sign test: code 0 with the half unit on D+
  el_cal_rig #(.OFFSET(-`TT_SHIFT(0.5)), `TT_SET) zero_at_sign_test ();
  initial zero_at_sign_test.special_case("zero_at_sign_test", 0);

  // v_od = 0 at the TRIM_M0 trial, code -1 with the half unit on D+. The
  // difference of the two shifts is exact, so the model's sum is zero.
  el_cal_rig #(.OFFSET(`FF_SHIFT(1.0) - `FF_SHIFT(0.5)), `FF_SET) zero_at_m0_trial ();
  initial zero_at_m0_trial.special_case("zero_at_m0_trial", 0);

  // Just under one step, where a truncating search ends at code 0
  el_cal_rig #(.OFFSET(`FF_SHIFT(1.0) - 0.1e-3), `FF_SET) under_step_ff_p ();
  initial under_step_ff_p.special_case("under_one_step_ff_p", 0);

  el_cal_rig #(.OFFSET(0.1e-3 - `FF_SHIFT(1.0)), `FF_SET) under_step_ff_m ();
  initial under_step_ff_m.special_case("under_one_step_ff_m", 0);

  el_cal_rig #(.OFFSET(`SS_SHIFT(1.0) - 0.1e-3), `SS_SET) under_step_ss_p ();
  initial under_step_ss_p.special_case("under_one_step_ss_p", 0);

  el_cal_rig #(.OFFSET(0.1e-3 - `SS_SHIFT(1.0)), `SS_SET) under_step_ss_m ();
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
  // Release of rst_n and rise of en near a clock edge
  // ==========================================================================

  function automatic integer skew_ps(input integer index);
    case (index)
      0:       return -100;
      1:       return -50;
      2:       return -10;
      3:       return 10;
      4:       return 50;
      default: return 100;
    endcase
  endfunction

  function automatic string skew_name(input string change, input integer index);
    integer skew;
    skew = skew_ps(index);
    return $sformatf("%s_%s%0dps", change, skew < 0 ? "m" : "p", skew < 0 ? -skew : skew);
  endfunction

  // en high through the reset
  for (genvar index = 0; index < SKEWS; index++) begin : release_near_edge
    el_cal_rig #(.OFFSET(7.7e-3), `TT_SET) rig ();
    initial rig.near_edge_case(skew_name("release", index), skew_ps(index) * 1.0e-3, 1'b1, 1'b0);
  end

  // rst_n released four edges before
  for (genvar index = 0; index < SKEWS; index++) begin : enable_near_edge
    el_cal_rig #(.OFFSET(-6.3e-3), `TT_SET) rig ();
    initial rig.near_edge_case(skew_name("enable", index), skew_ps(index) * 1.0e-3, 1'b0, 1'b1);
  end

  // Both at once
  for (genvar index = 0; index < SKEWS; index++) begin : release_enable_near_edge
    el_cal_rig #(.OFFSET(-3.6e-3), `TT_SET) rig ();
    initial rig.near_edge_case(skew_name("release_enable", index), skew_ps(index) * 1.0e-3, 1'b1, 1'b1);
  end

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
    for (int entry = 0; entry < listed_count; entry++)
      if (!listed_used[entry]) begin
        $display("error: known miss %s is not a case of this bench", listed_names[entry]);
        failures = failures + 1;
      end
    $display("cases = %0d", CASES);
    $display("listed_misses = %0d", listed_misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

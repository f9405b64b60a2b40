// ============================================================================
// el_cal_rig.sv  Controller and comparator model with checks
// ============================================================================

`timescale 1ns / 1ps

module el_cal_rig #(
  parameter real OFFSET           = 0.0,
  parameter real TRIM_STEP        = 2.2e-3,
  parameter real TRIM_COMPRESSION = 0.020,
  parameter real T0               = 0.70,
  parameter real TAU              = 0.14
);

  localparam real PERIOD       = 5.0;      // ns, 200 MHz
  localparam real HIGH         = 2.25;     // ns, 45% duty
  localparam real OUTPUT_DELAY = 0.3;      // ns, as the co-simulation bridges
  localparam real COMP_DELAY   = 0.02;     // ns, input bridge
  localparam real MARGIN       = 0.05e-3;  // V, on the residual bound
  localparam real SPEC_LIMIT   = 4.0e-3;   // V, offset after trim
  localparam real V1           = 1.0;      // V, as in the model's delay law
  localparam real VCM          = 0.9;      // V
  localparam int  READY_EDGE   = 21;
  localparam int  EDGE_LIMIT   = 60;

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  logic   clk      = 1'b0;
  logic   clock_on = 1'b0;
  logic   rst_n    = 1'b1;
  logic   en       = 1'b0;
  logic   recal    = 1'b0;
  logic   flip     = 1'b0;
  real    vdiff    = 0.0;
  integer edge_count = 0;
  integer search_start = 0;
  logic   search_out = 1'b0;

  always begin
    wait (clock_on);
    clk = 1'b1;
    #(HIGH);
    clk = 1'b0;
    #(PERIOD - HIGH);
  end

  always @(posedge clk)
    edge_count <= edge_count + 1;

  // ==========================================================================
  // Controller, pins and model
  // ==========================================================================

  logic       pd, cal, ready;
  logic [4:0] trim;
  logic       pd_pin, cal_pin, ready_pin;
  logic [4:0] trim_pin;
  logic       out, outb, comp;
  real        inp, inn;

  el_cal controller (
    .clk   (clk),
    .rst_n (rst_n),
    .en    (en),
    .recal (recal),
    .comp  (comp),
    .pd    (pd),
    .cal   (cal),
    .trim  (trim),
    .ready (ready)
  );

  assign #(OUTPUT_DELAY) pd_pin    = pd;
  assign #(OUTPUT_DELAY) cal_pin   = cal;
  assign #(OUTPUT_DELAY) trim_pin  = trim;
  assign #(OUTPUT_DELAY) ready_pin = ready;

  always @* begin
    inp = VCM + vdiff / 2.0;
    inn = VCM - vdiff / 2.0;
  end

  el_comparator #(
    .OFFSET           (OFFSET),
    .TRIM_STEP        (TRIM_STEP),
    .TRIM_COMPRESSION (TRIM_COMPRESSION),
    .T0               (T0),
    .TAU              (TAU)
  ) macro (
    .inp     (inp),
    .inn     (inn),
    .vcm     (VCM),
    .clk     (clk),
    .pd      (pd_pin),
    .cal     (cal_pin),
    .trim_s  (trim_pin[4]),
    .trim_m3 (trim_pin[3]),
    .trim_m2 (trim_pin[2]),
    .trim_m1 (trim_pin[1]),
    .trim_m0 (trim_pin[0]),
    .out     (out),
    .outb    (outb),
    .vdd     (1.8),
    .vss     (0.0)
  );

  // flip stands for a disturbed decision in the majority cases
  assign #(COMP_DELAY) comp = out ^ flip;

  // ==========================================================================
  // Trim law of the model, CAL low
  // ==========================================================================

  function automatic real shift(input real units);
    return TRIM_STEP * units / (1.0 + TRIM_COMPRESSION * units);
  endfunction

  function automatic real trip(input logic [4:0] code);
    real magnitude;
    magnitude = code[3:0];
    return code[4] ? OFFSET + shift(magnitude) : OFFSET - shift(magnitude);
  endfunction

  // Larger of the two steps beside the code's magnitude
  function automatic real local_step(input logic [3:0] magnitude);
    real below, above;
    below = (magnitude > 0)  ? shift(magnitude) - shift(magnitude - 1) : 0.0;
    above = (magnitude < 15) ? shift(magnitude + 1) - shift(magnitude) : 0.0;
    return (below > above) ? below : above;
  endfunction

  // Delay of the model's decision, beyond the high phase at zero overdrive
  function automatic real decision_delay(input real overdrive);
    if (overdrive == 0.0)
      return HIGH + 1.0;
    return T0 + TAU * $ln(V1 / (overdrive < 0.0 ? -overdrive : overdrive));
  endfunction

  // Overdrive whose decision takes the whole high phase
  function automatic real band();
    return V1 * $exp(-(HIGH - T0) / TAU);
  endfunction

  // OUT after a decision with CAL high, which sees the trip point alone. A
  // decision within 1 ps of the falling edge may go either way.
  function automatic logic cal_decision(input real trip_point, input logic previous, input bit marginal_resolves);
    real delay;
    delay = decision_delay(-trip_point);
    if (delay < HIGH - 0.001 || (marginal_resolves && delay < HIGH + 0.001))
      return trip_point < 0.0;
    return previous;
  endfunction

  // Search of the architecture with the half unit, deciding as the model
  // does. A trial inside the unresolved band repeats the OUT before it,
  // starting from the OUT left before the search.
  function automatic logic [4:0] search_code(input logic start_out, input bit marginal_resolves);
    logic [4:0] code;
    logic       decided;
    real        trial;
    decided = cal_decision(OFFSET + shift(0.5), start_out, marginal_resolves);
    code    = 5'd0;
    code[4] = decided;
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      code[bit_index] = 1'b1;
      if (code[4])
        trial = OFFSET + shift(code[3:0]) - shift(0.5);
      else
        trial = OFFSET + shift(0.5) - shift(code[3:0]);
      decided = cal_decision(trial, decided, marginal_resolves);
      if (decided != code[4])
        code[bit_index] = 1'b0;
    end
    return code;
  endfunction

  function automatic string code_text(input logic [4:0] code);
    return $sformatf("%s%0d", code[4] ? "+" : "-", code[3:0]);
  endfunction

  // ==========================================================================
  // Capture monitor
  // ==========================================================================

  // Every capture with READY high must hold a valid decision of the edge
  // before, made with CAL low, the gate open and no pin change since.
  logic   gate_pd;
  logic   made;
  logic   expected;
  logic   unresolved;
  logic   marginal;
  logic   pins_moved   = 1'b0;
  logic   last_capture = 1'b0;
  integer judged       = 0;
  integer wrong        = 0;
  integer invalid      = 0;
  integer held         = 0;

  always_latch
    if (!clk)
      gate_pd = pd_pin;

  always @(pd_pin, cal_pin, trim_pin)
    pins_moved = 1'b1;

  always @(posedge clk) begin
    real overdrive;
    real delay;

    if (ready_pin === 1'b1) begin
      if (!made || pins_moved)
        invalid = invalid + 1;
      else if (marginal)
        ;
      else if (unresolved) begin
        held = held + 1;
        if (comp !== last_capture)
          wrong = wrong + 1;
      end else begin
        judged = judged + 1;
        if (comp !== expected)
          wrong = wrong + 1;
      end
    end
    last_capture = comp;

    // A decision later than the high phase leaves OUT as it was
    overdrive  = vdiff - trip(trim_pin);
    delay      = decision_delay(overdrive);
    made       = (gate_pd === 1'b0) && (cal_pin === 1'b0) && (rst_n === 1'b1);
    unresolved = (delay >= HIGH);
    marginal   = (delay > HIGH - 0.001 && delay < HIGH + 0.001);
    expected   = (overdrive > 0.0);
    pins_moved = 1'b0;
  end

  // ==========================================================================
  // Case bookkeeping
  // ==========================================================================

  integer checks;
  integer misses;
  integer bound_misses;
  string  notes;

  task automatic begin_case();
    checks  = 0;
    misses  = 0;
    bound_misses = 0;
    notes   = "";
    judged  = 0;
    wrong   = 0;
    invalid = 0;
    held    = 0;
  endtask

  // A missed residual bound is counted apart, since it is the only check
  // that a listed case may miss
  task automatic check(input bit ok, input string what, input bit residual_bound = 1'b0);
    checks = checks + 1;
    if (!ok) begin
      if (residual_bound)
        bound_misses = bound_misses + 1;
      else
        misses = misses + 1;
      notes = {notes, "; ", what};
    end
  endtask

  // A listed case counts a missed residual bound as a listed miss, every
  // other failed check as a failure, and one failure when its bound holds,
  // so the list cannot go stale or hide a fault of the sequence.
  task automatic end_case(input string name, input string summary);
    bit listed;
    check(wrong == 0,   $sformatf("%0d wrong decisions with READY high", wrong));
    check(invalid == 0, $sformatf("%0d captures with READY high and no valid decision", invalid));

    listed = 1'b0;
    for (int entry = 0; entry < el_cal_tb.listed_count; entry++)
      if (el_cal_tb.listed_names[entry] == name) begin
        listed = 1'b1;
        el_cal_tb.listed_used[entry] = 1'b1;
      end

    if (listed && bound_misses) begin
      $display("%-26s %-6s  %s, %0d checks%s", name, misses ? "miss" : "listed", summary, checks, notes);
      el_cal_tb.listed_misses = el_cal_tb.listed_misses + bound_misses;
      el_cal_tb.failures      = el_cal_tb.failures + misses;
    end else if (listed) begin
      $display("%-26s %-6s  %s, %0d checks%s; listed as a known miss but meets its bound", name,
               misses ? "miss" : "pass", summary, checks, notes);
      el_cal_tb.failures = el_cal_tb.failures + misses + 1;
    end else begin
      $display("%-26s %-6s  %s, %0d checks%s", name, misses || bound_misses ? "miss" : "pass", summary,
               checks, notes);
      el_cal_tb.failures = el_cal_tb.failures + misses + bound_misses;
    end
    el_cal_tb.finished = el_cal_tb.finished + 1;
  endtask

  // ==========================================================================
  // Stimulus steps
  // ==========================================================================

  // After step, edge_count is the edge just passed and the pins still hold
  // what they held at that edge.
  task automatic step();
    @(posedge clk);
    #0.1;
  endtask

  task automatic low_phase();
    @(negedge clk);
    #0.5;
  endtask

  // The release reaches the state at the second edge after rst_n rises, so
  // an en raised in the low phase after it is first seen by a released
  // controller.
  task automatic power_up();
    rst_n    = 1'b0;
    clock_on = 1'b1;
    repeat (2) step();
    low_phase();
    rst_n = 1'b1;
    repeat (2) step();
  endtask

  // Calibration from en, or from the next edge when en is already high
  task automatic calibrate(output logic [4:0] code, output integer ready_edge);
    low_phase();
    en = 1'b1;
    search(edge_count + 1, code, ready_edge);
  endtask

  // Search whose E0 is edge first_edge, the controller idle at every edge
  // before it. A large input against OUT before every edge makes a stale
  // capture at READY show as a wrong decision.
  task automatic search(input integer first_edge, output logic [4:0] code, output integer ready_edge);
    logic stale;
    bit   early;

    search_start = first_edge;
    search_out   = out;
    ready_edge   = -1;
    early        = 1'b0;
    while (edge_count < first_edge - 1) begin
      step();
      if (cal !== 1'b0 || pd !== 1'b1)
        early = 1'b1;
    end
    check(!early, "search started before E0");

    stale = comp;
    while (edge_count - first_edge < EDGE_LIMIT) begin
      step();
      if (edge_count == first_edge)
        check(cal === 1'b1 && pd === 1'b0 && trim === 5'd0,
              $sformatf("no search from E0, cal %b, pd %b", cal, pd));
      if (ready_pin === 1'b1) begin
        ready_edge = edge_count - 1 - first_edge;
        break;
      end
      stale = comp;
      low_phase();
      vdiff = comp ? -40.0e-3 : 40.0e-3;
    end
    code = trim_pin;
    check(ready_edge == READY_EDGE, $sformatf("READY at E%0d", ready_edge));
    check(ready_edge < 0 || comp !== stale, "first capture with READY high repeats the stale decision");
  endtask

  // One decision an edge, each input set in the low phase before its edge
  task automatic decide(input real inputs[], input integer count);
    integer judged_before;
    judged_before = 0;
    for (int index = 0; index < count; index++) begin
      low_phase();
      vdiff = inputs[index];
      step();
      if (index == 0)
        judged_before = judged + held;
    end
    step();
    check(judged + held - judged_before == count,
          $sformatf("%0d of %0d decisions captured with READY high", judged + held - judged_before, count));
  endtask

  task automatic decide_pattern();
    real pattern[];
    pattern = '{5.0e-3, -5.0e-3, 5.0e-3, -5.0e-3, 5.0e-3, 5.0e-3, 5.0e-3, -5.0e-3,
                -5.0e-3, -5.0e-3, 5.0e-3, -5.0e-3, -5.0e-3, 5.0e-3, 5.0e-3, -5.0e-3};
    decide(pattern, 16);
  endtask

  // Code and residual trip point against the architecture's rules. The
  // bound is the residual budget of this parameter set: half the larger
  // step beside the code, the unresolved band and the margin.
  task automatic judge_code(input logic [4:0] code, output real residual);
    logic [4:0] reference;
    real        bound;
    bit         saturated;

    reference = search_code(search_out, 1'b0);
    if (code !== reference && code === search_code(search_out, 1'b1))
      reference = code;
    residual  = trip(code);
    bound     = local_step(code[3:0]) / 2.0 + band() + MARGIN;
    saturated = (OFFSET - shift(15.0) > bound) || (OFFSET + shift(15.0) < -bound);
    check(code === reference,
          $sformatf("code %s, search of the architecture gives %s", code_text(code), code_text(reference)));
    if (saturated)
      check(code[3:0] == 4'd15 && code[4] == (OFFSET < 0.0),
            $sformatf("offset beyond the trim range ends at %s", code_text(code)));
    else begin
      check(residual <= bound && residual >= -bound,
            $sformatf("residual %.3f mV beyond %.3f mV", residual * 1.0e3, bound * 1.0e3), 1'b1);
      check(residual <= SPEC_LIMIT && residual >= -SPEC_LIMIT,
            $sformatf("residual %.3f mV beyond the specification's %.1f mV", residual * 1.0e3,
                      SPEC_LIMIT * 1.0e3));
    end
  endtask

  task automatic renew();
    low_phase();
    en    = 1'b0;
    recal = 1'b1;
    step();
    low_phase();
    recal = 1'b0;
    step();
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================

  task automatic offset_case(input string name);
    logic [4:0] code;
    integer     ready_edge;
    real        residual;
    real        pattern[];

    begin_case();
    power_up();
    calibrate(code, ready_edge);
    judge_code(code, residual);
    pattern = '{5.0e-3, -5.0e-3, -5.0e-3, 5.0e-3};
    decide(pattern, 4);
    end_case(name, $sformatf("offset %+.3f mV, code %s, residual %+.3f mV, %0d judged, %0d held",
                             OFFSET * 1.0e3, code_text(code), residual * 1.0e3, judged, held));
  endtask

  // Zero inputs after READY meet v_od = 0 when the residual is exactly zero
  task automatic special_case(input string name, input bit zero_inputs);
    logic [4:0] code;
    integer     ready_edge;
    real        residual;
    real        pattern[];

    begin_case();
    power_up();
    calibrate(code, ready_edge);
    judge_code(code, residual);
    decide_pattern();
    if (zero_inputs) begin
      pattern = '{0.0, 0.0, 5.0e-3, 0.0, -5.0e-3, 0.0};
      decide(pattern, 6);
      check(held == 4, $sformatf("%0d decisions at zero overdrive, expected 4", held));
    end
    end_case(name, $sformatf("offset %+.4f mV, code %s, residual %+.4f mV",
                             OFFSET * 1.0e3, code_text(code), residual * 1.0e3));
  endtask

  task automatic decisions_case(input string name);
    logic [4:0] code;
    integer     ready_edge;
    real        residual;

    begin_case();
    power_up();
    calibrate(code, ready_edge);
    judge_code(code, residual);
    decide_pattern();
    decide_pattern();
    end_case(name, $sformatf("offset %+.3f mV, code %s, residual %+.3f mV, %0d judged, %0d held",
                             OFFSET * 1.0e3, code_text(code), residual * 1.0e3, judged, held));
  endtask

  task automatic ready_case(input string name);
    logic [4:0] code;
    integer     ready_edge;
    real        residual;

    begin_case();
    power_up();
    calibrate(code, ready_edge);
    judge_code(code, residual);
    check(judged == 1, $sformatf("%0d decisions judged at READY, expected 1", judged));
    end_case(name, $sformatf("READY at E%0d, %0d edges with en high", ready_edge, ready_edge + 1));
  endtask

  // Power-down with the clock stopped low, then a wake whose first decision
  // has the sign opposite to the last one before power-down
  task automatic wake_case(input string name);
    logic [4:0] code;
    integer     ready_edge;
    real        residual;
    real        pattern[];
    bit         searched;
    logic       ready_e1, ready_e2, ready_e3;
    integer     judged_sleep;

    begin_case();
    power_up();
    calibrate(code, ready_edge);
    judge_code(code, residual);
    pattern = '{-5.0e-3, 5.0e-3, 5.0e-3};
    decide(pattern, 3);

    low_phase();
    en = 1'b0;
    step();
    #1;
    check(pd_pin === 1'b1 && ready_pin === 1'b0, "pd or READY after en fell");
    low_phase();
    clock_on = 1'b0;
    #200;
    check(clk === 1'b0 && trim_pin === code, "code lost while the clock was stopped");

    vdiff        = -5.0e-3;
    en           = 1'b1;
    judged_sleep = judged;
    #1;
    clock_on = 1'b1;
    step();
    ready_e1 = ready_pin;
    searched = (cal !== 1'b0);
    step();
    ready_e2 = ready_pin;
    step();
    ready_e3 = ready_pin;
    check(ready_e1 === 1'b0 && ready_e2 === 1'b0, "READY high at the capture of E1 or E2");
    check(ready_e3 === 1'b1, "READY low at the capture of E3");
    check(comp === 1'b0 && judged == judged_sleep + 1, "E2 decision after the wake");
    check(!searched && cal_pin === 1'b0 && trim_pin === code, "new search or code changed at the wake");
    pattern = '{5.0e-3, -5.0e-3};
    decide(pattern, 2);
    end_case(name, $sformatf("code %s kept, READY low at E1 and E2, high at E3", code_text(code)));
  endtask

  // recal during power-down, then en: a full search renews the code
  task automatic recal_case(input string name);
    logic [4:0] code, renewed;
    integer     ready_edge, renewed_edge;
    real        residual;

    begin_case();
    power_up();
    calibrate(code, ready_edge);
    renew();
    check(controller.valid === 1'b0, "valid flag kept after recal");
    calibrate(renewed, renewed_edge);
    check(renewed === code, $sformatf("renewed code %s", code_text(renewed)));
    judge_code(renewed, residual);
    decide_pattern();
    end_case(name, $sformatf("code %s renewed, READY at E%0d", code_text(renewed), renewed_edge));
  endtask

  // en seen low at edge E<stop> of a search
  task automatic abort_case(input string name, input integer stop);
    logic [4:0] code, again;
    integer     ready_edge, first_edge;
    bit         kept;

    begin_case();
    power_up();
    calibrate(code, ready_edge);
    renew();

    low_phase();
    en         = 1'b1;
    first_edge = edge_count + 1;
    while (edge_count < first_edge + stop - 1)
      step();
    low_phase();
    en = 1'b0;
    step();
    kept = (stop > 20);
    check(edge_count == first_edge + stop, "edge count");
    check(pd === 1'b1 && ready === 1'b0 && cal === 1'b0, "pd, cal or READY after en fell");
    check(controller.valid === kept, $sformatf("valid flag %b", controller.valid));
    check(kept ? trim === code : trim === 5'd0, $sformatf("code %s left", code_text(trim)));
    #1;
    check(pd_pin === 1'b1, "pd pin low after en fell");
    repeat (3) step();

    if (kept) begin
      low_phase();
      en = 1'b1;
      repeat (2) step();
      check(ready_pin === 1'b0 && cal === 1'b0, "search or early READY after a complete calibration");
      step();
      check(ready_pin === 1'b1 && trim_pin === code, "no wake after a complete calibration");
    end else begin
      calibrate(again, ready_edge);
      check(again === code, $sformatf("code %s after the full search", code_text(again)));
    end
    decide_pattern();
    end_case(name, kept ? "search complete, code kept" : "search abandoned, full search after");
  endtask

  // rst_n asserted in the low or high phase during calibration or decisions
  task automatic reset_case(input string name, input bit during_decisions, input bit high_phase);
    logic [4:0] code, again;
    integer     ready_edge;
    real        residual;
    real        pattern[];

    begin_case();
    power_up();
    if (during_decisions) begin
      calibrate(code, ready_edge);
      pattern = '{5.0e-3, -5.0e-3, 5.0e-3};
      decide(pattern, 3);
    end else begin
      code = search_code(out, 1'b0);
      low_phase();
      en = 1'b1;
      repeat (10) step();
    end

    if (high_phase) begin
      @(posedge clk);
      #0.8;
    end else
      low_phase();
    rst_n = 1'b0;
    #0.01;
    check(pd === 1'b1 && cal === 1'b0 && trim === 5'd0 && ready === 1'b0,
          "controller outputs not at their reset values at once");
    #(OUTPUT_DELAY + 0.1);
    check(pd_pin === 1'b1 && cal_pin === 1'b0 && trim_pin === 5'd0 && ready_pin === 1'b0,
          "pins not at their reset values");

    // Release in a high phase, the low-phase reset held through one edge
    @(posedge clk);
    #1.7;
    rst_n = 1'b1;

    // en is still high, so the search starts at the third edge
    search(edge_count + 3, again, ready_edge);
    check(again === code, $sformatf("code %s after reset, %s before", code_text(again), code_text(code)));
    judge_code(again, residual);
    decide_pattern();
    end_case(name, $sformatf("reset in the %s phase, code %s", high_phase ? "high" : "low", code_text(again)));
  endtask

  // rst_n released, en raised or both, skew ns from a rising edge. A
  // release takes effect two edges after the first edge that sees it, and
  // en is seen by the first edge after it rises.
  task automatic near_edge_case(input string name, input real skew, input bit reset_release, input bit en_rise);
    logic [4:0] code;
    integer     ready_edge, near_edge, first_edge;
    real        residual;

    begin_case();
    rst_n    = 1'b0;
    clock_on = 1'b1;
    repeat (2) step();
    if (!reset_release) begin
      low_phase();
      rst_n = 1'b1;
      repeat (3) step();
    end
    if (!en_rise) begin
      low_phase();
      en = 1'b1;
      step();
    end

    // Edge near_edge is one period after the edge just passed
    near_edge = edge_count + 1;
    #(PERIOD - 0.1 + skew);
    if (reset_release)
      rst_n = 1'b1;
    if (en_rise)
      en = 1'b1;

    first_edge = (skew < 0.0 ? near_edge : near_edge + 1) + (reset_release ? 2 : 0);
    search(first_edge, code, ready_edge);
    judge_code(code, residual);
    decide_pattern();
    end_case(name, $sformatf("E0 at edge N+%0d, N the edge near the change, code %s, residual %+.3f mV",
                             first_edge - near_edge, code_text(code), residual * 1.0e3));
  endtask

  // One decision of every triple is disturbed (vote 1, 2 or 3)
  task automatic majority_case(input string name, input integer vote);
    logic [4:0] code, disturbed;
    integer     ready_edge, first_edge;

    begin_case();
    power_up();
    calibrate(code, ready_edge);
    renew();

    search_start = -1;
    fork
      calibrate(disturbed, ready_edge);
      for (int triple = 0; triple < 5; triple++) begin
        wait (search_start > 0);
        first_edge = search_start;
        // The capture at E(4 triple + vote + 1) reads vote number vote
        while (edge_count < first_edge + 4 * triple + vote)
          @(edge_count);
        low_phase();
        flip = 1'b1;
        @(negedge clk);
        flip = 1'b0;
      end
    join
    check(disturbed === code, $sformatf("code %s with vote %0d disturbed, %s without",
                                        code_text(disturbed), vote, code_text(code)));
    decide_pattern();
    end_case(name, $sformatf("code %s", code_text(disturbed)));
  endtask

endmodule

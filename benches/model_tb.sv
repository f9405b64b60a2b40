// ============================================================================
// model_tb.sv  Model delay after each clock edge, Icarus
// ============================================================================

`timescale 1ns / 1ps

module model_tb;

  // Fitted figures of one corner, set with -P
  parameter real OFFSET           = 0.0;
  parameter real TRIM_STEP        = 2.4e-3;
  parameter real TRIM_COMPRESSION = 0.020;
  parameter real T0               = 0.60;
  parameter real TAU              = 0.118;
  parameter real VDD              = 1.8;

  // Clock of the transistor benches
  localparam real PERIOD  = 5.0;    // ns
  localparam real DUTY    = 0.45;
  localparam real T_FIRST = 2.0;    // ns, first rising edge
  localparam real T_INPUT = 2.5;    // ns, input change ahead of its edge
  localparam real VCM     = 0.9;

  real    inp = VCM;
  real    inn = VCM;
  logic   clk = 1'b0;
  logic   out;
  logic   outb;

  real    levels [$];
  real    level;
  integer count;
  integer edge_index = -1;
  real    edge_time;
  real    change_time;
  logic   changed;
  integer file;
  string  path;

  el_comparator #(
    .OFFSET           (OFFSET),
    .TRIM_STEP        (TRIM_STEP),
    .TRIM_COMPRESSION (TRIM_COMPRESSION),
    .T0               (T0),
    .TAU              (TAU)
  ) dut (
    .inp (inp), .inn (inn), .vcm (VCM),
    .clk (clk), .pd (1'b0), .cal (1'b0),
    .trim_s (1'b0), .trim_m3 (1'b0), .trim_m2 (1'b0), .trim_m1 (1'b0), .trim_m0 (1'b0),
    .out (out), .outb (outb),
    .vdd (VDD), .vss (0.0)
  );

  // ==========================================================================
  // Decision record
  // ==========================================================================

  task automatic wait_until(input real time_ns);
    if (time_ns > $realtime)
      #(time_ns - $realtime);
  endtask

  task automatic report;
    if (changed)
      $display("decision %0d %0d %.4f", edge_index, out, change_time - edge_time);
    else
      $display("decision %0d %0d none", edge_index, out);
  endtask

  always @(posedge clk) begin
    if (edge_index >= 0)
      report();
    edge_index = edge_index + 1;
    edge_time  = $realtime;
    changed    = 1'b0;
  end

  always @(out)
    if (edge_index >= 0 && !changed) begin
      changed     = 1'b1;
      change_time = $realtime;
    end

  // ==========================================================================
  // Stimulus: one differential level in V per line of +decisions=FILE
  // ==========================================================================

  initial begin
    if (!$value$plusargs("decisions=%s", path)) begin
      $display("Error: no +decisions=FILE");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("Error: cannot read %s", path);
      $finish;
    end
    while ($fscanf(file, "%f\n", level) == 1)
      levels.push_back(level);
    $fclose(file);
    count = levels.size();

    for (int index = 0; index < count; index++) begin
      wait_until(T_FIRST + index * PERIOD - T_INPUT);
      inp = VCM + levels[index] / 2;
      inn = VCM - levels[index] / 2;
      wait_until(T_FIRST + index * PERIOD);
      clk = 1'b1;
      wait_until(T_FIRST + (index + DUTY) * PERIOD);
      clk = 1'b0;
    end

    wait_until(T_FIRST + count * PERIOD);
    report();
    $finish;
  end

endmodule

// ============================================================================
// el_cal_reset_tb.sv  Unknown outputs of el_cal under reset
// ============================================================================

`timescale 1ns / 1ps

module el_cal_reset_tb;

  logic       clk;
  logic       rst_n;
  logic       en;
  logic       recal;
  logic       comp;
  logic       pd;
  logic       cal;
  logic [4:0] trim;
  logic       ready;

  integer checks  = 0;
  integer unknown = 0;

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

  function automatic logic level(input integer index);
    return (index == 0) ? 1'bx : (index == 1) ? 1'b0 : 1'b1;
  endfunction

  task automatic count();
    logic [7:0] outputs;
    #1;
    outputs = {pd, cal, trim, ready};
    checks  = checks + 1;
    for (int index = 0; index < 8; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz)
        unknown = unknown + 1;
  endtask

  task automatic clock_cycle();
    clk = 1'b1;
    count();
    clk = 1'b0;
    count();
  endtask

  initial begin
    // Nonblocking, so the controller's process is already waiting when
    // rst_n leaves X at time zero
    rst_n <= 1'b0;
    count();

    // Clock unknown, low and high with every other input unknown
    clk = 1'b0;
    count();
    clock_cycle();
    clk = 1'bx;
    count();
    clk = 1'b0;
    count();

    // Every level of en, recal and comp, one clock cycle each
    for (int en_level = 0; en_level < 3; en_level++)
      for (int recal_level = 0; recal_level < 3; recal_level++)
        for (int comp_level = 0; comp_level < 3; comp_level++) begin
          en    = level(en_level);
          recal = level(recal_level);
          comp  = level(comp_level);
          count();
          clock_cycle();
        end

    // Clock through X with the inputs known, then unknown again
    clk = 1'bx;
    count();
    clk = 1'b1;
    count();
    {en, recal, comp} = 3'bxxx;
    clk = 1'bx;
    count();

    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

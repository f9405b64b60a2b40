// ============================================================================
// el_cal_cosim.sv  Controller wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ps / 1ps

// One input and one output vector keep the port map fixed. The d_cosim port
// lists name their nodes most significant bit first.
module el_cal_cosim (
  input  logic [4:0] din,
  output logic [7:0] dout
);

  logic       pd;
  logic       cal;
  logic [4:0] trim;
  logic       ready;

  el_cal controller (
    .clk   (din[4]),
    .rst_n (din[3]),
    .en    (din[2]),
    .recal (din[1]),
    .comp  (din[0]),
    .pd    (pd),
    .cal   (cal),
    .trim  (trim),
    .ready (ready)
  );

  assign dout = {pd, cal, trim, ready};

endmodule

// test_ctrl_cosim: the test-mode controller as ngspice's d_cosim sees it (Icarus Verilog, "ivlng").
// d_cosim joins the top module's ports in the order declared, one input vector and one output vector,
// each vector's first element being the port's most significant bit:
//   inputs  [clk rst_n strobe]                                = din[2:0]
//   outputs [hold ten tsel1 tsel0 busy step2 step1 step0]    = dout[7:0]
// count and dwell are the tester's static words; the bench picks them at compile time
// (iverilog -Ptest_ctrl_cosim.COUNT=... -Ptest_ctrl_cosim.DWELL=...). Not part of the IP.
`timescale 1ns / 1ps

module test_ctrl_cosim #(
  parameter int unsigned COUNT = 16,  // CI: a short hold, 16 clocks between the pedestal and droop reads
  parameter int unsigned DWELL = 4    // CI: each read 4 clocks (200 ns) on the pin
) (
  input  wire [2:0] din,
  output wire [7:0] dout
);

  logic       hold, ten, busy;
  logic [1:0] tsel;
  logic [2:0] step;

  test_ctrl u_ctrl (
    .clk    (din[2]),
    .rst_n  (din[1]),
    .strobe (din[0]),
    .count  (15'(COUNT)),
    .dwell  (8'(DWELL)),
    .hold   (hold),
    .ten    (ten),
    .tsel   (tsel),
    .busy   (busy),
    .step   (step)
  );

  assign dout = {hold, ten, tsel, busy, step};

endmodule

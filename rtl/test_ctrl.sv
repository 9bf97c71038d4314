// test_ctrl: Ledsam's test-mode controller. On a tester strobe it stops the S/H sampling (hold) for a
// set number of clocks and steers the test path's mux (ten, tsel) through the reads of one droop test.
//
// Operation (architecture.md, the controller):
// - strobe is asynchronous: a two-flop synchroniser, then an edge detector (s2 & ~s3). The synchroniser
//   comes out of reset at 1, so a strobe left high across a reset does not start a hold; a strobe must
//   be seen low, synchronised, before its next rise counts.
// - At the falling edge of clk (the start of a hold phase) where the edge detector fires and the
//   controller is idle, hold, ten and busy rise together with step 1 (tsel 00). A rise while busy is
//   ignored. Seen by the first register at falling edge F, the strobe raises hold at F + 2 clocks.
// - Steps, each a whole number of clocks: 1 pedestal voutp (dwell, tsel 00), 2 pedestal voutn (dwell,
//   01), 3 counting (count, 00), 4 droop voutp (dwell, 00), 5 droop voutn (dwell, 01), 6 vcm (dwell,
//   10); then hold, ten, busy and step fall together at a falling edge and tsel returns to 00.
//   A hold lasts 5 * dwell + count clocks; 0 in count or dwell acts as 1. count and dwell are read when
//   their step begins (static words from the tester).
// - count is a 15-bit word (R33): the longest hold, 32767 + 5 * 255 = 34042 clocks (1.70 ms), is what
//   the S/H holds at every corner. The top plates' common mode drifts with the OTA input pair's gate
//   tunnelling (20.1 mV/ms at ff_cold), which takes the OTA tail's margin; projected from the long_hold
//   bench's 5 us hold it is 8.7 mV at ff_cold at the end of 34042 clocks and -24.3 mV at the end of a
//   16-bit word's 66810 (signoff sim signoff/ledsam.toml long_hold --corner ff_cold; docs/design-notes.md).
// - Every register is clocked on clk's falling edge, so hold changes only while clk is low (clk-to-q
//   is some hundreds of ps against the 25 ns low phase). hold, ten, busy, tsel and step are registers
//   of their own, so no output glitches when the step changes.
// - rst_n clears every register at once (asynchronously); its release passes a two-flop synchroniser
//   and takes effect at the second falling edge of clk after it.
module test_ctrl (
  input  logic        clk,     // the S/H's sampling clock, 20 MHz, 50 % duty: high = track, low = hold
  input  logic        rst_n,   // asynchronous reset, active low (its release synchronised to clk)
  input  logic        strobe,  // tester strobe, asynchronous, active high: a rising edge starts one test hold
  input  logic [14:0] count,   // clocks of hold between the pedestal reads and the droop reads, 1..32767 (0 acts as 1)
  input  logic [7:0]  dwell,   // clocks that each read stays on the pin, 1..255 (0 acts as 1)
  output logic        hold,    // to the S/H: 1 stops sampling; rises and falls only while clk is low
  output logic        ten,     // test-path enable (the follower and the mux)
  output logic [1:0]  tsel,    // mux select: 00 voutp, 01 voutn, 10 vcm, 11 vss
  output logic        busy,    // 1 from the strobe's capture until hold is released (status for the tester)
  output logic [2:0]  step     // the read on the pin: 0 idle, 1 pedestal voutp, 2 pedestal voutn,
                               // 3 counting (voutp on the pin), 4 droop voutp, 5 droop voutn, 6 vcm
);

  localparam logic [2:0] IDLE = 3'd0, PED_P = 3'd1, PED_N = 3'd2, COUNTING = 3'd3,
                         DROOP_P = 3'd4, DROOP_N = 3'd5, VCM = 3'd6;

  // reset: asserted at once, released at the second falling edge after rst_n rises
  logic rst_meta, rst_q;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) {rst_q, rst_meta} <= 2'b00;
    else        {rst_q, rst_meta} <= {rst_meta, 1'b1};

  // strobe: two-flop synchroniser and the edge detector's delayed copy, all set in reset
  logic s1, s2, s3;
  always_ff @(negedge clk or negedge rst_q)
    if (!rst_q) {s3, s2, s1} <= 3'b111;
    else        {s3, s2, s1} <= {s2, s1, strobe};
  wire rise = s2 & ~s3;

  // the step and the clocks left in it (the step ends on the clock where left is 1, or 0 for a word of 0)
  logic [2:0]  step_q, step_d;
  logic [14:0] left_q, left_d;
  wire last = (left_q[14:1] == 14'd0);

  always_comb begin
    step_d = step_q;
    if (step_q == IDLE) begin
      if (rise) step_d = PED_P;
    end else if (last) begin
      step_d = (step_q == VCM) ? IDLE : step_q + 3'd1;
    end
    if (step_d != step_q) left_d = (step_d == COUNTING) ? count : {7'd0, dwell};
    else if (step_q != IDLE) left_d = left_q - 15'd1;
    else left_d = left_q;
  end

  always_ff @(negedge clk or negedge rst_q)
    if (!rst_q) begin
      step_q <= IDLE;
      left_q <= 15'd0;
    end else begin
      step_q <= step_d;
      left_q <= left_d;
    end

  // the outputs, each its own register, from the next step
  logic       on_q;
  logic [1:0] tsel_q, tsel_d;
  always_comb
    case (step_d)
      PED_N, DROOP_N:                      tsel_d = 2'b01;  // voutn
      VCM:                                 tsel_d = 2'b10;  // vcm
      IDLE, PED_P, COUNTING, DROOP_P:      tsel_d = 2'b00;  // voutp
      default:                             tsel_d = 2'b00;
    endcase
  always_ff @(negedge clk or negedge rst_q)
    if (!rst_q) begin
      on_q   <= 1'b0;
      tsel_q <= 2'b00;
    end else begin
      on_q   <= (step_d != IDLE);
      tsel_q <= tsel_d;
    end

  assign hold = on_q;
  assign ten  = on_q;
  assign busy = on_q;
  assign tsel = tsel_q;
  assign step = step_q;

endmodule

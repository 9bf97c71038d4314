# test_ctrl: the test-mode controller

Synthesisable SystemVerilog (rtl/test_ctrl.sv) on ihp-sg13g2's standard cells. On a tester strobe it
stops the S/H's sampling for a set number of clocks and steers the test path's mux through the reads
of one droop test: the pedestal (voutp, voutn), the hold, the droop (voutp, voutn) and vcm.

| parameter | value |
|---|---|
| clock | clk, the S/H's sampling clock, 20 MHz (50 ns), 50 % duty; every register on its falling edge |
| hold length | 5 * dwell + count clocks: dwell 1..255, count 1..32767 (0 acts as 1); 6 clocks (0.3 us) to 34042 (1.70 ms), the longest hold the S/H holds at every corner (R33: the OTA tail's margin, the S/H's datasheet, Test mode) |
| latency | hold rises two clocks after the falling edge at which the first synchroniser flop sees strobe high |
| reset | rst_n low clears every output at once; its release passes two flops (rst_q) that let go at clk's second falling edge after it, and the controller runs from the third, the first at which it samples strobe |
| cells | 167 after synthesis (26 flip-flops), 236 placed with the clock tree and repair buffers (with the 16-bit count before R33: 206, 27, 277) |
| area | 3202 um2 of cells in a 100 x 100 um core, 137.6 x 137.6 um with the supply rings (3658 um2 with the 16-bit count) |

## Pins

| pin | dir | function |
|---|---|---|
| clk | in | sampling clock: high = track, low = hold |
| rst_n | in | asynchronous reset, active low; release synchronised to clk (two flops) |
| strobe | in | asynchronous; a rising edge starts one test hold (two-flop synchroniser and edge detector) |
| count[14:0] | in | clocks of hold between the pedestal reads and the droop reads (15 bits since R33) |
| dwell[7:0] | in | clocks that each read stays on the pin |
| hold | out | to the S/H: 1 stops sampling; rises and falls only at a falling edge of clk |
| ten | out | test-path enable (the follower and the mux), equal to hold |
| tsel[1:0] | out | mux select: 00 voutp, 01 voutn, 10 vcm (11, vss, is not used by the sequence) |
| busy | out | 1 from the strobe's capture (with hold) until hold is released |
| step[2:0] | out | the read on the pin: 0 idle, 1-6 as below |

## Sequence

The outputs just after each falling edge of clk (the start of a hold phase), dwell 1 and count 4 (from the bench's
reference model and the RTL, which agree edge by edge); F is the edge at which the synchroniser's first
flop first sees strobe high:

| edge | F | F+1 | F+2 | F+3 | F+4 | F+5 | F+6 | F+7 | F+8 | F+9 | F+10 | F+11 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hold, ten, busy | 0 | 0 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 0 |
| step | 0 | 0 | 1 | 2 | 3 | 3 | 3 | 3 | 4 | 5 | 6 | 0 |
| tsel | 00 | 00 | 00 | 01 | 00 | 00 | 00 | 00 | 00 | 01 | 10 | 00 |

| step | read | tsel | clocks |
|---|---|---|---|
| 1 | pedestal, voutp | 00 | dwell |
| 2 | pedestal, voutn | 01 | dwell |
| 3 | counting (voutp on the pin) | 00 | count |
| 4 | droop, voutp | 00 | dwell |
| 5 | droop, voutn | 01 | dwell |
| 6 | vcm | 10 | dwell |

The pedestal of voutp is the pin at the end of step 1; the droop is the pin at the end of step 4 minus
that, over count + 2 * dwell clocks. A strobe while busy is ignored, and so is one held high across the
end of a hold or a reset's release: the synchronised strobe must be seen low before its next rise counts.
After a reset the first sample of strobe is at the third falling edge of clk after rst_n rises, so a
strobe that rises before that edge, and is still high at it, starts no hold.
count and dwell are read when their step begins; the tester keeps them still during a hold.

## Results

| row | limit | value | run |
|---|---|---|---|
| logic_bench, test_ctrl.failures | 0 | 0 (103754 checks, 259 holds, 360 release cases; 169290 checks with the 16-bit count's 65535) | `signoff sim signoff/ledsam.toml test_ctrl --corner tt --out build/signoff/test_ctrl` |
| logic_reset, test_ctrl.reset_unknowns | 0 | 0 | the same |
| logic_slack_slow, wns_slow_ns (setup 14.375, hold 0.367) | >= 0 ns | 0.3674 (0.3995 with the 16-bit count) | `signoff sim signoff/ledsam.toml test_ctrl_flow --corner tt` |
| logic_slack_fast, wns_fast_ns (setup 14.699, hold 0.095) | >= 0 ns | 0.0946 (0.1096 with the 16-bit count) | the same |
| logic_route_violations, test_ctrl_flow.violations | 0 | 0 (router DRC 0, antenna nets 0) | the same |

The slack is OpenSTA's on the routed block with the flow's RCX parasitics, at the slow (1.08 V, 125 C)
and at the fast (1.32 V, -40 C) Liberty, each alone, with a 5 % derate (early 0.95, late 1.05),
recovery and removal included, and the SDC's 0.1 ns clock uncertainty. The worst setup path is a count
bit into the down-counter (the words are given 10 ns after clk rises, read at its fall); the worst hold
path is a counter bit into itself at the fast corner. The bench's catches (fault and mutant) are under
Bench below.

The figures are the 15-bit count's (R33, 2026-12-21: the bench 2.5 s of user time, the flow 123 s of
wall time and 109 s of user time on the busy machine); the worst paths named above are from the
16-bit count's runs.
The flow (flow/test_ctrl/run.sh, ORFS for ihp-sg13g2, two threads) took 130 to 157 s of wall time and
142 to 173 s of user plus 20 to 21 s of system CPU in two such runs (the slower beside the bench and
other work); the bench, 3.5 s. Both runs gave the same figures. With its release cases the bench
takes 2.7 s of wall time and 2.5 s of user time (`bash benches/cmd/test_ctrl.sh` on the busy machine).

## Bench

rtl/tb_test_ctrl.sv runs the controller beside a reference model written from the sequence above, not
from the RTL, and compares every output with it 1 ns after each edge of clk, both edges. Any change of
hold while clk is high is a failure; reset_unknowns counts output bits that are X or Z while rst_n is
low and in the four clocks after the controller starts to run. In the model, rst_n's release passes the
synchroniser's two flops, which let go at the second falling edge after it; the controller runs from
the third, where it first samples strobe. Every case comes from one fixed seed, so a run repeats
exactly. It covers:

- the sequence: dwell and count of 0, 1, 2, small values, 255 and a count of 32767; strobes at random
  phases, short strobes, a second strobe while busy, a strobe held high past the hold, a strobe right
  after a hold; a reset in the middle of a hold, and a strobe held high across a reset's release;
- strobes around a reset's release (R29), 360 cases. Releases at ten phases against the falling edge
  before them: 1 ps, 20 ps and 1 ns after it, one random in the low phase, 1 ps either side of the
  rising edge, one random in the high phase, and 1 ns, 20 ps and 1 ps before the next falling edge (E1).
  At each, 28 strobes low across the release that rise before E1, inside each clock from E1 to E4, and
  1 ps, 20 ps and 1 ns either side of E1, E2, E3 and E4, each high over 1, 2 or 5 falling edges and
  falling from 1 ps after the last of them to 1 ps before the next; and 8 strobes high across the
  release that fall at one such time and rise again at a later one. Each case's count of holds is
  also checked against the count its schedule gives by the rule above (a sample high after a sample
  low, from the third edge on), a check of the model itself.

No change of strobe or rst_n falls on the very instant of a falling edge: in zero-delay simulation that
is a race between the model and the flops (docs/design-notes.md, "Controller bench: a strobe changed
on a clock edge read as a missed hold"); 1 ps away from it is not.

A fault and a mutant, each a patch applied to a copy, must fail it:

| patch | what it breaks | failures | reset_unknowns | checks | run |
|---|---|---|---|---|---|
| none (the controller) | | 0 | 0 | 169290 | `bash benches/cmd/test_ctrl.sh` (`make rtl-test`) |
| tests/mutants/test_ctrl_no_reset_sync.patch | rst_q replaced by rst_n in every reset: the controller runs from the first falling edge after a release | 2893 | 0 | 169290 | `.venv/bin/python -m pytest -q tests/test_ctrl_mutants.py` (2 passed: the copy with the patch applied by `git apply` and the copy without it, each through `bash benches/cmd/test_ctrl.sh`) |
| tests/faults/test_ctrl_release_clk_high.patch | the output registers on clk's rising edge | 2049 | 0 | 169290 | `git apply` on a copy, then `bash benches/cmd/test_ctrl.sh` there (the fault that the sign-off applies) |

The mutant is caught only by the release cases: strobes seen low at the first or second falling edge
after a release and high at the next start a hold in it and none in the controller (every case whose
strobe is low at E1 and high at E2, or low at E2 and high at E3). Strobes that rise before E1, or
after E3, are alike in both. The bench before the release cases passed the mutant: 0 failures and 0
reset_unknowns over 154296 checks (the fault gave 849 there).

## Layout

![test_ctrl, routed](layout_test_ctrl.png)

## Views

| view | where |
|---|---|
| RTL | rtl/test_ctrl.sv |
| bench (reference model, every output at both clock edges) | rtl/tb_test_ctrl.sv, run by benches/cmd/test_ctrl.sh (`make rtl-test`) |
| mutants of the bench | tests/mutants/*.patch, run by tests/test_ctrl_mutants.py (`make test`) |
| flow | flow/test_ctrl/ (config.mk, constraint.sdc, make_tracks.tcl, fastroute.tcl, run.sh; `make flow`) |
| timing and violations | benches/cmd/test_ctrl_flow.sh with benches/cmd/test_ctrl_sta.tcl |

# Ledsam design notes

Each design failure met, with its cause and its fix. "First-cut block bench" is a block's own
design bench, run while the block was sized and not kept in the repository; every other run is
named by its command.

## 2026-12-19 Bootstrap: plain replica sink drifts with the replica's source
Failed: replica sink current +2.3 % (L = 4u) to +8 % (L = 1u) over vs 0.3-0.9 V at ff_hot and ss_hot, about 1.2-4 % R_on spread.    Run: first-cut block bench (replica sink sweep)
Cause: hv nMOS output conductance; with only 0.3 V at the replica's source a normal cascode (about 1 V) does not fit.
Fix: low-voltage cascode mirror in weak inversion (bottom 0.5 uA/um L = 1u, cascode L = 1u, its gate from a 3u/1u diode at 10 uA), replica current cut to 60 uA: drift 0.5-0.64 % over all corners; R_on spread in the whole cell 0.10-0.66 %.

## 2026-12-19 Bootstrap: pMOS-only transfer switch too resistive at low gate voltage
Failed: 4.05 kohm passing 1.4 V at tt (W = 20u, body at vddh).    Run: first-cut block bench (transfer switch)
Cause: the pMOS has only 1.4 V of Vsg with 1.9 V of back bias (|Vtp| about 1 V); Ms's gate goes down to 1.36 V (ff_hot, vin 0.3 V).
Fix: a transfer gate, pMOS 24u on tonb and nMOS 8u on ton: 290-590 ohm over 1.2-2.7 V at every corner.

## 2026-12-19 Bootstrap op amp: too slow, low phase margin
Failed: loaded GBW 110.7 MHz at tt (90.4 MHz at ss_hot), loop PM 59.6 deg at tt; with Cc cut for 150 MHz the PM fell to 57 deg, 51 deg with Rz 1 kohm.    Run: first-cut block bench (loop gain)
Cause: Cc 0.4 pF for gm1 0.5 mS; the output pole, gm6 (about 1 mS at 120 uA) over the 0.2 pF gate load plus Cc, sat near 500 MHz.
Fix: second stage at 180 uA, Cc 0.296 pF, Rz 4.18 kohm (rppd 1u x 16u), so the zero lands under the output pole: GBW 214 MHz at tt, 180 MHz at ss_hot; loop PM 73 deg at tt, 67 deg at ff_cold (worst).

## 2026-12-19 Bootstrap: the operating point with Ms on fell back to a transient one
Failed: "Transient op" in the log with ton held high, at tt and ss_cold.    Run: first-cut block bench (track distortion)
Cause: in track the dummy Md's gate is left floating (by design: its charge helps turn Ms on at the track edge), so nothing holds it at DC.
Fix: the block bench starts in hold, where Md's gate is driven; the whole circuit's benches power up with no operating point (see the whole-circuit note below).

## 2026-12-19 OTA: nMOS gain booster latched
Failed: the nMOS booster railed at vdd and put its cascode in triode, at tt.    Run: first-cut block bench (OTA operating point)
Cause: the booster was wired non-inverting.
Fix: its inputs swapped: out = A (ref - in).

## 2026-12-19 OTA: gain 67 dB and PM 57 deg at tt
Failed: DC gain 67 dB, loop PM 57 deg at tt.    Run: first-cut block bench (hold-loop gain)
Cause: the fold sink sat at the triode edge (L = 0.5u at Vds 0.13 V), and the booster mirrors (L = 1u) put poles near the loop's UGF.
Fix: a higher vrefn (sink Vds 0.21 V), sinks at L = 0.8u, booster mirrors at L = 0.5u.

## 2026-12-19 OTA: gain 63.5 dB at ss_cold
Failed: DC gain 63.5 dB at ss_cold (floor 64 dB at +-0.225 V, 70 dB mid-swing).    Run: first-cut block bench (DC gain against output level)
Cause: the top pMOS current source in triode at vdd 1.08 V.
Fix: wider 8u fingers (Vdsat 0.12 V) and vcpb retuned: 72.6 dB mid-swing, 70.1 dB at +-0.225 V, ss_cold; the pMOS booster's input pair, also in triode, resized.

## 2026-12-19 OTA: PM 46-52 deg at tt from the booster loop
Failed: hold-loop PM 46-52 deg at tt.    Run: first-cut block bench (hold-loop gain)
Cause: the nMOS booster's own loop peaked near 200 MHz, at the main loop's UGF.
Fix: 200 fF (cap_cmim) at each nMOS booster's output: PM 76 deg.

## 2026-12-19 OTA benches: gate leakage moved the operating point through the DC paths
Failed: the AC bench's operating point shifted across its 1 Tohm and 1 Gohm DC paths, at tt.    Run: first-cut block bench (hold-loop gain)
Cause: about 50 pA of gate leakage into the floating top plates.
Fix: inductors as the DC paths (in benches/ota_loop.sp and benches/noise.sp, 1 TH: 1 GH would resonate with the top plate at 3.4 kHz, inside the noise band).

## 2026-12-19 Clock generator: clk fall to p2 high too slow
Failed: clk fall to p2 high 1.92 ns at ss_hot (vdd 1.08 V, vddh 3.0 V), 1.29 ns at tt; limit 1.5 ns at ss_hot.    Run: first-cut block bench (phase edges)
Cause: seven hv stages after the level shifter, each about 0.2 ns at ss_hot; the level shifter's node drove three gates (about 30 fF), and p2 waited for the shifter's slow (weak pull-up, about 1 ns) side.
Fix: T from the fast side of the shifter, whose node drives one inverter; p1e made by one NOR3 driver; p1 and ton from a local inverter of p1e; p2 made by one NOR3 (inputs T, ton, p1) driving its own 0.2 pF: 1.29 ns at ss_hot, 0.89 ns at tt.

## 2026-12-19 Bias generator: output currents followed vdd
Failed: 6 % spread of the output currents over vdd 1.08-1.32 V at tt (boot 19.48-20.72 uA).    Run: first-cut block bench (output currents)
Cause: plain lv nMOS sinks at Vds = vdd - Vsg; the lv nMOS has an Early voltage of only about 6 V even at L = 4u.
Fix: a self-biased (Sooch) cascode in the reference, and the same lv cascode on every sink: 0.3-0.6 % at tt.

## 2026-12-19 Bias generator: cascodes squeezed at ss_cold, diode cascode in triode at ff_hot
Failed: 3.1 % spread at ss_cold; then, with wider mirrors, copies 3-4 % high at ff_hot.    Run: first-cut block bench (output currents)
Cause: at vdd 1.08 V the hv cascode left its lv drain only 0.24-0.30 V; with deep weak-inversion mirrors the mirror Vgs fell to 0.19 V at ff_hot and the diode-side cascode went into triode.
Fix: mirror 8u/4u, cascode 16u/1u, Sooch resistor about 10 kohm, hv cascodes 48u, lv pMOS units 16u/1u: 0.3-1.2 % at all five corners.

## 2026-12-19 Whole circuit: no DC operating point
Failed: "Timestep too small; trouble with node iref" and no operating point in every transient bench, at tt, nominal and all 30 mismatch samples.    Run: signoff sim signoff/ledsam.toml offset --corner tt
Cause: nodes that only capacitors and gates hold make the matrix singular at DC: the CMFB's gate node (its switched capacitors with the clocks still), the dummy switches' gates in track, the tester pin and the follower with ten = 0; the clock generator's latches then need source stepping.
Fix, first try: start in hold (clk low), .ic on the outputs and the CMFB gate, 1 Tohm from every node to ground (rshunt), the tester pin seen through 100 Mohm (a tester's high-impedance input). The operating point then converged at tt by source stepping, but at ss_cold only by ngspice's transient fallback (sign-off run, sfdr bench), and more iterations (itl1, itl6 500) mended ss_cold and broke tt and ss_hot (ngspice -b on the sfdr decks of that run): a DC solution found or not by chance of corner.
Fix: the transient benches power up: the supplies ramp from 0 in 20 ns, the transient starts from .ic with no operating point (uic); the output common mode is within 1 mV from the 11th held sample at tt, and no bench samples before. The AC benches (noise, ota_loop) keep rshunt, whose noise is negligible, and converge at every corner of the sign-off run.

## 2026-12-19 Whole circuit: noise over the row at tt
Failed: noise 202 uV at tt (hold 189 uV, sampled 73 uV) against 200 uV.    Run: signoff sim signoff/ledsam.toml noise --corner tt
Cause: the hold-phase noise is broadband (1 MHz to 10 GHz: 186 uV; 1 kHz to 1 MHz: 32 uV), set by the output capacitance and the OTA's noise factor, with only the ADC's 1 pF on each output.
Fix: 0.5 pF of cap_cmim on each OTA output (Cn in cells/ota.spice): hold 165 uV, noise 180 uV at tt. (1 pF would give 165 uV in all, at more settling time.)

## 2026-12-19 Whole circuit: noise over the row at ff_hot
Failed: noise 205.0 uV at ff_hot (hold 187.4 uV) against 200 uV, with Cn = 0.5 pF; 167-190 uV at the other corners.    Run: signoff run signoff/ledsam.toml
Cause: kT rises by 19 % from 27 C to 85 C and the fast corner's capacitors are the smallest (bcs).
Fix: Cn = 1.0 pF a side: noise 189.5 uV at ff_hot (signoff sim signoff/ledsam.toml noise --corner ff_hot); settling at ss_hot 15.8 ns against 22 ns (signoff sim signoff/ledsam.toml settle --corner ss_hot).

## 2026-12-19 Transient benches: too slow for sign-off
Failed: 14 s of simulation a clock cycle at tt; the tester-path bench, 750 cycles, would take over 2 hours a corner.    Run: ngspice -b on the offset bench's deck from build/signoff/ledsam.sim.offset
Cause: vntol 1e-7 and chgtol 1e-16 beside reltol 1e-4 forced about 1900 time points a cycle; and the tester-path bench kept the clock running through every 4 us read.
Fix: ngspice's default vntol and chgtol (reltol stays 1e-4): about 5 s a cycle; the tester-path bench stops the clock while the tester reads a held sample (56 clocked cycles in all). The sfdr bench's settings still read 117 dB on the ideal S/H (tests/test_bench_methods.py).

## 2026-12-19 Planted fault for R9 crashed instead of failing
Failed: the fault that removed the top plates' DC paths from the noise bench gave no value at ss_hot and one more corner (the operating point failed) and so caught nothing there; signoff: "no item of spec:noise went from pass to fail".    Run: bash .ci/run (its signoff run, faults check)
Cause: with the top plates left to the 1 Tohm shunts the OTA's inputs sit near 0 V, where the operating point is found at some corners and not at others; a crash is no catch.
Fix: the planted fault removes the CMFB's DC equivalent instead (tests/faults/noise_no_cmfb_dc_path.patch): the operating point converges at every corner, with the output common mode 480-720 mV off vcm, and the deck turns vn_uv into 1e6 at all five (signoff sim signoff/ledsam.toml noise --corner each, on a patched copy).

## 2026-12-19 Bench method check: ideal switches off in .ac and .noise
Failed: beta read 3e-5 on the ideal S/H in the noise bench.    Run: pytest tests/test_bench_methods.py
Cause: ngspice 45 takes its own sw switch model as off in .ac and .noise, whatever the control voltage.
Fix: the ideal stand-in's switches are a 20 ohm resistor in series with a B-source conductance; beta 0.800, sampled noise 71.2 uV against 2kT/(beta Cs) = 72.0 uV.

## 2026-12-20 Layout of the bootstrap: first DRC of boot_switch
Failed: TGO.a (1), V2.b1 (3110), Pin.e (6) and off-grid vias.    Run: signoff run signoff/bootstrap.toml
Cause: the guard ring's 1.0 um margin left the thick-oxide marker too close to XTND's Activ; Via2 arrays larger than 3 x 3 need 0.29 um spacing; 0.3 um pin boxes on 0.26 um gate bars; contacts and vias spread evenly, not snapped to the 5 nm grid.
Fix: ring margin 1.5 um with the marker inset 0.4 um, 0.29 um via-array spacing, 0.2 um pins, every coordinate snapped to 5 nm (layout/bootstrap.py): 0 errors.

## 2026-12-20 Layout of the bootstrap: Magic lumps a shorted device's net into its junction
Failed: about 0.2 pF more on vin in hold (0.74 pF against 0.54 pF), read in the extracted switch core.    Run: signoff extract signoff/bootstrap.toml boot_switch, with an AC deck on the netlist
Cause: for a device whose source and drain are one net (Md, the dummy fingers), Magic puts all that net's Metal1 area and perimeter on the device as junction; vin's strips and buses were on Metal1.
Fix: vin leaves Metal1 at once (Via1 over the Activ, Metal2 risers, the vin bus over Md's row): lumped area 49 um2 instead of 203 um2, vin 0.555 pF in hold.

## 2026-12-20 Layout of the bootstrap: boot_bias and boot_opamp DRC and LVS
Failed: boot_bias V2.c1 (a Via2 with no Metal2 under it) and M1.b (a 0.12 um notch); boot_bias LVS 42 devices and 28 nets against 8 and 10; boot_opamp LVS (Cc's top plate not on out); boot_opamp LU.a (p+ more than 20 um from an n-tie).    Run: signoff run signoff/bootstrap.toml
Cause: a stray via; misaligned drain strips; each unit's middle node (mr, ms, mo) a net of its own; the via stack from Cc's TopVia1 pad stopped at Metal4; a 41.7 um pMOS row tied only at its ends.
Fix: via removed, strips aligned; three Metal2 lines join the middle nodes; the stack goes down to Metal3, the out line; an ntap strip along the row: DRC 0 and LVS match for all three cells.

## 2026-12-20 Block benches of the drawn core
Failed: (1) the switch core's on-resistance bench read gb at 174 kV and R_on 10 Mohm; (2) the extracted switch core read 0.65 % spread against 0.23 % on the schematic, one step (vin 0.4 V) 0.5 % high; (3) the op amp's 0 dB crossing read 795 MHz.    Run: signoff sim signoff/bootstrap.toml BENCH --corner tt
Cause: (1) a linear E source of gain 1e5 as the bench's ideal op amp threw gb far outside the model's range in the first Newton steps; (2) Md's gate floats in track by design, so the operating point fell back to a transient one; (3) the zero of Rz and Cc near 130 MHz flattens the open-loop gain, so its crossing is no gain-bandwidth.
Fix: (1) a B source with a tanh output between vss and vddh; (2) rshunt = 1e12 in the deck; (3) the gain-bandwidth read as |A| f at 10 MHz, which is gm1/(2 pi Cc): 193 MHz at tt.

## 2026-12-20 Whole circuit on the extracted core: Magic's finger-by-finger netlist
Failed: not a row, a cost: with Magic's netlist (262 single-finger devices in the switch core) the boot_loop bench took 62 s at tt instead of 7 s, which the transient benches would repeat at every time point.    Run: signoff sim signoff/ledsam.toml boot_loop --corner tt, with the layout keys
Cause: Magic writes every finger as a device of its own; the kit's model takes a multi-finger device (ng) as one evaluation.
Fix: layout/merge_fingers.py joins each device's fingers back into the schematic's multi-finger device, summing their junction areas and perimeters, and keeps all of Magic's wiring capacitance (`make extracted`; the configuration's extracted key): 11 s, LVS still matches. The two netlists differ at tt in the bootstrap loop: 61.1 deg and 157 MHz (joined) against 66.6 deg and 174 MHz (finger by finger), against 71.6 deg on the schematic; the joined one, the lower margin, is signed off.
Correction (2026-12-21, R27 of the design review): the 5.5 deg were not the joining's. The join dropped every key but w, l, ng and the junctions, Magic's pre_layout=0 among them, so the joined devices took the kit's default pre_layout=1, its own overlap and fringe allowance on top of Magic's extracted wiring (hv nMOS overlap 53.9 to 63.9 nm a side). layout/merge_fingers.py now carries every other key of the fingers and refuses fingers whose keys differ (tests/test_merge_fingers.py); the joined netlist reads 66.79 deg at 171.98 MHz at tt (signoff sim signoff/ledsam.toml boot_loop --corner tt --samples 0), with the finger-by-finger netlist's 66.6 deg at 174 MHz.

## 2026-12-20 boot_bias: a budget with no derivation
Failed: boot_bias_sink_drift 0.648 % at ss_hot against 0.6 %.    Run: signoff run signoff/bootstrap.toml
Cause: the 0.6 % in the cell's first header was the first cut's measured spread (0.5-0.64 %), written as a budget; the architecture budgets only the on-resistance spread (1 %).
Fix: the block's budget derived from the architecture's: Ms copies the replica's overdrive, which goes as the square root of its current, so R_on moves about half as much as the sink; 1 % of sink drift is 0.5 % of R_on, half the budget. The row is 1 %; the figure is unchanged (0.52 % tt, 0.65 % ss_hot, 0.48 % ff_cold).

## 2026-12-20 R13: what carries the next stage's memory into the sample
Failed: with the ADC's first stage as the load (benches/lib/adc_load.spice: 1 pF a side through 100 ohm, its plate starting each hold from a 1.5-bit stage's residue of the previous sample, up to 0.225 V from vcm a side), SFDR at tt fell from 109.0 to 102.1 dB (hd3 -102.1 dBc) on the first cut.    Run: signoff sim signoff/ledsam.toml sfdr --corner tt (the new deck on the first cut's cells)
Cause, read from a deck with a DC input and the load's start alternating +-0.2 V a side each clock (its internal nodes saved): the load's charge makes the OTA slew at the start of hold (top plates 0.35 V apart, against 0.11 V with the load's start of the other sign); the input pair steers its whole tail into one fold node (xp rises 0.25 V), the nMOS gain boosters (9 uA, 200 fF, loaded unity gain near 44 MHz, below the hold loop's 124 MHz crossover) swing their cascode gates by 75 mV and recover over about 12 ns, and the output follows them with an overshoot of 6.8 mV at 8 ns: a slow doublet whose amplitude follows the step, hence the load's start. The residue 22 ns after clk's fall moved by 8.6 uV between the two starts (30 uV at 18 ns, 2.6 uV at 24 ns); no charge is lost from the top plates (their differential voltage returns to the same -0.06 mV).
Fix, first try: the nMOS boosters at four times the current and half the compensation (36 uA, 100 fF): worse, the booster then rings with the cascode and the residue alternates +-0.2 mV from 18 to 24 ns.
Cause of the first try's failure, from the booster loop bench (signoff sim signoff/ledsam.toml booster_loop ota_loop --corner tt, on copies): a plain output cap leaves the booster's loop with excess phase that grows with its speed: 2x current and 100 fF crossed at 119 MHz with PM 55 deg, 4x and 100 fF at 176 MHz with 47 deg, 4x and no cap at 239 MHz with 32 deg; a narrower pMOS mirror bought 3 deg.
Fix (Bult and Geelen's rule: each booster's loop above the hold loop and below the fold node's pole): a lead-lag compensation, 200 fF through rhigh 1u x 3u (4.1 kohm, a zero near 190 MHz), with the nMOS boosters at 4x current (40 uA): their loops cross at 125-186 MHz (ss_hot-ff_cold), PM 66-78 deg, the hold loop's PM 75.1-75.7 deg. The pMOS boosters crossed at 102-146 MHz, at or under the hold loop: 1.5x current at the same densities and the pMOS mirrors at L=0.3u put them at 153-217 MHz, PM 56-61 deg. Settle (signoff sim signoff/ledsam.toml settle --corner C --at vcmin=0.6): err22 at tt -12.2/+12.2 uV before, +3.9/-3.9 with the nMOS change, +1.2/-1.2 with both; at ss_hot -40.4/+40.1 before, +10.1/-10.1 and +12.5/-12.5. Not enough on its own: the nMOS boosters at 2x current (lead-lag, 105 MHz, under the hold loop's 123 MHz) gave +12.6/-12.6 uV at tt, the sign turned but not smaller; at 3x (134 MHz at tt, 99 at ss_hot) 3.4 uV at tt but 16.5 uV at ss_hot. What is left at ss_hot (10-12 uV, a monotone 1.45 ns tail, the nMOS boosters only 1.13x over the hold loop there) is open (signoff/pending R13-fix): Rz at 5.4 kohm (zero 147 MHz) made it 39.5 uV, a slower tail; 100 fF through 8.2 kohm (the same zero) made it 5.0 uV (1.1 uV at tt) at a booster PM of 51.6 deg at ff_cold, not yet taken. SFDR at tt with both changes: 108.31 dB, against 93.97 (signoff sim signoff/ledsam.toml sfdr --corner tt).

## 2026-12-20 CI time: where it goes, and what a longer time step costs
Failed: the first cut's sign-off took 30 minutes on 8 cores and about 4 CPU-hours; the corners issue adds eight sfdr runs (R11, mismatch) and the new rows' benches, against a budget of 25 minutes and 2.5 CPU-hours.    Run: /usr/bin/time on signoff sim signoff/ledsam.toml BENCH --corner tt, each bench, 8 cores shared
Cause: every transient bench costs about 9 to 14 CPU-seconds a clock (about 650 time points a clock at a 500 ps step limit, 1300 at 50 ps; 3.4 Newton iterations a point; 87 % of the time is the kit's PSP model evaluation): settle 311 s, power 405 s (20 clocks), testpath 583 s, offset about 180 s a sample (30 samples), sfdr about 1100 s (84.5 clocks) at tt. Most time points fall within 2 ns of the clock's edges (217 a clock after the hold edge, about 300 after the track edge); the quiet stretches take few.
Tries on the sfdr deck at tt with the next stage's load (50 ps step limit, reltol 1e-4: 102.1 dB):
1. step limit 500 ps: 96.2 dB, about 35 % less CPU; 200 ps: 99.3 dB, 100 ps: 99.7 dB, each about 15 % less CPU than 50 ps. The held sample's last nanoseconds of settling (the boosters' slow tail) are integrated less accurately, a numeric floor near 96 dB.
2. reltol 3e-4 and 1e-3 at 500 ps: 96.0 and 96.5 dB, 28 % and 45 % less CPU than 1e-4 at 500 ps; with reltol 1e-3 at 200 ps and 500 ps (with a breakpoint at each sampling instant) the output common mode wandered by more than 1 mV, so the bench found too few settled samples.
3. breakpoints every 50 ps around the sampling edge with a 500 ps or 1 ns step limit: 96.2 and 91.5 dB at 43 % more CPU than 500 ps alone.
Fix: the sfdr deck keeps its 50 ps step (the rule: a shorter run only where the figure at tt stays within 0.5 dB); offset takes 500 ps (two mismatch samples at tt within 0.4 uV of 50 ps), settle 200 ps (t_settle within 0.003 ns of 50 ps at tt), the over-range deck 200 ps. The budget is not met: the CI figures and the pending row name what is left.

## 2026-12-20 Settle bench: the input's step inside the measured hold
Failed: t_settle 403.5 ns at tt for the first step (the second 14.7 ns), 403.9 ns at ss_hot, with the drawn core.    Run: signoff sim signoff/ledsam.toml settle --corner tt
Cause: the deck stepped the input back by 0.9 V 400 ns into the first stretched hold, inside its 500 ns window; through the extracted switch core (43 fF between its vin and vsw buses, running side by side) the held output took an 8.3 mV kick that decayed in about 10 ns, and the last exit from the band fell there. The first cut's kick stayed inside the band.
Fix: the input steps at 503 ns, after the window and before the next track phase; the kick is printed as feedthrough_mv (hold-mode feedthrough of a 0.9 V step), no longer read as settling.

## 2026-12-20 OTA: swing gain 63.1 dB at ss_hot, and no margin for mismatch at ss_cold (R6, R17)
Failed: the first cut's OTA read 63.1 dB at +-0.225 V a side at ss_hot (row 64 dB); M8 58.6 mV and M5 33 mV past Vdsat; at ss_cold the pMOS booster's pair sat 0.04-0.5 mV past Vdsat, M9/M10 8.0 mV inside.    Run: signoff sim signoff/ledsam.toml ota_gain --corner C
Cause: M9 and M7 need Vdsat 0.145 + 0.156 V in the 0.255 V left at vdd 1.08 V and +0.225 V; vrefn 0.246 V left M5 0.13 V; the pMOS booster pair's Vds is about Vgs(pair) + Vds(M9) - Vsg(Pa), about Vdsat. The kit's PSP model has a floor on Vdsat in weak inversion (about 0.10 V at 0 C, 0.125-0.135 V at 85 C), so at ss_hot M9 and M7 cannot both be saturated at the swing's ends whatever their sizes.
Fix: M9/M10 672u (0.21 uA/um, Vdsat 0.106 V at ss_cold) on their own replica bias vbp2; M7/M8 448u (Vdsat 0.110 V); Mpd2 7.25u, splitting the room evenly; booster pair 8u/0.2u (margin +33 mV at ss_cold); M5/M6 96u; Mb2 0.5u (lower vrefn); M3/M4 16 fingers. Gain 73.9/73.3 dB tt, 71.2/67.9 dB ss_hot, 74.0/73.0 dB ss_cold (mid/swing); the least margin 17.2 mV at ss_cold, 12.0-16.9 mV over 8 mismatch samples there. At ss_hot the ends run M7/M8 41 mV into triode (the model's floor) and the gain row carries it.
Tries on the way: the top branch cut to 100 uA: tt settling 13.1 -> 15.9 ns, overshoot 9.2 -> 17.9 mV (the fold cascodes cut off harder while slewing), reverted; M7 at 336u: ss_cold margin 7.6 mV, kept 448u; Mpd2 4.5u: M7 12.5 mV in triode at ss_cold; 15 sink fingers: output common mode 5.5-6 mV off, hence 16.

## 2026-12-20 OTA gain bench: the level loop read the offset
Failed: with a unity-gain bench loop setting the output level, the level error equalled the OTA's offset (1.3 mV with mismatch), a false failure; with gain 100 the -0.45 V operating point converged to a wrong state in one mismatch sample.    Run: signoff sim signoff/ledsam.toml ota_gain --corner ss_cold --samples 4
Cause: the loop's own gain sets how far the level sits off its target; too much gain makes a second solution reachable.
Fix: loop gain 10; the gain is the ratio of the output to the OTA's own input in .ac at 10 Hz, which does not depend on the loop.

## 2026-12-20 CMFB and booster loop benches: unknown subcircuit
Failed: "unknown subckt ota_core" in the cmfb_loop bench.    Run: signoff sim signoff/ledsam.toml cmfb_loop --corner tt
Cause: signoff supplies a deck with the cells it instantiates by name; the bench instantiates the OTA's inner parts.
Fix: the two loop decks .include cells/ota.spice themselves (schematic; the OTA is not drawn).

## 2026-12-20 Clock order: p2 on before Ms's gate was off (R5, R20)
Failed: clock_order_ps -204 ps at tt on the first run: p2 started to conduct 190 ps (tt) to 300 ps (ss_hot) before Ms's gate was off; ton's transfer gate still on as p2 rose (-58 ps); p2 off -> p1e on 86 ps; ton off -> tdum on 45 ps.    Run: signoff sim signoff/ledsam.toml clock_order --corner tt
Cause: p2 waited for p1 and ton, while Ms's pull-down runs off tonb, one stage later, and is slow; p1e's gate saw p2 off at its own threshold while Sf still conducted with a terminal at 0.3 V; the tdum delay had three stages.
Fix: msr, a replica of Ms's gate (precharged, pulled down by 1 um on tonb), in p2's interlock; a 24 um tonb driver; p1e waits for p2 after two inverters; two more tdum stages; a faster hold-edge path (xck1, xp1x, xton_i, xtonb_i, a 64 um p2 stack). 255.5 ps at tt.
Tries on the way: msr's pull-down 3 um lost to the 40 um pMOS stack (5 ps at ff_cold); 16 um lowered its threshold too far (clk fall to p2 1.73 ns at ss_hot); 10 um kept. An 8 fF cap on msr: 1.51 ns at ss_hot, removed. A 48 um level-shifter pull-down: no gain (its own drain capacitance). The gap scales about 1.8x from ff to ss, so the ff gap and the 1.5 ns ss_hot budget together set the hold-edge path's speed.

## 2026-12-20 Tester pin: current with ten = 0 (R19)
Failed: 21.3 nA into tpin at ff_hot with ten = 0.    Run: signoff sim signoff/ledsam.toml tpin_off --corner ff_hot
Cause: the bias generator's leakage into ib_tp, mirrored x4; then, with ib grounded (0.123 nA), the pMOS diode branch's 52 pA junction leakage, copied x4.
Fix: ib grounded with ten = 0, and pb tied to vddh through a small level shifter of ten: 0.055 nA at ff_hot, 0.007-0.015 nA elsewhere. A source switch under xns (0.119 nA) was tried and removed.

## 2026-12-20 Long hold: a lower vcmi does not bound the top plates' drift (R16)
Failed: the OTA tail's margin projected to a 65535-clock hold: -0.49 mV at ff_hot (13.1 mV/ms of top-plate drift, input common mode 0.55 V).    Run: signoff sim signoff/ledsam.toml long_hold --corner ff_hot
Cause: the top plates float in hold and drift with the leakage into them; a lower vcmi gives the tail room at the start, but the drift grows with it.
Try 1: vcmi 33 mV lower (biasgen rtail 17 -> 19.5 um): margin at the end of the 5 us run 42 -> 69 mV, drift 13.1 -> 21.6 mV/ms, projection -1.9 mV: reverted; then open in signoff/pending. Met since by the pair's shorter L (below).

## 2026-12-20 Long hold: the CMFB's switches kick the output common mode (R8)
Failed: the output common mode rose 28 mV in every clk-high half of a long hold: 29.9 mV at ff_hot (row <= 5 mV).    Run: a 30-clock copy of benches/long_hold.sp with cmg, c1 and c2 saved; the row: signoff sim signoff/ledsam.toml long_hold --corner ff_hot
Cause: at c2's fall S4p/S4n (0.5u hv nMOS, 3.6 V of gate swing) release about 8.5 fC onto cmg; cmg's 2.6 pF against Cs's 75 fF on the other side takes nearly all of the channel. The CM loop brings cmg back to its bias by moving the outputs by Q/(2 Cc) = 28 mV, which stays until c2 lays the refreshed Cs back. In normal use the outputs are reset in that half, so only a long hold shows it. With that kick gone a second one showed: S2p/S2n draw their channel from vbref (ib1) at c1's rise, and the bias carries it to the output common mode (10 mV).
Try: a half-size dummy on cmg gated by c1: 24 mV. c1 rises 4.5 ns after c2 falls (its NOR waits for the level shifter's slow edge), and the channel's split is not half and half.
Fix: dummies on the complement of each switch's own phase, made in ota_cmfb by two minimum hv inverters (the OTA gains a vddh port): 1.0u on cmg (gate c2b) for S4p + S4n, 1.0u on vbref (gate c1b) for S2p + S2n, each the two switches' whole width. 3.08 mV ss_hot, 2.12 mV ff_hot (signoff sim ... long_hold --corner C --samples 0); CMFB loop PM 99.07 deg tt, 97.81 ff_hot.

## 2026-12-20 Long hold: the top plates' drift is the input pair's net gate current (R16)
Failed: the tail's margin projected to 65535 clocks, -0.49 mV at ff_hot (13.1 mV/ms).    Run: signoff sim signoff/ledsam.toml long_hold --corner ff_hot
Cause: the pair's gate current, gate-channel tunnelling into the plate (with the gate area) less the gate-drain overlap's out of it (with the width and with the gate's height over the fold node; so a lower vcmi made it worse). One device at ff_hot, 180 uA, drain 0.2 V: 46 pA at L=0.2u, 25 pA at 0.15u, 12 pA at 0.13u.
With R8's dummies alone the drift at ff_hot rose to 24.5 mV/ms (-38.3 mV; signoff sim ... long_hold --corner ff_hot on that tree): their 28 mV kick had held the plates higher half of every clock, nearer the overlap's pull.
Fix: the pair and biasgen's vcmi replica at L=0.15u (0.13u would cost more of the gain at ss_hot, which has 1.2 dB to spare). With R8's dummies: 9.50 mV/ms and +17.2 mV at ff_hot, 5.06 mV/ms and +35.2 mV at ss_hot (signoff sim ... long_hold --corner C --samples 0); gain at ss_hot 70.92 dB mid-swing, 67.77 dB at the ends. It slows the drift but does not bound it. A refresh of each plate to vcmi was not built: the plates differ by Vout/A plus the offset, so a switched capacitor Cr to vcmi bleeds the held value at (Cr/Cs)(f/A)Vout (estimate 0.7 V/ms for a 1 pF refresh fast enough to settle in 5 us), and one slow enough not to (a few fF) settles only after milliseconds.

## 2026-12-20 Noise deck: the track operating point with the clock generator's new replica
Failed: vn_uv 1e6 (the deck's own failing figure) at tt, ss_cold and ff_cold on the extracted core, and at ff_cold and ff_hot on the schematic: track_cm_err 61 mV.    Run: signoff sim signoff/ledsam.toml noise (and --schematic)
Cause: with the clock held high, Newton does not converge (dynamic and true gmin stepping, then source stepping, fail); ngspice falls back to a transient operating point, in which the deck's 1 TH DC paths stay open, so the CMFB's gate sits at -0.30 V. The hold state converges at every corner; ota_loop, boot_loop, cmfb_loop, booster_loop and ota_gain, which hold the phases by sources, converge at every corner.
Tries: a first guess (.nodeset) for Md's floating gate; the track op before the hold part, or between two hold parts; the noise analysis's own op with no separate track op; more iterations and gmin or source steps. Each mended some corners and broke others: a solve that converges by chance.
Fix: the deck joins the S/H's blocks itself, as ota_loop does, with the nine phases held by sources (hold, then track), so no latch of the clock generator is in the operating point; the top's wire loads come from ledsam_wires, now a subcircuit of cells/ledsam.spice that the block-built decks (noise, ota_loop, cmfb_loop, booster_loop) instantiate too. Every corner converges on the extracted core: 154.8 uV tt, 163.4 ss_hot, 143.0 ss_cold, 155.5 ff_cold, 178.4 ff_hot (signoff sim signoff/ledsam.toml noise, build/noise_blk). The R9 fault, its patch rewritten for the new deck, fails all five (output common mode 480-720 mV off vcm). The ideal stand-in for the R4 test gained the same blocks (benches/ideal/ledsam_ideal.spice): beta 0.800, the test passes.

## 2026-12-20 CI: the sfdr runs outlived their time-out, and the rows outlive CI's time
Failed: in `bash .ci/run` on a clean clone (8 cores), every sfdr run was stopped by its 30-minute time-out, so the sfdr rows had no value.    Run: bash .ci/run (the corners issue's tree)
Cause: with every core busy the sfdr deck (84.5 clocks at its 50 ps step) now takes about 35 minutes: the whole circuit grew (the OTA's second replica and larger devices, the drawn core's extraction, wire loads, pin drivers, the next stage's switches), against 30 minutes a run for the first cut. Counted over the whole sign-off, the 13 sfdr runs (5 corners, R11's 4, mismatch's 4) and the rest come to about 110 minutes on 8 cores, at CI's 120.
Fix: the sfdr bench's time-out is 75 minutes; the eight extra sfdr runs (sfdr_input_cm, sfdr_mismatch) are rows of benches/sfdr_extra.toml, run outside CI by `make sfdr-extra` and recorded with their run (README, docs/review.md); CI keeps the five corners of the locked rows. The budget is still missed (signoff/pending, ci-budget).

## 2026-12-20 CI: the eight extra sfdr runs put back, and the other benches shortened
Failed: the row set was not whole: R11's SFDR and the SFDR with mismatch stood outside CI, and the clock-order deck, meant to run at a 50 ps step limit, ran at 5 ps: `.tran 5p {6*per} uic 50p` takes nothing after uic, so tmax fell back to tstep (about 540 s a corner with every core busy).    Run: signoff sim signoff/ledsam.toml clock_order --corner tt, timed (/usr/bin/time, user seconds; 6 to 10 runs sharing the 8 cores throughout)
Cause: a deck that writes tmax after uic; and a sign-off that did not fit CI's 120 minutes with all thirteen sfdr runs.
Fix, bench by bench, each against today's figure at tt (the issue's rule: within 0.5 dB, 0.2 ns or 2 uV):
- clock_order: `.tran 5p {6*per} 0 50p uic`: 254.55 ps against 255.49 ps (the 5 ps run), clk to p2 1.0439 against 1.044 ns; 151 s user against about 540.
- testpath: a 10 ns step limit (the pin's reads, with the clock stopped, were held to 1 ns): dev_mv 0.0178894 against 0.0178988, 951 s user; then two clocks a level instead of four: 0.0180761 mV (0.18 uV off), 728 s.
- offset (taken, then undone: see the next note): 13 clocks instead of 20, from a start that adds the CMFB's switched capacitors (ap, an at vcm; bp, bn at vbn), vcmi and the top plates at their settled tt levels: the common mode settles within 1 mV by the sixth held sample at tt, against the thirteenth. Two mismatch samples at tt: -0.45304 / +0.51350 mV against -0.45301 / +0.51364 mV (0.14 uV at most); 378 s user against 597 for the two.
- settle: 10 clocks of wait instead of 20: t_settle 14.755 ns against 14.690 (0.065 ns); 233 s user against 392.
- power: a 200 ps step and the average over clocks 5-15 instead of 10-20 at 50 ps: 4.4731 mW against 4.4759 mW; 502 s user against 810.
- sfdr: tried, not taken. Gear at 50 ps from the fuller start: 93.80 dB (first held sample 5 instead of 13), 1797 s user; the trapezoidal rule at 50 ps: 94.01 dB, 1545 s (14 % less; not taken untried at the other corners, since SG13G2's MOS often stops with 'timestep too small' where gear is not used, as the sign-off's tool notes say); trtol 1 at a 500 ps and a 200 ps limit: 94.01 and 94.15 dB, at 2094 and 2156 s: more time, not less. At the other corners the common mode settles only by the 11th to 13th sample from that start (offset deck, every corner: cmg's level spans 0.27-0.40 V and vcmi 0.29-0.69 V over the corners, which one .ic cannot hold), so the sfdr deck keeps its 20 clocks of wait, its start and its 50 ps step: today's figure at tt, 93.97 dB, stands.
R11's SFDR (4 runs) and the SFDR with mismatch (4 runs) are rows of signoff/ledsam.toml again; benches/sfdr_extra.toml and `make sfdr-extra` are gone. The budget (25 minutes of 8 cores, 2.5 CPU-hours) stays out of reach: the 13 sfdr runs alone take about 6 CPU-hours at the 50 ps step that the 0.5 dB rule keeps (signoff/pending, ci-budget; the CI run's figures in the README).

## 2026-12-20 Offset: 13 clocks left seven mismatch samples unsettled
Failed: the offset row had no value: 7 of its 30 mismatch samples gave fewer than four held samples after the output common mode had settled within 1 mV ("only 3 held samples after the common mode settled; 4 needed"), so that sign-off ended SIGNOFF FAIL; every other row was met.    Run: bash .ci/run on a clean clone of 72af41b, its signoff run signoff/ledsam.toml
Cause: the two mismatch samples that judged the 13-clock record settled by the seventh and eighth held sample; with mismatch the common mode overshoots by up to 16 mV on the third or fourth sample and settles at about 0.75 a clock, so samples 3, 5, 7, 8, 11, 12 and 13 had not settled (the held common mode of each of the 30 records, read from the run's raw files).
Fix: the deck runs 20 clocks again, keeping the fuller start. The row alone on the final tree: signoff sim signoff/ledsam.toml offset --corner tt (30 samples): every sample gave a value; mean -0.21 mV, sigma 1.87 mV, mean +- 3 sigma -5.82 to +5.41 mV (met); 6939 s of user time on five cores. The whole .ci/run was not run again after this change.

## 2026-12-20 Controller bench: a strobe changed on a clock edge read as a missed hold
Failed: failures = 64 (the model started a hold that the RTL did not, dwell 1, count 2).    Run: bash benches/cmd/test_ctrl.sh
Cause: the bench dropped strobe at the very instant of a falling edge (right after `@(negedge clk)`), so the model's sample and the synchroniser's flop raced in zero-delay simulation; a fault of the bench, not of the RTL.
Fix: every change of strobe and rst_n at a random phase kept 2 ns clear of both clock edges (a short strobe's fall 1 ns clear): failures = 0 at 154296 checks and 109 holds.

## 2026-12-20 Model: the slow corners' spur is the next stage's kick at mid-swing
Failed (a finding, not a miss of the model's row): the transistors' SFDR at the slow corners (83.95 dB ss_hot, 82.84 ss_cold) sat 26 dB under tt's with no block figure to show why: the OTA's gain against level, the on-resistance and the settling each put the spur near or past 100 dB there.    Run: signoff sim signoff/ledsam.toml model --corner ss_hot (and ss_cold, tt), each with --samples 0
Cause: the model's hold block (benches/model/hold.sp: the whole S/H with the next stage's plate started at +0.45, 0, -0.45 V differential, its residue set by the bench) reads the held value at 22 ns moving by 226 uV (ss_hot) and 267 uV (ss_cold) per volt of the plate's start at zero output, against 0.04 uV at tt; at +-0.45 V output 230-268 uV per volt at the slow corners, 3-8 at tt. The next stage's residue is a folded function of the previous sample, so the kick makes harmonics: the kick alone gives 82.45 dB at ss_hot and 81.57 at ss_cold, the gain against level 99.35 and 112.92, the track 122.3 and 122.8; all of them together 81.36 and 81.37 dB against the transistors' 83.95 and 82.84 (gap 2.59 and 1.47 dB). At tt the kick alone gives 114.85 dB, the whole model 110.74 against the transistors' 109.84 (gap 0.89 dB).
Fix: none in this issue: it is R13's open part at the slow corners (signoff/pending, R13-fix), now measured where it acts: the kick at mid-swing, not only err22 of the settle deck, which mixes the step's own settling.

## 2026-12-20 Model: the issue's bootstrap slip leaves the model's SFDR far above its row
Failed: the planted slip the issue suggests, the replica's body tied to its own source so that Ms's body effect is no longer copied, cannot fail the model's row model_sfdr64 (>= 66 dB) in this circuit.    Run: the model's track block (benches/model/track.sp) at ss_cold on the sign-off netlist with the extracted replica's bulk moved from vss to its source by hand (a scratch copy, not a project file), then ledsam/model.py on its table
Cause: Ms's on-resistance over 0.3-0.9 V goes from 36.08-35.85 ohm (0.65 %) to 39.83-48.45 ohm (22 %), but the track error is only R C dv/dt through 50 ohm and 1.93 pF at 9.69 MHz: its third harmonic is R0 q C A^2 w / 4, and reaching -66 dBc needs a curvature R0 q of about 360 ohm/V^2, against about 25 here. The model's track part alone reads 107.8 dB with the slip (122.8 without). Two other bootstrap slips read the same way: ten times the boot branch's mirror width in the bias generator (the op amp clips, vs misses vin by 766 mV at the top, Ron 13.8-18.6 ohm) 99.5 dB; a tenth of it (Ron 173-183 ohm) 96.3 dB. A bootstrap slip also could not be planted as a patch: the bootstrap's leaf cells are drawn and every whole-circuit bench simulates their extraction, where the replica's body is the substrate.
Fix: the model-moving fault is a slip in the OTA, which the model reads through its gain against level: the cascode-bias diode Mb2 at L = 5u instead of 0.5u (tests/faults/ota_cascode_bias_l.patch). A first try, Mb1c at 85u instead of 8.5u (a lost decimal point), read gain 48.5 dB at the swing's ends at ss_hot and the model 68.27 dB there: not under the row. Mb2 at L = 5u: 41.6 dB at the ends at ss_cold and the model 61.8 dB there.

## 2026-12-20 Model: the hold block's common-mode wait tripped on the fault's own common mode
Failed: under the planted OTA slip the model bench printed no model at ss_cold ("the output common mode had not settled within 1 mV by sample 13"), so the fault was caught by a refusal, not by the model's figure.    Run: signoff sim signoff/ledsam.toml model --corner ss_cold --samples 0 on a copy with tests/faults/ota_cascode_bias_l.patch applied
Cause: the wait was judged over all 22 held samples against the last; with the slip the output common mode moves by 1.4 mV at the full-scale holds 18-21 (the squeezed cascodes), which is the circuit under test, not an unsettled start.
Fix: the wait is judged over the zero-input holds 1-17 only (benches/cmd/model.py). The same command on the patched copy again: model_sfdr64 61.81 dB at ss_cold (gain at the ends 41.6 dB, kick 302 uV per volt at mid-swing), the row missed as it must be; the transistors' own run there read 67.12 dB (gap 5.31 dB: the model's parabola of 1/A through three levels is pessimistic when the ends collapse, next note).

## 2026-12-20 Model: the OTA's static error at full scale from three gain points
Failed (a finding about the model): the model's held error at +-0.45 V with the plate at 0 reads -102.8 uV at tt against the hold block's -114.9 uV, and -1403 uV against -686 uV under the planted OTA slip at ss_cold.    Run: signoff sim signoff/ledsam.toml model --corner tt (model_miss_hi_uv against miss_hi_uv); the slip's run above
Cause: the model integrates 1/A along a parabola through the gains at -0.45, 0 and +0.45 V; the real gain falls off only near the ends (the cascodes' triode edge), so the parabola is too low inside the range when the ends collapse, and at nominal the closed loop's error holds more than 1/(A beta) (11 % at tt). The SFDR it gives still agrees with the transistors within 3 dB at every corner run.
Fix: none taken; a gain table at more output levels would follow the fall-off, at three more operating points a corner.

## 2026-12-20 Test-mode bench: the strobe came before the output common mode had settled
Failed: the post refused the run: "the output common mode moved 1.15 mV before the hold" (its last three held samples before the hold, 603.61, 602.94, 602.46 mV).    Run: signoff sim signoff/ledsam.toml test_mode --corner tt --at vcmin=0.6 --samples 0 (strobe at 7.2 clocks, hold from the tenth fall)
Cause: from the offset deck's start, with +0.3 V differential in and the ADC stage's load, the output common mode overshoots to 605.4 mV on the fourth held sample and settles toward 601.5 mV at about 0.75 a clock, as the offset deck's records do; 6 to 8 clocks is not enough for 1 mV over three clocks.
Fix: the strobe at 9.2 clocks, so the hold starts at the twelfth fall (50 clocks in all with count 16, dwell 4). Everything else in that run was as expected: hold rose 0.18 ns after the tenth fall, steps 4, 4, 16, 4, 4, 4 clocks, hold_move 14.9 uV, pedestal -0.071 mV.

## 2026-12-20 CI time: the sfdr deck waited 20 clocks where 16 do
Failed: the sfdr deck (13 runs of the sign-off, and the model bench's runs at its conditions) spent 20 of its 84.5 clocks waiting for the output common mode to settle; from its start the held common mode was kicked by +60 mV (tt) to +94 mV (ss_cold) on the third sample and settled within 1 mV only by samples 14-17.    Run: the sign-off's sfdr records (bash .ci/run on 72af41b), read again; the deck's own run at tt and ss_cold with every node saved (22 clocks)
Cause: the start set the outputs, cmg and the top plates only: the CMFB's switched capacitors (ap, an, bp, bn) started at 0 V and vcmi and the top plates 30 mV off, and the first clocks laid that charge on Cc, which the CMFB takes back at only about 0.3 a clock (0.72 of the error stays). What remains from any one start is the corner's own level: cmg 0.309 (ff_cold), 0.339 (tt), 0.357 (ss_hot), 0.397 V (ss_cold); vcmi 0.28-0.65 V. Within ss, hot and cold differ by 40 mV of cmg, so a start chosen by supply (the one corner figure a deck sees) would not close it either.
Fix: the deck starts from offset.sp's fuller start (the CMFB's plates as c2 lays them, vcmi and the top plates at tt's levels) and waits 16 clocks: first_sample 8 at tt, 13 at ss_cold and ff_hot (the post's figure), about 13 at ss_hot and ff_cold (a 22-clock record of the new start against the sign-off's settled level): 3 clocks of margin. sfdr_db against the sign-off's: 109.840 against 109.845 (tt), 82.828 against 82.837 (ss_cold), 104.198 against 104.179 dB (ff_hot) (signoff sim signoff/ledsam.toml sfdr --corner C --at vcmin=0.6 --samples 0); R11's end at ss_cold, --at vcmin=0.55: 82.550 against 82.548 dB, first_sample 13. 80.5 clocks instead of 84.5: about 1610-1760 s of user time a run with every core busy (tt, ss_cold, ff_hot), about 21.5 s a clock, so about 86 s less a run and 1100 s over the sign-off's 13 runs. The former start would have allowed 18 clocks (2 spare at ss_cold, from its records cut short).

## 2026-12-20 CI time: the testpath deck waited 20 clocks before its first level
Failed: the testpath deck ran its free clock for 1 us (20 clocks) before the first level only to let the start settle, and the tester pin, starting at 0 V, was still climbing (1.54 V at tt at 990 ns, about 1.5 mV/ns into 20 pF) when the first level began.    Run: the sign-off's testpath records (bash .ci/run on 72af41b), read again
Cause: the same thin start as the sfdr deck's (above), and no start for the pin.
Fix: t0 = 300 ns (6 clocks) from the sfdr deck's fuller start, with the pin at 1.52 V (its level for the first level's voutp at tt; 1.45-1.59 V over the corners); the levels, their two clocks each and the reads are unchanged. dev_mv 0.0180855 against 0.0180533 mV at tt and 0.0110306 against 0.0108661 mV at ss_cold (signoff sim signoff/ledsam.toml testpath --corner C --samples 0), 483 and 476 s of user time against about 680 s a corner in the sign-off run (3400 s for five); the first level's held voutp sits 2.6 mV lower (the common mode has had 6 clocks, not 20), 0.6 mV by the third level, which the line through the readings absorbs.

## 2026-12-20 Model: the DC on-resistance missed the fast-cold corner's track distortion
Failed: model_agreement at ff_cold: the model read 114.24 dB against the transistors' 101.91 (gap 12.33 dB > 3); every part of the model read 117.8 dB or more there (track 122.6, gain 124.2, kick 117.8).    Run: signoff sim signoff/ledsam.toml model --corner ff_cold --samples 0
Cause: the track part used Ms's DC on-resistance (0.53 % spread at ff_cold) through the 50 ohm source into the sampling capacitance, a constant. At 9.7 MHz the bootstrap's op amp does not follow the input exactly and the input side's junctions vary with level: the track time constant measured by AC at each input level (the same track block, 13 levels) varies 1.87 % at ff_cold, with a step near 0.65-0.75 V, against the 0.2 % that the DC on-resistance gives.
Fix: the model's track equation takes tau(v) from that AC table (ledsam/model.py; the DC table stays for the on-resistance figures and as the equation's fallback, with its own test). Re-read from the same runs' block files: ff_cold 102.03 dB (gap 0.12), tt 110.80 (0.96), ss_hot 81.58 (2.37), ss_cold 81.36 (1.48), ff_hot 105.28 against the sign-off run's 104.18 (1.10).

## 2026-12-20 Model bench: a figure's line cut by ngspice's stderr
Failed: the model printed no model at ss_cold in the whole sign-off ("track.sp printed no tau_ps_6"): its run log read "tau_ps_6 = 1Note: Starting dynamic gmin stepping".    Run: bash .ci/run on a clean clone of 4bb7e99 (stopped once this was seen)
Cause: the command ran ngspice with stdout and stderr into one file; stdout, written to a file, is block-buffered, so a note on stderr landed inside an echoed figure's line.
Fix: ledsam/spicerun.py runs ngspice under `stdbuf -oL` (as the sign-off runs its decks) with stderr to a file of its own (run.err), and reads figures from stdout alone; the error scan reads both.

## 2026-12-21 Controller bench: a controller without its reset synchroniser passed (R29)
Failed: rst_q replaced by rst_n in every reset of rtl/test_ctrl.sv gave failures 0, reset_unknowns 0 over 154296 checks.    Run: bash benches/cmd/test_ctrl.sh on a copy with tests/mutants/test_ctrl_no_reset_sync.patch applied
Cause: no strobe rose within the first three falling edges after a release, the only window in which a controller that runs from the first edge differs from one that runs from the third.
Fix: 360 release cases in rtl/tb_test_ctrl.sv (ten release phases against clk's falling edge; strobes rising before, between and 1 ps, 20 ps and 1 ns either side of the first four edges; strobes held high across the release), with the reference model's reset written from the sequence (the synchroniser lets go at the second falling edge after rst_n rises, the controller runs from the third). The mutant: failures 2893 over 169290 checks; the controller: 0 and 0 (.venv/bin/python -m pytest -q tests/test_ctrl_mutants.py, 2 passed). The release-on-clk-high fault now reads 2049 failures (849 with the former bench).

## 2026-12-21 Model: the OTA's gain from three levels (R24)
Failed: under the Mb2 L=5u slip at ss_cold the parabola of 1/A through three levels gave a static miss of -1403 uV against the hold block's -686 uV, and the model 61.81 dB against the transistors' 67.12: the model's fault was caught because the model was wrong.    Run: the model bench at ss_cold on a patched copy (runs of 2026-12-20, the review's R24)
Cause: 1/A through three levels as a parabola; the real gain falls only near the ends (the cascodes' triode edge).
Fix: the gain at 13 output levels (benches/ota_gain.sp, every 0.075 V; its rows gain_mid_db and gain_swing_db unchanged); 1/A forced to fall to its least and rise after it (least squares), PCHIP through it, integrated exactly (ledsam/model.py); a self-check that the model's static miss at +-0.45 V lies within 20 % of the hold block's, else the model is refused with failing figures. Nominal: tt 11.6 %, ss_hot 4.8 %, ss_cold 2.4 % apart (signoff sim signoff/ledsam.toml model --corner C --samples 0). Under the old slip the fitted model now reads 69.2 dB at ss_cold and its self-check refuses it (-472 against -690 uV, 32 %): that patch no longer fails the row for the right reason and is gone.

## 2026-12-21 Model: 0.15 V gain steps miss a collapsing end
Failed: with 7 levels the fit put the Mb2 slip's static miss at ss_cold at 649 uV, against 449 uV on 0.025-0.05 V steps (44 % above).    Run: signoff sim signoff/ledsam.toml ota_gain --corner ss_cold on scratch copies with 7 and 27 levels
Cause: the steep part of 1/A falls between 0.3 and 0.45 V, with no measured point inside it.
Fix: 0.075 V steps (13 levels); a pytest case holds a planted steep collapse within 15 % (tests/test_model.py).

## 2026-12-21 Model fault: the vcpb diode at L = 5u is refused, not caught
Failed: a first candidate for the model's planted fault, Mpd2 at L = 5u, put an OTA device out of saturation at mid-swing (-10.4 mV at ss_cold, -3.9 at ss_hot), so the model bench refused the corner and the transistors' sfdr post refused too (common mode).    Run: the model bench and the plain sfdr deck at ss_cold on patched copies
Cause: the slip squeezes the pMOS cascodes M7/M8 across the whole swing, not only at its ends.
Fix: the fault is Mnp2 at w = 80u instead of 8u (tests/faults/ota_vcpb_mirror_w.patch): about 7x the current into the vcpb diode, so M7/M8 leave saturation near the top of the swing only; at ss_cold the OTA's gain falls from 73.0 dB at mid-swing to 68.1 at +-0.15 V and 41.4 at +-0.45 V. Model bench at ss_cold: 58.50 dB (< 66), its self-check holding (18.0 / 18.8 % apart); the transistors' sfdr deck there read 60.34 dB over samples 16-79 of its raw file (gap 1.84 dB): the sfdr post itself refuses that run, since under the slip the held common mode moves with the signal (5.5 mV over the period), which its settle test reads as unsettled. At tt and ss_hot the model's self-check refuses the slip (28 % and 52 %: the held output is still moving at 22 ns, a slow tail the model's one-pole settling lacks), which also fails the row. The fault runs in CI ([[fault]] without release; no release-only fault remains).

## 2026-12-21 spicerun: the corner's --at values did not reach a command bench's deck
Failed: through a command bench, a deck's own .param (vcmin = 0.6, tstep = 50p) won over the corner's --at values.    Run: signoff sim signoff/ledsam.toml sfdr --corner tt --at tstep=25e-12 --at vcmin=0.65, the assembled run.sp read
Cause: ngspice keeps the last .param of a name; the header, with the corner's .param lines, is included at the top.
Fix: ledsam/spicerun.py repeats the header's .param lines after the deck's body; the assembled run.sp holds tstep = 2.5e-11 and vcmin = 0.65 last.

## 2026-12-21 The sfdr deck's step (R25)
Failed: the rule "halve the step and the figure moves by at most 0.5 dB" at the deck's 50 ps step: tt moved 2.70 dB (110.00 -> 107.30) and ss_hot 0.60 dB (83.82 -> 83.22) when halved.    Run: signoff sim benches/sfdr_extra.toml sfdr --corner C --at tstep=T --at vcmin=0.6 --samples 0 (make sfdr-step), on the tree of 6836935 (R27's join, pre_layout kept; the CMFB before its larger Cs), each run on one thread with other runs sharing the 8 cores
Figures (sfdr_db, dB; every spur is the third harmonic, bin 29):
| corner | 50 ps | 25 ps | 12.5 ps | 6.25 ps | largest move from 25 ps |
|---|---|---|---|---|---|
| tt | 110.00 | 107.30 | 106.11 | 107.39 | 1.19 (at 12.5), 0.09 (at 6.25) |
| ss_hot | 83.82 | 83.22 | 83.35 | - | 0.13 |
| ss_cold | - | 82.43 | 82.41 | - | 0.02 |
| ff_cold | - | 104.88 | 106.92 | - | 2.04 |
| ff_hot | - | 101.28 | 101.67 | - | 0.39 |
(tt at 50 ps from signoff sim signoff/ledsam.toml sfdr --corner tt --samples 0 on the sfdr command bench's first tree, the same circuit; the 50 ps runs at the other three corners ran out of their time-out on the loaded machine and were not repeated.) User time a run, sharing the cores: 25 ps 1840-1930 s, 12.5 ps 2680-2760 s, 6.25 ps about 4400 s.
Cause: the slow corners' figures (82-84 dB, set by the next stage's kick, R13) converge at 25 ps (0.02-0.13 dB). The fast and typical figures (101-110 dB) sit on the deck's numeric floor: tt reads 110.00, 107.30, 106.11, 107.39 dB at 50, 25, 12.5 and 6.25 ps, a scatter of about 2 dB with no trend, and the ideal S/H through the same deck and post scatters the same way (96.9, 100.2, 97.1, 117.8 dB at the same steps; build/floor, the test's deck run by hand). At tt the third harmonic is already in the track phase: with the deck's nodes saved at 25 ps (a scratch copy with cs_bot, cs_top, p1e and the pins saved), the charge on the capacitors at p1e's fall reads -107.7 dBc and the input pins themselves -104.5 dBc, against the held output's -107.3.
Fix: the signed-off step is 25 ps, the coarsest at which the slow corners, the only ones whose figures lie below the floor, hold 0.5 dB; at tt, ff_cold and ff_hot no affordable step resolves the figure to 0.5 dB (the 6.25 ps run costs about 2.3 times a 25 ps run's CPU, and CI's 60 minutes hold five 25 ps runs at most). Every one of those figures is more than 30 dB above its row (66, 72 dB). The floor test now asks the ideal's floor at the deck's step to stand 10 dB above the highest transistor figure it backs (107.3 dB at tt): it reads 100.2 dB, a listed miss (tests/test_bench_methods.py, xfail; signoff/pending sfdr-floor, sfdr-step).

## 2026-12-21 The sfdr deck's edge grid: the ideal's floor found, tt still moves 0.61 dB (R25)
Failed: R25's two asks on the sfdr deck: the ideal S/H's floor 10 dB above the transistor figures (100.2 dB at 25 ps against 117.3-118.4), and tt's figure within 0.5 dB when the step is halved.    Run: the ideal, the test's run_deck by hand (gear, the deck's post), user s of one core each; the transistors, signoff sim benches/sfdr_extra.toml sfdr --corner tt --at vcmin=0.6 --at tstep=T --samples 0 -j 1, 6-8 other ngspice on the 8 cores (a worker's runs in its own folder; the grid was a Vgrid source's breakpoints in a copy of benches/sfdr.sp, not taken)
| setting | step | ideal floor (dB) | tt sfdr / hd3 (dB) | user s (ideal / tt) |
|---|---|---|---|---|
| reltol 1e-4 | 50, 25, 12.5 ps | 96.9, 100.2, 97.1 | - / 107.30 (25), 106.11 (12.5), step study | 7, 12, 22 / - |
| reltol 1e-5 | 50, 25, 12.5 ps | 95.4, 115.1, 111.6 | - | 7, 10, 19 |
| reltol 1e-6 | 50, 25, 12.5 ps | 113.1, 114.7, 108.7 | - | 8, 13, 22 |
| reltol 1e-4, trtol 1 | 25 ps | 98.1 | - | 12 |
| reltol 1e-4, method trap | 25 ps | 111.3 | - | 10 |
| reltol 1e-4, edge grid (1 ps over 0-100 ps, 5 ps to 1 ns after Vck's fall) | 50, 25, 12.5 ps | 152.7, 152.8, 152.8 (152.7 with the grid moved 0.5 ps) | - / 107.34 / -107.34 (25), 106.73 / -106.73 (12.5) | 12, 19, 28 / 3464 (25), 4909 (12.5) |
Breakpoints near the ideal's own edge alone: every 1 ps over 30-75 ps 168.9-171.2 dB at 50, 25, 12.5 ps; every 5 ps over 0-1000 ps 122.9, 148.3, 150.9 dB (25, 50, 12.5 ps; 118.6 with the corners' times written otherwise), over 100-1000 ps (past the ideal's edge) 100.2 dB, unchanged.
Cause: the ideal's floor is the instant its switches open. A resistive switch holds no charge, so the truncation error does not see it open; it opens (about 1 ps from on to off) between time points that the truncation error of the other nodes places, and these move with the signal: a signal-dependent sampling instant, the third harmonic. A tighter reltol moves the floor (95-115 dB) but does not settle it; time points pinned to the same places in every clock (breakpoints) settle it at 152.8 dB, step by step. On the transistors the same grid over p1e and ton moves tt little (107.34 against 107.30 at 25 ps) and halves the move on halving the step (0.61 dB against 1.19), still over 0.5: what is left there is not the sampling instant's placement alone; not found.
Fix: none signed off; the deck keeps no grid. The edge grid meets the floor ask (152.8 dB against the highest transistor figure, ff_cold's 108.42, plus 10) at 2.3-2.9 times a run's CPU (tt 25 ps 3464 s against about 1200-1500 s); it misses the step rule at tt by 0.11 dB, and five such runs do not fit CI's time (ci-budget). With the step study and the reltol map above, the third recorded attempt on sfdr-floor and sfdr-step (signoff/pending). A grid only over the ideal's own switching edge would meet the floor test without touching the transistors' sampling instant, so it would test nothing of theirs: not taken. Not run: the grid with reltol 1e-5 on the transistors, a cheaper grid (p1e's window only), ff_cold, ff_hot and the slow corners with the grid.

## 2026-12-21 CMFB: the common mode took 11-17 clocks to leave a start (R31)
Failed: not a row, CI's time: from the transient decks' start the held output common mode came within 1 mV only by the 14th (ss_hot), 17th (ss_cold), 15th (ff_cold, ff_hot) held sample, so the sfdr deck waited 16 clocks, offset 20, long_hold 20, overrange 12, settle 10.    Run: a 24-clock record of the sfdr deck's start at each corner (a scratch deck of the start worker, build/h2 cm_before), the held common mode read with the ledsam package
Cause: the SC CMFB's Cs (75 fF a side) against Cc (150 fF) leaves Cc/(Cc + Cs) = 0.72 of the common-mode error a clock, and no one start holds every corner's level (cmg 0.309-0.397 V, vcmi 0.28-0.65 V).
Fix: Cs 296 fF a side (14u x 14u), about 0.3 of the error left a clock: within 1 mV by the 6th held sample at tt, ss_hot and ss_cold, the 4th at ff_cold, the 7th at ff_hot (cm_D, the same record). In hold Cs hangs on each output through S3 and S4: with both at 0.5u that branch (about 4 ns at ss_hot) left -93 uV 18 ns after the step and -59 uV at 22 ns (settle, ss_hot), so S3 is 1u (+19 uV at 22 ns); S4 stays 0.5u, since at 1u with its dummy at 2u the long hold's common mode moved 4.3 mV in c1 (2.2 mV at 0.5u, long_hold ss_hot). The CMFB loop, now sensed through Cc and Cs in hold (benches/cmfb_loop.sp with c2 on): PM 77.0-81.4 deg, UGF 58-79 MHz; the OTA loop 74.9-76.0 deg; noise 143.0-174.6 uV; hold settling 12.9-17.1 ns, R11's ends 12.0-17.5 ns (signoff sim signoff/ledsam.toml BENCH, every corner, on the merged tree). The S/H also wakes three times faster (R32, next issue).

## 2026-12-21 CI time: each transient bench against its figure before (R31)
Failed: make check took 5115 s of wall time and 36136 s of user time on 8 cores (bash .ci/run on a clean clone of 61f165f), against 45 minutes and 6 CPU-hours.    Run: as named in each line; "before" is the tree before the CMFB's Cs (75 fF) with the former wait
Cause: every transistor sfdr run made twice (the sfdr bench and the model bench's own), and waits of 10-20 clocks for a common mode that took 11-17 clocks to settle.
Fix, bench by bench (figure after against before, user seconds a run sharing the cores):
| bench | wait before -> after | figure before -> after | user s before -> after |
|---|---|---|---|
| sfdr (command bench: the deck at 25 ps and the model) | 16 -> 9 clocks (80.5 -> 73.5) | ss_cold 82.43 (25 ps, the step study) -> 83.96 dB; ff_hot 101.28 -> 100.52 dB; first_sample 5 and 6 | a 25 ps deck run 1890 + the model bench's own transistor run (about 1700 at 50 ps) -> 1526-1563 with the model |
| offset (30 samples, tt) | 20 -> 14 clocks | mean +- 3 sigma -5.82..+5.41 -> -5.83..+5.41 mV, every sample settled | 6939 -> 3936 (30 samples) |
| settle | 10 -> 9 clocks | tt 14.23 -> 15.15 ns, ss_hot 16.49 -> 16.08 ns (the sign-off of 61f165f against the merged tree; the CMFB's Cs moves it, not the wait) | about 243 a run |
| overrange | 12 -> 9 clocks | ss_cold 86.2 -> 24.2 uV, ff_hot 5.4 -> 5.6 uV | - |
| long_hold | 20 -> 12 clocks | common mode 2.77 -> 2.70 mV ss_hot, 2.36 -> 1.74 mV ff_hot | about 630 a run |
| model (blocks and model only) | its own transistor run dropped | model_sfdr64 tt 115.09 dB | about 2000 -> 250-290 |
| power, testpath | fuller start (power), unchanged waits | 4.742 mW, 0.01811 mV at tt | - |
Settle, overrange and long_hold from signoff sim signoff/ledsam.toml settle overrange (every row's corners) and the start worker's long_hold runs; offset and sfdr from signoff sim ... offset --corner tt and sfdr --corner ss_cold, ff_hot on the merged tree (a scratch worktree of it). What the whole make check takes is in the README, from its own run.

## 2026-12-21 CMFB's larger Cs: what it costs (the start worker's report)
Failed (findings, no row missed): with S3 at 1u the long hold's output common mode at ff_hot reads 4.49 mV against the row's 5 (2.36 before); with S3 at 0.5u the Cs branch (about 4 ns at ss_hot) left -59 uV at 22 ns and carried the next stage's kick (overrange 38.8 uV at tt against 1.6). The start worker's sfdr run at tt read 106.52 dB at 50 ps against the old sign-off's 109.84.    Run: run (e) (long_hold_cm_mv 2.19 / 4.49 mV at ss_hot / ff_hot; overrange 24.2 / 5.6 uV at ss_cold / ff_hot); the start worker's runs in its tree (build/h2)
Cause: in hold Cs hangs on each output through S3 and S4, a slow branch beside Cc; a wider S3 speeds it but its channel charge, which the dummies sized to S4 do not take back, kicks the long hold's common mode. The 3.3 dB at tt is the step, not Cs: at 25 ps tt reads 107.30 dB with Cs at 75 fF (the step study) and 107.31 dB with 296 fF (run (e)).
Fix: none yet; S3 1u / S4 0.5u is signed off with the long-hold row at 90 % of its limit at ff_hot. Left stale by this change and mended since (273007c, 77d70e6): the OTA cell's header quoted the CMFB loop's former PM alone (102.8 deg, 31 MHz; run (e): 78.5-83.4 deg), and the model's hold block (benches/model/hold.sp) waited 12 clocks where 9 do (model_sfdr64 unchanged: tt 115.80, ff_hot 109.17 dB, signoff sim signoff/ledsam.toml model --corner tt, ff_hot --samples 0).

## 2026-12-21 Model: the track's third harmonic (model_agreement at tt and the fast corners)
Failed: model_agreement at tt, ff_cold and ff_hot: the model read 115.80, 100.63 and 109.17 dB against the transistors' 107.31, 108.42 and 100.52 (gaps 8.49, 7.79, 8.65 dB > 3); at tt the model's track part alone read -124.5 dBc of third harmonic, the transistors' charge on the capacitors at p1e's fall -107.7 dBc.    Run: signoff sim signoff/ledsam.toml model --corner tt --samples 0 (in a worker's run folder), and scratch decks of the track-phase blocks at tt (a worker's scratch decks, not kept in the project): continuous, the blocks of benches/model/track.sp held in track and driven by the sfdr deck's sine over 4 input periods; clocked, the same blocks with the clock generator and an ideal hold side (gm 4 mS a side into 1 Mohm and 1 pF, ideal CMFB) over 66 clocks, 64 samples
Cause: two mechanisms, both beyond a small-signal table at DC levels.
(1) Continuous: Ms's gate lags the input through the replica loop's op amp, 41.4 mV of Vgs at 9.69 MHz in quadrature with the input (second harmonic 0.46 mV), so Ms's on-resistance moves with dv/dt while the current through it is C dv/dt; their product, weighted by the level, is a third harmonic (the likely carrier: the block holds it with the rest of the track, and it was not measured apart). An AC analysis at each DC level is linear there and holds none of it. The continuous block reads -114.5 dBc on the capacitors' charge (-116.3 on the bottom plates, -128.5 on the pins), the same at reltol 1e-5 (-114.52) and from a quarter period on; the AC table's model -124.5. The differential drive also differs from the table's single-sided one: the fundamental lags 560 ps (the Sx drop between the tops included), the table's tau 160 ps.
(2) The per-clock track start: the clocked block's charge at p1e's fall reads -111.4 dBc at the deck's reltol 1e-4 and -107.9 at 1e-5 (held output at 22 ns -111.9 and -108.5; the deck's -107.7 and -107.3), against -114.1 and -114.9 for the continuous block at the same instants. Clocked minus continuous at the sampling instants: 1.49 uV (1e-4) and 1.36 uV (1e-5) at the third harmonic's bin on the charge, 2.69 uV on the pins (1e-4), so it is formed on the input side. Not its carrier: Ms's gate at the sampling instant sits 4.09 mV below the continuous one with only 0.13 mV rms of it varying with level (about 0.1 uV of third harmonic); the dummy Md, whose floating gate is frozen at each track start (0.727 V above the input 1 ns after ton rises, then following the input by 0.73 V/V, 709-833 mV at the sampling instants): with Md taken out of the extracted netlist (a scratch copy) the clocked block still reads 1.49 uV clocked minus continuous, and -105.4 dBc on the charge (-113.2 continuous). The carrier is not found yet; left to measure: the op amp's input pair and tail, Sx's resistance against the tops' common mode after each start, the bias lines. The clocked track start is also sensitive to the integrator's tolerance (3.5 dB between reltol 1e-4 and 1e-5), which the transistors' deck at 1e-4 shares.
Fix (first cut): the model's track is the continuous block's periodic response (benches/model/track_sine.sp: 1.25 input periods at the deck's sine, 50-57 user seconds at tt, 4 % of a sfdr deck run; its first nine harmonics; ledsam/model.py), for mechanism (1). Model bench at each corner, model (transistors, gap): tt 113.02 (107.31, 5.71), ss_hot 83.28 (84.30, 1.02), ss_cold 81.66 (83.96, 2.30), ff_cold 117.29 (108.42, 8.87), ff_hot 106.82 (100.52, 6.30); the block's own third harmonic -114.52, -107.35, -113.31, -124.00, -111.98 dBc. ff_cold's former 100.63 came from the AC table's 1.87 % step with level, which the large-signal transient does not show. Open: mechanism (2) is not in the model, and tt and the fast corners stay more than 3 dB optimistic. The clocked block that holds it costs 1080 user seconds (1e-4) to 1620 (1e-5) for 64 samples, over the 10 % a corner's block may take; the next step is to find its carrier with that clocked block (one element at a time, as Md was) and then write it as an equation fed by a cheap block, checked against the clocked one.

The track start's carrier, found afterwards (a third worker's scratch decks at tt: copies of the clocked block at reltol 1e-5, each with one part made ideal, against a continuous block with the same change; the third harmonic's bin of the charge at p1e's fall, 64 samples; about 1200-1600 user seconds a run):
| made ideal | HD3 on the charge, clocked / continuous (dBc) | clocked minus continuous, charge / pins (uV) |
|---|---|---|
| nothing (the block as above) | -107.91 / -114.95 | 1.360 / 2.862 |
| the bootstraps' bias currents and vcmi (ideal sources at the operating point) | -108.66 / -114.75 | 1.794 / 2.269 |
| the source: Rs = 0 | -106.91 / -113.84 | 1.118 / 0.005 |
| the top plates: vcmi a source, Sx and its side switches 10 ohm on p1e | -110.43 / -116.08 | 1.462 / 3.219 |
| each bootstrap's own bias block (the replica's 60.1 uA sink, the op amp's 20.2 uA) | -108.66 / -116.49 | 1.465 / 2.593 |
| the gate drive: the op amp's output a source at vin + 1.3007 V (no op amp, no replica loop) | -108.21 / -108.39 | 0.157 / 0.072 |
| Ms: a linear 39.5 ohm switch on its gate, the op amp and loop kept | -118.43 / -137.96 | 0.499 / 0.803 |
Only the ideal gate drive removes the start's part (clocked equal to continuous); the 50 ohm only shows it on the pins (with Rs = 0 the charge keeps 1.12 uV); the shared bias, the top plates and the bootstrap's bias block are not it. So each bootstrap's op amp and replica loop recover after every track start (ton's edge charging Ms's gate, the bottom plate's step from the last held output), and Ms's on-resistance turns what is left of that recovery at the sampling instant into most of the third harmonic. The constant-Vgs drive is a probe only: without the body effect's tracking its continuous third harmonic is far worse (-108.4 dBc). Not yet split: the op amp's recovery from Ms's gate charge at ton against its input's step on vin, and the replica node; not run at other corners.
Next: in the model, a per-clock gate-recovery term fed by a cheap clocked block of one bootstrap and its switch (Ms's Vgs at the sampling instant against the input level and the step from the last held output), checked against the clocked block; in the circuit, if the margin is wanted, a faster op amp at ton's edge or a precharge of Ms's gate before ton. Three recorded attempts on model_agreement: the AC table (2026-12-20), the continuous track block (above), and this search for the start's carrier.

## 2026-12-21 CI time: the project's long rows first, and what run (f) shows of the order
Failed: ci-budget: make check took 6191 s of wall time and 39332 s of user time in run (f) (bash .ci/run on a clean clone of ed96410, 8 cores, nothing else running), against this issue's 60 minutes and the architecture's 45 minutes and 6 CPU-hours; run (e) took 5183 s and 24611 s. The specification check alone took 4748 s (4155 s in (e)), the faults 1347 s.    Run: run (f); each run's wall time from its run folder's files (build/signoff/ledsam/spec, the first file written to the last)
Cause: signoff starts every row's runs side by side in the order the rows stand, the locked specification's first. The five sfdr command benches (the deck at 25 ps, then the model) took 2867-3091 s of wall time each with eight runs on the eight cores (a deck run alone takes about 1200-1500 s), and beside them the offset's thirty samples (7105 s in all, at most 269 s each) and the locked rows' other runs held the other three cores, so the project's longest runs started only after 52-60 minutes: the test mode at 3107 s (1064 s long), the model bench's five at 3409-3574 s (531-581 s), the long holds at 3294 and 3347 s (1376 and 1365 s, the last to end at 4711 s) and the over-range runs at 4131-4171 s (606 s). Moving the project's long rows first in ledsam.toml put them ahead of the project's short rows but not of the specification's, which signoff always places first. The model's track block (benches/model/track_sine.sp) adds about 60 s of one core to each of its fifteen runs. The user time rose 60 % over (e) (39332 against 24611 s) on a tree that adds only that block and cuts the hold block's clocks: every run's CPU time grew with the cores' load (an sfdr deck run 2400-2580 s of wall time here, about 1200-1500 s alone); the cause of the difference from (e) is not measured.
Fix: none that meets the budget. Taken: the project's longest rows first (test mode, long hold, model); the model's hold block waits 9 clocks where it waited 12 and steps at 200 ps (converged: model_sfdr64 within 0.2 dB of 100 ps at ss_hot and ff_hot), model_sfdr64 unchanged. What would: the sfdr deck's own cost (73.5 clocks at 25 ps, about half of every core's time while it runs), which R25 does not let coarsen; a shorter offset record (thirty samples of 14 clocks); and a model that runs beside the deck rather than after it inside the sfdr bench. Bench by bench in run (f), wall seconds summed over each bench's runs with eight on the cores: sfdr 14946 (5 runs), offset 7105 (30), testpath 3070 (5), model 2777 (5), long_hold 2741 (2), settle 2324 (9), overrange 1180 (2), test_mode 1064, clock_order 786 (5), power 566, ota_gain 254 (9), test_ctrl_flow 187, and under 100 each for booster_loop, noise, cmfb_loop, ota_loop, tpin_off, boot_loop and test_ctrl.

## 2026-12-21 Layout of the bootstrap: the replica in a diffusion of its own (R28)
Failed: Mrep was drawn in a 3-finger diffusion of its own (dummy | Mrep | dummy), SA = SB = 1.17 um, while Ms's 120 fingers sat in two 62-finger diffusions at SA 1.17-50.14 um: the STI stress term 1/(SA + L/2) + 1/(SB + L/2) was 1.434 /um on Mrep against 0.077-0.737 /um on Ms's fingers (0.157 their mean), 18.5 times that of Ms's interior fingers. The kit's model (kuo = 0) cannot show it; in silicon it is an R_on offset of a few % between Mrep and Ms, the quantity the replica copies.    Run: the old script's geometry (layout/bootstrap.py on 0ec8261), SA and SB computed from its finger pitch
Cause: the replica was kept apart from Ms's diffusions so that its drain (vddh) and source (vs) met no vin diffusion.
Fix: row S is one diffusion of 125 gates, dummy | 60 Ms | off | Mrep | off | 60 Ms | dummy; the off fingers (XOFD, XOFS in cells/boot_switch.spice, gate at vss, taken up to the guard ring on Metal1) part Mrep's drain and source from Ms's vin. The script prints: Mrep SA = SB = 51.80 um, Ms's fingers SA 1.17-102.43 um, Ms's fingers next to Mrep 50.14/53.46 um; stress term Mrep 0.0384 /um, Ms's interior fingers down to 0.0385 /um (mean 0.0920, raised by the few fingers near the row's ends). `signoff run signoff/bootstrap.toml -j 2` (with the drain resistor of R23 and the op amp's off dummy of R30): DRC 0, LVS match, the layout fault caught, SIGNOFF PASS; boot_switch_ron_spread 0.449 % tt, 0.296 % ss_hot, 0.520 % ff_cold (0.231, 0.328, 0.344 % on 0ec8261, the same command). The whole circuit on the new extraction (85a94ec, with R23 and R30) at tt: boot_loop 67.06 deg at 170.66 MHz (66.79 deg at 171.98 MHz on 0ec8261); settle 15.138 ns, 14.429 ns at vcmin 0.55 V and 15.486 ns at 0.65 V (15.146, 14.448, 15.488 ns on 0ec8261).    Run: signoff sim signoff/ledsam.toml boot_loop --corner tt --samples 0; signoff sim signoff/ledsam.toml settle --corner tt --samples 0 -j 2

## 2026-12-21 Bootstrap: the replica at the hv device's drain-source limit (R23)
Failed: Mrep's drain at vddh: Vds 3.404 V at vin 0.2 V and 3.301 V at 0.3 V at ff_hot (vddh 3.6 V), against the kit's 3.3 V; Mrep carries 60 uA continuously.    Run: the boot_loop bench's operating point, a dc sweep of vsrc 0.2-0.9 V on its deck (signoff sim signoff/ledsam.toml boot_loop --corner ff_hot --samples 0, 0ec8261)
Taking about 1 V off, as the review proposed, failed the R_on spread: with an ideal 1.0 V in series with Mrep's drain the spread was 1.50 % at ss_cold and 1.16 % at ss_hot (0.39 and 0.33 % without); a 4u/0.45u hv nMOS diode from vddh dropped 1.26 V at ss_cold and gave 2.32 % (ideal drops of 0.7, 0.5 and 0.3 V: 1.01, 0.78 and 0.60 % at ss_cold).    Run: benches/boot_switch_ron.sp on the schematic core, scratch decks with the drop in the cell, at ss_cold and ss_hot
Cause: Mrep's Vgs follows its Vds through its output conductance (gds/gm), its Vds swings with vin one to one, and Ms, at Vds near 0, does not follow; the lower the Vds, the larger gds/gm and the wider Ms's spread.
Fix: a smaller drop that holds the spread: XRD, rhigh 0.5u x 2u (kit PCell, left of the transfer gates) from vddh to Mrep's drain vdr: 0.275 V at ff_hot, 0.537 V at ss_cold. Mrep's Vds at ff_hot over vin 0.2-0.9 V: 3.136, 3.027, 2.926, 2.826, 2.726, 2.626, 2.526, 2.426 V; at ss_cold vin 0.9 V 1.564 V against Vdsat 0.423 V (1.14 V in saturation). Spread 0.819 % at ss_cold (0.388 % before), 0.296 % at ff_hot, where R_on is 45.09 ohm (45.67 before). boot_loop PM 67.06 deg tt, 61.04 ff_cold, 70.89 ss_cold, 60.14 ff_hot, 71.34 ss_hot (66.79, 60.88, 70.15, 59.97, 71.28 before).    Run: the same dc sweep at ff_hot and ss_cold (PSP's vdss); boot_switch_ron's deck on the extracted cell at ss_cold and ff_hot (scratch: the bench's ss_hot and ff_cold decks at 0 and 85 C); signoff sim signoff/ledsam.toml boot_loop --corner C --samples 0 at each corner
Not met: the review's "about 1 V"; Mrep's Vds is 3.14 V at worst (ff_hot, vin 0.2 V), under the 3.3 V rating by 0.16 V. A drain that moves with vin (Mrep's Vds held constant) would allow a larger drop without the spread; not tried.

## 2026-12-21 Layout of the bootstrap: the op amp's out dummy carried out's Metal1 as junction (R30)
Failed: the extracted boot_opamp's dummy shorted on out (gate, source and drain on out) carried as = 18.16 um2, ps = 147.12 um (about 17 fF of false junction on the op amp's output); boot_switch's vs dummy 2.93 um2, 23.22 um.    Run: make extracted (signoff extract signoff/bootstrap.toml, then layout/merge_fingers.py), 0ec8261
Cause: Magic's ext2spice gives a device whose source and drain are one net all of that net's Metal1 area and perimeter as junction (the note of 2026-12-20 above); out's Metal1 is mostly M6's and M7's drain strips, which their contacts need. Taking the dummy's own gate and outer side to Metal2 at once, as the review proposed and as vin does in boot_switch, left 17.86 um2 and 145.70 um.
Fix: M6's row ends on out, so its end dummy there is now an off finger, gate and outer side at vss (XDO in cells/boot_opamp.spice, its 4u finger at L 0.5u), no longer shorted: its extracted junctions are its drawn size, as = 0.76 um2, ps = 4.38 um on out (half the drain it shares with M6) and 1.36 um2, 8.68 um on vss. boot_switch's vs dummy went with R28: the off finger there, XOFS, reads 0.19 um2, 1.38 um on vs. Still lumped: the op amp's tail dummies (shorted on tail, 22.86 um2, 172.04 um) and the supplies'. boot_opamp_gbw 192.94 MHz tt, 155.01 ss_hot, 229.09 ff_cold (192.67, 154.81, 228.74 before).    Run: make extracted; signoff run signoff/bootstrap.toml -j 2

## 2026-12-21 Power-up bench: the held common mode never came within 1 mV of vcm (R32)
Failed: the power-up bench's first cut refused its record at tt: the held output common mode settled, but 1.87 mV above vcm, so it never came within 1 mV of vcm.    Run: signoff sim signoff/ledsam.toml power_up --corner tt --samples 0 (30 clocks, 500 ps)
Cause: the settled circuit's own held common mode sits above vcm by 1.18 (ss_hot), 1.87 (tt), 2.23 (ss_cold), 2.48 (ff_hot) and 2.71 mV (ff_cold), the same from 10 to 24 ns into the hold: a static error of the SC CMFB, not a start-up effect (the run's last samples agree within 5 uV). Not traced further; every other transient bench judges the common mode against its own settled value (ledsam.waveform.cm_settled_from), as the architecture's 1 mV wait does.
Fix: the bench counts the clocks until the held common mode is within 1 mV of the settled circuit's (the mean of its last four held samples) and prints that level against vcm (cm_settled_mv); the held differential value is judged against the settled circuit's within the settle band. From zero supplies (vdd, vddh, iref and vcm ramping in 100 ns, every node at 0 V, no .ic): 8 clocks at ff_cold, 9 at tt, ss_hot, ss_cold and ff_hot, the held value within the band from the 3rd or 4th; tt at 250 ps reads the same 9 clocks and a settled common mode 1.8648 mV against 1.8665 at 500 ps. The record is 20 clocks (about 200 user seconds a corner on a loaded machine); the project row power_up_clocks holds 12 clocks (0.6 us), the datasheet's wake-up.    Run: signoff sim signoff/ledsam.toml power_up --corner C --samples 0, each corner (24 clocks; ss_cold again at 20), and tt with --at tmax=250p

## 2026-12-21 Layout of the bootstrap: the op amp's tail dummies keep a lumped junction that loads nothing
Failed: the extracted boot_opamp's two input-pair dummies (gate, source and drain on tail) still carry tail's Metal1 as junction: X25 as = 22.86 um2, ps = 172.04 um (X55 0 and 0; merged XM8 as 22.86 um2, ps 172.04 um), against a drawn 0.95 um2, 5.38 um (inner side, half the source it shares with the pair) and 1.70 um2, 10.68 um (outer side); read as about 20 fF on the pair's common source.    Run: make extracted (signoff extract signoff/bootstrap.toml, then layout/merge_fingers.py), adc12dc
Cause: Magic's lumping of a shorted device's net (the note of 2026-12-20 above). But the dummies' body is the pair's NWell, itself at tail: a junction from tail to tail never has a voltage across it and never charges, so the lumped area loads nothing. With XM8 taken out of the boot_loop deck, or given its drawn size (as 2.65 um2, ps 16.06 um), all 22 of the bench's figures read the same in every printed digit: PM 67.0589 deg tt, 61.0412 ff_cold, 60.1366 ff_hot. The form R30 used, two off fingers with the gate at vddh and the outer side at vss (the one rail that keeps that p+ reverse-biased against the NWell at tail; at vddh it would be forward-biased), adds a real junction from tail to vss and the gate's overlap to vddh: PM 66.768 deg tt, 60.686 ff_cold, 59.880 ff_hot (0.29, 0.36, 0.26 deg lower), gain margin 0.23-0.25 dB lower; boot_opamp_gbw 192.935, 155.009, 229.088 MHz at tt, ss_hot, ff_cold (192.936, 155.010, 229.089 as drawn).    Run: scratch copies of the boot_loop decks (signoff sim signoff/ledsam.toml boot_loop --corner C --samples 0 -j 2, at tt, ff_cold, ff_hot) and of the boot_opamp_gbw decks (signoff run signoff/bootstrap.toml -j 2, at tt, ss_hot, ff_cold), with the tail dummies edited in the extracted op amp
Fix: none in the drawing: the dummies stay shorted on tail, and a comment beside them in layout/bootstrap.py says why. `signoff run signoff/bootstrap.toml -j 2`: DRC 0, LVS match, the layout fault (Mrep's L) caught by LVS, SIGNOFF PASS; boot_opamp_gbw 192.94 MHz tt, 155.01 ss_hot, 229.09 ff_cold; boot_loop 67.06 deg tt, 61.04 ff_cold, 60.14 ff_hot, as on main. Not extracted, and a real load on tail: the pair's NWell (118.4 um2, 50.4 um perimeter, at tail) to the substrate; the kit's Magic deck gives NWell no capacitance and the kit has no NWell diode model; not quantified.

## 2026-12-21 Test mode: ten's rise kicked every bias through the test path's sink (R22)
Failed: in the controller's test hold the output common mode fell 12.9 mV under vcm 22 ns into the hold's first clock, and the first track after a test hold had 3.5 % less R_on (the review's figures; signoff/pending test-mode-cm-kick).    Run: signoff sim signoff/ledsam.toml test_mode --corner tt --at vcmin=0.6 --samples 0 (the former tree); a scratch deck of biasgen and the test path at tt (ten stepped with 0.1 ns edges, the other outputs into sources at 1.0 V and 0.5 V, 6 us at 0.2 ns, 38 user s)
Cause: biasgen's test-path sink had its series switch xs3 on ten, under the mirror xm3 and cascode xm3c, whose gates nb and iref feed every sink. ten's rise pulled n3 to vss and xm3's channel charge came off the shared gates: nb -10.8 mV, iref -34.6 mV; ib_ota1 -8.9 %, ib_ota2 -11.0 %, the bootstrap currents -8.0 % about 13-18 ns after the edge; vcmi +19.2 mV (the scratch deck at tt). The OTA's tail and vcmi carried it to the output common mode.
Fix: xs3's gate at vdd, as xs1 and xs2: the sink runs whatever ten is, and the test path's own cut (R19: xcut grounds ib with ten = 0, xpu turns the pMOS mirror off) keeps the pin off. The scratch deck, both edges: ib_ota1 within 0.0035-0.0045 %, ib_ota2 0.0045-0.0056 %, bootstrap currents 0.0007-0.0008 %, nb 0.001 mV, iref 0.014-0.034 mV, vcmi 0.001 mV at every corner. xcut now carries the 10 uA with ten = 0 and holds ib at 31 mV (ff_cold) to 107 mV (ss_hot). Whole S/H: test_mode at tt (signoff sim signoff/ledsam.toml test_mode --corner tt --samples 0, 658 user s): the output common mode 22 ns into the hold's first clock 1.854 mV above vcm against 1.864 mV in the clock before the hold (no dip; cm_hold_dev_mv 2.04 mV, the sampling mode's own level), hold_move_uv 12.08 uV (14.90 before), droop over the count -6.94 uV, the same to every printed digit with R33's 15-bit controller; tpin_off 0.0074 (ff_cold), 0.0088 (ss_hot), 0.0108 (ss_cold), 0.0110 (tt), 0.0553 nA (ff_hot) (signoff sim signoff/ledsam.toml tpin_off --corner C --samples 0, 5-13 user s), as before to three digits; testpath at tt 0.01811 mV (401 user s). Cost: the sink's branch and its output copy take 20 uA more from vddh with ten = 0: power at tt 4.808 mW (vdd 1.607, vddh 3.202; signoff sim signoff/ledsam.toml power --corner tt --samples 0, 358 user s), 4.742 mW before.

## 2026-12-21 Long hold: the tail leaves saturation at ff_cold in a 65535-clock count (R33)
Failed: the OTA tail's margin projected to a 65535-clock hold, -23.75 mV at ff_cold and -1.29 mV at tt; the rows ran only at ss_hot and ff_hot.    Run: signoff sim signoff/ledsam.toml long_hold --corner ff_cold --samples 0 and --corner tt (the tree of 0ec8261, 741 and 683 user s)
Cause: the top plates take the input pair's net gate current, mostly gate-channel tunnelling, which heat barely moves: 20.35 mV/ms at ff_cold and 14.56 at tt (6.0 at ss_hot, 9.1 at ff_hot in run (a)); the tail's margin at the end of the 5 us run, 42.8 mV at ff_cold and 46.4 mV at tt, falls with the plates' common mode. The controller's longest hold was 5 x 255 + 65535 = 66810 clocks (3.34 ms), not the 65535 the bench projected to.
Fix: the controller's count is a 15-bit word, 1 to 32767 (rtl/test_ctrl.sv): the longest hold is 32767 + 5 x 255 = 34042 clocks (1.70 ms), and benches/post/long_hold.py projects to it; the long-hold rows run at every corner. Not taken: bounding the drift in the circuit. A keeper from each plate to vcmi that holds ff_cold's 44 pA (20.35 mV/ms on about 2.18 pF) within the 42.8 mV of margin needs at least 1 nS, and the two plates differ by the OTA's input offset (mV), so each mV of it drives 1 pA or more of differential current into the held charge: 0.5 mV/ms of droop a mV, against the bench's 0.04-0.11 mV/ms, while the test mode exists to read droop (a switched refresh bleeds the same way: the note on the top plates' drift, R16, above). A keeper on the top plates would also move every row that samples (sfdr, settle, noise, offset at every corner); the count limit moves none of them. The rows at every corner (signoff sim signoff/ledsam.toml long_hold --corner C --samples 0, with R22's biasgen; 666-763 user s a run), tail margin at 34042 clocks / drift / output common mode / droop: tt 21.65 mV / 14.54 mV/ms / 2.85 mV / -0.045 mV/ms, ss_hot 40.53 / 6.23 / 2.20 / 0.009, ss_cold 32.16 / 5.67 / 3.09 / 0.041, ff_cold 8.67 / 20.10 / 3.80 / -0.106, ff_hot 32.23 / 8.91 / 4.50 / -0.356, all met; ff_cold at a 16-bit count's 66810 clocks would read -24.3 mV. The controller: logic_bench 0 failures over 103754 checks, reset 0 (signoff sim signoff/ledsam.toml test_ctrl --corner tt, 2.5 user s); flow 167 cells (26 flip-flops), slack 0.3674 / 0.0946 ns slow / fast, no route violation (test_ctrl_flow, 109 user s); the fault and mutant patches re-based on the 15-bit RTL still fail the bench (2049 and 2893 failures). Three more long-hold runs in CI: about 2100 user s.

## 2026-12-21 CI time: the new rows of the review's repairs, against a make check already over its time
Failed: ci-budget, and now CI's hard limit too: run (f)'s make check took 6191 s (103 minutes) against CI's hard limit of 120, and this issue adds the long-hold rows at three more corners (about 700 user seconds a run), the power-up row (about 200 a corner) and the next stage's join row (five runs), about 5000 user seconds in all, about 11 minutes of wall time at run (f)'s packing.    Run: the runs named below, each on a machine shared with two workers' runs (8 to 12 runs on the 8 cores)
Cause: every whole-circuit transient is bound by the devices' evaluation at the clock edges, not by its step: the long hold at ff_hot took 782 user seconds at 0.2 ns and 665 at 1 ns, and its drift line moved 6 % (8.53 against 8.06 mV/ms), so its step stays; the power-up deck took about the same at 500 and 250 ps.
Fix, two cuts that move no figure:
- KLU for the matrix in every whole-circuit transient deck (sfdr, settle, offset, testpath, power, overrange, clock_order, long_hold, power_up, the join deck and the model's hold block; not the test mode, whose XSPICE co-simulation was not tried with it, nor the AC and noise decks, which are short): settle at tt, its three runs, 420.5 user seconds against 466.0 with Sparse, every figure the same to 0.002 uV (signoff sim signoff/ledsam.toml settle --corner tt --samples 0, 0ec8261 with and without KLU); the sfdr command bench at ss_hot, 1629 user seconds against 1737 (KLU in the deck only), sfdr 84.2998 against 84.2996 dB (signoff sim signoff/ledsam.toml sfdr --corner ss_hot --samples 0, the same pair of trees).
- The offset deck's 14 clocks cut to 12: over its 30 mismatch samples at tt (signoff sim signoff/ledsam.toml offset --corner tt -j 3, KLU, on abe990a: -5.778..+5.371 mV, 3401 user seconds), the held common mode is within 1 mV of its last value by the 5th to 7th held sample; the same records cut at 13, 12 and 11 clocks give every sample's offset within 0.02, 0.05 and 0.16 uV of 14 and every sample settled, at 10 clocks one sample is not; 12 keeps a clock to spare.
What each of the other transient decks reads with KLU is in the next CI run (and the tt runs of the same tree, docs/review.md).

## 2026-12-21 R34: the next stage's join and what carries its kick into the sample
Failed: a next stage whose 20 ohm switch closes at clk's own falling edge, its plate from its last residue r (up to +-0.45 V differential), moves the held value by 565 uV per volt of r at tt (254 uV at r = +0.45 V, the same at a full-scale input); joined 0.25 ns later, 276 uV/V; joined 0.5 ns later (0.45 ns after the pin's fall, after p1e), about 1 uV/V. R34's 76.4 dB at tt is this error: r is a folded function of the previous sample, so the error is harmonics of the input. At ss_hot a join 0.40 ns after the pin's fall (before p1e's fall at 0.475 ns; the project's load joined 0.30 ns after it there) read 143 uV/V at zero input, 109 at full scale: R13's slow-corner kick is the same fault.    Run: signoff sim signoff/ledsam.toml join --corner tt --samples 0 --at tj=0.1n,0.35n,0.6n (and --corner ss_hot --at tj=0.6n,1.1n), a first, diagnostic form of benches/join.sp (scratch copy in the run folder: DC input 0 and +-0.45 V, r = +0.45, 0, -0.45 V, the nodes of the sampler, the Ms gates, the OTA's fold and booster nodes and the CMFB saved), 100 ps step, before the fix
Cause, read at the sampling instant (Sx off, p1e's fall 0.29 ns after clk's at tt) as the part that changes sign with r: the plate's charge jumps the outputs by 172 mV (differential) and Sr alone (1 kohm differential on about 2 pF a side) leaves 123 mV of it at p1e's fall; through the cascodes and their boosters it moves the fold nodes xn - xp by -23.6 mV (gn - gp -23.5 mV); the top plates read only +44 uV and the bottom plates -100 uV (of the wrong sign to be the carrier), and the CMFB's gate does not move (0.339 V: the CMFB caps take only the common mode). The held error, +254 uV, is 1.08 % of the fold nodes' step with the sign of charge left on the floating top plates by the input pair's gate-drain capacitance (M1, M2 96u: about 22 fF against Cs's 2 pF); the fold nodes return by 22 ns, the charge stays. A join after the sampling instant is harmless only while Sr still holds the outputs (p1e's fall to p1's: 0.29-0.42 ns at tt, 0.48-0.65 ns at ss_hot, windows that do not overlap): joined after p1 (outputs floating until p2), the plate's charge moves the hold's start, and the slow corners do not settle it by 22 ns (ss_hot, joined 0.82 ns after clk: -50 uV/V on the first cut). No join time after clk's fall suits every corner.
Fix: (1) in the circuit, Srd (sampler, p1): a 40u/0.45u switch from voutp to voutn, about 50 ohm, ending the outputs' differential kick in about 0.1 ns; it opens with Sr, after p1e. Edge join at tt (as the first run): 565 -> 132 uV/V with 20u, 60 uV/V with 40u; at ss_hot 80 uV/V (20u, joined 0.10 ns before the pin's fall); p1's fall 0.419 -> 0.448 ns at tt, p2's rise unchanged (1.03 ns tt, 1.445 ns ss_hot: p2 waits for msr). (2) The datasheet's join time (Pins, the next stage's join): the next stage's switch closes no later than 2.2 ns before clk's fall at the pin, in the S/H's track phase, where Sr and Srd take the plate's charge to vcm long before the sampling instant, and opens 0.5 ns before clk rises; benches/lib/adc_load.spice joins 2 ns before its clock source's fall, 2.09-2.18 ns before the pin's, a little later than allowed (tjoin = -2 ns, every deck with the next stage: sfdr, settle, offset, overrange, power, test_mode, the model's hold block). benches/join.sp with Srd, join_kick_uv_per_v (signoff sim signoff/ledsam.toml join --corner C --samples 0 [--at tjoin=T]):

| join from clk's fall (bench: the clock source's 50 %; the pin falls 0.09-0.18 ns later) | tt | ss_hot | ss_cold | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| +0.5 ns (about the former load timing, +0.475 ns) | 5.66 | 110.63 | 117.14 | | | uV/V |
| +1.0 ns (after p1 everywhere; outputs floating) | 16.74 | 126.43 | 106.11 | 0.34 | 1.75 | uV/V |
| -1.0 ns (in track) | 31.80 | 28.91 | 22.83 | 31.54 | 28.49 | uV/V |
| -2.0 ns (in track: the benches' join; the committed tree's run, signoff sim signoff/ledsam.toml join --samples 0, every corner, 500 user seconds in all) | 0.60 | 5.66 | 3.64 | 0.59 | 11.05 | uV/V |

Without Srd, at -1.0 ns tt reads 91.98 uV/V and at +1.0 ns ss_hot -50.26 (against Srd's -126.43: Srd's own charge at p1's fall weighs on a floating start, which the join time now excludes). The bench's step: 200 ps; at 100 ps tt reads 0.83 against 0.60 uV/V (-2 ns) and 30.82 against 31.80 (-1 ns). Each run 130-160 user seconds a corner (2.2-2.7 minutes wall alone). Its row, join_kick_uv_per_v <= 50 uV/V: at r's full 0.45 V an error of 22.5 uV, a tenth of the 225 uV spur that the sfdr row allows at 0.9 Vpp.
What Srd and the new join moved, on the tree of this change: hold settling at tt 14.02 ns (run (f): 15.15), err22 +2.43 / -2.46 uV, the plate's start at clk's fall now +-0.016 mV from vcm (the plate joins in track), 13.54 / 14.35 ns at input common mode 0.55 / 0.65 V (signoff sim signoff/ledsam.toml settle ota_loop --corner tt --samples 0); OTA PM 75.90 deg at 142.87 MHz (75.81); noise 152.9 uV (153.29) and least non-overlap 260.6 ps, clk's fall to p2 1.029 ns (signoff sim signoff/ledsam.toml noise clock_order --corner tt --samples 0); clk's fall to p2 1.441 ns at ss_hot, least non-overlap 183.99 ps at ff_cold (184.40) (signoff sim signoff/ledsam.toml clock_order --corner ss_hot,ff_cold --samples 0). Also: hold settling at ss_hot 14.67 ns, err22 +7.52 / -7.54 uV (R13's sign-off: 15.7 / -15.0; signoff sim signoff/ledsam.toml settle --corner ss_hot --samples 0 --at vcmin=0.6); power at tt 4.76 mW (run (f): 4.74; signoff sim signoff/ledsam.toml power --corner tt --samples 0); over-range recovery 2.87 uV at ss_cold, 11.34 uV at ff_hot (signoff sim signoff/ledsam.toml overrange --corner C --samples 0). The long hold at ff_hot: output common mode 4.62 mV (run (f): 4.49; limit 5), tail margin at the longest hold 18.32 mV, and the held value's droop -0.354 mV/ms against the datasheet's -0.04 (1.8 uV over the 5 us; not a row; its cause, Srd's off-state leakage at the hot corner or else, not traced) (signoff sim signoff/ledsam.toml long_hold --corner ff_hot --samples 0). Not run after the change: offset, long_hold at ss_hot, ota_gain, cmfb_loop, booster_loop, tpin_off, testpath, boot_loop and the model's own bench at any corner; settle, ota_loop and noise at the corners not named here; sfdr at ss_cold, ff_cold and ff_hot.
The transistors' SFDR with Srd and the new join, at tt: 112.19 dB (hd3 -112.19 dBc, hd2 -147.83), the model beside it 112.63 dB (gap 0.44 dB), against run (f)'s 107.31 dB; tt sits on the deck's numeric floor (about 2 dB of scatter between steps, R25), so the gain is not all the join's (signoff sim signoff/ledsam.toml sfdr --corner tt --samples 0, 1635 user seconds, 27.3 minutes wall beside two other runs). The test mode at tt: hold_move 12.55 uV (run (f): 12.50; signoff sim signoff/ledsam.toml test_mode --corner tt --samples 0).
At ss_hot, where R13's open part set the SFDR: 99.22 dB (hd3 -99.22 dBc), the model 99.99 dB (gap 0.77 dB), against run (f)'s 84.30 dB with the join before the sampling instant there (signoff sim signoff/ledsam.toml sfdr --corner ss_hot --samples 0, 1490 user seconds, 24.9 minutes wall).

## 2026-12-21 OTA gain bench: one level's operating point lost at ss_cold after R22
Failed: ota_gain_mid_db and ota_gain_swing_db read 0 dB at ss_cold (the bench's refusal), and with them the model's blocks at ss_cold (the sfdr bench's model_agreement read 1000 dB there): at the level -0.15 V the output stood 176.9 mV off vcm.    Run: signoff sim signoff/ledsam.toml ota_gain --corner ss_cold --samples 0, and sfdr --corner ss_cold, on 9e5762f
Cause: not the circuit: every op in the bench's control loop starts afresh, and at that one level ngspice's dynamic and true gmin stepping and its source stepping all failed and its transient fallback left the OTA in a state off its level; the levels either side (-0.225 and -0.075 V) and +0.15 V solve at once. It appeared with R22 (biasgen's test-path sink always on: with xs3 on ten again the same run passes), which moves the bias operating point slightly.
Fix: the bench takes a level whose output is off (lev_err over 1 mV or cm_err over 10 mV) again 2 mV aside and prints the level it used; a level still off fails the bench as before. ss_cold: -0.148 V, gain 73.48 dB (+0.15 V: 73.48); the rows 73.54 / 72.55 dB at ss_cold, 73.61 / 73.11 at tt; every corner and the four mismatch samples met, only ss_cold retried (signoff sim signoff/ledsam.toml ota_gain -j 4). The AC benches at every corner on the same tree (cmfb_loop, booster_loop, ota_loop, noise, boot_loop, tpin_off): all met.

## 2026-12-21 Model: the agreement after the next stage's new join (R34)
Failed: model_agreement still missed at the fast corners once the next stage joins in track: ff_cold 105.69 dB on the transistors against 116.85 in the model (gap 11.16 dB; run (f): 108.42 / 116.34, 7.92), ff_hot 104.45 / 108.53 (4.08; run (f): 100.52 / 106.68, 6.16); met at tt, 112.19 / 112.63 (0.44; run (f) 5.44) and ss_hot, 99.22 / 99.99 (0.77; run (f) 84.30 / 83.30, 1.00).    Run: signoff sim signoff/ledsam.toml sfdr --corner C --samples 0 on 9e5762f (ss_cold, ff_cold, ff_hot; ss_cold's model was refused there by the OTA gain bench, the note above) and on the join worker's tree (tt, ss_hot)
Cause: at the slow corners the spur was the next stage's kick (R13, R34), which the model holds through its hold block, and which the join in track removes from both: the model follows the transistors from 84 to 99 dB at ss_hot. At tt the transistors rose 4.9 dB although the former join came after p1e there (about 1 uV/V at +0.45 ns, the R34 note); the rise is not traced (Srd's faster end of the outputs' track-phase kick, or the deck's scatter of about 2 dB at tt, R25). At the fast corners the transistors' third harmonic (-105.7 dBc at ff_cold) stays 5-11 dB over the model's: the note "the track's third harmonic" above traced a per-clock part of the track's third harmonic to each bootstrap's gate drive recovering after every track start in a clocked block of the track side (no OTA, no next stage), which the model does not hold; that it is what is left at ff_cold is not shown.
Fix: none yet; ledsam:spec:model_agreement stays in signoff/pending with the CI run's figures, after its three recorded attempts (the model's next step there: a per-clock gate-recovery term from a cheap clocked block of one bootstrap).

## 2026-12-21 The ideal S/H's floor through the sfdr deck after the next stage's new join (R25, R34)
Failed (a listed miss, no row): the ideal S/H through the sfdr deck at its 25 ps step reads 95.91 dB (hd3 -96.13 dBc), against 100.2 dB before R34; the numeric floor test (>= 95 dB) holds by 0.9 dB, and the floor test that asks 10 dB over the highest transistor figure stays a listed miss (sfdr-floor).    Run: the tests' deck on the ideal S/H (tests/test_bench_methods.py's run_deck and benches/post/sfdr.py, by hand) on 9d1a929, once with the deck's KLU and once with Sparse: 95.9115 dB both
Cause: not the solver: the deck's change for R34, the next stage's switch closing 2 ns before clk's fall (benches/lib/adc_load.spice, tjoin) and its phases moved with it, changes where the ideal's resistive switches open against the time points, the artifact that sets this floor (the note on the sfdr deck's edge grid).
Fix: none; the transistors' figures at 25 ps are not the ideal's (ss_hot 84.2998 dB with KLU against 84.2996 with Sparse on the same tree, the CI time note above), and the floor the deck resolves on the ideal stays the open item sfdr-floor.

## 2026-12-21 R13's open part at the slow corners, closed by the join in track
Failed (R13, open since 2026-12-20): the next stage's memory reached the sample at the slow corners: settle's held error at 22 ns for plate starts of -450 / +450 mV read 18.58 / -18.55 uV at ss_hot and 34.74 / -34.70 uV at ss_cold in run (f), and the slow corners' spur (84 dB) was the next stage's kick.    Run: run (g), bash .ci/run on a clean clone of 9d1a929 (settle, join and sfdr at every corner)
Cause: the plate joined 0.475 ns after clk's fall, before p1e at the slow corners, where its charge reached the top plates through the fold nodes (the R34 note).
Fix: R34's join in track (the next stage's switch closes at least 2.2 ns before clk's fall; Srd across the outputs): the held value moves 0.61 (tt), 5.68 (ss_hot), 3.67 (ss_cold), 0.60 (ff_cold) and 11.06 uV (ff_hot) per volt of the plate's start (join bench); the slow corners' SFDR 103.14 dB at ss_hot and 97.94 at ss_cold (84.30 and 83.96 in run (f)). Settle's err22 now holds the step's own settling only, the plate starting at vcm after the track's reset: 7.48 / -7.47 uV at ss_hot, 19.45 / -19.56 uV at ss_cold, 2.44 / -2.47 uV at tt, inside the 450 uV band (hold settling 15.95 ns at worst, ss_cold). R13-fix leaves signoff/pending.

## 2026-12-21 CI time in run (g): within 60 minutes, over 45
Failed: ci-budget, in part: make check took 3293 s of wall time (54.9 minutes) and 21423 s of user time (5.95 CPU-hours), within the evidence issue's 60 minutes and the architecture's 6 CPU-hours but over its 45 minutes.    Run: run (g), bash .ci/run on a clean clone of 9d1a929 (8 cores, nothing else running); each run's wall time from its run folder's files, the first written to the last
Cause: the specification check took 2520 s and the faults 726 s, one after the other. Wall seconds summed over each bench's runs, with eight on the cores: sfdr 7115 (5 runs, 1423-1463 s each, all started at once), long_hold 3065 (5, started after the sfdr runs, 1456-2262 s), offset 2808 (30), testpath 1454 (5), model 1270 (5), settle 988 (9), power_up 850 (5), test_mode 541, overrange 453 (2), join 430 (5), clock_order 311 (5), power 219, ota_gain 117 (9), test_ctrl_flow 84, and under 40 each for booster_loop, noise, tpin_off, cmfb_loop, ota_loop, boot_loop and test_ctrl; the last run ended at 2518 s. The faults ran side by side: the model's own (its five model runs) 722 s, p2's interlock 217, the noise bench 20, the controller 2. Against run (f) (6191 s, 39332 s) every run took about half as long (an sfdr bench 1423-1463 s against 2867-3091 s); KLU (6-10 %) and the offset's 12 clocks (14 % of its runs) are a part of it, the rest is not measured (this session's machine is another of the same kind).
Fix: none further here; what would reach 45 minutes: the model beside the deck inside the sfdr bench (the specification check's critical path is an sfdr bench, about 24 minutes, then a long hold, about 13), and the faults' model runs shorter.

## 2026-12-21 The replica's drain stress: stated in the absolute ratings (R23)
Failed: the review's 1 V off Mrep's drain, which widens Ms's R_on spread over its 1 % budget (the note on R23 above); XRD takes 0.28-0.54 V.    Run: the R23 note's runs
Cause: Mrep's Vgs follows its Vds (the R23 note).
Fix: the stress is stated with its reason in the datasheet's absolute ratings (vddh at most 3.6 V, the input at least 0.2 V a side: Mrep's Vds at most 3.14 V against the kit's 3.3 V), the repairs issue's alternative to the 1 V drop, so R23 leaves signoff/pending; a drain that follows vin (Mrep's Vds constant) stays the way to a larger drop, not tried.

## 2026-12-21 The power-up deck kept the former join (found on reading the change)
Failed: benches/power_up.sp, written before R34 merged, kept the next stage joining 0.5 ns after clk's fall, while every other deck with the next stage joined 2 ns before it; run (g)'s power_up figures are on that join.    Run: reading the diff of this issue against 0ec8261
Cause: each deck wrote out the stage's two phase sources itself (seven copies), so R34's change of the join time had to be made in each, and the deck added beside it was missed.
Fix: the phases are one subcircuit, adc_phases in benches/lib/adc_load.spice beside tjoin, which every free-running deck instantiates (settle gates its own). The decks that had the new join read the same figures through it at tt (join 0.611041 uV/V, power 4.82286 mW, model_sfdr64 112.206 dB, as run (g); the ideal S/H through the sfdr deck 95.9115 dB, as before); power_up on the final tree, every corner: 9, 10, 9, 8, 9 clocks as in run (g), settled common mode 1.90, 1.20, 2.29, 2.73, 2.50 mV above vcm (1.86-2.70 in run (g)).    Run: signoff sim signoff/ledsam.toml join power model --corner tt --samples 0; signoff sim signoff/ledsam.toml power_up --samples 0 -j 5

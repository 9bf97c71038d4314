# Ledsam review table

Each finding of the design review of the plan (R1-R12), of the second review of the plan, and of the
review of the first cut (R13-R21), with the run that shows it and its result now. "Sign-off run" is
`signoff run signoff/ledsam.toml` inside `bash .ci/run` on a clean clone (figures in README.md's
results table); "tt" or a named corner is `signoff sim signoff/ledsam.toml BENCH --corner C`. Every
whole-circuit figure is on the drawn bootstrap's extraction (both sides) unless it says schematic.
What is open stands in signoff/pending too.

## Design review of the plan

| id | finding | the run that shows it | result now |
|---|---|---|---|
| R1 | sg13_lv switches at 0.6 V have almost no gate drive | `make tables`: tables/hv_nmos_ron.txt, ss_cold, on-resistance times width over 0.3-0.9 V; settle at ss_cold in the sign-off run | every switch of the sampling network and the CMFB is sg13_hv on a vddh phase. At ss_cold, hv nMOS with gate at vddh: 1.57-2.18 kohm um over 0.3-0.9 V (Sf, 20 um: 78-109 ohm); lv nMOS with gate at vdd: 2.0 kohm um at 0.3 V, 219 kohm um at 0.6 V, 14.5 Gohm um at 0.9 V. Settle at ss_cold: 16.25 ns (the sign-off run of 72af41b, bash .ci/run), met |
| R2 | nMOS input pair leaves its tail in triode | noise and ota_loop benches print ota_tail_vds_v and ota_sat_margin_mv (and fail on a tail under 0.15 V or a device out of saturation), every corner | pMOS input pair at vcmi from biasgen's replica. ota_loop, every corner (signoff sim ... ota_loop): tail 0.220-0.234 V, least saturation margin 17.5 mV (ss_cold) to 35.1 mV (ff_cold). Input common mode 0.55 and 0.65 V: the R11 rows; the tail at the end of a long hold with 0.55 V: R16 |
| R3 | the hold loop was positive feedback | ota_loop prints loop_sign (+1: negative feedback); sfdr fails when the fundamental is more than 5 % off | Cs_p closes the loop to the OTA's inverting input (cells/ledsam.spice; convention in cells/ota.spice). sign-off run, tt: loop_sign 1, hold_gain 0.9997, loop gain 71.6 dB; every corner passed the sfdr bench's 5 % check (fund_dbfs -0.006 dB at tt) |
| R4 | the noise bench missed the sampled term's 1/beta | `pytest tests/test_bench_methods.py::test_noise_method_reads_2kt_over_beta_cs` (the noise deck on ideal switches) | Cs = 2.0 pF; the deck refers [(Cs+Cp) v(top) - Cs v(bot)]/Cs to the output with beta measured in hold. Ideal S/H: 71.2 uV against 2kT/(beta Cs) = 72.0 uV (beta 0.800), within 5 %. Sign-off run: beta 0.918-0.935 over the corners |
| R5 | the phase order across the supply boundary rested on level-shifter delay | the project row clock_order_ps (>= 150 ps, every corner; benches/clock_order.sp), the sign-off run; the supply crossings by `make crossed` (docs/crossed-corners.md) | clk and hold shifted once, every phase made at vddh with interlocks, Ms's gate replica in p2's interlock (R20). Sign-off run (bash .ci/run on a clean clone of 72af41b): least gap 252.1 ps tt, 279.1 ss_hot, 278.6 ss_cold, 199.5 ff_cold, 224.7 ff_hot, at the deck's 50 ps step limit (the deck had read 5 ps until then: 'uic' before tmax; docs/design-notes.md). Crossed corners on the final cells (docs/crossed-corners.md): 225.2-278.8 ps, 242.7 ps at vdd 1.32 V with vddh 3.0 V and 268.9 ps at 1.08 V with 3.6 V. The planted fault (p2's interlock from p1e, tests/faults/clock_p2_interlock.patch): -47.4 ps at tt on a patched copy, and caught at every corner in the sign-off run's faults check |
| R6 | the SFDR allocations did not add up; the OTA lost gain at full swing | benches/ota_gain.sp: project rows ota_gain_mid_db (>= 70) and ota_gain_swing_db (>= 64), every corner and with 4 mismatch samples at ss_cold; sfdr prints hd2_db and hd3_db | OTA resized (docs/design-notes.md, R6 and R17), then the boosters (R13), the CMFB's dummies (R8) and the pair at L=0.15u (R16). Sign-off run: gain mid/swing 73.61/73.11 dB tt, 71.26/68.06 ss_hot, 73.54/72.55 ss_cold, 74.93/74.60 ff_cold, 72.16/71.23 ff_hot; 4 mismatch samples at ss_cold 73.13-73.46 / 72.04-72.53 dB. SFDR's largest spur is hd3 at every corner (-109.8 dBc tt, -82.8 ss_cold). The first cut read 63.1 dB at the swing's ends at ss_hot with this bench |
| R7 | the settling budget left out the clock delay and slewing | settle prints clk_delay, slew, slew_rate, tau and overshoot for each step, every corner of the sign-off run | sign-off run: tt 14.23 ns (clock delay 1.04 ns), ss_hot 16.49 ns (clock delay 1.47 ns, slew rate 462 V/us), ss_cold 16.25, ff_cold 12.46, ff_hot 12.38 ns: met at every corner (the overshoot, 37 mV at ss_hot, grew with R13's faster boosters) |
| R8 | a long test-mode hold froze the SC CMFB | benches/long_hold.sp: hold = 1 with the clock running for 5.02 us at ss_hot and ff_hot, input common mode 0.55 V; rows long_hold_cm_mv (<= 5) and long_hold_tail_margin_mv (>= 0) | c1, c2 are never gated by hold. The kick was the CMFB's own switches: at c2's fall S4p/S4n released about 8.5 fC onto cmg, which the CM loop turns into Q/(2 Cc) = 28 mV of output common mode for the clk-high half, and at c1's rise S2p/S2n drew their channel from vbref (10 mV more). Fix: one hv nMOS dummy on cmg (gate c2b) and one on vbref (gate c1b), each as wide as the two switches it cancels, with c1b and c2b made by two small hv inverters in ota_cmfb (the OTA gains a vddh port); a dummy on c1 itself cancelled 4.5 ns late (24 mV). Sign-off run: 2.77 mV ss_hot, 2.36 mV ff_hot, met (29.8 mV at ff_hot before); droop 0.13 and -0.04 mV/ms, CMFB refresh kick on the held differential output 2.8 and 3.0 mV (long_hold's printed figures) |
| R9 | the AC and noise decks had no DC operating point | the decks' printed checks; the planted fault tests/faults/noise_no_cmfb_dc_path.patch ([[fault]] in signoff/ledsam.toml), which removes the CMFB's DC equivalent | noise, ota_loop, cmfb_loop, booster_loop and ota_gain give the top plates and the CMFB DC paths through 1 TH and print their operating point (common mode, beta, saturation, tail). The noise deck now holds the phases by sources, as the loop decks do: with the clock generator's latches in it, the track operating point was found or not by chance of corner (docs/design-notes.md). Transients power up from .ic with no DC solution and take no sample before the output common mode has settled within 1 mV. The fault, on a patched copy (signoff sim ... noise, every corner): output common mode 480-720 mV off vcm, vn_uv 1e6 at all five; the sign-off run's faults check |
| R10 | the settle and FFT windows could pass a broken circuit | tests/test_waveform.py, tests/test_spectrum.py | no crossing gives the window length; a held step off 0.9 V by more than 2 % fails; samples follow clk's edges found in the waveform; a fundamental more than 5 % off fails: all pass |
| R11 | the ends of the input common-mode range and over-range were not benched | project rows settle_input_cm (vcmin 0.55 and 0.65 V at ss_cold and ff_hot) and overrange_recovery (benches/overrange.sp, <= 450 uV at ss_cold and ff_hot) in the sign-off; sfdr_input_cm (the same ends) in benches/sfdr_extra.toml, `make sfdr-extra`, outside CI since the model issue (its runs took that time) | the bootstrap is built for 0.3-0.9 V. SFDR at 0.55 / 0.65 V on the repairs issue's final cells and deck (signoff sim benches/sfdr_extra.toml sfdr --corner C, 9e5762f): 98.68 / 98.12 dB ss_cold, 100.73 / 105.41 dB ff_hot; before R34, make sfdr-extra on 273007c: 83.20 / 84.64 dB ss_cold, 96.89 / 102.52 dB ff_hot (72af41b's former cells: 82.55 / 83.10, 100.03 / 105.81). Sign-off run of 72af41b (bash .ci/run): settling 15.91 / 16.48 ns ss_cold, 12.18 / 12.47 ns ff_hot; over-range: the first in-range samples 86.2 uV off the run without it at ss_cold, 5.4 uV at ff_hot (<= 450) |
| R12 | the CMFB loop's stability was never measured | the locked row cmfb_phase_margin on benches/cmfb_loop.sp (>= 45 deg, every corner); each gain booster's loop, project rows booster_nmos_pm and booster_pmos_pm (>= 45 deg) on benches/booster_loop.sp | sign-off run: CMFB loop PM 102.8 deg tt, 101.0 ss_hot, 103.0 ss_cold, 104.2 ff_cold, 101.8 ff_hot; boosters nMOS/pMOS 71.6/58.6 deg tt, 66.5/56.2 ff_cold (least), each booster's loop above the hold loop since R13's fix |

## Second review of the plan

| case | finding | where it stands |
|---|---|---|
| 1 | a signed model gap passes the agreement row however pessimistic the model is | `pytest tests/test_model.py::test_gap_is_absolute_with_the_model_below_or_above` (the model 3.5 dB below and above the transistors both give 3.5); the model bench prints sfdr_gap_db = abs(sfdr64_db - sfdr_tr_db), both over 64 points at the same corner (benches/cmd/model.py, ledsam/model.py gap_db) | built: the test passes (make test). The model against the transistors, the sign-off run (bash .ci/run on a clean clone of 61f165f): 110.80 / 109.84 dB tt (gap 0.96), 81.58 / 84.06 ss_hot (2.48), 81.36 / 82.83 ss_cold (1.47), 102.03 / 101.91 ff_cold (0.12), 105.28 / 104.20 ff_hot (1.08): model_agreement met at every corner |

## Review of the first cut

| id | finding | the run that shows it | result now |
|---|---|---|---|
| R13 | the benches' load hid the next stage's memory | benches/lib/adc_load.spice (a 1.5-bit stage's 1 pF a side, its plate starting each hold from the residue of the previous sample, up to 0.225 V from vcm) in the sfdr, settle, power, offset and over-range benches; settle prints err22_1_uv and err22_2_uv beside load_start1_mv and load_start2_mv; an investigation deck with the load's start alternating +-0.2 V a side each clock | found: the hold-start slewing upsets the gain boosters, whose loops crossed at 42-69 MHz (nMOS) and 102-146 MHz (pMOS), at or under the hold loop's 95-146 MHz, and their recovery (about 12 ns) carried the step, hence the load's start, into the sample; no charge is lost from the top plates. Fix (cells/ota.spice, docs/design-notes.md): the nMOS boosters at 4x current with a lead-lag compensation (200 fF through 4.1 kohm), the pMOS boosters at 1.5x with L=0.3u mirrors: every booster's loop crosses above the hold loop at every corner (booster_loop). Settle's err22 for load starts -450 / +450 mV (sign-off run): 1.93 / -1.88 uV tt (-12.2 / +12.2 before), 0.95 / -0.94 ff_cold, 1.68 / -1.61 ff_hot, but 15.7 / -15.0 ss_hot and 19.1 / -18.5 ss_cold (40.4 at ss_hot before): open at the slow corners (signoff/pending R13-fix; six tries recorded in docs/design-notes.md). SFDR (sign-off run): 109.85 dB tt (93.97 before), 83.95 ss_hot, 82.84 ss_cold, 101.91 ff_cold, 104.18 ff_hot. Closed by R34 (the repairs issue, below): the next stage's plate joins in track, at least 2.2 ns before clk's fall, so its start no longer reaches the hold: the held value moves 0.60-11.06 uV per volt of the plate's start at every corner (join bench, run (g)); settle's err22 now holds only the step's own settling, 7.48 / -7.47 uV at ss_hot and 19.45 / -19.56 uV at ss_cold (run (g)); SFDR 103.14 dB at ss_hot and 97.94 at ss_cold (run (g)) |
| R14 | the schematics carried no estimated wire loads | wire capacitors (named for the wire, length and layer beside them) in cells/ledsam.spice (plates, outputs, phases, vcmi), cells/sampler.spice (the array's straps), cells/bootstrap.spice (nets between its leaf cells), cells/ota.spice, clockgen, biasgen, testpath; the drawn cells carry Magic's extraction instead (boot_switch 217.8 fF of wiring, boot_bias 218.2, boot_opamp 106.8: signoff run signoff/bootstrap.toml) | every row was run again in the sign-off run. Noise with the wires, on the extracted core and the final cells: 154.6 uV tt, 163.5 ss_hot, 144.1 ss_cold, 154.3 ff_cold, 176.1 ff_hot, against 189.5 uV at ff_hot before. The top's wire capacitors are the subcircuit ledsam_wires, which the decks that join the blocks themselves (noise, ota_loop, cmfb_loop, booster_loop) instantiate too; ota_gain is the OTA alone with its own loads |
| R15 | the clock reached the S/H from an ideal source | benches/lib/drive.spice: clk through an sg13_lv x1-x4 buffer on vdd, hold, ten and tsel through unit inverter pairs, each over a 30 ohm, 30 fF wire; used by every transient bench | the clock's pin edge is the driver's; the power bench feeds the drivers from their own supply, not counted |
| R16 | nothing held the OTA's input common mode in a long hold | long_hold prints top_cm_drift_mv_per_ms and the tail's margin projected to 65535 clocks (row long_hold_tail_margin_mv >= 0) | before: drift 7.1 mV/ms ss_hot, 13.1 mV/ms ff_hot, margin at 65535 clocks +27.3 / -0.49 mV; a 33 mV lower vcmi made it worse (-1.9 mV). The plates take the input pair's net gate current: gate-channel tunnelling in (with the area) less the gate-drain overlap's out (with the width); at ff_hot, 180 uA: 46 pA at L=0.2u, 25 pA at 0.15u. Fix: the pair and biasgen's vcmi replica at L=0.15u. Sign-off run: drift 6.0 mV/ms ss_hot, 9.1 mV/ms ff_hot; margin at 65535 clocks +31.9 mV ss_hot, +18.3 mV ff_hot, met. It slows the drift, it does not bound it: the row projects the 5 us drift linearly to 3.3 ms |
| R17 | the OTA's pMOS top sources and cascodes had no margin for mismatch at ss_cold or at full swing | ota_gain prints sat_margin_mv, the least over M0-M10 and the boosters at mid-swing and +-0.225 V; the gain rows with 4 mismatch samples at ss_cold | least margin at +-0.225 V 17.7 mV at ss_cold nominal, 7.7-12.3 mV over the 4 mismatch samples there (ota_gain, sign-off run; always on M7-M10); at ss_hot the swing's ends put M7/M8 42 mV into triode, below the kit model's Vdsat floor (about 0.13 V at 85 C) for the 0.255 V left, and the gain row (68.06 dB >= 64) carries it |
| R18 | the phase margin read only the first 0 dB crossing | ledsam/loop.py: the worst margin over every crossing, a loop whose gain rises back above 0 dB fails, gm_db printed; tests/test_loop.py (the review's 70 dB loop with a Q = 12 resonance at 1 GHz, and a three-pole gain margin) | both tests pass (pytest, in make check); ota_loop, boot_loop, cmfb_loop and booster_loop print crossings and gm_db: one crossing each at every corner; gain margins 27.5-28.4 dB (ota_loop), 9.4-11.5 dB (boot_loop), 36.9-38.2 dB (cmfb_loop) (signoff sim ..., every corner) |
| R19 | the tester pin carried current with ten = 0 | benches/tpin_off.sp: an operating point with ten = 0 and the pin held at 1.2 V; row tpin_off_na <= 0.1 nA, every corner | the test path's mirror input grounded and its pMOS diode's gate tied to vddh with ten = 0: 0.011 nA tt, 0.014 ss_hot, 0.011 ss_cold, 0.007 ff_cold, 0.055 ff_hot (signoff sim ... tpin_off, every corner), against 21.3 nA before at ff_hot |
| R20 | Ms's gate was not in the interlock | clock_order_ps includes p1e off -> Ms off and Ms off -> p2 on (Ms's gate against the lower of its terminals) | a replica of Ms's gate (msr) in p2's interlock; the tightest pair at tt, ss_hot and ff_hot was Ms off -> p2 on (255.5, 283.7, 228.0 ps, a run of the clock-order bench at each corner whose command was not kept); the sign-off run of 72af41b (bash .ci/run) read 252.1, 279.1 and 224.7 ps as the least gap there; R5's row |
| R21 | CI did not fit a 2-core machine | .ci/run prints make check's wall and user time | not met. bash .ci/run on a clean clone of 61f165f (8 cores): make check 5115 s wall, 36136 s user (10.0 CPU-hours), SIGNOFF PASS, with the model bench (five runs, each with its own transistor run) and the mixed-signal test mode added; R11's SFDR and the SFDR with mismatch (eight sfdr runs) moved to benches/sfdr_extra.toml (make sfdr-extra) for it, and the model's fault is release-only. Before: 72af41b, 5439 s wall, 35534 s user. The sfdr deck keeps its 50 ps step (tries in docs/design-notes.md) and now waits 16 clocks from the fuller start, testpath 6. signoff/pending, ci-budget |

## The model issue: the model, the test-mode controller, the mixed-signal test mode, the datasheet

| id | finding | the run that shows it | result now |
|---|---|---|---|
| M1 | the model's first track equation, Ms's DC on-resistance through 50 ohm into C, read 114.24 dB at ff_cold against the transistors' 101.91 (gap 12.3 dB) | signoff sim signoff/ledsam.toml model --corner ff_cold --samples 0 | the track time constant is now taken against input at the input frequency (benches/model/track.sp, AC at 13 levels): it varies 1.87 % at ff_cold against the DC on-resistance's 0.53 %, and the model reads 102.03 dB (gap 0.12). Design notes |
| M2 | the slow corners' spur had no block figure to explain it | the model's hold block (benches/model/hold.sp): the held value against the next stage's plate start | the kick at mid-swing is 226 uV (ss_hot) and 267 uV (ss_cold) per volt against 0.04 uV at tt, and gives the model 81.6 and 81.4 dB there against the transistors' 83.95 and 82.84: R13's open part, signoff/pending R13-fix |
| M3 | the issue's bootstrap slip (the replica's body on its source) cannot fail the model's row here | the track block at ss_cold on a hand-edited copy of the sign-off netlist (design notes) | Ron spread 0.65 % -> 22 %, the model's track part 122.8 -> 107.8 dB: far above 66. The planted model fault is the OTA's cascode-bias diode at L = 5u (tests/faults/ota_cascode_bias_l.patch, release-only: signoff/pending model-fault): on a patched copy at ss_cold the model reads 61.81 dB, under its row, while the transistors' sfdr run there reads 67.12 dB (signoff sim signoff/ledsam.toml model --corner ss_cold --samples 0) |
| M4 | a logic slip must fail the controller's bench | tests/faults/test_ctrl_release_clk_high.patch ([[fault]], fails spec:logic_bench) | on a patched copy: failures = 849 (signoff sim signoff/ledsam.toml test_ctrl --corner tt); caught by the sign-off's faults check in CI |
| M5 | the test mode had not been run on the transistors with the controller driving it | benches/test_mode.sp: rtl/test_ctrl.sv in d_cosim (Icarus) driving hold, ten, tsel through the pin drivers; row test_mode_hold_move_uv <= 450 uV at tt | met: 14.90 uV (count 16, dwell 4; pedestal -0.071 mV, droop over the count -6.8 uV); count 200 (make test-mode-long): 14.90 uV, droop -9.94 uV. Found: ten's rise dips the output common mode 12.9 mV (signoff/pending test-mode-cm-kick), and the pin needs tens of clocks of dwell to settle (2 V/us into 20 pF) |
| M6 | the datasheet called dwell 30 characterised; the testpath bench starts each read with ten high and the pin near its level | none: documents only | the datasheet's Test mode and Pins (tpin): step 1 from a discharged pin needs a longer dwell |

## Review of the landed design (the evidence issue: R24-R27, R29, R31)

Runs named here: (e) `bash .ci/run` on a clean clone of a14b194, and (f) the same on ed96410, the final tree of this issue but for documents (its figures in README.md);
(s) the step study, `make sfdr-step` (signoff sim benches/sfdr_extra.toml sfdr --corner C --at tstep=T --at
vcmin=0.6 --samples 0, each corner and step on its own), on the tree of 6836935 with R27's join; "tt" or a named
corner is `signoff sim signoff/ledsam.toml BENCH --corner C --samples 0`; (n) the numeric study of the sfdr deck, the ideal S/H through the test's deck by hand and `signoff sim benches/sfdr_extra.toml sfdr --corner tt --at tstep=T` on a copy of the deck with the grid (1fde971's cells). R22, R23, R28, R30 and R32-R34 are the
repairs issue's (the section below).

| id | finding | the run that shows it | result now |
|---|---|---|---|
| R24 | the model's fault was caught because the model was wrong (a parabola of 1/A through three levels) | the model bench at every corner in (e), nominal and with the planted fault (tests/faults/ota_vcpb_mirror_w.patch, [[fault]] on model_sfdr64, run by CI); its self-check figures miss_gap_hi_pct and miss_gap_lo_pct | the OTA's gain at 13 levels, 1/A made to fall then rise and interpolated by PCHIP, integrated exactly; the model's static miss at +-0.45 V against the hold block's, refused beyond 20 %: tt 11.5 %, ss_hot 11.7 %, ss_cold 0.9 %, ff_cold 12.8 %, ff_hot 11.7 % apart (the high side; the model bench at each corner in (e)). The fault (Mnp2 at w = 80u): model 58.50 dB at ss_cold with its self-check holding, the transistors 60.34 dB there (the deck's raw file read over samples 16-79: the sfdr post refuses that run, its common mode moving with the signal); at tt and ss_hot the self-check refuses the slip. The former patch (Mb2 at L = 5u) now reads 69.2 dB and is refused by the self-check: removed. The model against the transistors in (e), gap: tt 8.49, ss_hot 1.99, ss_cold 2.28, ff_cold 7.79, ff_hot 8.65 dB; with the model's track from a transient of the track-phase blocks (benches/model/track_sine.sp) in (f): tt 5.44, ss_hot 1.00, ss_cold 2.34, ff_cold 7.92, ff_hot 6.16 dB: missed at tt and the fast corners. What is left is the per-clock track start's third harmonic, traced to each bootstrap's gate drive recovering after every track start (scratch ablations at tt, docs/design-notes.md), not yet in the model; three recorded attempts (signoff/pending, model_agreement) |
| R25 | the sfdr deck's step had not been shown to converge | (s): 25 ps at every corner, 12.5 ps at every corner, 6.25 ps at tt, 50 ps at tt and ss_hot; the table in docs/design-notes.md ("The sfdr deck's step"); (n): the ideal S/H through the deck at reltol 1e-4, 1e-5, 1e-6, trtol 1, trap and an edge grid of breakpoints, each at 50, 25 and 12.5 ps, and tt with the grid at 25 and 12.5 ps ("The sfdr deck's edge grid"); the floor test tests/test_bench_methods.py | the deck steps at 25 ps: halved, the slow corners move 0.13 dB (ss_hot) and 0.02 dB (ss_cold); tt, ff_cold and ff_hot (101-110 dB) scatter up to 2 dB between steps with no trend (tt 110.00, 107.30, 106.11, 107.39 dB at 50, 25, 12.5, 6.25 ps). The ideal's floor is its switches' opening instant, placed by the other nodes' truncation error: reltol, trtol and trap move it (95.4-115.1 dB) without settling it; the edge grid settles it at 152.8 dB and takes tt's move on halving from 1.19 to 0.61 dB, at 2.3-2.9 times each run's CPU, which CI cannot carry: not taken. The ideal's floor at 25 ps, 100.2 dB, does not stand 10 dB above tt's 107.3: a listed miss (xfail). Three recorded attempts; open: signoff/pending sfdr-step, sfdr-floor, and model_agreement, judged at 25 ps |
| R26 | a document said the final tree differed from the signed-off one in documents only | README, the datasheet and docs/review.md name run (e), a clean clone of the final tree | every figure names its run; the figures of (e) are the final tree's own |
| R27 | the extraction's joined fingers dropped pre_layout=0 | tests/test_merge_fingers.py (a joined line keeps every key; fingers whose keys differ are refused; the built netlists carry pre_layout=0 on every device); boot_loop at tt; every whole-circuit row in (e) | layout/merge_fingers.py carries every instance key; boot_loop at tt 66.79 deg at 171.98 MHz (signed off before: 61.1 deg at 157 MHz), the finger-by-finger netlist's 66.6 deg; the design note that blamed 5.5 deg on the join is corrected |
| R29 | the controller's bench passed a controller without its reset synchroniser | tests/test_ctrl_mutants.py: tests/mutants/test_ctrl_no_reset_sync.patch on a copy, then benches/cmd/test_ctrl.sh; the real controller in (e) | 360 cases around reset's release (ten release phases; strobes before, between and near the first four falling edges; strobes held across the release): the mutant gives failures 2893 over 169290 checks, the controller 0 and reset_unknowns 0 (bash benches/cmd/test_ctrl.sh) |
| R31 | CI ran every transistor sfdr run twice and landed only from an 8-core machine | .ci/run's wall and user time in (e) and (f); the bench-by-bench table in docs/design-notes.md | one transistor sfdr run a corner (the sfdr command bench, benches/cmd/sfdr.py, serving sfdr, sfdr_typical, its stretch, model_agreement and the 4096-point stretch); the model's own bench short (blocks and model), its fault in CI; the CMFB's refresh three times faster, so the transient benches wait fewer clocks; the project's long rows first. make check: (e) 5183 s wall, 24611 s user; (f) 6191 s wall, 39332 s user (10.93 CPU-hours): not met (ci-budget), the five sfdr benches 48-52 minutes each with the cores full |

## Review of the landed design (the repairs issue: R22, R23, R28, R30, R32-R34)

Runs named here: "tt" or a named corner is `signoff sim signoff/ledsam.toml BENCH --corner C --samples 0`
on the tree of the fix named; (b) `signoff run signoff/bootstrap.toml -j 2` on the tree of the fix;
(g) `bash .ci/run` on a clean clone of 9d1a929, the final tree but for documents (its figures in README.md).

| id | finding | the run that shows it | result now |
|---|---|---|---|
| R22 | ten switched a sink that shares the mirror gates of every bias | a scratch deck of biasgen and the test path with ten stepped, every corner (a worker's run folder, not kept); test_mode at tt; tpin_off at every corner; power and testpath at tt (07de973) | xs3's gate at vdd, as xs1 and xs2; the test path's own cut keeps the pin off: ib_ota1 within 0.0045 % across both of ten's edges at every corner (-8.9 % before at tt), nb 0.001 mV, iref at most 0.034 mV; test_mode at tt: no common-mode dip (1.854 mV above vcm 22 ns into the first held clock, 1.864 mV the clock before; -12.9 mV before), hold_move_uv 12.08 uV (met; run (g) 11.76 uV); tpin_off 0.0074-0.0553 nA (met); power 4.808 mW at tt (met; 20 uA more from vddh with ten = 0); testpath 0.01811 mV at tt |
| R23 | the replica conducted at the hv device's drain-source limit | the boot_loop deck's DC sweep of the input 0.2-0.9 V at ff_hot and ss_cold (a worker's scratch copy); boot_loop at every corner; (b) (951184b) | XRD (rhigh 0.5u x 2u) from vddh: Mrep's Vds at most 3.136 V (ff_hot, vin 0.2 V; 3.404 V before), 1.564 V against Vdsat 0.423 V at ss_cold, vin 0.9 V; R_on spread 0.449 / 0.296 / 0.520 % (tt / ss_hot / ff_cold, (b)), 0.819 % at ss_cold; boot_loop PM 60.14-71.34 deg; the stress stated with its reason in the datasheet's absolute ratings (vddh at most 3.6 V, the input at least 0.2 V a side), the issue's alternative: 0.28-0.54 V off, not the review's 1 V, which widens the R_on spread over its budget (an ideal 1 V drop: 1.50 % at ss_cold, 1.16 % at ss_hot) |
| R28 | the replica was not among Ms's fingers | layout/bootstrap.py's SA/SB print; (b) (951184b) | one diffusion of 125 gates, an off finger (gate at vss) on each side of Mrep: SA = SB = 51.80 um (1.17 um before), stress term 0.0384 /um against Ms's interior fingers' 0.0385 (1.434 against 0.077 before); DRC clean, LVS match, the layout fault caught, SIGNOFF PASS |
| R30 | Magic's lumped junction stayed on two dummies | make extracted; (b) (85a94ec) | the op amp's out dummy is an off finger (XDO): as 0.76 um2, ps 4.38 um (18.16 um2, 147.12 um before; taking its Metal1 to Metal2 alone left 17.86 um2); boot_switch's vs dummy gone with R28 (its off finger XOFS 0.19 um2, 1.38 um); the op amp's tail dummies keep a lumped junction from tail to a body at tail, which loads nothing (boot_loop identical with it removed, 074cbbe); two finds left in signoff/pending (boot_bias's vcn dummies, the pair's NWell) |
| R32 | no bench started the S/H from zero | the power-up bench (benches/power_up.sp, the project row power_up_clocks <= 12 at every corner), at each corner on 4f8e3ea and ff_hot on 8b7bc2e | from zero supplies, every node at 0 V, no .ic: 8 clocks at ff_cold, 9 at tt, ss_hot, ss_cold, ff_hot (0.40-0.45 us); the datasheet's wake-up (12 clocks, 0.6 us, the row's limit); run (g): 9, 10, 9, 8, 9 clocks (tt, ss_hot, ss_cold, ff_cold, ff_hot) |
| R33 | the long-hold rows ran only hot, and the tail left saturation at ff_cold | long_hold at every corner (aef7fad) | the controller's count a 15-bit word (longest hold 34042 clocks, 1.70 ms) and the projection goes there: tail margin 21.65 tt, 40.53 ss_hot, 32.16 ss_cold, 8.67 ff_cold, 32.23 ff_hot mV, output common mode 2.20-4.50 mV from vcm, all met; the rows at every corner; before, at 65535 clocks: -23.75 mV at ff_cold, -1.29 mV at tt. run (g): 21.27, 39.99, 32.10, 8.45, 32.12 mV, common mode 2.23-4.63 mV. Not bounded in the circuit: a keeper on the top plates strong enough would turn the OTA's offset into droop (docs/design-notes.md) |
| R34 | the S/H's SFDR collapsed when the next stage's sampling switch closed at the clock's edge | benches/join.sp and the project row join_kick_uv_per_v (<= 50 uV/V) at every corner (`signoff sim signoff/ledsam.toml join --samples 0`, 058b697); the deck's diagnostic first form at tt and ss_hot with the join at -0.05, +0.20, +0.45 ns (a worker's run folder); sfdr at tt and ss_hot | found: a join before p1e's fall moved the fold nodes (-23.6 mV at the sampling instant for a 0.45 V residue, Sr's 1 ns tail) and the input pair's gate-drain charge left 1.08 % of that on the floating top plates (565 uV/V at tt for an edge join; inferred from the ratio and sign, that capacitance not ablated); a join after p1's fall moved the hold's start, which the slow corners do not settle by 22 ns; the windows between p1e's and p1's falls share no time over the corners. Fix: Srd (cells/sampler.spice, 40u/0.45u across the outputs on p1: 565 -> 60 uV/V for an edge join at tt); the next stage's switch closes at least 2.2 ns before clk's fall, in track (the datasheet, Pins), and benches/lib/adc_load.spice joins 2 ns before the clock source's fall in every deck: 0.60 / 5.66 / 3.64 / 0.59 / 11.05 uV/V (tt / ss_hot / ss_cold / ff_cold / ff_hot); sfdr 112.19 dB at tt (107.31 in run (f)), 99.22 dB at ss_hot (84.30), model gaps 0.44 and 0.77 dB; run (g): 0.61 / 5.68 / 3.67 / 0.60 / 11.06 uV/V, SFDR 110.61 / 103.14 / 97.94 / 105.69 / 104.45 dB (tt / ss_hot / ss_cold / ff_cold / ff_hot) |

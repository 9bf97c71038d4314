# Ledsam datasheet

Receive-channel sample-and-hold for a wearable ultrasound patch, IHP SG13G2. 0.9 Vpp differential at
20 MS/s into a pipeline ADC's first stage.

Runs named in this datasheet:

- (g) `bash .ci/run` on a clean clone of commit 9d1a929 with an empty HOME (2026-12-21), its
  `signoff run signoff/bootstrap.toml` and `signoff run signoff/ledsam.toml`: every row of the
  specification and the project's in one run (the specification table below is this run's), on the
  tree with the review's repairs (R22, R23, R28, R30, R32-R34). The final tree differs from 9d1a929
  in documents, the datasheet table's generator and the floor test's listed miss only. (f) is the same
  on ed96410, the tree before those repairs, with the next stage joining 0.475 ns after clk's fall.
- (s) the sfdr deck's step study, `make sfdr-step` (signoff sim benches/sfdr_extra.toml sfdr --corner
  C --at tstep=T --at vcmin=0.6 --samples 0) on the tree of 6836935 with the extraction's join
  corrected, before the CMFB's larger Cs (docs/design-notes.md).
- (a) `bash .ci/run` on a clean clone of commit 72af41b (2026-12-20), on the former cells (the CMFB's
  Cs at 75 fF, the extraction's joined fingers without pre_layout=0): the last run of R11's SFDR and
  the SFDR with mismatch; the power by supply, clock edges, settling's parts, tester-pin reads,
  long-hold and area figures below that name run (a) are that tree's and were not taken again from
  run (f) (run (f)'s own figures for their rows are in the table).
- (c) `signoff sim signoff/ledsam.toml test_ctrl --corner tt` and (d) `signoff sim
  signoff/ledsam.toml test_ctrl_flow --corner tt`, on the tree that added the controller.
- (r) R22 and R33 (2026-12-21), on the tree that put biasgen's test-path sink always on and gave
  the controller a 15-bit count: `signoff sim signoff/ledsam.toml BENCH --corner C --samples 0`
  for long_hold at every corner, tpin_off at every corner, test_mode, power and testpath at tt, and
  `signoff sim signoff/ledsam.toml test_ctrl test_ctrl_flow --corner tt`; run (g) has every row
  of them again on the final tree.
- (w) the power-up bench, `signoff sim signoff/ledsam.toml power_up --corner C --samples 0` at
  each corner (2026-12-21, on 4f8e3ea, before the replica's drain resistor, R22 and R34); run (g) has
  it at every corner on the final tree.
- (p) docs/plots/plots.py on run (g)'s own run folders at tt (build/signoff/ledsam/spec: the sfdr
  bench's transistor run, the model's block runs and parameters, and the settle bench's run); `make
  plots` makes the same plots from `signoff sim signoff/ledsam.toml sfdr settle --corner tt`.

## Description

Ledsam is a fully differential, bottom-plate, flip-around sample-and-hold. Each input reaches its
2.0 pF sampling capacitor through a replica-biased bootstrapped switch, after "A 3.3-V 12-b
50-MS/s A/D Converter in 0.6-um CMOS with over 80-dB SFDR" (H. Pan et al., IEEE Journal of
Solid-State Circuits, 2000), Section V-B, Bootstrap Circuit: an op amp forces the source of a
replica nMOS, carrying a fixed current, to follow the input, and the replica's gate voltage drives
the sampling switch Ms through a transfer switch, so Ms copies a constant on-conductance, body
effect included; a dummy switch Md loads the op amp while Ms is off. In hold the sampling
capacitors flip around a gain-boosted folded-cascode OTA (sg13_lv, 1.2 V) with switched-capacitor
common-mode feedback. A clock generator makes every phase at 3.3 V with interlocks; a bias
generator takes every current from one 10 uA reference; a test path (4:1 mux and pMOS source
follower) brings a held node to a tester pin, and a test-mode controller (synthesisable
SystemVerilog) runs the droop test.

Every block is hand-written SPICE on the kit's models. One side's bootstrap (switch core, op amp,
bias block) is drawn, DRC and LVS clean, and both sides simulate its C-only extraction in every
whole-circuit row; the other blocks are schematics with estimated wire loads.

## Block diagram

```
 vinp -50R-+-[bootstrap P: op amp, replica, Ms, Md]-Ms-+ cs_bot_p ||Cs_p|| cs_top_p --> OTA in- (inverting)
           |                                          +--Sf(p2)--> voutp
 vinn -50R-+-[bootstrap N]---------------------Ms-----+ cs_bot_n ||Cs_n|| cs_top_n --> OTA in+
                                                      +--Sf(p2)--> voutn
 Sx (p1e): cs_top_p to cs_top_n, and both to vcmi      Sr (p1): voutp, voutn to vcm
 folded-cascode OTA (vdd, gain-boosted) with SC CMFB (c1, c2) --> voutp/voutn --> ADC stage (1 pF a side, from its last residue)
 test mux (sg13_lv, tsel) --> pMOS source follower (sg13_hv, vddh) --> tpin (20 pF)
 biasgen: iref (10 uA) --> every block's bias current and vcmi;  clockgen: clk, hold --> all phases at vddh
```

## Pins

| pin | direction | level | load or source |
|---|---|---|---|
| vinp, vinn | analog in | common mode 0.55 to 0.65 V, +-0.225 V a side (0.9 Vpp differential); the bootstrap works over 0.3 to 0.9 V | 50 ohm source a side |
| voutp, voutn | analog out | common mode vcm (0.6 V), +-0.225 V a side | the ADC's first stage: 1 pF a side through its 100 ohm switch, the plate starting each hold from its last residue, within +-0.225 V of vcm; its switch closes no later than 2.2 ns before clk's fall (the next stage's join, below) |
| clk | in | 1.2 V CMOS, 20 MHz, 50 % duty; high = track, low = hold | the chip's clock buffer (sg13_lv, on vdd) |
| hold | in | 1.2 V CMOS; 1 stops sampling; change only while clk is low | the test-mode controller |
| ten | in | 1.2 V CMOS; 1 enables the test path (mux and follower) | the test-mode controller |
| tsel1, tsel0 | in | 1.2 V CMOS; mux select 00 voutp, 01 voutn, 10 vcm, 11 vss | the test-mode controller |
| tpin | analog out | follower output, the selected node plus 1.08 to 1.21 V (Test mode); high impedance with ten = 0, so the first read after ten rises starts from the level the pin kept | tester pin, 20 pF |
| iref | current in | 10 uA into a diode-connected nMOS | the chip's reference |
| vcm | reference in | 0.6 V | the ADC's reference; decoupled inside by >= 4 pF |
| vdd | supply | 1.08 to 1.32 V | the 1.2 V domain: OTA, test mux, the logic inputs' level |
| vddh | supply | 3.0 to 3.6 V | the 3.3 V domain: bootstraps, every switch phase, the CMFB phases' complements, follower; the bias generator takes both supplies |
| vss | ground | 0 V | |


### The next stage's join

The next stage's sampling switch closes no later than 2.2 ns before clk's falling 50 % point at the
pin, in the S/H's track phase, and opens before clk rises (0.5 ns before, in the benches); the stage amplifies
its residue in between (in the benches from 0.5 ns after clk rises to 2.55 ns before it falls,
21.95 ns, 2 ns less than with a join after clk's fall). Joined in track, its plate's charge (its last residue, up to 0.45 V
differential) goes to vcm through Sr and Srd and is gone before the sampling instant. A join after
clk's fall is not allowed: before p1e's fall the outputs' kick reaches the sample through the fold
nodes and the input pair's gate-drain charge (565 uV per volt of the plate's start at tt for a join
at clk's edge, without Srd); after p1's fall the outputs float until p2 and the plate's charge moves
the hold's start, which the slow corners do not settle by 22 ns; and the gap between the two (p1e's
fall to p1's, 0.29-0.42 ns after clk at tt, 0.48-0.65 ns at ss_hot) lies at no common time over the
corners (R34; docs/design-notes.md). The held value's move at 22 ns per volt of the plate's start,
joining through 20 ohm 2 ns before the bench's clock source falls, 2.09-2.18 ns before the pin's
fall (later than the 2.2 ns allowed, the harder case; row join_kick_uv_per_v, <= 50 uV/V;
`signoff sim signoff/ledsam.toml --samples 0 join`, every corner, on the tree of this change):

| corner | tt | ss_hot | ss_cold | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| join 2 ns before the source's fall (2.09-2.18 ns before the pin's) | 0.60 | 5.66 | 3.64 | 0.59 | 11.05 | uV/V |
| join 1 ns before the source's fall (`--at tjoin=-1.0n`) | 31.80 | 28.91 | 22.83 | 31.54 | 28.49 | uV/V |

SFDR with the next stage joining there, at tt: 112.19 dB (the model 112.63 dB), against 107.31 dB
in run (f) with the join 0.475 ns after clk's fall (`signoff sim signoff/ledsam.toml sfdr --corner tt
--samples 0`; tt sits on the deck's numeric floor, about 2 dB of scatter between steps); at ss_hot
99.22 dB (the model 99.99 dB), against 84.30 dB in run (f) (the same command, `--corner ss_hot`).
Both on the tree of the change, before R22, R23 and R28 and KLU. On the final tree, run (g): the
move 0.61, 5.68, 3.67, 0.60 and 11.06 uV/V (tt, ss_hot, ss_cold, ff_cold, ff_hot), and the SFDR
110.61, 103.14, 97.94, 105.69 and 104.45 dB (84.30 and 83.96 dB at ss_hot and ss_cold in run (f)).

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 1.08 | 1.2 | 1.32 | V |
| vddh | 3.0 | 3.3 | 3.6 | V |
| temperature | 0 | 27 | 85 | C |
| input common mode | 0.55 | 0.6 | 0.65 | V |
| input, differential | | | 0.9 | Vpp |
| source resistance, a side | | 50 | | ohm |
| sampling clock | | 20 | | MHz |
| iref | | 10 | | uA |
| vcm | | 0.6 | | V |
| output load, a side | | 1 | | pF |
| tester pin load | | 20 | | pF |

The corners: tt (1.2 V, 3.3 V, 27 C), ss_hot and ss_cold (1.08 V, 3.0 V, 85 C and 0 C,
worst-case passives), ff_cold and ff_hot (1.32 V, 3.6 V, 0 C and 85 C, best-case passives). The
supplies crossed (one high, the other low) are run outside the sign-off for each block's shortest
bench ("Ledsam at the crossed corners": nothing missed).

## Wake-up

From zero supplies the S/H needs no start-up sequence and no reset: vdd, vddh, iref and vcm may ramp
together from 0 V with the clock running from the start. Run (g), the power-up bench: the supplies ramping in 100 ns with
every node of the S/H and its load at 0 V (no preset state), a static 0.4 V differential input at
0.6 V:

| from the ramp's start | tt | ss_hot | ss_cold | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| held output common mode within 1 mV of its settled level | 9 | 10 | 9 | 8 | 9 | clocks |
| held differential value within the settle band (450 uV) of the settled circuit's | 4 | 4 | 4 | 3 | 3 | clocks |
| wake-up (the larger) | 0.45 | 0.50 | 0.45 | 0.40 | 0.45 | us |
| settled held output common mode, above vcm | 1.90 | 1.20 | 2.29 | 2.73 | 2.50 | mV |

The project's row power_up_clocks holds the wake-up to 12 clocks (0.6 us) at every corner: the first
sample a duty-cycled receive window may use is the 13th after the supplies start (run (w), on the
tree before R22, R23 and R34: 8-9 clocks). In run (g) the power-up deck's next stage still joined
0.5 ns after clk's fall, the one deck the new join had missed; with it joining in track (the final
tree, `signoff sim signoff/ledsam.toml power_up --samples 0 -j 5`) the clocks are the same and the
settled common mode is the row above (run (g): 1.86, 1.18, 2.27, 2.70, 2.46 mV). The held output's common mode sits
1.2 to 2.7 mV above vcm once settled (the SC CMFB's static error), the same in every bench.

## Absolute ratings and device stress

| parameter | limit | unit | reason |
|---|---|---|---|
| vddh, at most | 3.6 | V | the replica Mrep's drain-source voltage reaches 3.14 V there (below), against the kit's 3.3 V |
| vinp, vinn, at least | 0.2 | V | the same stress at the input's low end (a 1.5x over-range reaches 0.26 V a side) |

Only these two are set by the S/H's own devices; the kit's device ratings were not otherwise
tabulated here.

Every device stays within the kit's ratings at the operating conditions above. The one close to its
rating is the replica Mrep, an sg13_hv nMOS that conducts 60 uA continuously with its drain near
vddh, so a hot-carrier shift there moves Ms's on-resistance directly: an rhigh resistor of 0.5 um x
2 um (XRD) from vddh takes 0.28 V (ff_hot) to 0.54 V (ss_cold) off its drain, so its drain-source
voltage is at most 3.14 V (vddh 3.6 V, ff_hot, input 0.2 V a side; 3.40 V without it) against the
kit's 3.3 V. An input below 0.2 V a side or vddh above 3.6 V takes it to the rating. The review's
larger drop (about 1 V) was not taken: Mrep's Vgs follows its Vds, and a 1 V drop widens Ms's
on-resistance spread to 1.5 % at ss_cold, over the bootstrap's 1 % budget (docs/design-notes.md,
R23).

## Specification

<!-- spec-table begin -->
Generated by docs/datasheet_table.py from run (g), bash .ci/run on a clean clone of 9d1a929. Figures
in each row's unit (the limit's); min, typ and max over the corners (tt, ss_hot, ss_cold, ff_cold,
ff_hot unless the row names fewer), parameter values and mismatch samples the row asks for; the
worst corner is the one nearest the limit.

The specification's rows:

| row | limit | min | typ (tt) | max | worst corner | status | source |
|---|---|---|---|---|---|---|---|
| SFDR at 20 MS/s, 9.6875 MHz, 0.9 Vpp differential, 64-point coherent FFT, extracted core | >= 66 dB | 97.94 | 110.61 | 110.61 | ss_cold | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| Hold settling to within 0.05% of a 0.9 V differential step | <= 22 ns | 12.12 | 14.02 | 15.95 | ss_cold | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| Differential output noise, rms, sampled kT/C included (an estimate from .noise) | <= 200 uV | 142.71 | 152.96 | 174.21 | ff_hot | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| Output offset before trim, mean plus and minus three sigma, mismatch at typical | within +-12 mV | -4.56 | - | 5.25 | tt, 3sigma of 30 samples | met (mean 0.346, sigma 1.63, 30 samples) | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| OTA phase margin in its hold-phase loop | >= 60 deg | 74.35 | 75.89 | 76.10 | ff_hot | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| Bootstrap loop phase margin, track and hold loads | >= 50 deg | 60.14 | 67.06 | 71.34 | ff_hot | met | one bootstrap, its core extracted (C only), bias generator schematic |
| Tester pin deviation from a best-fit line against the held output, across the held range | <= 3 mV | 0.0108 | 0.0181 | 0.0260 | ff_hot | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| Supply power, sampling mode, test path off | <= 11 mW | 4.82 | 4.82 | 4.82 | tt | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| Model SFDR against the transistors' SFDR, 64 points, same corner | <= 3 dB | 1.59 | 1.59 | 11.16 | ff_cold | not met | model against the whole S/H at the same corner |
| SFDR at typical, 64-point coherent FFT | >= 66 dB | 110.61 | 110.61 | 110.61 | tt | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| Common-mode feedback loop phase margin | >= 45 deg | 78.50 | 80.86 | 83.43 | ss_hot | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| Test-mode controller, self-checking bench failures | 0 failures | 0 | 0 | 0 | tt | met | logic |
| Test-mode controller, outputs unknown after reset | 0 outputs | 0 | 0 | 0 | tt | met | logic |
| Test-mode controller, worst setup or hold slack at the slow corner after routing | >= 0 ns | 0.367 | 0.367 | 0.367 | tt | met | logic |
| Test-mode controller, worst setup or hold slack at the fast corner after routing | >= 0 ns | 0.0946 | 0.0946 | 0.0946 | tt | met | logic |
| Test-mode controller, DRC and routing violations after the flow | 0 violations | 0 | 0 | 0 | tt | met | logic |
| SFDR at typical, extracted (stretch) | >= 72 dB | 110.61 | 110.61 | 110.61 | tt | met (stretch) | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| Model SFDR over 4096 coherent samples at typical (stretch) | >= 70 dB | 91.04 | 91.04 | 91.04 | tt | met (stretch) | model |

The project's own rows (R numbers: the design reviews' findings):

| row | limit | min | typ (tt) | max | worst corner | status | source |
|---|---|---|---|---|---|---|---|
| Held differential output's largest move from 22 ns into a controller-run test hold to the count's end, against the settle band 0.05 % of 0.9 V | <= 450 uV | 11.76 | 11.76 | 11.76 | tt | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| Output common mode's largest deviation from vcm over a 5 us hold with the clock running (R8) | <= 5 mV | 2.23 | 2.88 | 4.63 | ff_hot | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| OTA tail's saturation margin (Vds over max(0.15 V, Vdsat)) at the end of the controller's longest hold, 34042 clocks (a 15-bit count and five 8-bit dwells), input common mode 0.55 V (R16, R33) | >= 0 mV | 8.45 | 21.27 | 39.99 | ff_cold | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| The error and noise model's SFDR, 64 points, the sfdr deck's input, each corner | >= 66 dB | 99.78 | 112.21 | 116.85 | ss_hot | met | model |
| OTA DC open-loop differential gain at mid-swing, CMFB by its DC equivalent, real bias (R6) | >= 70 dB | 71.26 | 73.61 | 74.93 | ss_hot | met | OTA alone, schematic |
| OTA DC open-loop differential gain at +-0.225 V a side, the worse end (R6) | >= 64 dB | 68.06 | 73.11 | 74.60 | ss_hot | met | OTA alone, schematic |
| OTA gain at mid-swing with mismatch, ss_cold, 4 samples (R17) | >= 70 dB | 73.13 | - | 73.46 | ss_cold, sample 2 | met | OTA alone, schematic |
| OTA gain at +-0.225 V a side with mismatch, ss_cold, 4 samples (R17) | >= 64 dB | 72.04 | - | 72.53 | ss_cold, sample 2 | met | OTA alone, schematic |
| nMOS-cascode gain booster's loop phase margin | >= 45 deg | 64.56 | 69.91 | 76.37 | ff_cold | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| pMOS-cascode gain booster's loop phase margin | >= 45 deg | 56.43 | 58.78 | 61.26 | ff_cold | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| Clocks from zero supplies (every node at 0 V, no .ic) until the S/H samples as the settled circuit does (R32); the datasheet's wake-up, 0.6 us | <= 12 clocks | 8.00 | 9.00 | 10.00 | ss_hot | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| Hold settling at input common mode 0.55 and 0.65 V (R11) | <= 22 ns | 11.56 | - | 16.34 | ss_cold, vcmin=0.65 | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| In-range samples after a 1.5x over-range, against a run without it (R11) | <= 450 uV | 0.457 | - | 3.86 | ff_hot | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| Held value's move at 22 ns per volt of the level the next stage's plate starts from, the plate joining 2.09-2.18 ns before clk's fall, a little later than the datasheet's latest join, 2.2 ns before (R34); limit: 0.45 V of residue leaves at most 22.5 uV, a tenth of the 225 uV spur of the sfdr row | <= 50 uV/V | 0.604 | 0.611 | 11.06 | ff_hot | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| Least non-overlap of the phases, Ms's gate included (R5, R20), whole S/H | >= 150 ps | 184.92 | 261.79 | 302.29 | ff_cold | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
| Current into the tester pin held at 1.2 V with ten = 0 (R19) | <= 0.1 nA | 0.00744 | 0.0149 | 0.0553 | ff_hot | met | whole S/H, bootstrap core extracted (C only), other blocks schematic |
<!-- spec-table end -->

R11's SFDR at the input common mode's ends and the SFDR with mismatch are rows of a configuration
of their own (benches/sfdr_extra.toml, `make sfdr-extra`), outside CI, since
CI's time holds one transistor sfdr run a corner. Their runs on the final tree's cells and decks (those of 9d1a929; the input common mode's ends on 9e5762f, which differs only in the OTA gain bench's retry), `signoff sim benches/sfdr_extra.toml sfdr --corner C --samples 0 -j 2` at ss_cold and ff_hot and `signoff sim benches/sfdr_extra.toml sfdr --corner tt -j 4` (2026-12-21): 98.68 / 98.12 dB at 0.55 / 0.65 V at ss_cold, 100.73 / 105.41 dB at ff_hot, 111.02 to 114.44 dB over the 4 mismatch samples at tt (114.44, 111.02, 111.86, 113.45), all met (>= 66).

Power by supply, run (a), power bench at tt (0.9 Vpp sine, 20 MS/s, ten = 0; the pin drivers are
fed apart and not counted): vdd 1.60 mW, vddh 3.15 mW, total 4.75 mW. Since R22 biasgen's
test-path sink and its output copy run with ten = 0 too (20 uA more from vddh): vdd 1.607 mW, vddh
3.202 mW, total 4.808 mW, run (r).

Area: the S/H is not drawn as a whole; only one side's bootstrap is. Its three cells, run (a)'s
`signoff run signoff/bootstrap.toml`: boot_switch 2151.7 um2, boot_opamp 1795.7 um2, boot_bias
1690.6 um2 (5638 um2 for one side). The test-mode controller: 3658 um2 of cells in a 100 x 100 um
core, 137.6 x 137.6 um with its supply rings (its flow, `make flow`, as in its datasheet's
parameter table).

## Clocking and phases

clk high is track (p1), clk low is hold (p2); T = 50 ns. clk and hold are level-shifted once; every
phase is then made at vddh by gates whose inputs are the loaded phases themselves, so the order
does not rest on matched delays.

Hold edge (clk falls), in order:
1. p1e falls: Sx opens between the top plates. This is the sampling instant; its charge is
   signal-independent.
2. Ms's gate is pulled to vss (only after p1e is low).
3. p2 rises: Sf closes the OTA's loop (only after Ms is off, read on a replica of Ms's gate).

Track edge (clk rises): p2 falls before p1e, p1 or either transfer switch closes; Ms's transfer
switch closes before Md's opens, so Md's gate charge helps turn Ms on. The CMFB's phases c1 and c2
never overlap and are never gated by hold.

The held sample is read 22 ns after clk's falling 50 % point: the instant at which the sfdr bench
takes it and which the hold settling row guarantees (settling to 0.05 % of 0.9 V is counted from
clk's fall, so it includes the clock delay to p2). The edges of run (a), clock_order bench at each
corner (a gap runs from the opening switch's off level to the closing switch's conduction level,
Ms's gate against the lower of its terminals):

| from clk's fall or gap | tt | ss_hot | ss_cold | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| clk fall to p2 high | 1.04 | 1.46 | 1.32 | 0.82 | 0.94 | ns |
| p1e off to Ms off (P / N side) | 283 / 300 | 436 / 456 | 359 / 377 | 200 / 215 | 250 / 264 | ps |
| Ms off to p2 on (P / N side) | 252 / 256 | 279 / 284 | 282 / 279 | 230 / 235 | 225 / 238 | ps |
| ton off to tdum on | 266 | 383 | 322 | 205 | 245 | ps |
| p2 off to p1e on (track edge) | 419 | 578 | 523 | 326 | 361 | ps |
| c1 off to c2 on | 978 | 1454 | 1145 | 740 | 948 | ps |

Hold settling's parts at tt, run (a), settle bench: clock delay (clk to p2) 1.04 ns, slewing
0.02 ns at 737 V/us, time constant 0.31 to 0.38 ns, overshoot 50 mV; settled within 450 uV at
14.23 ns.

## Test mode

The test-mode controller (its own datasheet, "test_ctrl: the test-mode controller") drives hold, ten
and tsel from a tester strobe, so that a slow DC tester channel reads the pedestal and the droop of
one held sample. Every register is clocked on clk's falling edge, so hold changes only while clk is
low.

- Latency: hold, ten and busy rise just after the falling edge of clk two clocks after the one at
  which the synchroniser's first flop sees strobe high; the sample taken at that edge is the one
  held.
- Words: dwell (1 to 255 clocks a read) and count (1 to 32767 clocks between the pedestal and the
  droop reads, a 15-bit word: the longest hold the S/H holds at every corner, R33); 0 acts as 1.
  They are read when their step begins and stay still during a hold.
- Hold length: 5 x dwell + count clocks, 6 clocks (0.3 us) to 34042 clocks (1.70 ms). Over a
  longer hold the top plates' common mode, which drifts with the OTA input pair's gate tunnelling
  (20.2 mV per ms at ff_cold, run (g)), would take the OTA tail out of saturation (below).
- A strobe while busy is ignored; the synchronised strobe must be seen low before its next rise.

| step | read on tpin | tsel | clocks |
|---|---|---|---|
| 1 | pedestal, voutp | 00 | dwell |
| 2 | pedestal, voutn | 01 | dwell |
| 3 | counting (voutp on the pin) | 00 | count |
| 4 | droop, voutp | 00 | dwell |
| 5 | droop, voutn | 01 | dwell |
| 6 | vcm | 10 | dwell |

The tester reads the pin at the end of each step: the pedestal of voutp at the end of step 1 (of
voutn at the end of step 2); the droop of voutp is the pin at the end of step 4 less that at the
end of step 1, over count + 2 x dwell clocks (voutn: step 5 less step 2). Step 6 reads vcm through
the same follower, the reference for the follower's shift.

The pin against the held node, run (a), testpath bench (each read 1.5 us long with the clock
stopped, starting with ten already high and the pin near its level, the pin within 0.1 mV over its
last 100 ns): tpin = slope x v(node) + shift, slope 0.9971 to 0.9976, shift 1.08 V (ff_hot) to
1.21 V (ss_cold), deviation from the line at most 0.026 mV over +-0.225 V a side. A 1.5 us read is a
dwell of 30 clocks; shorter dwells are not characterised. The bench's reads stand for the reads that
follow another read with ten high (steps 2 to 6); the first read of a test hold (step 1) is not such
a read: with ten = 0 the pin is high impedance and keeps whatever level the tester and leakage left
it at, and when ten rises with hold the follower's pull-up slews the 20 pF pin from that level. From
a discharged pin (0 V) a dwell of 30 clocks does not bring the pin within 0.1 mV of its level, so
step 1's pedestal of voutp, and the droop taken against it (step 4 less step 1), carry that error. A
tester that starts from a discharged pin sets a longer dwell.

Over a long hold with the clock running (run (g), long_hold bench, 5 us hold at input common mode
0.55 V, +0.2 V held): the top plates' common mode drifts with the OTA input pair's net gate current,
mostly tunnelling, so fastest at ff_cold, and the OTA tail's margin at the end of the controller's
longest hold, 34042 clocks (1.70 ms), is projected linearly from the 5 us run:

| corner | top plates' drift (mV/ms) | tail margin, end of 5 us (mV) | tail margin, 34042 clocks (mV) | output common mode from vcm (mV) | differential droop (mV/ms) | CMFB kick on the held value (mV) |
|---|---|---|---|---|---|---|
| tt | 14.76 | 46.31 | 21.27 | 2.88 | -0.056 | 6.87 |
| ss_hot | 6.55 | 51.10 | 39.99 | 2.23 | 0.009 | 6.03 |
| ss_cold | 5.70 | 41.78 | 32.10 | 3.11 | 0.027 | 6.47 |
| ff_cold | 20.23 | 42.78 | 8.45 | 3.83 | -0.106 | 7.40 |
| ff_hot | 8.98 | 47.36 | 32.12 | 4.63 | -0.354 | 7.06 |

With the 16-bit count's longest hold, 66810 clocks, ff_cold's margin would be -24.3 mV (run (r),
on the tree before R34); this is why count is 15 bits.

The controller with its 15-bit count, run (r): 167 cells after synthesis (26 flip-flops), 236
placed with the clock tree and repair buffers, 3202 um2; worst slack 0.3674 ns at the slow Liberty
corner (1.08 V, 125 C) and 0.0946 ns at the fast one (1.32 V, -40 C), each with a 5 % derate, both
on hold paths; no routing or DRC violation (with the 16-bit count, runs (c) and (d): 206 cells, 27
flip-flops, 277 placed, 0.3995 and 0.1096 ns).

## Error and noise model

ledsam/model.py builds each held sample from block simulations at the same corner
(benches/cmd/model_blocks.py runs them through the corner's models and the extracted core, for the
model's own bench, benches/cmd/model.py, and for the sfdr command bench, benches/cmd/sfdr.py, which
sets the model beside the transistors' sfdr run):

- track: the charge on the sampling capacitors is the track phase's periodic response to the sfdr
  deck's sine, its first nine harmonics from a transient of the bootstrap, switch, sampler and OTA
  held in track (benches/model/track_sine.sp, 1.25 input periods, about 60 s of one core at tt): Ms's
  gate lags the input through the replica loop's op amp, and that lag's on-resistance times the
  current C dv/dt is a third harmonic that the former AC table at DC levels could not hold. The
  AC track time constant against level and Ms's DC on-resistance are printed beside it. The
  per-clock track start, which adds a third harmonic of its own, is not in the model yet
  (docs/design-notes.md);
- hold: flip-around with the OTA's finite gain against output level (the open-loop gain at 13
  levels over -0.45..+0.45 V differential; 1/A made to fall to its least and rise after it by least
  squares, interpolated by PCHIP and integrated exactly, over beta from .noise's hold operating
  point), slewing and settling from the hold loop's unity-gain frequency and the whole S/H's step
  (slew rate, start delay), read at 22 ns;
- the next stage's kick (R13): the held value against the level the ADC's plate starts from, at
  mid-swing and at both ends, applied to the residue the 1.5-bit stage left of the previous sample;
- noise: a seeded normal record of the .noise figure (kT/C and the OTA); the offset, nominal.

Its self-check (R24): the model's own static error at +-0.45 V (the fitted 1/A, settled as each held
sample is) must lie within 20 % of the hold block's, else the model is refused with failing figures.

Against the transistors (the sfdr command bench: the sfdr deck at its 25 ps step and the model at
the same corner, 64 points), run (g), the next stage joining in track (R34):

| corner | model SFDR (dB) | transistors (dB) | gap (dB, <= 3) | static miss, model against block (%) | kick at mid-swing (uV/V) | OTA gain least / mid (dB) |
|---|---|---|---|---|---|---|
| tt | 112.21 | 110.61 | 1.59 (met) | 9.8 | -1.98 | 73.11 / 73.61 |
| ss_hot | 99.78 | 103.14 | 3.37 (missed) | 2.1 | -7.16 | 68.06 / 71.26 |
| ss_cold | 105.87 | 97.94 | 7.93 (missed) | 13.7 | 3.26 | 72.55 / 73.54 |
| ff_cold | 116.85 | 105.69 | 11.16 (missed) | 12.2 | -0.58 | 74.60 / 74.93 |
| ff_hot | 108.53 | 104.45 | 4.08 (missed) | 10.9 | -12.52 | 71.23 / 72.16 |

The model's 4096-point spectrum (1983 cycles, 9.683 MHz, with its noise) at tt: 91.04 dB SFDR (the
stretch row, >= 70 dB). What the model shows: with the next stage joining in track its kick is a few
uV per volt at every corner (in run (f), joining 0.475 ns after clk's fall, 225 and 268 uV/V at
ss_hot and ss_cold, which set the slow corners' spur, about 84 dB, where the model agreed within 3
dB). What is left at the slow and fast corners is a third harmonic the model does not hold: its
track block holds the continuous track's third harmonic (the gate's lag times the current) but not
the per-clock track start's, which scratch ablations at tt (a clocked block of the track side, no
OTA, no next stage) trace to each bootstrap's gate drive recovering after every track start; that
this is what is left at the other corners is not shown. The transistors' figures (98-111 dB) also
stand on the sfdr deck's numeric floor (they move up to 2 dB between steps at tt). signoff/pending,
model_agreement; docs/design-notes.md has each finding. Run (f), the former join: the model 112.75,
83.30, 81.62, 116.34, 106.68 dB against the transistors' 107.31, 84.30, 83.96, 108.42, 100.52 dB (tt,
ss_hot, ss_cold, ff_cold, ff_hot). In run (e),
before the track block, the gaps were 8.49, 1.99, 2.28, 7.79 and 8.65 dB.

## Curves

![64-point spectrum at tt, transistors and model](plots/spectrum64_tt.png)

64-point coherent spectrum of the held output, 9.6875 MHz, 0.9 Vpp differential, at tt: the
transistors and the error and noise model. Made by docs/plots/plots.py from run (g), run (p).

![4096-point spectrum of the model at tt](plots/spectrum4096_model_tt.png)

4096-point coherent spectrum of the error and noise model at tt. Made by docs/plots/plots.py from run (g), run (p).

![Hold settling at tt](plots/settling_tt.png)

Hold settling of the 0.9 V differential step at tt. Made by docs/plots/plots.py from run (g), run (p).

![Ms's on-resistance against input at tt](plots/ron_tt.png)

The sampling switch Ms's on-resistance against the input level at tt. Made by docs/plots/plots.py from run (g), run (p).

![Output noise density at tt](plots/noise_tt.png)

Differential output noise density at tt. Made by docs/plots/plots.py from run (g), run (p).

## Layout

![boot_switch](layout_boot_switch.png)

boot_switch: Ms as a row of 1 um fingers with the replica as one more finger inside the row, dummy
fingers at both ends, Md in its own row, the transfer gates and the pull-down beside Ms's gate bus,
a p+ guard ring. `make layout-png` from `make gds` (the drawing of run (a)'s tree).

![boot_opamp](layout_boot_opamp.png)

boot_opamp: the two-stage Miller op amp, input pair interdigitated with dummies, Cc one cap_cmim,
Rz one rppd. `make layout-png`, as above.

![boot_bias](layout_boot_bias.png)

boot_bias: the replica's current sink and the op amp's bias, cascode mirrors in rows of unit
fingers. `make layout-png`, as above.

![test_ctrl, routed](layout_test_ctrl.png)

The test-mode controller after its OpenROAD flow (`make flow`), as in its own datasheet; the
picture has no make target.

## Limitations

From the pending list (signoff/pending) and the absolute ratings, as of run (g):

- The model's agreement with the transistors (within 3 dB) is met at tt (1.59 dB) and missed at
  ss_hot (3.37), ss_cold (7.93), ff_cold (11.16) and ff_hot (4.08 dB): with the next stage joining in
  track the spur at every corner is a third harmonic of 98-111 dB that the model's track block does
  not hold (the bootstraps' gate drive recovering after each track start, traced at tt in a clocked
  block of the track side); the transistors' figures also stand on the sfdr deck's numeric floor.
- The sfdr deck's 25 ps step was shown to hold 0.13 dB at the slow corners with the former join,
  where their figures were 82-84 dB; with the join in track (98-103 dB there) it has not been halved
  again; at tt and the fast corners the figures scatter by up to 2 dB between steps, and the ideal
  S/H's floor through the same deck (95.9 dB at 25 ps) does not stand 10 dB above them. Every such
  figure is more than 28 dB above its row.
- The next stage must close its sampling switch at least 2.2 ns before clk's fall (Pins, the next
  stage's join), which takes about 2 ns from its amplification phase; a join after clk's fall puts
  its plate's start into the sample (R34).
- The replica Mrep's drain-source voltage reaches 3.14 V at vddh 3.6 V, under the kit's 3.3 V by
  0.16 V, not by the review's 1 V; the absolute ratings hold vddh to 3.6 V and the input to 0.2 V a
  side for it (Absolute ratings and device stress, R23).
- The controller's count is 15 bits (at most 32767 clocks between the pedestal and droop reads,
  34042 clocks in all): over a longer hold the top plates' drift would take the OTA's tail out of
  saturation at ff_cold (R33). The tail margin is the 5 us drift projected linearly, not simulated
  over the whole hold; its least is 8.45 mV at ff_cold (run (g)).
- Only one side's bootstrap is drawn; the sampling network, OTA, bias and clock generators, test
  path and the other bootstrap's placement are schematics with estimated wire loads. Two finds of
  the drawn core are not measured: boot_bias's vcn dummies carry Magic's lumped junction on vcn, and
  the op amp pair's NWell capacitance on tail is not extracted.
- CI's time: run (g)'s make check took 54.9 minutes and 5.95 CPU-hours on 8 cores, over the architecture's 45 minutes. R11's SFDR and the SFDR with mismatch run outside CI (make sfdr-extra), on the
  final tree's cells.
- In the test mode the held differential value moves at most 11.76 uV over the hold (hold_move_uv,
  test_mode at tt, run (g)); ten's rise no longer moves the biases (R22). A tester that reads the
  pin sets dwell to tens of clocks (the pin slews at about 2 V/us into 20 pF).
- Noise is an estimate from .noise, as the specification asks.

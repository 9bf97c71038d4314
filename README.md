# Ledsam

Ledsam is the receive-channel sample-and-hold of a wearable ultrasound patch chip on IHP SG13G2. It
samples 0.9 Vpp differential echoes (0.45 Vpp a side around 0.6 V) at 20 MS/s for the patch's
pipeline ADC: a fully differential, bottom-plate, flip-around S/H on 2.0 pF sampling capacitors,
with a replica-biased bootstrap on each input (after Pan's 3.3-V 12-b 50-MS/s ADC, Section V-B), a
gain-boosted folded-cascode OTA with a switched-capacitor CMFB on 1.2 V, a clock generator that
makes every phase at 3.3 V with interlocks, a bias generator fed by a 10 uA reference, and a test
path (mux and source follower) to a tester pin. Every block is in transistors, hand-written SPICE
on the kit's models; one side's bootstrap (its switch core, op amp and bias block) is drawn with a
gdstk script, clean in DRC and LVS, and both sides run on its C-only extraction in every
whole-circuit row. The benches load the S/H as it is used: the ADC's first stage with its memory
as the load, estimated wire loads on every schematic net between blocks, and the logic pins
driven through the chip's own inverters.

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

clk high is track, clk low is hold (T = 50 ns). Ports, levels and the plan: the architecture
document; the limits: the specification.

## Results

Figures of the tree as submitted, each from the run named under the table; corners are the
specification's: tt (1.2 V, 3.3 V, 27 C), ss_hot and ss_cold (1.08 V, 3.0 V, 85 C and 0 C), ff_cold
and ff_hot (1.32 V, 3.6 V, 0 C and 85 C). Every whole-circuit figure is on the drawn bootstrap's
C-only extraction (both sides) and the other blocks' schematics with their wire loads. The one
full sign-off of this tree (`bash .ci/run` on a clean clone, 2026-12-20) was stopped after 55
minutes, when its sfdr runs had reached their then 30-minute time-out (see below); the rows marked
(a) are from its finished runs, the others from the runs named.

| row | limit | min | typ (tt) | max | worst corner | status |
|---|---|---|---|---|---|---|
| SFDR, 9.6875 MHz, 0.9 Vpp, 64 points, extracted core (b) | >= 66 dB | | 93.97 | | tt | met at tt (hd3 -94.0 dBc); other corners in this submission's CI run, not seen here |
| hold settling to 0.05 % of 0.9 V (a) | <= 22 ns | 14.69 | 14.69 | 18.65 | ss_hot | met |
| output noise, rms (estimate from .noise) (a) | <= 200 uV | 142.9 | 154.8 | 178.4 | ff_hot | met |
| offset, mean +- 3 sigma, 30 samples at tt (a) | within +-12 mV | -4.37 | | 4.26 | tt | met |
| OTA phase margin (c) | >= 60 deg | 75.4 | 76.7 | 77.6 | ff_cold | met |
| bootstrap loop phase margin (c) | >= 50 deg | 53.8 | 61.1 | 65.8 | ff_hot | met |
| CMFB loop phase margin (c) | >= 45 deg | 97.2 | 99.1 | 100.7 | ss_hot | met |
| tester pin deviation from a line (b) | <= 3 mV | | 0.018 | | tt | met at tt; other corners in this submission's CI run |
| power, sampling, test path off (a) | <= 11 mW | | 4.48 | | tt | met |
| model SFDR within 3 dB of the transistors | <= 3 dB | | | | | not built yet (pending) |
| stretch: SFDR at tt, extracted (b) | >= 72 dB | | 93.97 | | tt | met |
| stretch: model SFDR, 4096 samples | >= 70 dB | | | | | not built yet (pending) |
| logic rows (controller bench, reset, slack, routing) | | | | | | not built yet (pending) |

The project's rows (the review's, docs/review.md):

| row | limit | min | typ (tt) | max | worst corner | status |
|---|---|---|---|---|---|---|
| clock order, least gap (R5, R20) (d) | >= 150 ps | 198.1 | 255.5 | 283.7 | ff_cold | met at every corner (ss_cold 282.0, ff_hot 228.0) |
| OTA gain, mid-swing (R6) (c) | >= 70 dB | 70.9 | 73.5 | 75.4 | ss_hot | met; the pair at L = 0.15u (R16) re-run at tt, ss_hot, ss_cold (74.0), ff_hot (71.7), not ff_cold |
| OTA gain, +-0.225 V a side (R6) (c) | >= 64 dB | 67.8 | 73.0 | 75.1 | ss_hot | met; the same runs: ss_cold 73.0, ff_hot 70.7 |
| OTA gain with mismatch, ss_cold, 4 samples (R17) (e) | >= 70 / 64 dB | 73.5 / 72.4 | | 74.2 / 73.1 | ss_cold | met |
| gain boosters' loop phase margin, nMOS / pMOS (c) | >= 45 deg | 64.0 / 57.9 | 67.9 / 60.3 | 71.7 / 62.9 | ff_cold | met |
| tester pin current with ten = 0 (R19) (c) | <= 0.1 nA | 0.007 | 0.011 | 0.055 | ff_hot | met |
| settling at input common mode 0.55, 0.65 V (R11) | <= 22 ns | | 14.82 (0.55 V) | | | tt (e); ss_cold and ff_hot in the CI run |
| SFDR at input common mode 0.55, 0.65 V (R11), outside CI (g) | >= 66 dB | 82.6 | | 88.9 | ss_cold, 0.55 V | met: ss_cold 82.6 (0.55 V) and 82.8 (0.65 V), ff_hot 86.7 and 88.9 |
| SFDR with mismatch, tt, 4 samples, outside CI | >= 66 dB | | | | | not run yet (started and stopped unfinished; pending) |
| over-range recovery, 1.5x for four samples (R11) (h) | <= 450 uV | 124.3 | 98.8 (e) | 151.4 | ff_hot | met: ss_cold 124.3, ff_hot 151.4 |
| long hold, output common mode (R8) (f) | <= 5 mV | 2.12 | | 3.08 | ss_hot | met on the schematic: 3.08 ss_hot, 2.12 ff_hot (29.8 at ff_hot before the CMFB's dummies) |
| long hold, OTA tail margin at 65535 clocks (R16) (f) | >= 0 mV | 17.2 | | 35.2 | ff_hot | met on the schematic: 17.2 ff_hot, 35.2 ss_hot (-0.49 at ff_hot before the pair's L = 0.15u) |

Runs: (a) `bash .ci/run` on a clean clone of commit de2bc90, its `signoff run signoff/ledsam.toml`
(build/signoff/ledsam/spec/*/*/post.log), stopped after 55 minutes; (b) `signoff sim
signoff/ledsam.toml sfdr testpath --corner tt --samples 0`; (c) `signoff sim signoff/ledsam.toml
ota_loop boot_loop cmfb_loop booster_loop ota_gain tpin_off --samples 0`, every corner; (d) `signoff
sim signoff/ledsam.toml clock_order --corner tt` (tt), (h) at ss_cold and ff_hot, and the clock generator's
runs of the corners issue at ss_hot and ff_cold (docs/review.md, R5); (e) `signoff sim ... --corner C` of the
corners issue (ota_gain `--samples 4` at ss_cold, twice; settle and overrange at tt, on the tree
before the clock generator's last change); (f) `signoff sim signoff/ledsam.toml long_hold --corner C --samples 0` on this tree
(cells on their schematic apart from the drawn core); (g) `make sfdr-extra` (benches/sfdr_extra.toml); (h) `signoff sim signoff/ledsam.toml overrange clock_order --corner ss_cold,ff_hot --samples 0`. The drawn core alone (`signoff run
signoff/bootstrap.toml`, in the same CI run): SIGNOFF PASS, DRC 0, LVS match for boot_switch,
boot_bias and boot_opamp; on-resistance spread 0.23 % tt, 0.33 % ss_hot, 0.34 % ff_cold (<= 1 %).
Crossed corners: docs/crossed-corners.md (nothing missed).

CI time: the sign-off as it was then took about 110 minutes of 8 cores' work (13 sfdr runs of about
35 minutes each with every core busy, 30 offset samples, the rest); with R11's SFDR and the SFDR
with mismatch moved outside CI (`make sfdr-extra`) and the clock-order deck at a 50 ps step, about
80 minutes is expected, against the budget of 25 minutes and 2.5 CPU-hours: not met (signoff/pending,
ci-budget; the study in docs/design-notes.md). `.ci/run` prints make check's wall and CPU time.

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv, make,
KLayout with its Python module (`$PYTHON_EXE`), Magic and Netgen (for the drawn core's extraction),
and `signoff`, the project's sign-off tool. Only the last line `SIGNOFF PASS` of a `signoff run` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending.

The main job, every bench at tt side by side, then one table of figures against their limits (it
sets up the Python environment and builds and extracts the drawn core first):

    make sim

The tests: the measurement package's tests, then the drawn core's sign-off (signoff/bootstrap.toml)
and the whole sign-off (signoff/ledsam.toml), then the pending list (what CI runs, by `.ci/run`,
which also prints make check's wall and CPU time):

    make check

Other jobs: `make gds` draws the core into build/gds/ (layout/bootstrap.py, gdstk and the kit's
PCells); `make extracted` extracts it (Magic, C only) and joins each device's fingers
(layout/merge_fingers.py) into the netlists the whole circuit simulates; `make layout-png` redraws
docs/layout_*.png; `make crossed` runs each block's shortest bench at the crossed corners, outside
CI (benches/crossed.toml, docs/crossed-corners.md); `make sfdr-extra` runs the SFDR rows that do not fit
CI's time (R11's input common mode, mismatch at typical; benches/sfdr_extra.toml); `make tables` simulates the sizing tables again
(tables/gen_tables.py). One bench at one corner while designing:
`signoff sim signoff/ledsam.toml sfdr --corner tt`.

## Views

| view | where |
|---|---|
| cells, one block a file (hand-written SPICE) | cells/: boot_switch, boot_opamp, boot_bias (under the level cells/bootstrap.spice), sampler, ota, biasgen, clockgen, testpath; the top, cells/ledsam.spice (with the wire loads between blocks, ledsam_wires) |
| drawn core | layout/bootstrap.py (gdstk), layout/layout.mk, layout/merge_fingers.py; pictures docs/layout_*.png (layout/plot.py); signed off by signoff/bootstrap.toml |
| benches, one plain ngspice deck a row | benches/*.sp, with post scripts in benches/post/; the chip-side pin drivers and the ADC's first stage in benches/lib/; the crossed corners in benches/crossed.toml |
| measurement code and its tests | ledsam/ (raw reader, spectrum, waveform, line fit, loop gain and margins), tests/ |
| sizing tables (generated) | tables/*.txt, by tables/gen_tables.py |
| sign-off configuration | signoff/ledsam.toml (includes the locked signoff/ledsam.limits.toml), signoff/bootstrap.toml |
| review table, design notes, crossed corners | docs/review.md, docs/design-notes.md, docs/crossed-corners.md |

## Pending

signoff/pending lists every figure not met yet and every part of the specification not built yet:
the error and noise model, the test-mode controller with its bench and flow (the logic's locked
rows), the datasheet; the long-hold rows (R8's common-mode bump, R16's tail margin at ff_hot); the
fix of R13's slow booster recovery; and CI's time budget.

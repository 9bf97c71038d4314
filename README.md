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

From `bash .ci/run` on a clean clone with an empty HOME (its `signoff run signoff/ledsam.toml`),
2026-12-19, on 8 cores: `make check` took 30 minutes, about 4 CPU-hours of ngspice; on a 2-core
machine that is about 2 hours, at CI's limit. Every figure is on the schematic (hand-written SPICE):
no part is drawn and extracted yet. Verdict: SIGNOFF OPEN; the one open item is the model row
(signoff/pending).

| row | limit | min | typ (tt) | max | worst corner | status |
|---|---|---|---|---|---|---|
| SFDR, 9.6875 MHz, 0.9 Vpp, 64 points | >= 66 dB | 91.7 | 109.0 | 109.0 | ss_hot | met on the schematic (extracted core: not drawn yet) |
| hold settling to 0.05 % of 0.9 V | <= 22 ns | 11.8 | 11.8 | 15.8 | ss_hot | met on the schematic |
| output noise, rms (estimate from .noise) | <= 200 uV | 152.7 | 165.1 | 189.5 | ff_hot | met on the schematic |
| offset, mean +- 3 sigma, 30 samples at tt | within +-12 mV | -4.66 | | 3.81 | tt | met on the schematic |
| OTA phase margin | >= 60 deg | 75.4 | 76.8 | 77.9 | ff_cold | met on the schematic |
| bootstrap loop phase margin | >= 50 deg | 66.1 | 72.7 | 77.8 | ff_hot | met on the schematic |
| tester pin deviation from a line | <= 3 mV | 0.010 | 0.018 | 0.025 | ff_hot | met on the schematic |
| power, sampling, test path off | <= 11 mW | | 4.23 | | tt | met on the schematic |
| model SFDR within 3 dB of the transistors | <= 3 dB | | | | | not built yet (pending) |
| stretch: SFDR at tt, extracted | >= 72 dB | | 109.0 | | tt | met on the schematic |
| stretch: model SFDR, 4096 samples | >= 70 dB | | | | | not built yet (pending) |
| project row sfdr_tt: SFDR at tt, schematic | >= 66 dB | | 109.0 | | tt | met |

Per corner (same run): SFDR tt 109.0, ss_hot 91.7, ss_cold 98.8, ff_cold 105.1, ff_hot 104.8 dB;
settling 11.8, 15.8, 12.8, 13.0, 15.2 ns; noise 165.1, 173.3, 152.7, 166.4, 189.5 uV; OTA PM 76.8,
77.9, 77.6, 75.4, 75.8 deg; bootstrap PM 72.7, 77.8, 73.4, 66.6, 66.1 deg. The corners are the
specification's: tt (1.2 V, 3.3 V, 27 C), ss_hot and ss_cold (1.08 V, 3.0 V, 85 C and 0 C), ff_cold
and ff_hot (1.32 V, 3.6 V, 0 C and 85 C).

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
CI (benches/crossed.toml, docs/crossed-corners.md); `make tables` simulates the sizing tables again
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

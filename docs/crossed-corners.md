# Ledsam at the crossed corners

Issue 5 (crossed corners), with the corners issue, item 4: each block's shortest bench once, outside
CI, at the crossings that the specification's ranges allow and no locked corner visits. The
corners are in benches/crossed.toml (the locked corners are untouched; CI's sign-off does not read
this file); `make crossed` runs them. Every figure is on the drawn bootstrap's extraction (both
sides), the rest on the schematic, as in the sign-off.

| corner | process | vdd | vddh | temp | passives | what it crosses |
|---|---|---|---|---|---|---|
| ff_hot_lowv | ff | 1.08 V | 3.0 V | 85 C | bcs | fast and hot at low supply |
| ss_cold_highv | ss | 1.32 V | 3.6 V | 0 C | wcs | slow and cold at high supply |
| ff_cold_vdd_hi_vddh_lo | ff | 1.32 V | 3.0 V | 0 C | bcs | the supplies crossed: fast 1.2 V side, slow 3.3 V side (R5) |
| ss_cold_vdd_lo_vddh_hi | ss | 1.08 V | 3.6 V | 0 C | wcs | the supplies crossed: slow 1.2 V side, fast 3.3 V side (R5) |
| ss_hot_bcs | ss | 1.08 V | 3.0 V | 85 C | bcs | slow transistors, fast passives |
| ff_hot_wcs | ff | 1.32 V | 3.6 V | 85 C | wcs | fast transistors, slow passives |

## Results

Runs (2026-12-20, on the final cells: the OTA with R13's boosters, R8's CMFB dummies and R16's pair
at L = 0.15u, commit 72af41b): `signoff sim benches/crossed.toml ota_loop ota_gain cmfb_loop noise` and
`signoff sim benches/crossed.toml boot_loop tpin_off clock_order settle`, in a clone of the project
(`--out build/crossedA`, `build/crossedB`): the benches `make crossed` runs, in two parts.

| row (limit) | ff_hot_lowv | ss_cold_highv | ff_cold_vdd_hi_vddh_lo | ss_cold_vdd_lo_vddh_hi | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| bootstrap loop PM (>= 50 deg) | 54.5 | 64.4 | 56.1 | 64.4 | 54.5 | 63.4 |
| OTA loop PM (>= 60 deg) | 71.9 | 73.9 | 72.7 | 74.2 | 71.9 | 73.7 |
| CMFB loop PM (>= 45 deg) | 101.7 | 103.3 | 104.3 | 103.0 | 102.1 | 101.1 |
| OTA gain, mid-swing (>= 70 dB) | 70.90 | 75.13 | 74.93 | 73.54 | 71.30 | 72.12 |
| OTA gain, +-0.225 V (>= 64 dB) | 67.75 | 74.81 | 74.61 | 72.55 | 68.07 | 71.22 |
| OTA least saturation margin (printed), mV | -61.1 | 27.1 | 36.8 | 17.7 | -41.6 | 22.4 |
| noise (<= 200 uV) | 175.6 | 145.0 | 154.5 | 143.7 | 173.3 | 165.4 |
| OTA tail Vds (>= 0.15 V, noise deck) | 0.214 | 0.250 | 0.226 | 0.227 | 0.206 | 0.266 |
| tester pin, ten = 0 (<= 0.1 nA) | 0.061 | 0.011 | 0.008 | 0.011 | 0.009 | 0.055 |
| clock order (>= 150 ps) | 249.2 | 267.6 | 242.7 | 268.9 | 278.8 | 225.2 |
| hold settling (<= 22 ns) | 14.71 | 15.25 | 12.71 | 15.91 | 14.49 | 14.73 |

The first runs of the corners issue, on the OTA before those three changes, read the same picture:
least mid gain 70.9 dB and swing gain 67.8 dB at ff_hot_lowv, noise at most 178.2 uV, clock order
270.1 and 251.6 ps at the two supply crossings.

## What failed

Nothing missed a row. The least margins are the bootstrap loop's at the fast-hot-low-supply and
slow-transistor, fast-passive crossings (54.5 deg against 50; 53.8 deg at the locked ff_hot), and
the OTA's gain at the hot low-supply crossings (70.90 dB mid-swing against 70, 67.75 dB at the
swing's ends against 64), where M7/M8 run 40-60 mV into triode at +-0.225 V a side: the kit model's
Vdsat floor when hot (docs/design-notes.md, R6 and R17), the same as at the locked ss_hot. No case is
added as a row; none is listed.

## The run on the evidence issue's tree (a14b194)

`make crossed` on a clean clone of a14b194 (the CMFB's Cs at 296 fF, the extraction's join with
pre_layout=0), run at the least priority beside that tree's CI run (2026-12-21). Worst over the six
crossings, nothing missed where measured: bootstrap loop PM 59.55 deg (ss_hot_bcs), OTA PM 73.83 deg
(ss_hot_bcs), OTA gain 70.90 dB mid-swing and 67.75 dB at +-0.225 V (ff_hot_lowv), CMFB loop PM
79.86 deg (ff_hot_wcs), noise 174.17 uV (ff_hot_lowv), tester pin with ten = 0 0.061 nA
(ff_hot_lowv), hold settling 16.59 ns (ss_cold_vdd_lo_vddh_hi). The six clock-order runs ran out of
their 20-minute time-out, starved beside the CI run; they were run again alone on 1fde971 (below).

The six clock-order runs on 1fde971 (its cells and the clock-order deck are a14b194's): `signoff sim
benches/crossed.toml clock_order -j 2` (2026-12-21, two runs at a time beside the working session's
runs). Met at every crossing: least non-overlap 229.14 ps at ff_hot_wcs (limit 150 ps), then
237.68 (ff_cold_vdd_hi_vddh_lo), 257.21 (ss_cold_vdd_lo_vddh_hi), 265.44 (ss_cold_highv), 270.66
(ff_hot_lowv), 306.10 ps (ss_hot_bcs).

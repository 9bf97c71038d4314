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

Runs (2026-12-20): `signoff sim benches/crossed.toml ota_loop cmfb_loop boot_loop` (build/signoff/crossed3),
`signoff sim benches/crossed.toml noise tpin_off` (build/signoff/crossed2), and `ota_gain` from `make
crossed` (build/signoff/crossed; that run was stopped before its clock_order and settle runs, to
leave the cores to the sign-off).

| row (limit) | ff_hot_lowv | ss_cold_highv | ff_cold_vdd_hi_vddh_lo | ss_cold_vdd_lo_vddh_hi | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| bootstrap loop PM (>= 50 deg) | 54.5 | 64.4 | 56.1 | 64.4 | 54.5 | 63.4 |
| OTA loop PM (>= 60 deg) | 76.3 | 76.6 | 75.3 | 77.5 | 76.5 | 77.1 |
| CMFB loop PM (>= 45 deg) | 97.6 | 99.8 | 100.7 | 99.4 | 98.2 | 97.1 |
| OTA gain, mid-swing (>= 70 dB) | 70.9 | 75.5 | 75.4 | 74.0 | 71.3 | 72.1 |
| OTA gain, +-0.225 V (>= 64 dB) | 67.8 | 75.2 | 75.1 | 73.0 | 67.9 | 71.1 |
| OTA least saturation margin (printed), mV | -59.6 | 25.8 | 34.9 | 17.2 | -40.8 | 18.8 |
| noise (<= 200 uV) | 178.2 | 143.5 | 155.6 | 142.8 | 174.8 | 165.7 |
| OTA tail Vds (>= 0.15 V, noise deck) | 0.209 | 0.247 | 0.220 | 0.226 | 0.204 | 0.259 |
| tester pin, ten = 0 (<= 0.1 nA) | 0.061 | 0.011 | 0.008 | 0.011 | 0.015 | 0.055 |

Clock order (>= 150 ps) at the two supply crossings, from the clock generator's own runs (the corners
issue; `signoff sim signoff/ledsam.toml clock_order --corner ss_cold --at vddh=3.6` and `--corner
ff_hot --at vddh=3.0`, in a copy of the project with main's extracted core): 270.1 ps at vdd 1.08 V
with vddh 3.6 V (ss, 0 C), and 251.6 ps at 1.32 V with 3.0 V (ff, 85 C); clk's fall to p2 1.216 and
1.046 ns. The other crossed corners' clock order and the hold settling were not run here.

## What failed

Nothing missed a row. The least margins are the bootstrap loop's at the fast-hot-low-supply and
slow-transistor, fast-passive crossings (54.5 deg against 50; 53.8 deg at the locked ff_hot), and
the OTA's swing gain at the hot low-supply crossings (67.8 dB against 64), where M7/M8 run 40-60 mV
into triode at +-0.225 V a side: the kit model's Vdsat floor when hot (docs/design-notes.md, R6 and
R17), the same as at the locked ss_hot. No case is added as a row; none is listed.

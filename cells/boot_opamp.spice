* boot_opamp: two-stage Miller op amp of the replica bootstrap loop.
*   Stage 1: hv pMOS input pair (bodies on the common source), nMOS mirror load.
*   Stage 2: hv nMOS common source, pMOS current-source load.
*   Compensation: cap_cmim Miller cap Cc with an rppd nulling resistor Rz in series.
* Ports: inp inn out ib vddh vss.   Convention: out = +A (inp - inn).
*   ib : bias current, 20 uA DC, drawn OUT of this pin by the caller's nMOS mirror; it comes from the
*        diode-connected pMOS MPB here (pin about vddh - 1.0 V).
* Budget (architecture): loaded GBW >= 150 MHz tt (>= 100 MHz ss_hot), loop PM >= 55 deg,
*   input 0.3-0.9 V, output up to vddh - 0.45 V; 280 uA from vddh (0.92 mW at 3.3 V).
* Measured in the bootstrap loop (first-cut block bench, not kept): GBW 214 MHz tt, 180 MHz ss_hot; DC gain 63.5 dB tt.
* Table rows: tables/hv_pmos_gmid.txt, hv_nmos_gmid.txt (tt, Vds 1.5 V).
.subckt boot_opamp inp inn out ib vddh vss
* bias diode 20 uA: 2 uA/um at L=1u (hv_pmos_gmid L=1.00 gm/ID 6 row, Vdsat 0.23 V); L=1u for mirror accuracy
XMPB ib ib vddh vddh sg13_hv_pmos w=10u l=1u ng=2
* tail 80 uA (x4 of MPB, same 5u fingers): 40 uA a side
XM5 tail ib vddh vddh sg13_hv_pmos w=40u l=1u ng=8
* input pair: 1 uA/um at L=0.5u (hv_pmos_gmid between L=0.40 and 0.60, gm/ID 10 row): gm1 0.39 mS;
* short L keeps Cgs ~ 70 fF on the follower's source node; body on the source (no body effect)
XM1 x inp tail tail sg13_hv_pmos w=40u l=0.5u ng=8
XM2 y inn tail tail sg13_hv_pmos w=40u l=0.5u ng=8
* nMOS mirror load, diode on the inn side so that out = +A(inp - inn); 5 uA/um at L=0.5u
* (hv_nmos_gmid L=0.45 gm/ID 10 row): Vgs 0.8 V keeps M1 saturated down to inp = 0.3 V
XM3 y y vss vss sg13_hv_nmos w=8u l=0.5u ng=2
XM4 x y vss vss sg13_hv_nmos w=8u l=0.5u ng=2
* second stage: 180 uA at the same 5 uA/um as M3/M4 (no systematic offset): gm6 1.7 mS, sets the
* output pole against the 0.2 pF switch-gate load; 120 uA left PM 57 deg at 150 MHz (docs/design-notes.md)
XM6 out x vss vss sg13_hv_nmos w=36u l=0.5u ng=9
* pMOS load 180 uA (x9 of MPB), Vdsat 0.25-0.29 V: out reaches 2.42 V at ss_hot with vddh 3.0 V
XM7 out ib vddh vddh sg13_hv_pmos w=90u l=1u ng=18
* M6's row ends on out: the end dummy there is an off finger (gate and outer side at vss), drawn
* with M6 (its 4u finger, L 0.5u); not a dummy shorted on out, whose extracted junction took all of out's Metal1
XDO out vss vss vss sg13_hv_nmos w=4u l=0.5u ng=1
* Miller compensation: Cc 0.296 pF (14u square MIM): gm1/(2 pi Cc) ~ 210 MHz;
* Rz 4.18 kOhm (rppd 1u x 16u) >> 1/gm6 puts the LHP zero under the output pole:
* loop PM 73 deg tt, 67 deg ff_cold (Rz 1.5 kOhm gave 51-57 deg; docs/design-notes.md)
XRZ x xc vss rppd w=1u l=16u
XCC out xc cap_cmim w=14u l=14u
.ends boot_opamp

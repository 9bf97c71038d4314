* ota: fully differential folded cascode, pMOS input pair, gain-boosted nMOS and pMOS cascodes,
*      switched-capacitor CMFB to vcm driving the nMOS fold sinks.
* Ports: inp inn outp outn vcm c1 c2 ib1 ib2 vdd vddh vss.   Convention: outp - outn = A (inp - inn).
*   ib1: 20 uA DC into the cell, onto the wide-swing nMOS diode Mb1/Mb1c; pin 0.31-0.39 V over corners.
*        It is vbn: sink reference, booster tails and the SC CMFB reference.
*   ib2: 10 uA DC into the cell, onto the nMOS diode Mb2; pin 0.51-0.63 V (ss_cold 0.63 V < vdd-0.35 V).
*        It is the gate of the bias-replica cascodes.
*   vcm: output common-mode target (0.6 V); inputs sit at vcmi (0.29-0.69 V over corners, made by biasgen).
*   c1, c2: CMFB phases, 0..vddh, non-overlapping, free running (c1 high while clk high); hv nMOS switches.
*   vddh: only for the CMFB's two local phase inverters (c1b, c2b: its charge-cancelling dummies, R8).
* Budget (architecture): GBW >= 120 MHz loaded at ss_hot (160 MHz tt), DC gain >= 70 dB mid-swing and
*   >= 64 dB at +-0.225 V a side (every corner, ss_cold worst, R6), PM >= 65 deg, CMFB loop PM >= 45 deg,
*   slew >= 150 V/us, <= 2.0 mW incl. CMFB.
* Headroom (R17): at vdd 1.08 V and +0.225 V a side the top source and the pMOS cascode share 0.255 V. The
*   kit's PSP gives a Vdsat floor of about 0.10 V at 0 C and 0.125-0.13 V at 85 C in weak inversion, so
*   both run at about 0.2-0.3 uA/um (Vdsat 0.105-0.11 V at ss_cold) and the top sources get their own
*   replica bias (vbp2) whose Vds sets them at the middle of that room; the tail keeps vbp.
* Figures (signoff sim, schematic, tt / worst corner): DC gain 73.9 / 71.5 dB (ss_hot) mid-swing, 73.4 / 68.1
*   dB (ss_hot) at +-0.225 V a side; least saturation margin at +-0.225 V 17.7 mV at ss_cold, 12.0 mV over
*   8 mismatch samples there (M7-M10; at 85 C and vdd 1.08 V M7/M8 sit 41 mV past the kit's Vdsat at
*   +0.225 V, which the gain figure carries); hold-loop PM 75.6 / 75.1 deg (ff_cold), UGF 130 / 109 MHz
*   (ss_hot); CMFB loop PM 102.8 deg tt, 101.0 ss_hot, UGF 31 MHz with the first Cs (75 fF; 78.5-83.4 deg
*   with 296 fF in the CI run of a14b194, R31); booster loops PM 72 / 67 deg (nMOS,
*   ff_cold), UGF 163 / 123 MHz (ss_hot); 59 / 56 deg (pMOS, ff_cold), UGF 188 / 153 MHz (ss_hot), each
*   above the hold loop (R13). These were read with the pair at L=0.2u and before R8's dummies; the
*   figures of the cell as it stands are in README.md with their run. Failures met on the way:
*   docs/design-notes.md.
* Hierarchy: ota = ota_core (bias, main amplifier, Cn) + four boosters (ota_gbn, ota_gbp) + ota_cmfb
*   (SC network); split so that a bench can break the CMFB loop at the sink-gate node cmg and each
*   booster's loop at its output.
* Wire loads (R14): a plain C per net longer than a few micrometres, named Cw_<net>, with the assumed
*   length at about 0.1 fF/um (Metal1-Metal3 over substrate, area and fringe), from a floorplan of the
*   OTA as two mirrored halves (pair and tail in the middle, sinks below, top sources above, boosters
*   beside the cascodes they drive, the CMFB between the outputs).
* Tables cited: tables/lv_nmos_gmid.txt, tables/lv_pmos_gmid.txt (tt, 27 C, Vds 0.6 V), tables/hv_nmos_ron.txt.

.subckt ota inp inn outp outn vcm c1 c2 ib1 ib2 vdd vddh vss
xcore inp inn outp outn cmg xn xp yn yp gn gp gpn gpp vrefn vrefp vbp ib1 ib2 vdd vss ota_core
* gain boosters: one single-ended symmetrical OTA per cascode (nMOS gm*ro is only ~20-27 in this kit,
*   so the unboosted folded cascode reaches ~45 dB; boosting on both sides gives the 70 dB)
xbn1 xn vrefn gn vbp ib1 vdd vss ota_gbn
xbn2 xp vrefn gp vbp ib1 vdd vss ota_gbn
xbp1 yn vrefp gpn vbp ib1 vdd vss ota_gbp
xbp2 yp vrefp gpp vbp ib1 vdd vss ota_gbp
xcm  outp outn cmg ib1 vcm c1 c2 vddh vss ota_cmfb
* wires between the sub-blocks: fold nodes (M1, M3, M5 and the booster input), about 100 um each
Cw_xn xn vss 10f
Cw_xp xp vss 10f
* top-source drains to the pMOS cascodes and the pMOS booster inputs, about 80 um
Cw_yn yn vss 8f
Cw_yp yp vss 8f
* booster outputs to the cascode gates: nMOS cascodes (96u wide) about 60 um, pMOS (448u) about 90 um
Cw_gn gn vss 6f
Cw_gp gp vss 6f
Cw_gpn gpn vss 9f
Cw_gpp gpp vss 9f
* cmg: the CMFB between the outputs to both sink arrays, about 150 um
Cw_cmg cmg vss 15f
* booster references and bias, each to four boosters, about 200 um
Cw_vrefn vrefn vss 20f
Cw_vrefp vrefp vss 20f
Cw_vbp vbp vss 20f
.ends ota

* ---------------------------------------------------------------------------------------------
.subckt ota_core inp inn outp outn cmg xn xp yn yp gn gp gpn gpp vrefn vrefp vbp ib1 ib2 vdd vss
* --- bias: wide-swing replicas; each reference device sits at the Vds of the device it copies ---
* Mb1: one 8u/0.8u finger of the fold sink (16 fingers) at ib1 = 20 uA. Its gate is the ib1 pin (tied to
*   the drain of its cascode Mb1c), its drain vrefn (~0.2 V tt) is the reference the nMOS boosters hold
*   the fold nodes at, so the sinks copy ib1 x16 at equal Vgs and Vds.
XMb1  vrefn ib1 vss vss sg13_lv_nmos w=8u l=0.8u ng=1
XMb1c ib1 ib2 vrefn vss sg13_lv_nmos w=8.5u l=0.6u ng=1
* Mb2: narrow diode at ib2 = 10 uA, gm/ID ~7 (lv_nmos_gmid L=0.50 row gm/ID 6-8): Vgs ~0.56 V tt, so
*   vrefn = Vgs(Mb2) - Vgs(Mb1c) ~0.20 V tt, 0.22 V ss_hot: the sinks keep >= 40 mV over Vdsat and the
*   nMOS cascodes >= 15 mV at -0.225 V a side (0.5u, not 0.42u: 0.246 V at ss_hot left M5 none)
XMb2  ib2 ib2 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
* pMOS reference for the tail and the boosters' tails (vbp): nMOS copy of Mb1 (20 uA, cascoded to the
*   same Vds) draws from a 1/16 replica of the tail
XMnp  np1 ib1 vss vss sg13_lv_nmos w=8u l=0.8u ng=1
XMnpc vbp ib2 np1 vss sg13_lv_nmos w=8.5u l=0.6u ng=1
* Mpb: 5 fingers of the 8u/0.3u tail finger (M0 has 80) at 20 uA (0.5 uA/um); Mpbc its cascode, gate
*   vcpb, drain vbp (wide-swing diode); vrp0 goes nowhere else
XMpb  vrp0 vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=5
XMpbc vbp vcpb vrp0 vdd sg13_lv_pmos w=21.4u l=0.2u ng=4
* top sources' reference (vbp2, R17): a second nMOS copy of Mb1 draws 20 uA from 12 fingers of M9's
*   8u/0.3u finger (0.21 uA/um, weak inversion: Vdsat 0.106 V at ss_cold against 0.116 V at 0.5 uA/um);
*   Mpbc2 is a 1/7 replica of the pMOS cascode M7 (8 of its 56 fingers). Its drain vrefp is the pMOS
*   boosters' reference, so M9/M10 copy Mpb2 x7 at its Vds = Vsg(Mpd2) - Vsg(Mpbc2)
XMnp3 np3 ib1 vss vss sg13_lv_nmos w=8u l=0.8u ng=1
XMnp3c vbp2 ib2 np3 vss sg13_lv_nmos w=8.5u l=0.6u ng=1
XMpb2 vrefp vbp2 vdd vdd sg13_lv_pmos w=96u l=0.3u ng=12
XMpbc2 vbp2 vcpb vrefp vdd sg13_lv_pmos w=64u l=0.2u ng=8
* vcpb: pMOS diode at 20 uA, gm/ID ~12: Vsg sets Vds(M9) = Vsg(Mpd2) - Vsg(Mpbc2), 0.124 V at ss_cold
*   (Vdsat 0.106 V), so that M9 and M7 get equal margins (16-18 mV) at +0.225 V a side, vdd 1.08 V
*   (7.25u; 4.5u gave M9 0.157 V and left M7 in triode there, 7u and 7.5u split the room 13/20 and 18/15)
XMnp2 np2 ib1 vss vss sg13_lv_nmos w=8u l=0.8u ng=1
XMnp2c vcpb ib2 np2 vss sg13_lv_nmos w=8.5u l=0.6u ng=1
XMpd2 vcpb vcpb vdd vdd sg13_lv_pmos w=7.25u l=0.5u ng=1

* --- main amplifier ---
* tail: 80 fingers of the 8u/0.3u finger at vbp: 320 uA nominal; 362 uA tt in circuit, since its Vds
*   (0.23 V) exceeds the replica's. Vds 0.22-0.24 V at every corner (vcmi tracks the pair's Vgs).
XM0  tail vbp vdd vdd sg13_lv_pmos w=640u l=0.3u ng=80
* input pair: 181 uA each tt, gm/ID 15.4 (lv_pmos_gmid L=0.13 row gm/ID 16: 2.8 uA/um) -> gm 2.8 mS;
*   cgg 80 fF at L=0.2u, the bulk of the 163 fF top-plate parasitic (beta 0.925).
*   L=0.15u, not 0.2u (R16): in a long hold the top plates float and take the pair's gate current,
*   the gate-channel tunnelling (into the gate, with the area) less the gate-drain overlap's (out of
*   it, with the width). At ff_hot, 180 uA, drain 0.2 V: net 46 pA into the gate at L=0.2u, 25 pA at
*   0.15u, 12 pA at 0.13u. In the whole S/H (benches/long_hold.sp, with the CMFB's dummies) the
*   plates drift 9.5 mV/ms at ff_hot and 5.1 at ss_hot, and the tail keeps 17 and 35 mV at the end
*   of a 65535-clock hold; at L=0.2u with the dummies, 24.5 mV/ms and -38 mV at ff_hot (the kick they
*   removed had held the plates higher, nearer the overlap's pull). 0.15u keeps most of the ro: DC
*   gain at ss_hot 70.9 dB mid-swing against 71.2 dB on the boosters before R13's change (ota_gain
*   --corner ss_hot), 71.26 dB on the final cells (the sign-off run in README.md). biasgen's replica
*   (xrep) follows the same L.
*   M1 (inp) folds into the outn side, M2 (inn) into the outp side.
XM1  xn inp tail vdd sg13_lv_pmos w=96u l=0.15u ng=16
XM2  xp inn tail vdd sg13_lv_pmos w=96u l=0.15u ng=16
* fold sinks: 16 fingers of Mb1 (320 uA nominal against the 322 uA of M1 + M9, so the CMFB's cmg sits at
*   vbn and the output common mode within 1-2 mV of vcm; with 15 fingers 5.5-6 mV), gate = CMFB node cmg.
*   L=0.8u: gm/gds 20 at Vds 0.2 V (lv_nmos_gmid L=1.00 row gm/ID 14: gm*ro 33 at 0.6 V); at L=0.5u and
*   Vds 0.13 V the sink sat at the triode edge and the gain was 67 dB (docs/design-notes.md).
XM3  xn cmg vss vss sg13_lv_nmos w=128u l=0.8u ng=16
XM4  xp cmg vss vss sg13_lv_nmos w=128u l=0.8u ng=16
* nMOS cascodes: 141 uA, gm/ID 18 (lv_nmos_gmid L=0.50 row gm/ID 18: 1.5 uA/um), Vdsat 0.12 V ss_cold,
*   0.15 V at the hot corners; 96u (not 64u) so that at -0.225 V a side (0.375 V out) M5 keeps its
*   margin over vrefn at ff_hot; L=0.6u for gm*ro, boosted by ota_gbn
XM5  outn gn xn vss sg13_lv_nmos w=96u l=0.6u ng=12
XM6  outp gp xp vss sg13_lv_nmos w=96u l=0.6u ng=12
* pMOS cascodes: 141 uA on 448u (0.31 uA/um), gm/ID 25 weak inversion (lv_pmos_gmid L=0.2u), Vdsat
*   0.110 V at ss_cold (0.125 V at 150u); with M9 it shares the 0.255 V left at +0.225 V, vdd 1.08 V
XM7  outn gpn yn vdd sg13_lv_pmos w=448u l=0.2u ng=56
XM8  outp gpp yp vdd sg13_lv_pmos w=448u l=0.2u ng=56
* top sources: 141 uA, 84 fingers of 8u/0.3u (7 x Mpb2) at vbp2, 0.21 uA/um, gm/ID 25: Vdsat 0.106 V at
*   ss_cold (0.116 V with 35 fingers at vbp, which left 8 mV, R17). The current stays at 141 uA: at
*   100 uA (60 fingers) the hold settling rose from 13.1 to 15.9 ns at tt (docs/design-notes.md).
*   Vds held at vdd - vrefp by the pMOS boosters.
XM9  yn vbp2 vdd vdd sg13_lv_pmos w=672u l=0.3u ng=84
XM10 yp vbp2 vdd vdd sg13_lv_pmos w=672u l=0.3u ng=84
* Cn: 1.0 pF a side (25.8u square cap_cmim, bottom plate to vss) on the outputs. The hold-phase noise
*   is set by the output capacitance (kT/C times the OTA's noise factor): with the ADC's 1 pF alone the
*   noise row read 202 uV at tt; with 0.5 pF here, 180 uV at tt but 205 uV at ff_hot, over its 200 uV
*   (docs/design-notes.md). Settling pays for it.
XCnp outp vss cap_cmim w=25.8u l=25.8u
XCnn outn vss cap_cmim w=25.8u l=25.8u
* wires inside the core (R14)
* tail: the pair's common source over both halves of the pair and the tail array, about 80 um
Cw_tail tail vss 8f
* outputs inside the OTA: M7 and M5 drains, Cn and the CMFB's plates, about 100 um a side
Cw_outp outp vss 10f
Cw_outn outn vss 10f
* bias lines from the replicas to the arrays they bias, about 200 um each (DC)
Cw_vbp2 vbp2 vss 20f
Cw_vcpb vcpb vss 10f
Cw_ib1 ib1 vss 20f
Cw_ib2 ib2 vss 15f
.ends ota_core

* ---------------------------------------------------------------------------------------------
* booster for an nMOS cascode: out = A (ref - in) (inverting: the cascode source follows its gate);
*   pMOS pair (inputs ~0.2 V); symmetrical-OTA output swings ~0.3..vdd-0.2 V, enough for the 0.6-0.75 V gate.
.subckt ota_gbn in ref out vbp vbn vdd vss
* Bandwidth (R13): the booster's loop must cross above the hold loop (95-130 MHz over the corners) and
*   below the fold node's pole (gm5/C(xn), about 1 GHz); at 9 uA and 200 fF it crossed at 42-69 MHz and
*   its slow recovery after the hold-start slewing carried the next stage's start into the sample
*   (err22 12 uV tt, 40 uV ss_hot for +-450 mV; docs/design-notes.md). Now 125-186 MHz (ss_hot-ff_cold).
* tail: 8 top-source fingers at vbp -> ~40 uA (4x: the crossing moves with gm; 2x left it at 105 MHz,
*   under the hold loop at tt, and the error stayed 12.6 uV; 3x gave 99 MHz at ss_hot and 16 uV there)
XMt  t vbp vdd vdd sg13_lv_pmos w=64u l=0.3u ng=8
* pair: ~20 uA each, gm/ID ~22 (weak inversion, 0.6 uA/um), gm ~0.45 mS
XMa  da ref t vdd sg13_lv_pmos w=32u l=0.3u ng=8
XMb  db in t vdd sg13_lv_pmos w=32u l=0.3u ng=8
* nMOS diodes; Da mirrored straight to the output (pull-down), Db via a pMOS mirror (push-up).
*   L=0.5u: with L=1u the mirror poles (~300 MHz) sat at the loop UGF (docs/design-notes.md); at 20 uA
*   they sit near 1 GHz. Narrower pMOS mirror (4u) bought only 3 deg: the loop's excess phase is the
*   output pole's, which the lead-lag below answers.
XDa  da da vss vss sg13_lv_nmos w=4u l=0.5u ng=1
XDb  db db vss vss sg13_lv_nmos w=4u l=0.5u ng=1
XNo  out da vss vss sg13_lv_nmos w=4u l=0.5u ng=1
XNm  pm db vss vss sg13_lv_nmos w=4u l=0.5u ng=1
XPd  pm pm vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
XPo  out pm vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
* compensation, lead-lag: 200 fF (cap_cmim 11.55u x 11.55u) through Rz at the output. The cap sets the
*   gain's roll-off (DC gain 27 dB, the OTA's 70 dB); Rz (rhigh 1u x 3u, 3 sq x 1.36 k = 4.1 kohm, +-25 %
*   over corners) puts a zero at 1/(2 pi Rz Cb) ~ 190 MHz, so that above it the load is the cascode's
*   gate alone and the loop crosses with PM 66-78 deg (booster_loop, every corner). With the plain cap,
*   cutting it to 100 fF at 4x current gave PM 47 deg at tt (176 MHz) and the booster rang with the
*   cascode; without a cap, 32 deg. Main hold loop PM 75.2-75.7 deg with it (ota_loop tt, ff_cold).
XCb  cz vss cap_cmim w=11.55u l=11.55u
xRz  out cz vss rhigh w=1u l=3u
* wires inside the cell (R14): the tail and the mirror nodes, about 20 um each
Cw_t t vss 2f
Cw_da da vss 2f
Cw_db db vss 2f
Cw_pm pm vss 2f
.ends ota_gbn

* booster for a pMOS cascode: out = A (ref - in) (inverting); nMOS pair (inputs ~vdd-0.12 V),
*   output swings ~0.2..vdd-0.3 V, enough for the 0.45-0.65 V cascode gate.
.subckt ota_gbp in ref out vbp vbn vdd vss
* Bandwidth (R13): its loop crossed at 102-146 MHz, at or under the hold loop (106-146 MHz); now
*   153-217 MHz (ss_hot-ff_cold), PM 56-61 deg as before: 1.5x current at the same densities (so the
*   same Vgs and headroom) and the pMOS mirrors at L=0.3u, whose poles the extra gm would otherwise have
*   met (at L=0.5u: PM 46 deg at ff_cold). err22 at tt 3.9 -> 1.2 uV (settle, docs/design-notes.md).
* tail: 3 sink fingers at vbn -> ~75 uA
XMt  t vbn vss vss sg13_lv_nmos w=24u l=0.8u ng=3
* pair: ~37 uA each, gm/ID ~17, gm ~0.62 mS. Its Vds is Vgs(pair) + Vds(M9) - Vsg(Pa): L=0.2u, whose
*   threshold is about 25 mV above L=0.3u's in this kit (reverse short-channel effect, lv_nmos_gmid);
*   12u (6 fingers of 2u) keeps the 1.6 um^2-a-finger density of the 8u/46 uA pair (6u/0.3u left it at
*   the triode edge, R17); 62 mV over Vdsat at tt, 45 mV at ss_cold
XMa  da in t vss sg13_lv_nmos w=12u l=0.2u ng=6
XMb  db ref t vss sg13_lv_nmos w=12u l=0.2u ng=6
* pMOS diodes, wide (36u: 1 uA/um as before, gm/ID ~16) for a low Vsg that lifts the pair's drains; L=0.3u
*   (not 0.5u): Cgg 53 fF against 72, the mirror poles above the loop's crossing; Db mirrored straight
*   to the output (push-up), Da via an nMOS mirror (pull-down)
XPa  da da vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6
XPb  db db vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6
XPo  out db vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6
XPm  nm da vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6
XNd  nm nm vss vss sg13_lv_nmos w=6u l=0.5u ng=1
XNo  out nm vss vss sg13_lv_nmos w=6u l=0.5u ng=1
* wires inside the cell (R14): the tail and the mirror nodes, about 20 um each
Cw_t t vss 2f
Cw_da da vss 2f
Cw_db db vss 2f
Cw_nm nm vss 2f
.ends ota_gbp

* ---------------------------------------------------------------------------------------------
* SC CMFB: Cc senses the output CM onto cmg; Cs is charged to (vcm - vbref) in c1 and laid across
*   (out - cmg) in c2, so in steady state cmg - vbref = out_cm - vcm. vbref = vbn (ib1 pin).
.subckt ota_cmfb outp outn cmg vbref vcm c1 c2 vddh vss
* Cc: 150 fF a side (10u x 10u cmim); against the cmg gate load (2 x 128u x 0.8u) it sets the CM loop
*   with Cs beside it in the hold phase: UGF 62-82 MHz, PM 78-83 deg over the corners (bench cmfb_loop)
XCcp outp cmg cap_cmim w=10u l=10u
XCcn outn cmg cap_cmim w=10u l=10u
* Cs: 296 fF a side (14u x 14u): a clock leaves about Cc/(Cc + Cs) of the common-mode error, 0.3 as
*   measured, so the output common mode comes out of a start within 1 mV by the 6th held sample (7th
*   at ff_hot) against the 11th-17th with 75 fF, which left 0.72 a clock (the transient benches' waits
*   and the S/H's wake-up). 1/(20 MHz x 296 fF) = 169 kohm is its refresh's continuous-time
*   equivalent in the cmfb_loop bench. It loads each output by 296 fF in hold: hold settling 16.1 ns
*   at ss_hot against 16.3 ns with 75 fF (settle), OTA loop PM 74-76 deg
XCsp ap bp cap_cmim w=14u l=14u
XCsn an bn cap_cmim w=14u l=14u
* switches: hv nMOS on a 3 V gate, passing 0.3..0.8 V: R_on ~3 kohm at 0.5u (hv_nmos_ron ss_cold
*   ~1.6-2.0 kohm*um). S1, S2 charge Cs in c1: tau ~2 ns on 296 fF in the 25 ns phase. S3 (to the
*   output), at 1u: in hold S3 + S4 in series with Cs hang on the output, and with both at 0.5u
*   that branch (tau ~4 ns at ss_hot) left a -93 uV tail 18 ns after the step and -59 uV at 22 ns
*   (settle, ss_hot); with S3 at 1u it settles with the rest (+19 uV at 22 ns). S4 stays 0.5u: at 1u
*   with its dummy at 2u the long hold's common mode moved 4.3 mV in c1 (long_hold, ss_hot; 2.2 mV
*   at 0.5u): S4 gives about a tenth of its channel to Cs (cmg's 2.6 pF against 296 fF) and its
*   dummy takes back the whole channel, so the dummy's excess grows with S4
XS1p ap c1 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS2p bp c1 vbref vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS3p ap c2 outp vss sg13_hv_nmos w=1u l=0.45u ng=1
XS4p bp c2 cmg vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS1n an c1 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS2n bn c1 vbref vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS3n an c2 outn vss sg13_hv_nmos w=1u l=0.45u ng=1
XS4n bn c2 cmg vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* charge-cancelling dummies (R8). In a long hold (clock running, outputs not reset) the switches'
*   charge reaches the held outputs: at c2's fall S4p/S4n release about 8.5 fC onto cmg (cmg's 2.6 pF
*   against Cs's 296 fF: about nine tenths of the channel goes to cmg), which the CM loop turns into
*   Q/(2 Cc) = 28 mV of output common mode (ff_hot); at c1's rise S2p/S2n draw their channel from
*   vbref (ib1), whose kick reaches the output common mode through the bias (10 mV more). Each dummy
*   is an hv nMOS with source and drain on the node, on the complement of the switch's phase, as wide
*   as the two switches it cancels together (1.0u: the whole channel, sized to the switches and not
*   to Cs; the node takes most of it), so it takes back at the same edge what they release and
*   releases what they draw. Its phase is made here, one gate after the switch's (c1 itself comes
*   4.5 ns after c2's fall, far too late: a c1-gated dummy left 24 mV, docs/design-notes.md).
* local phase inverters: minimum hv devices (p:n 2:1), each drives one dummy gate (~2 fF)
XIc2n c2b c2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIc2p c2b c2 vddh vddh sg13_hv_pmos w=1u l=0.4u ng=1
XIc1n c1b c1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIc1p c1b c1 vddh vddh sg13_hv_pmos w=1u l=0.4u ng=1
* D4 cancels S4p + S4n on cmg; D2 cancels S2p + S2n on vbref
XD4 cmg c2b cmg vss sg13_hv_nmos w=1u l=0.45u ng=1
XD2 vbref c1b vbref vss sg13_hv_nmos w=1u l=0.45u ng=1
* wires inside the cell (R14): the switch-to-capacitor nodes are short (a few um); the vcm feed to
*   both sides, about 60 um (vbn: Cw_ib1 in ota_core)
Cw_vcm vcm vss 6f
.ends ota_cmfb

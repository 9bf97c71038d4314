* biasgen: bias currents for the whole chip from the bench's 10 uA iref, and vcmi.
* Ports: iref ten ibp_boot ibn_boot ib_ota1 ib_ota2 ib_tp vcmi vdd vddh vss
*   (ten drives nothing inside since R22; the port stays so that the top's instance is unchanged)
* Convention: iref flows INTO iref (onto an lv nMOS diode, pin ~0.6 V, below vdd - 0.35 V);
*   every ib* current flows OUT of biasgen from a pMOS mirror on the receiving block's supply.
* Budget (architecture): ibp_boot, ibn_boot 20 uA (vddh, into 0.8-1.3 V); ib_ota1 20 uA and ib_ota2
*   10 uA (vdd, into 0.3-0.7 V: the OTA's ib1 and ib2); ib_tp 10 uA (vddh) always (the test path cuts
*   it itself with ten = 0, R22); each within 3 % over its receiving
*   voltage and vdd 1.08-1.32 V; vcmi = vdd - Vsg(replica) - Vtail (Vtail ~0.2 V), low impedance,
*   >= 4 pF cap_cmim; <= 0.5 mW at tt.
* Structure: iref -> lv nMOS diode (unit 8u/4u) -> lv nMOS sinks (same unit) -> one pMOS diode
*   branch per supply, each a self-biased (Sooch) cascode: the branch current through R between
*   the mirror gate (pb) and the cascode gate (pc) holds the mirror device at Vsd ~ I*R, so the
*   output copies see the same Vsd as the diode (accurate ratio) and a cascode output resistance.
*   The lv nMOS reference is itself a Sooch cascode, so the sinks' Vds does not follow vdd.
*   Every lv nMOS unit has a series lv nMOS switch (4u/0.13u, gate vdd), so the 1-2 mV switch drop
*   is matched in all branches. No sink follows ten (R22): the test path's sink runs always, and the
*   test path grounds ib_tp itself with ten = 0 (cells/testpath.spice, xcut).
* Block figures of the first cut (its own design bench, not kept), over vdd 1.08-1.32 V and load (boot
*   0.8/1.3 V, ota 0.35/0.7 V), one 10 uA unit a port: boot 19.97-20.26 uA, ota 9.98-10.22 uA, tp
*   9.98-10.13 uA at tt/ss_cold/ff_hot/ss_hot/ff_cold (ib_tp with ten = 1; since R22 it runs always).
.subckt biasgen iref ten ibp_boot ibn_boot ib_ota1 ib_ota2 ib_tp vcmi vdd vddh vss

*** reference: lv nMOS diode, self-biased (Sooch) cascode. iref enters at the cascode gate,
*** crosses rn (rhigh 1u x 7u ~ 10 k, 7.4-12.4 k over corners: I*R ~0.1 V) to nb (mirror gate =
*** cascode drain). The mirror device sits at Vds = iref - Vgs(cascode) ~0.2 V, and every sink
*** has the same gate pair (nb, iref), so every sink's mirror device sees the same Vds as the
*** diode's whatever vdd and the load do: an lv nMOS alone has VA ~6 V even at L = 4u (20 uA
*** moved 17 %/V), and the plain 4u/2u mirror moved the copies by 6 % over vdd (docs/design-notes.md).
*** Mirror unit 8u/4u (2.5 uA/sq at 10 uA: Vdsat ~0.15 V, Vgs ~0.45 V tt); cascode unit 16u/1u
*** (weak inversion, Vgs below the mirror's, so Vds(mirror) = Vgs(m) + I*R - Vgs(c) ~0.2 V while
*** the cascode keeps >= 0.1 V at ss_cold, vdd 1.08 V, where the hv cascode above S1/S3 leaves
*** its lv drain at only ~0.3 V). The iref pin sits at ~0.6-0.7 V, below vdd - 0.35 V.
xmd xd nb nd vss sg13_lv_nmos w=8u l=4u
xmdc nb iref xd vss sg13_lv_nmos w=16u l=1u
xrn iref nb vss rhigh w=1u l=7u
xsd nd vdd vss vss sg13_lv_nmos w=4u l=0.13u

*** sinks (each one unit = 10 uA): mirror 8u/4u (gate nb) + lv cascode 16u/1u (gate iref)
* S2: for the vdd pMOS diode branch (its drain at vdd - Vsg - IR ~0.35-0.75 V: lv is safe)
xm2 x2 nb n2 vss sg13_lv_nmos w=8u l=4u
xm2c pc_l iref x2 vss sg13_lv_nmos w=16u l=1u
xs2 n2 vdd vss vss sg13_lv_nmos w=4u l=0.13u
* S1: for the vddh boot branch; an hv nMOS cascode, gate at vdd, keeps the lv drain at
* vdd - Vgs(hv) ~0.3-0.7 V while its own drain sits at ~1.8 V; 48u wide so Vgs ~ Vth
* (at 4u the lv cascode below was squeezed to 0.07 V at ss_cold, vdd 1.08 V: docs/design-notes.md)
xm1 x1 nb n1 vss sg13_lv_nmos w=8u l=4u
xm1c k1 iref x1 vss sg13_lv_nmos w=16u l=1u
xs1 n1 vdd vss vss sg13_lv_nmos w=4u l=0.13u
xk1 pc_h vdd k1 vss sg13_hv_nmos w=48u l=0.45u
* S3: for the vddh test-path branch. R22: its switch had its gate on ten; ten's rise pulled n3 to 0 and
* drew xm3's channel charge off nb and iref, which every sink shares (a scratch deck of this block and
* the test path at tt, ten stepped: nb -11 mV, iref -35 mV, ib_ota1 -8.9 % 13 ns after the edge; the
* test mode's common-mode dip). Its gate is at vdd like xs1 and xs2, so ten moves no node of the
* generator (the same deck: ib_ota1 within 0.004 % across both edges); the test path cuts ib_tp itself
xm3 x3 nb n3 vss sg13_lv_nmos w=8u l=4u
xm3c k3 iref x3 vss sg13_lv_nmos w=16u l=1u
xs3 n3 vdd vss vss sg13_lv_nmos w=4u l=0.13u
xk3 pc_t vdd k3 vss sg13_hv_nmos w=48u l=0.45u
* S4: replica current, 9 units (90 uA), drain = vcmi (0.3-0.7 V over corners), no cascode:
* its accuracy only moves vcmi by a few mV (Vsg changes by ~dI/gm)
xm4 vcmi nb n4 vss sg13_lv_nmos w=72u l=4u ng=9
xs4 n4 vdd vss vss sg13_lv_nmos w=36u l=0.13u ng=9

*** vdd pMOS branch (ib_ota1: 2 units, ib_ota2: 1 unit): unit 16u/1u lv pMOS at 10 uA (0.6 uA/sq, weak inversion: low
*** Vsg and Vdsat ~0.13 V at ss_cold, so the S2 cascode below keeps its headroom at vdd 1.08 V);
*** I*R = 10 uA * ~14 k = 0.14 V of Vsd for the mirror device leaves vdd - 0.14 - 0.7 = 0.24 V
*** for the cascode at vdd 1.08 V and the 0.7 V top of the receiving range.
*** Cascodes 16u/0.5u, body on their own source (own n-well): Vsg(cascode) ~ Vsg(mirror).
* diode branch: vdd -> xpl (gate pb_l) -> yl -> xplc (gate pc_l) -> pb_l -> R -> pc_l -> S2
xpl yl pb_l vdd vdd sg13_lv_pmos w=16u l=1u
xplc pb_l pc_l yl yl sg13_lv_pmos w=16u l=0.5u
* rhigh 1u x 10u ~ 10.4 sq * 1.36 k = 14 k (+-25 % over corners: Vsd 0.11-0.18 V); more
* I*R squeezed the S2 cascode below at ss_cold, vdd 1.08 V
xrl pb_l pc_l vss rhigh w=1u l=10u
* outputs: ib_ota1 20 uA (two unit fingers: the OTA's ib1), ib_ota2 10 uA (one unit: its ib2)
xpo1 yo1 pb_l vdd vdd sg13_lv_pmos w=32u l=1u ng=2
xpo1c ib_ota1 pc_l yo1 yo1 sg13_lv_pmos w=32u l=0.5u ng=2
xpo2 yo2 pb_l vdd vdd sg13_lv_pmos w=16u l=1u
xpo2c ib_ota2 pc_l yo2 yo2 sg13_lv_pmos w=16u l=0.5u

*** vddh boot branch (ibp_boot, ibn_boot = 2 units each): unit 8u/2u hv pMOS at 10 uA,
*** L = 2u for matching; I*R = 10 uA * 40 k = 0.4 V of Vsd for the mirror device (hv Vdsat
*** larger); output compliance vddh - 0.4 - ~0.3 = 2.3 V at vddh 3.0 V >> 1.3 V needed.
xph yh pb_h vddh vddh sg13_hv_pmos w=8u l=2u
xphc pb_h pc_h yh yh sg13_hv_pmos w=8u l=0.5u
* rhigh 1u x 29u ~ 30 sq * 1.36 k = 41 k
xrh pb_h pc_h vss rhigh w=1u l=29u
xpbp ybp pb_h vddh vddh sg13_hv_pmos w=16u l=2u ng=2
xpbpc ibp_boot pc_h ybp ybp sg13_hv_pmos w=16u l=0.5u ng=2
xpbn ybn pb_h vddh vddh sg13_hv_pmos w=16u l=2u ng=2
xpbnc ibn_boot pc_h ybn ybn sg13_hv_pmos w=16u l=0.5u ng=2

*** vddh test-path branch (ib_tp = 1 unit), same as the boot branch; it carries its 10 uA whatever
*** ten is (R22): with ten = 0 the output copy's 10 uA flows to vss through the test path's xcut.
xpt yt pb_t vddh vddh sg13_hv_pmos w=8u l=2u
xptc pb_t pc_t yt yt sg13_hv_pmos w=8u l=0.5u
xrt pb_t pc_t vss rhigh w=1u l=29u
xpto yto pb_t vddh vddh sg13_hv_pmos w=8u l=2u
xptoc ib_tp pc_t yto yto sg13_hv_pmos w=8u l=0.5u

*** vcmi: replica of one OTA input device at its current density, diode-connected (gate =
*** drain = vcmi), source at vdd - Vtail through rtail. vcmi = vdd - Vtail - Vsg(replica).
*** The diode itself is the low-impedance driver: 1/gm ~ 0.5 k at 100 uA (gm/ID ~ 20).
* rtail: rppd 2u wide, 260 ohm/sq: l = 17u -> 8.5 sq ~ 2.2 k -> Vtail ~0.2 V at 90 uA.
* R16 (benches/long_hold.sp, ff_hot, input common mode 0.55 V): l = 19.5u (vcmi 33 mV lower) raised the
* tail's margin at the end of 5 us from 42 to 69 mV, but the top plates' drift rose from 13 to 22 mV/ms
* (the net gate leakage into the plates grows as vcmi falls), so the margin carried
* linearly to 65535 clocks went from -0.5 to -1.9 mV: vcmi does not bound the drift; kept at 17u
xrtail vdd vsrep vss rppd w=2u l=17u
* replica: 8 fingers of the OTA input device's 6u/0.15u finger (the pair has 16 a side) at 90 uA, the
* pair's 1.9 uA/um (about 180 uA a side); body at vdd like the pair, so their body effect matches;
* its L follows the pair's (0.15u since R16: cells/ota.spice), so vcmi keeps the tail's Vds
xrep vcmi vcmi vsrep vdd sg13_lv_pmos w=48u l=0.15u ng=8
* decoupling 2 x 37u x 37u cap_cmim ~ 2 x 2.05 pF = 4.1 pF: a 50 fF switched load kicks vcmi by
* <= 50f*0.3/4.1p ~ 4 mV, recovering with 0.5 k * 4.1 pF ~ 2 ns
xcd1 vcmi vss cap_cmim w=37u l=37u
xcd2 vcmi vss cap_cmim w=37u l=37u

*** wire loads inside the block (R14): the block is about 120 x 60 um; estimates at 0.1 fF/um of
*** Metal1-Metal2 over substrate (all DC or slow nodes: they only add to the decoupling)
* nb and iref: the nMOS mirror's and cascodes' gate lines along the row of sinks, about 100 um each
Cw_nb nb vss 10f
Cw_iref iref vss 10f
* the pMOS branches' gate pairs to their output copies, about 50 um each
Cw_pb_l pb_l vss 5f
Cw_pc_l pc_l vss 5f
Cw_pb_h pb_h vss 5f
Cw_pc_h pc_h vss 5f
Cw_pb_t pb_t vss 3f
Cw_pc_t pc_t vss 3f
.ends biasgen

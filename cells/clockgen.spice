* clockgen: non-overlapping sample-and-hold phases in the vddh domain.
* Ports: clk hold p1 p1b p1e p1eb p2 p2b ton tonb tdum tdumb c1 c2 vdd vddh vss
* Inputs clk, hold: 1.2 V CMOS on vdd (clk high = track; hold = 1 freezes the hold state).
* Budget (architecture): non-overlap >= 150 ps on every ordered pair, clk fall -> p2 high
*   <= 1.5 ns at ss_hot, <= 0.8 mW at tt with 0.2 pF on p1 p1e p2 c1 c2 and 0.1 pF on the rest.
* Structure: clk and hold are level-shifted once (cross-coupled hv LS); every phase is then made
*   by hv gates whose inputs are the ACTUAL loaded phase outputs (interlocks), so the order never
*   rests on matched delays:
*     p1e  = T & !p2               (T = clk & !hold; falls first at the hold edge)
*     p1, ton = buf(p1e)           (fall only after p1e is low, rise after p1e, i.e. after p2 low)
*     p2   = !T & !p1 & !msr       (rises only after p1 is low and msr, a replica of Ms's gate
*                                   pulled down by tonb as XPD pulls Ms's gate, is low: R20)
*     p1e waits for p2d, p2 delayed by two inverters (p2 off before Sx conducts, R5)
*     tdum = !ton, delayed         (rises after ton low, falls after ton high)
*     c1   = clk & !c2, c2 = !clk & !c1 (cross-coupled NOR pair, never gated by hold)
* All hv devices at minimum L (n 0.45u, p 0.40u) for speed; hv pMOS has about half the nMOS
*   current per um (0.25 vs 0.53 mA/um at |Vgs| = 3.3 V, tt), so p:n = 2:1 in plain inverters;
*   the hold-edge path (LS -> clkb_b -> p1e -> p1e_x -> p1/ton -> p2) is skewed toward its
*   hold-edge transition, since track-edge delays only lengthen the track-edge non-overlaps.
* Block figures of the first cut (its own design bench, not kept): min non-overlap 169 ps (p1e -> ton,
*   ff_cold), clk fall -> p2 high 1.29 ns (ss_hot), 0.67 mW at tt. Read in the whole S/H with each
*   switch's own off and on levels (benches/clock_order.sp) those phases failed R20: p2 began to
*   conduct 190 ps (tt) to 300 ps (ss_hot) before Ms's gate was below its source + 0.35 V, ton's
*   transfer gate was still on as p2 rose (-58 ps), and p1e and tdum came 45-90 ps after p2 and
*   ton (docs/design-notes.md). Second cut: the replica msr in p2's interlock, a stronger tonb,
*   p2d into p1e, two more tdum delay stages, a faster hold-edge path (LS 32u, xck1, xp1x, xton_i).
*   Second cut in the whole S/H (benches/clock_order.sp): least gap 255 ps tt, 284 ss_hot, 198
*   ff_cold, 228 ff_hot; clk fall -> p2 high 1.04 ns tt, 1.47 ns ss_hot; 270 ps at vdd 1.08 V with
*   vddh 3.6 V (ss_cold). Power not measured again (first cut 0.67 mW at tt).

.subckt clockgen clk hold p1 p1b p1e p1eb p2 p2b ton tonb tdum tdumb c1 c2 vdd vddh vss
* level shifters: clk -> clkh/clkhr, hold -> holdh/holdhb. Each LS node drives one small
* inverter only, so the LS pull-down (the hold edge) sees ~10 fF.
xlsc clk clkh clkhr vdd vddh vss clockgen_ls
xlsh hold holdh holdhb vdd vddh vss clockgen_ls
* clkb_b = !clk (rises fast at the hold edge), clk_b = clk (rises fast at the track edge)
* xck1 wp 16u (8u first cut): clkb_b is the hold edge's first hv stage, 40 ps faster at ss_hot
xck1 clkh clkb_b vddh vss clockgen_inv wn=1u wp=16u
xck2 clkhr clk_b vddh vss clockgen_inv wn=2u wp=4u

* T = clk & !hold = NOR2(!clk, hold): feeds p2. Taken from clkb_b (the fast side at the hold
* edge); clkhr rises late (weak LS pull-up, ~1 ns) so it is not used for phases.
xtt clkb_b holdh tt vddh vss clockgen_nor2 wn=1u wp=4u

* p1e = T & !p2 = NOR3(!clk, hold, p2), the NOR3 is itself the 0.2 pF driver: its fall
* (hold edge, the sampling instant) goes through one parallel nMOS (8u, ~4 mA at 3.3 V);
* its rise (track edge, not timed) goes through the 3 series pMOS.
* its third input is p2d, p2 after two inverters, not p2 itself: p1e's NOR saw p2 off at its own
* threshold (~0.6 V) while Sf, with a terminal at 0.3 V, still conducted (86 ps gap at tt)
xp1e holdh clkb_b p2d p1e vddh vss clockgen_nor3 wn=10u wp=8u
xp1eb_i p1e p1eb vddh vss clockgen_inv wn=3u wp=6u

* p1 and ton follow the actual p1e through a local inverter x (two stages: p1e -> p1 gap)
* wp 20u (10u first cut): p1e_x's rise drives the p1 and ton drivers' gates (~40u), on the hold-edge path
xp1x p1e p1e_x vddh vss clockgen_inv wn=2u wp=20u
* 0.2 pF (+ ~50 fF of the p2 NOR3) load: n 8u / p 16u, ~0.15 ns at tt
xp1_i p1e_x p1 vddh vss clockgen_inv wn=12u wp=10u
xp1b_i p1 p1b vddh vss clockgen_inv wn=3u wp=6u
* ton: wn 16u (8u first cut) into ~150 fF (wire 40f, both XTNS, tonb's driver, the tdum chain): its
* fall turns the transfer gates off and starts the Ms pull-down, on the hold-edge path
xton_i p1e_x ton vddh vss clockgen_inv wn=16u wp=6u
* tonb: wp 24u (6u first cut) into ~180 fF (wire 40f, both XTPS 24u, both XPD, msr's pair): tonb's
* rise is what turns XPD on, so its speed sets when Ms is off; 0.35 -> 2.5 V in 120 ps at ss_hot
xtonb_i ton tonb vddh vss clockgen_inv wn=4u wp=24u

* p2 = !T & !p1 & !msr: one NOR3 that is itself the 0.2 pF driver, inputs the actual p1 and msr (one
* stage instead of inverter + NAND3 + inverter: saves ~0.3 ns on clk fall -> p2 high). Series pMOS
* 64u each (40u first cut: p2's 0.35 -> 1.65 V took 170 ps at ss_hot; p2's switches start to
* conduct near 0.7 V, the row's 50 % is at 1.5 V). T on top, msr (the last to fall) at the output.
* msr's nMOS 10u against the 64u stack puts the gate's msr threshold near 1.2 V (3u: near 2 V, so
* p2 rose while msr was still high at ff_cold; 16u: near 0.6 V, on msr's slow tail, 1.7 ns at ss_hot).
xp2 tt p1 msr p2 vddh vss clockgen_nor3w wna=3u wnb=3u wnc=10u wp=64u
* msr: a replica of Ms's gate (R20). Ms's gate is pulled to vss by XPD (4u, gate tonb) in each
* boot_switch from about vin + 1.25 V; msr is precharged to vddh in track and pulled down by a 1u
* nMOS on the same tonb, so it follows XPD's speed over corners, supply and temperature. Its load
* is the NOR's msr input alone (10u n + 64u p gates): sized in the whole S/H so that p2 starts to
* conduct >= 150 ps after Ms's gate is below its source + 0.35 V at every corner (least at ff_cold).
* An added 8 fF (cap_cmim) gave 199 ps at ff_cold but 1.51 ns clk -> p2 at ss_hot (budget 1.5).
* Precharge pMOS 1u/0.4u: restores msr within the track phase; it is off before the pull-down is on.
xmsr_pu msr tonb vddh vddh sg13_hv_pmos w=1u l=0.4u
xmsr_pd msr tonb vss vss sg13_hv_nmos w=1u l=0.45u
xp2b_i p2 p2b vddh vss clockgen_inv wn=3u wp=6u
* p2d: p2 delayed for p1e's interlock; 0.5u/1u (slow) so that p1e conducts >= 150 ps after Sf is off
xp2d_i p2b p2d vddh vss clockgen_inv wn=0.5u wp=1u

* tdum = !ton delayed: ton -> ton_y -> ton_y2 -> ton_y3 -> tdum_x -> tdum (five stages of gap;
* three left 45-115 ps from ton's transfer gate off to Md's on, each half read at its own level)
xtdy ton ton_y vddh vss clockgen_inv wn=1u wp=2u
xtdy2 ton_y ton_y2 vddh vss clockgen_inv wn=1u wp=2u
xtdy3 ton_y2 ton_y3 vddh vss clockgen_inv wn=1u wp=2u
xtd1 ton_y3 tdum_x vddh vss clockgen_inv wn=1u wp=2u
xtd2 tdum_x tdum vddh vss clockgen_inv wn=3u wp=6u
xtdb tdum tdumb vddh vss clockgen_inv wn=3u wp=6u

* c1/c2: cross-coupled NOR pair fed back from the actual loaded c1, c2 (never gated by hold)
xc1_n clkb_b c2 c1_x vddh vss clockgen_nor2 wn=1u wp=4u
xc1_i1 c1_x c1_y vddh vss clockgen_inv wn=2u wp=4u
xc1_i2 c1_y c1 vddh vss clockgen_inv wn=6u wp=12u
xc2_n clk_b c1 c2_x vddh vss clockgen_nor2 wn=1u wp=4u
xc2_i1 c2_x c2_y vddh vss clockgen_inv wn=2u wp=4u
xc2_i2 c2_y c2 vddh vss clockgen_inv wn=6u wp=12u

* wire loads inside the block (R14): the cell is about 60 x 30 um; estimates at 0.1 fF/um of
* Metal1-Metal2 over substrate; the phase outputs' wires are in the top (cells/ledsam.spice)
* clkb_b: to the T, p1e and c1 gates, about 40 um of Metal2
Cw_clkb_b clkb_b vss 4f
* clk_b: to the c2 NOR, about 30 um of Metal2
Cw_clk_b clk_b vss 3f
* holdh: from the hold level shifter to the T and p1e gates, about 40 um of Metal2
Cw_holdh holdh vss 4f
* tt: to p2's NOR, about 20 um of Metal1
Cw_tt tt vss 2f
* p1e_x: to the p1 and ton drivers, about 20 um of Metal1
Cw_p1e_x p1e_x vss 2f
* p2d: back to p1e's NOR across the block, about 40 um of Metal2
Cw_p2d p2d vss 4f
* msr: the replica beside p2's NOR, about 10 um of Metal1
Cw_msr msr vss 1f
* c1, c2 feedback to the cross-coupled NORs, about 30 um of Metal2 each
Cw_c1f c1 vss 3f
Cw_c2f c2 vss 3f
.ends clockgen

* level shifter vdd -> vddh: lv inverter, hv nMOS pull-downs, weak cross-coupled hv pMOS.
* out follows in; out falls through xmn2 (gate = inb, rising fast on the lv side): the hold edge.
.subckt clockgen_ls in out outb vdd vddh vss
* lv input inverter (vdd), pMOS-heavy: its rising output (clk falling) is the hold edge and
* drives the 32u hv nMOS gate (~45 fF): wp 8u (4u first cut) for it
xmi1 inb in vss vss sg13_lv_nmos w=1u l=0.13u
xmi2 inb in vdd vdd sg13_lv_pmos w=8u l=0.13u
* hv pull-downs: at Vgs = 1.08 V, 27 uA/um at ss_hot: 12u ~330 uA, 7x the pMOS below; xmn2
* (out falling = hold edge) 32u for speed (16u first cut; 48u tried: its own drain load ate the gain)
xmn1 outb in vss vss sg13_hv_nmos w=12u l=0.45u
xmn2 out inb vss vss sg13_hv_nmos w=32u l=0.45u
* weak cross-coupled pull-ups: 0.5u/1u gives ~45 uA at 3.3 V, easily overpowered by xmn1/2
xmp1 outb out vddh vddh sg13_hv_pmos w=0.5u l=1u
xmp2 out outb vddh vddh sg13_hv_pmos w=0.5u l=1u
.ends clockgen_ls

.subckt clockgen_inv a y vddh vss wn=1u wp=2u
xmn y a vss vss sg13_hv_nmos w={wn} l=0.45u
xmp y a vddh vddh sg13_hv_pmos w={wp} l=0.4u
.ends clockgen_inv

* NOR2: series pMOS, wp given for the whole stack
.subckt clockgen_nor2 a b y vddh vss wn=1u wp=4u
xmn1 y a vss vss sg13_hv_nmos w={wn} l=0.45u
xmn2 y b vss vss sg13_hv_nmos w={wn} l=0.45u
xmp1 n1 a vddh vddh sg13_hv_pmos w={wp} l=0.4u
xmp2 y b n1 vddh sg13_hv_pmos w={wp} l=0.4u
.ends clockgen_nor2

* NOR3: parallel nMOS (fast fall), series pMOS: a at vddh (early input), c at the output (late)
.subckt clockgen_nor3 a b c y vddh vss wn=1u wp=4u
xmn1 y a vss vss sg13_hv_nmos w={wn} l=0.45u
xmn2 y b vss vss sg13_hv_nmos w={wn} l=0.45u
xmn3 y c vss vss sg13_hv_nmos w={wn} l=0.45u
xmp1 n1 a vddh vddh sg13_hv_pmos w={wp} l=0.4u
xmp2 n2 b n1 vddh sg13_hv_pmos w={wp} l=0.4u
xmp3 y c n2 vddh sg13_hv_pmos w={wp} l=0.4u
.ends clockgen_nor3

* NOR3 with its own nMOS width per input (p2's driver: the msr input's nMOS sets its threshold)
.subckt clockgen_nor3w a b c y vddh vss wna=1u wnb=1u wnc=1u wp=4u
xmn1 y a vss vss sg13_hv_nmos w={wna} l=0.45u
xmn2 y b vss vss sg13_hv_nmos w={wnb} l=0.45u
xmn3 y c vss vss sg13_hv_nmos w={wnc} l=0.45u
xmp1 n1 a vddh vddh sg13_hv_pmos w={wp} l=0.4u
xmp2 n2 b n1 vddh sg13_hv_pmos w={wp} l=0.4u
xmp3 y c n2 vddh sg13_hv_pmos w={wp} l=0.4u
.ends clockgen_nor3w

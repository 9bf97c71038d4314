* testpath: 4:1 analog test mux (sg13_lv) + hv pMOS source follower driving the tester pin.
* Ports: voutp voutn vcm ten tsel0 tsel1 tpin ib vdd vddh vss
* tsel[1:0]: 00 voutp, 01 voutn, 10 vcm, 11 vss; ten = 1 enables (1.2 V CMOS on vdd).
* ib: 10 uA flowing IN from biasgen (always, R22), onto an hv nMOS diode here while ten = 1; with
*   ten = 0 xcut takes it to vss.
* Convention: tpin = vmux + Vsg(follower); the follower's body is its source (own n-well), so
*   Vsg is set by its (constant) current only: no body effect, tpin follows vmux linearly.
* Budget (architecture): tpin deviation from a best-fit line <= 1.5 mV over vmux 0.375-0.825 V
*   at every corner; settles to 1 mV in <= 2 us into 20 pF; zero current and tpin high-Z at ten = 0.
* Block figures of the first cut (its own design bench, not kept): deviation 0.013-0.028 mV, settling 1.03-1.16 us (tt, ss_cold,
*   ss_hot, ff_hot); ten = 0: vdd 25 nA max (ff_hot leakage), vddh <= 53 pA, tpin <= 30 pA. Since
*   R22 ib's 10 uA (biasgen's, from vddh) flows through xcut to vss with ten = 0.
*   In the whole S/H (benches/tpin_off.sp, tpin held at 1.2 V, ten = 0) the pin took 21.3 nA at ff_hot
*   through the mirror's leak (R19) until xcut below grounded the mirror input.
.subckt testpath voutp voutn vcm ten tsel0 tsel1 tpin ib vdd vddh vss

*** decode (lv, vdd): s0..s3 = ten & tsel code, with complements for the transmission gates
xit0 t0b tsel0 vdd vss testpath_inv
xit1 t1b tsel1 vdd vss testpath_inv
xite tenb ten vdd vss testpath_inv
xn0 s0b ten t1b t0b vdd vss testpath_nand3
xn1 s1b ten t1b tsel0 vdd vss testpath_nand3
xn2 s2b ten tsel1 t0b vdd vss testpath_nand3
xn3 s3b ten tsel1 tsel0 vdd vss testpath_nand3
xi0 s0 s0b vdd vss testpath_inv
xi1 s1 s1b vdd vss testpath_inv
xi2 s2 s2b vdd vss testpath_inv
xi3 s3 s3b vdd vss testpath_inv

*** mux: lv transmission gates, 1u/0.13u each side. The only DC load is the follower gate, so
*** Ron (tens of k at ss_cold mid-range) only sets a ~ns time constant; small devices keep the
*** load on the held outputs to a few fF and the charge kick small.
xg0n voutp s0 vmx vss sg13_lv_nmos w=1u l=0.13u
xg0p voutp s0b vmx vdd sg13_lv_pmos w=1u l=0.13u
xg1n voutn s1 vmx vss sg13_lv_nmos w=1u l=0.13u
xg1p voutn s1b vmx vdd sg13_lv_pmos w=1u l=0.13u
xg2n vcm s2 vmx vss sg13_lv_nmos w=1u l=0.13u
xg2p vcm s2b vmx vdd sg13_lv_pmos w=1u l=0.13u
* vss input: nMOS only (passes 0 V fully)
xg3n vss s3 vmx vss sg13_lv_nmos w=1u l=0.13u
* ten = 0: hold the follower gate at vss instead of floating
xgoff vmx tenb vss vss sg13_lv_nmos w=0.5u l=0.13u

*** follower: hv pMOS 8u/0.8u, body = source (tpin). 40 uA; small gate (~10 fF) to keep the
*** charge shared with the selected held output small. gm ~0.4 mS: tau = 20 pF / gm ~ 50 ns.
xsf fd vmx tpin tpin sg13_hv_pmos w=8u l=0.8u ng=2
* drain switch: hv nMOS (drain up to tpin), gate ten (1.2 V): on it drops ~50 mV at 40 uA;
* off (ten = 0) it cuts the follower's path so tpin is high-Z even when the tester drives it
xsw fd ten vss vss sg13_hv_nmos w=10u l=0.45u

*** current source: ib -> hv nMOS diode (4u/2u) -> 1:1 sink -> hv pMOS Sooch-cascode diode
*** branch (10 uA) -> 1:4 pMOS copy (40 uA) into tpin: slew 2 V/us on 20 pF.
*** Mirror Vsd = I*R = 10 uA * 41 k = 0.4 V; output compliance vddh - 0.4 - ~0.3 = 2.3 V at
*** vddh 3.0 V, above the 1.9 V top of tpin. The cascode output keeps I constant over tpin.
xnd ib ib vss vss sg13_hv_nmos w=4u l=2u
* R19: with ten = 0 the mirror input is cut: tenb pulls the diode's gate (ib) to vss, so xns and the
* 1:4 copy carry no current whatever biasgen gives ib. Since R22 biasgen's test sink runs always, so
* xcut takes its whole 10 uA with ten = 0: hv 1u/0.45u at gate vdd holds ib at 31-107 mV (ff_cold to
* ss_hot; a scratch deck of biasgen and this block), far below the diode's Vth, and the pin took
* 0.0074-0.055 nA at 1.2 V (tpin_off bench, every corner), as before R22. Off with ten = 1 it leaks pA
* from the 10 uA diode. hv, since ib sits at the diode's ~1 V.
xcut ib tenb vss vss sg13_hv_nmos w=1u l=0.45u
xns pc ib vss vss sg13_hv_nmos w=4u l=2u
xpd y pb vddh vddh sg13_hv_pmos w=8u l=2u
xpdc pb pc y y sg13_hv_pmos w=8u l=0.5u
xr pb pc vss rhigh w=1u l=29u
* R19: with ten = 0 the pMOS mirror is switched off too: its diode branch still carried 52 pA at
* ff_hot (junction leak of the nodes under it at ~vddh), which the 1:4 copy put on tpin (0.12 nA);
* xpu ties pb to vddh (Vsg = 0) from a small hv level shifter of ten (no static current); its
* nMOS 4u (~110 uA at Vgs 1.08 V, ss_hot) overpower the 0.5u/2u cross-coupled pMOS (~25 uA)
xlsn1 tenhb ten vss vss sg13_hv_nmos w=4u l=0.45u
xlsn2 tenh tenb vss vss sg13_hv_nmos w=4u l=0.45u
xlsp1 tenhb tenh vddh vddh sg13_hv_pmos w=0.5u l=2u
xlsp2 tenh tenhb vddh vddh sg13_hv_pmos w=0.5u l=2u
* pull-up, 1u/0.4u: on only with ten = 0 (gate tenh at 0), when the branch carries only leakage
xpu pb tenh vddh vddh sg13_hv_pmos w=1u l=0.4u
xpo yo pb vddh vddh sg13_hv_pmos w=32u l=2u ng=4
xpoc tpin pc yo yo sg13_hv_pmos w=32u l=0.5u ng=4

*** wire loads inside the block (R14): the mux sits beside the OTA's outputs, the follower and its
*** mirror by the tester pad; estimates at 0.1 fF/um of Metal1-Metal2 over substrate
* vmx: the mux output to the follower's gate, about 100 um of Metal2
Cw_vmx vmx vss 10f
* decode lines to the transmission gates, about 30 um of Metal1 each
Cw_s0 s0 vss 3f
Cw_s0b s0b vss 3f
Cw_s1 s1 vss 3f
Cw_s1b s1b vss 3f
Cw_s2 s2 vss 3f
Cw_s2b s2b vss 3f
Cw_s3 s3 vss 3f
* tenb: to xgoff at the mux and xcut, xlsn2 at the mirror, about 100 um of Metal2
Cw_tenb tenb vss 10f
* the mirror gates pb, pc to the 1:4 copy, about 30 um of Metal1 each
Cw_pb pb vss 3f
Cw_pc pc vss 3f
* the follower's source to the pad, about 50 um of Metal3 (the pin's own 20 pF is the bench's)
Cw_tpin tpin vss 5f
.ends testpath

.subckt testpath_inv y a vdd vss
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends testpath_inv

.subckt testpath_nand3 y a b c vdd vss
xmn1 y a n1 vss sg13_lv_nmos w=1u l=0.13u
xmn2 n1 b n2 vss sg13_lv_nmos w=1u l=0.13u
xmn3 n2 c vss vss sg13_lv_nmos w=1u l=0.13u
xmp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp3 y c vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends testpath_nand3

Ledsam clock_order: the phases' non-overlap and order margins on the whole S/H (R5, R20)
* Row: clock_order_ps (>= 150 ps, every corner; the project's row for R5 and R20).
* The whole S/H runs six clocks with every phase on its real load (switches, wires, the
* bootstraps' transfer gates); post/clock_order.py finds every edge in the waveform and prints the
* least gap over the last three clocks for each ordered pair, and clock_order_ps, the least of all:
*   hold edge  : p1e off -> Ms off (each side);  Ms off -> p2 on (each side);  p1 off -> p2 on;
*                ton off -> p2 on;  ton off -> tdum on
*   track edge : p2 off -> p1e on;  p2 off -> p1 on;  p2 off -> ton on;  ton on -> tdum off
*                (make before break: Md's charged gate helps turn Ms on, so this one is an overlap)
*   CMFB       : c1 off -> c2 on;  c2 off -> c1 on
* A gap runs from the falling (opening) signal's crossing of the level where its switch is off to
* the rising (closing) signal's crossing of the level where its switch starts to conduct. Levels:
* every switch is an sg13_hv device, and a gate is read against the lowest terminal of its switches
* (the highest for a pMOS), so the gap holds whatever the signal level on the switch:
*   off and starts-on level of a phase: Vgs = 0.35 V over the lowest terminal. The sg13_hv_nmos
*     (L 0.45u, Vds 0.1 V, no body bias) carries 10 nA/um at Vgs 0.36 V at ff_hot and 0.50-0.60 V
*     at the other corners; body bias only raises it. Below 0.35 V a switch is off at every corner,
*     and one rising through 0.35 V is taken to start conducting there: both ends conservative.
*   transfer gates (nMOS on ton or tdum, pMOS on tonb or tdumb): off when both halves are off,
*     starting on when either half starts (pMOS: Vsg = 0.35 V under the highest terminal)
*   Ms's gate (net gs in boot_switch), against its source (the lower of vin and the bottom plate):
*     off for p2's sake at Vgs 0.35 V (as above); for p1e's sake Ms counts as off already at
*     Vgs 0.8 V (above the threshold at 1 uA/um of every corner, 0.59-0.78 V), so that p1e must
*     open before Ms's channel starts to pinch, the sampling instant staying Sx's
*   lowest terminals: p1e: vcmi and both top plates; p1: both outputs and vcm; p2: both bottom
*     plates and both outputs; ton, tdum: the op amp's output gb and the gate it drives (gs, gd);
*     c1, c2 (CMFB switches between vcm, vbref = ib_ota1, the outputs and cmg): ib_ota1 and cmg
* Input: static, 0.325 V on vinp and 0.775 V on vinn (common mode 0.55 V, 0.45 V differential):
* the P side's Ms has the lowest source (the latest "Ms off" for p2), the N side's the highest
* (the earliest "Ms off" against p1e). Logic pins through the bench drivers (benches/lib/drive.spice).
* Also printed: clk_to_p2_ns, clk's falling 50 % to p2's rising 50 % (<= 1.5 ns at ss_hot, R7).

.include benches/lib/drive.spice
.include cells/bootstrap.spice
.include cells/ledsam.spice

.options method=gear reltol=1e-4 klu

.param per=50n

* power-up: the supplies ramp from 0 in 20 ns and the transient starts from .ic with no DC
* operating point (uic), as in every whole-circuit bench (docs/design-notes.md)
Vvdd vdd 0 pwl(0 0 20n {vdd})
Vvddh vddh 0 pwl(0 0 20n {vddh})
Vvcm vcm 0 0.6
Iiref 0 iref 10u
* the chip's clock, 20 MHz, 50 %, through the clock buffer; hold, ten, tsel low through theirs
Vckin ckin 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
Xdclk ckin clk vdd 0 drv_clk
Vhin hin 0 0
Xdhold hin hold vdd 0 drv_ctl
Vtin tin 0 0
Xdten tin ten vdd 0 drv_ctl
Xdts1 tin tsel1 vdd 0 drv_ctl
Xdts0 tin tsel0 vdd 0 drv_ctl
Vsp sp 0 0.325
Vsn sn 0 0.775
Rsp sp vinp 50
Rsn sn vinn 50

XDUT vinp vinn voutp voutn clk hold ten tsel1 tsel0 tpin iref vcm vdd vddh 0 ledsam

Clp voutp 0 1p
Cln voutn 0 1p
Ctp tpin 0 20p
Rtp tpin 0 100meg

* start in hold (clk low) from the state the CMFB settles to: outputs at vcm, its gate node near vbn,
* the top plates near vcmi
.ic v(voutp)=0.6 v(voutn)=0.6 v(xdut.xota.cmg)=0.34 v(xdut.cs_top_p)=0.45 v(xdut.cs_top_n)=0.45

.save v(clk) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.ton) v(xdut.tonb) v(xdut.tdum) v(xdut.tdumb)
+ v(xdut.c1) v(xdut.c2) v(xdut.xbp.xsw.gs) v(xdut.xbn.xsw.gs) v(xdut.xbp.xsw.gd) v(xdut.xbn.xsw.gd)
+ v(xdut.gp) v(xdut.gn) v(vinp) v(vinn) v(xdut.cs_bot_p) v(xdut.cs_bot_n) v(xdut.cs_top_p)
+ v(xdut.cs_top_n) v(xdut.vcmi) v(voutp) v(voutn) v(vcm) v(xdut.ib_ota1) v(xdut.xota.cmg)
* 6 clocks; the step is held to 50 ps (the edges themselves take steps of a few ps): at tt it reads
* clock_order_ps 254.55 ps and clk to p2 1.044 ns, against 255.49 ps and 1.044 ns at 5 ps, in a
* quarter of the time (docs/design-notes.md)
.tran 5p {6*per} 0 50p uic
.control
run
* every vector saved above
write clock_order.raw
.endc
.end

Ledsam testpath: tester pin against the held output, through the mux and follower
* Row: tester_pin_linearity (<= 3 mV, every corner).
* The whole S/H samples nine input levels spaced evenly across +-0.225 V a side. For each level
* the clock runs two cycles (the second fall takes the sample) and then stays low, holding it,
* while the mux reads voutp (tsel = 00) and then voutn (tsel = 01) for about 1.5 us each; tpin
* and the held node are read at the end of each (post/testpath.py, which refuses a pin still
* moving by more than 0.1 mV in the last 100 ns). dev_mv is the largest deviation of tpin from
* its least-squares line against the held node, over all eighteen readings.
* The clock is stopped during the reads, as a slow DC tester reads a held sample, so that the
* bench runs in minutes; a long hold with the clock running, the CMFB refreshing (R8), is a
* project row of the corners issue.

.include cells/bootstrap.spice
.include cells/ledsam.spice
.include benches/lib/drive.spice

.options method=gear reltol=1e-4 klu

* t0: the clocks before the first level only wait for the start to settle: 6, not 20, from the
* fuller start below (the outputs' common mode and the CMFB within a few mV, the pin near its level)
.param per=50n t0=300n tl=3200n

* power-up: the supplies ramp from 0 in 20 ns and the transient starts from .ic with no DC
* operating point (uic): the S/H holds nodes that only capacitors define (the CMFB gate, the top
* plates in hold, the dummy switches' gates in track, the tester pin with ten = 0), where a DC
* solution is found or not by chance of corner (docs/design-notes.md)
Vvdd vdd 0 pwl(0 0 20n {vdd})
Vvddh vddh 0 pwl(0 0 20n {vddh})
Vvcm vcm 0 0.6
Iiref 0 iref 10u
* clk = the free-running clock, gated on before t0 and for [tk + 5 ns, tk + 110 ns) of each level
* period tk = t0 + k tl; both gate edges fall where the free clock is low
Vckf ckf 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
Vg0 g0 0 pwl(0 1 {t0+1n} 1 {t0+1.1n} 0)
Vg1 g1 0 pwl(0 0 5n 0 5.1n 1 110n 1 110.1n 0 {tl} 0) r=0 td={t0}
Bck ck 0 V=V(ckf)*max(V(g0),V(g1))
* the chip's clock and test controls reach the pins through their drivers (R15: benches/lib/drive.spice)
Xdck ck clk vdd 0 drv_clk
Vctl zero 0 0
Vtenc tenc 0 {vdd}
Xdho zero hold vdd 0 drv_ctl
Xdte tenc ten vdd 0 drv_ctl
Xdt1 zero tsel1 vdd 0 drv_ctl
* voutp from the start of each period, voutn from 1.71 us to 3.19 us into it
Xdt0 ts0c tsel0 vdd 0 drv_ctl
Vts0 ts0c 0 pwl(0 0 1710n 0 1710.1n {vdd} 3190n {vdd} 3190.1n 0 {tl} 0) r=0 td={t0}
* nine input levels, each set 2 ns into its period, while the clock is low
Vsp sp 0 pwl(0 0.37500 {t0+1*tl+2n} 0.37500 {t0+1*tl+2.1n} 0.43125
+ {t0+2*tl+2n} 0.43125 {t0+2*tl+2.1n} 0.48750 {t0+3*tl+2n} 0.48750 {t0+3*tl+2.1n} 0.54375
+ {t0+4*tl+2n} 0.54375 {t0+4*tl+2.1n} 0.60000 {t0+5*tl+2n} 0.60000 {t0+5*tl+2.1n} 0.65625
+ {t0+6*tl+2n} 0.65625 {t0+6*tl+2.1n} 0.71250 {t0+7*tl+2n} 0.71250 {t0+7*tl+2.1n} 0.76875
+ {t0+8*tl+2n} 0.76875 {t0+8*tl+2.1n} 0.82500)
Vsn sn 0 pwl(0 0.82500 {t0+1*tl+2n} 0.82500 {t0+1*tl+2.1n} 0.76875
+ {t0+2*tl+2n} 0.76875 {t0+2*tl+2.1n} 0.71250 {t0+3*tl+2n} 0.71250 {t0+3*tl+2.1n} 0.65625
+ {t0+4*tl+2n} 0.65625 {t0+4*tl+2.1n} 0.60000 {t0+5*tl+2n} 0.60000 {t0+5*tl+2.1n} 0.54375
+ {t0+6*tl+2n} 0.54375 {t0+6*tl+2.1n} 0.48750 {t0+7*tl+2n} 0.48750 {t0+7*tl+2.1n} 0.43125
+ {t0+8*tl+2n} 0.43125 {t0+8*tl+2.1n} 0.37500)
Rsp sp vinp 50
Rsn sn vinn 50

XDUT vinp vinn voutp voutn clk hold ten tsel1 tsel0 tpin iref vcm vdd vddh 0 ledsam

Clp voutp 0 1p
Cln voutn 0 1p
Ctp tpin 0 20p
Rtp tpin 0 100meg

* start in hold (clk low) from the state the CMFB settles to at tt (as benches/sfdr.sp and offset.sp):
* outputs at vcm, its gate node near vbn, its switched capacitors as the hold phase (c2) lays them
* across outputs and gate, vcmi and the top plates at their settled level; the tester pin at the
* follower's level for the first level's voutp (0.375 V): 1.52 V at tt, 1.45-1.59 V over the corners,
* where the 20 clocks of the old start had brought it (from 0 V it climbs at about 1.5 mV/ns)
.ic v(voutp)=0.6 v(voutn)=0.6 v(xdut.xota.cmg)=0.34 v(xdut.cs_top_p)=0.477 v(xdut.cs_top_n)=0.477
+ v(xdut.xota.xcm.ap)=0.6 v(xdut.xota.xcm.an)=0.6 v(xdut.xota.xcm.bp)=0.34 v(xdut.xota.xcm.bn)=0.34 v(xdut.vcmi)=0.483
+ v(tpin)=1.52

.save v(voutp) v(voutn) v(tpin) v(clk) v(tsel0)
.tran 1n {t0+9*tl} 0 10n uic
.control
run
write testpath.raw v(voutp) v(voutn) v(tpin) v(clk) v(tsel0)
.endc
.end

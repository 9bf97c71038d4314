Ledsam long_hold: a test-mode hold of 5 us with the clock running (R8, R16)
* Rows: long_hold_cm_mv (<= 5 mV) and long_hold_tail_margin_mv (>= 0), at every corner (R33: the
* top plates' drift is mostly gate tunnelling, largest at ff_cold, not hot).
* The S/H samples a static input of common mode 0.55 V and +0.2 V differential for 12 clocks, then
* hold goes high 5 ns after clk's fall (the controller changes it only while clk is low) and stays
* high for 101 clocks (5.05 us) while clk keeps running: p1, p1e and p2 stay frozen, the CMFB's c1
* and c2 keep refreshing (R8), and the top plates float, taking the gate leakage of the OTA's
* input pair (R16). post/long_hold.py prints:
*   cm_dev_mv              the output common mode's largest deviation from vcm over the hold
*   top_cm_drift_mv_per_ms the top plates' common-mode drift (a line through one sample a clock)
*   droop_mv_per_ms        the held differential output's drift (the same way)
*   cmfb_kick_mv           the CMFB refresh's largest kick on the held differential output
*   tail_margin_end_mv     the OTA tail's saturation margin at the end of the run: |Vds| less the
*                          larger of 0.15 V (R2) and its |Vdsat|
*   tail_margin_max_hold_mv the same at the end of the longest hold the controller allows (a 15-bit
*                          count and five 8-bit dwells: 32767 + 5 x 255 = 34042 clocks, 1.702 ms,
*                          R33): the top plates' drift carried on linearly to that time moves the
*                          pair's common source with it, so it is subtracted
* and fails when the held value is not +0.2 V within 5 % or the output common mode had not
* settled within 1 mV before the hold.

.include benches/lib/drive.spice
.include cells/bootstrap.spice
.include cells/ledsam.spice

.options method=gear reltol=1e-4 klu

* 12 clocks before the hold: from the start below the output common mode settles within 1 mV by the
* 6th held sample at ss_hot and the 7th at ff_hot (the CMFB's Cs of 296 fF), so the three holds that
* post/long_hold.py judges before it (the 9th to 11th) come 2 clocks after (20 with Cs at 75 fF)
.param per=50n th={12*per+5n} tend={113*per}

* power-up: the supplies ramp from 0 in 20 ns and the transient starts from .ic with no DC
* operating point (uic), as in every whole-circuit bench (docs/design-notes.md)
Vvdd vdd 0 pwl(0 0 20n {vdd})
Vvddh vddh 0 pwl(0 0 20n {vddh})
Vvcm vcm 0 0.6
Iiref 0 iref 10u
* the chip's clock (falls at every multiple of 50 ns) and the controller's hold, through drivers
Vckin ckin 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
Xdclk ckin clk vdd 0 drv_clk
Vhin hin 0 pwl(0 0 {th} 0 {th+0.1n} {vdd})
Xdhold hin hold vdd 0 drv_ctl
Vtin tin 0 0
Xdten tin ten vdd 0 drv_ctl
Xdts1 tin tsel1 vdd 0 drv_ctl
Xdts0 tin tsel0 vdd 0 drv_ctl
* input: common mode 0.55 V (R16's case), +0.2 V differential
Vsp sp 0 0.65
Vsn sn 0 0.45
Rsp sp vinp 50
Rsn sn vinn 50

XDUT vinp vinn voutp voutn clk hold ten tsel1 tsel0 tpin iref vcm vdd vddh 0 ledsam

Clp voutp 0 1p
Cln voutn 0 1p
Ctp tpin 0 20p
Rtp tpin 0 100meg

* start in hold (clk low) from the state the CMFB settles to at tt (as benches/sfdr.sp): outputs at
* vcm, its gate node near vbn, its switched capacitors as the hold phase (c2) lays them across
* outputs and gate, vcmi and the top plates at their settled level
.ic v(voutp)=0.6 v(voutn)=0.6 v(xdut.xota.cmg)=0.34 v(xdut.cs_top_p)=0.477 v(xdut.cs_top_n)=0.477
+ v(xdut.xota.xcm.ap)=0.6 v(xdut.xota.xcm.an)=0.6 v(xdut.xota.xcm.bp)=0.34 v(xdut.xota.xcm.bn)=0.34 v(xdut.vcmi)=0.483

.save v(clk) v(hold) v(voutp) v(voutn) v(xdut.cs_top_p) v(xdut.cs_top_n) v(xdut.vcmi)
+ @n.xdut.xota.xcore.xm0.nsg13_lv_pmos[vds] @n.xdut.xota.xcore.xm0.nsg13_lv_pmos[vdss]
.tran 0.2n {tend} uic
.control
run
let tail_vds = @n.xdut.xota.xcore.xm0.nsg13_lv_pmos[vds]
let tail_vdsat = @n.xdut.xota.xcore.xm0.nsg13_lv_pmos[vdss]
write long_hold.raw v(clk) v(hold) v(voutp) v(voutn) v(xdut.cs_top_p) v(xdut.cs_top_n) v(xdut.vcmi) tail_vds tail_vdsat
.endc
.end

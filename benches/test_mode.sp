Ledsam test_mode: one test-mode hold run by the controller (rtl/test_ctrl.sv in d_cosim) on the whole S/H
* Row: hold_move_uv (<= 450 uV at tt, the hold_settling row's band).
* The S/H samples a DC input, +0.3 V differential at common mode vcmin (50 ohm a side), with its clock
* running. The test-mode controller, rtl/test_ctrl.sv compiled by Icarus Verilog and run in ngspice's
* d_cosim (wrapper rtl/test_ctrl_cosim.sv), takes the same ideal clock, a reset held for the first
* clocks and one tester strobe 9.2 clocks in, once the output common mode has settled; its hold, ten,
* tsel1 and tsel0 reach the S/H's pins through the chip's drivers (R15). On the strobe the controller
* holds the sample for 5 dwell + count clocks and steps the mux through the reads: 1 voutp, 2 voutn
* (pedestal), 3 counting, 4 voutp, 5 voutn (droop), 6 vcm. Its busy and step outputs are bridged out
* for the post script only. post/test_mode.py prints the pedestal, the droop, the pin's reads and
* hold_move_uv (the held value's largest move from 22 ns into the hold, before the count ends), and
* fails when it finds no steps, when hold moved while clk was high, or when the output common mode had
* not settled before the hold.
* count and dwell are .params (CI: 16 and 4, 50 clocks; make test-mode-long gives --at count=...);
* the control block compiles the controller with them before the run.

.include cells/bootstrap.spice
.include cells/ledsam.spice
.include benches/lib/drive.spice
.include benches/lib/adc_load.spice

.options method=gear reltol=1e-4

* the hold starts at the twelfth clock fall (the strobe at 9.2 clocks, then the synchroniser's two
* flops and the edge detector's), lasts 5 dwell + count clocks, and the run ends two clocks after it.
* At tt the output common mode comes out of the power-up with a tail of about 0.75 a clock: a strobe
* at 7.2 clocks (hold at the tenth fall) left it moving 1.15 mV over the last three clocks before the
* hold (docs/design-notes.md); at the twelfth fall it has settled
.param per=50n count=16 dwell=4 vcmin=0.6 vdiff=0.3
.param trst={2.2*per} tstb={9.2*per} tend={(14+5*dwell+count)*per}
* time step: at most 500 ps, as in the offset deck: every figure is a settled held value or a pin read
.param tmax=500p
.csparam count={count}
.csparam dwell={dwell}

* power-up: the supplies ramp from 0 in 20 ns and the transient starts from .ic with no DC
* operating point (uic): the S/H holds nodes that only capacitors define (the CMFB gate, the top
* plates in hold, the dummy switches' gates in track, the tester pin with ten = 0), where a DC
* solution is found or not by chance of corner (docs/design-notes.md)
Vvdd vdd 0 pwl(0 0 20n {vdd})
Vvddh vddh 0 pwl(0 0 20n {vddh})
Vvcm vcm 0 0.6
Iiref 0 iref 10u
* the chip's clock (falls at every multiple of 50 ns), through its driver to the pin (R15)
Vck ck 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
Xdck ck clk vdd 0 drv_clk
* the tester's reset (released between edges) and strobe (asynchronous, once)
Vrst rstin 0 pwl(0 0 {trst} 0 {trst+0.1n} {vdd})
Vstb stbin 0 pwl(0 0 {tstb} 0 {tstb+0.1n} {vdd})

* the controller: the ideal clock, reset and strobe into d_cosim through threshold bridges at vdd/2
* (one threshold, so an edge never passes through x); its outputs out through bridges of 100 ps edges
* (the chip's internal signals) into the pins' drivers, as the bench's zero source did before
Abin [ck rstin stbin] [dclk drst dstb] bin
.model bin adc_bridge in_low={vdd/2} in_high={vdd/2}
Actl [dclk drst dstb] [dhold dten dts1 dts0 dbusy dst2 dst1 dst0] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["test_ctrl_cosim.vvp"] delay=0.3n
Aout [dhold dten dts1 dts0 dbusy dst2 dst1 dst0] [hin tenin ts1in ts0in busy st2 st1 st0] bout
.model bout dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Xdho hin hold vdd 0 drv_ctl
Xdte tenin ten vdd 0 drv_ctl
Xdt1 ts1in tsel1 vdd 0 drv_ctl
Xdt0 ts0in tsel0 vdd 0 drv_ctl

* input: DC, vdiff at vcmin
Vsp sp 0 {vcmin+vdiff/2}
Vsn sn 0 {vcmin-vdiff/2}
Rsp sp vinp 50
Rsn sn vinn 50

XDUT vinp vinn voutp voutn clk hold ten tsel1 tsel0 tpin iref vcm vdd vddh 0 ledsam

* the ADC's first stage with its memory (R13), its phases from the chip's clock
Xph ps pr adc_phases per={per}
Xadc voutp voutn vcm ps pr adc_load
Ctp tpin 0 20p
Rtp tpin 0 100meg

* start in hold (clk low) from the state the CMFB settles to at tt (the offset deck's start)
.ic v(voutp)=0.6 v(voutn)=0.6 v(xdut.xota.cmg)=0.34 v(xdut.cs_top_p)=0.477 v(xdut.cs_top_n)=0.477
+ v(xdut.xota.xcm.ap)=0.6 v(xdut.xota.xcm.an)=0.6 v(xdut.xota.xcm.bp)=0.34 v(xdut.xota.xcm.bn)=0.34 v(xdut.vcmi)=0.483

.save v(clk) v(hold) v(ten) v(tsel1) v(tsel0) v(busy) v(st2) v(st1) v(st0)
+ v(voutp) v(voutn) v(vinp) v(vinn) v(tpin)
.tran {tmax} {tend} uic
.control
* the controller for this run's count and dwell, compiled into the run's folder before the run loads it
shell iverilog -g2012 -o test_ctrl_cosim.vvp -Ptest_ctrl_cosim.COUNT=$&count -Ptest_ctrl_cosim.DWELL=$&dwell $ROOT/rtl/test_ctrl_cosim.sv $ROOT/rtl/test_ctrl.sv
run
write test_mode.raw v(clk) v(hold) v(ten) v(tsel1) v(tsel0) v(busy) v(st2) v(st1) v(st0) v(voutp) v(voutn) v(vinp) v(vinn) v(tpin)
.endc
.end

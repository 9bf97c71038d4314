Ledsam power: supply power in sampling mode, test path off
* Row: power (<= 11 mW, tt).
* A 0.9 Vpp differential sine at 9.6875 MHz, 20 MS/s, ten = 0. The average power drawn from vdd
* and vddh over 10 clocks after 5 clocks of settling, at a 200 ps step (within 0.003 mW of
* 10 clocks after 10 at 50 ps at tt; docs/design-notes.md). The bench's iref, vcm and input sources are
* not the S/H's supplies and are not counted, nor are the bench's pin drivers (on their own vdd
* source) or the ADC stage's. Printed: p_mw and its two parts.

.include cells/bootstrap.spice
.include cells/ledsam.spice
.include benches/lib/drive.spice
.include benches/lib/adc_load.spice

.options method=gear reltol=1e-4 klu

.param fs=20e6 fin={31/64*fs} amp=0.225 t1={5/fs} t2={15/fs}

* power-up: the supplies ramp from 0 in 20 ns and the transient starts from .ic with no DC
* operating point (uic): the S/H holds nodes that only capacitors define (the CMFB gate, the top
* plates in hold, the dummy switches' gates in track, the tester pin with ten = 0), where a DC
* solution is found or not by chance of corner (docs/design-notes.md)
Vvdd vdd 0 pwl(0 0 20n {vdd})
Vvddh vddh 0 pwl(0 0 20n {vddh})
Vvcm vcm 0 0.6
Iiref 0 iref 10u
* the chip's clock and test controls, each through its driver to the pin (R15: benches/lib/drive.spice)
Vck ck 0 pulse(0 {vdd} {0.5/fs} 100p 100p {0.5/fs-100p} {1/fs})
Vvdrv vdrv 0 pwl(0 0 20n {vdd})
Xdck ck clk vdrv 0 drv_clk
Vctl zero 0 0
Xdho zero hold vdrv 0 drv_ctl
Xdte zero ten vdrv 0 drv_ctl
Xdt1 zero tsel1 vdrv 0 drv_ctl
Xdt0 zero tsel0 vdrv 0 drv_ctl
Vsp sp 0 sin(0.6 {amp} {fin} 0 0 0)
Vsn sn 0 sin(0.6 {amp} {fin} 0 0 180)
Rsp sp vinp 50
Rsn sn vinn 50

XDUT vinp vinn voutp voutn clk hold ten tsel1 tsel0 tpin iref vcm vdd vddh 0 ledsam

* the ADC's first stage with its memory (R13), its phases from the chip's clock
Xph ps pr adc_phases per={1/fs}
Xadc voutp voutn vcm ps pr adc_load
Ctp tpin 0 20p
Rtp tpin 0 100meg

* start in hold (clk low) from the state the CMFB settles to at tt (as benches/sfdr.sp): outputs at
* vcm, its gate node near vbn, its switched capacitors as the hold phase (c2) lays them across
* outputs and gate, vcmi and the top plates at their settled level
.ic v(voutp)=0.6 v(voutn)=0.6 v(xdut.xota.cmg)=0.34 v(xdut.cs_top_p)=0.477 v(xdut.cs_top_n)=0.477
+ v(xdut.xota.xcm.ap)=0.6 v(xdut.xota.xcm.an)=0.6 v(xdut.xota.xcm.bp)=0.34 v(xdut.xota.xcm.bn)=0.34 v(xdut.vcmi)=0.483

* measures: the power drawn from the two supplies, in mW, as a voltage
Bpvdd pvdd 0 V=-{vdd}*i(Vvdd)*1e3
Bpvddh pvddh 0 V=-{vddh}*i(Vvddh)*1e3
Bptot ptot 0 V=V(pvdd)+V(pvddh)
.meas tran p_vdd_mw avg v(pvdd) from={t1} to={t2}
.meas tran p_vddh_mw avg v(pvddh) from={t1} to={t2}
.meas tran p_mw avg v(ptot) from={t1} to={t2}

.save v(pvdd) v(pvddh) v(ptot)
.tran 200p {t2} uic
.control
run
.endc
.end

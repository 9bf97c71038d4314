Ledsam offset: output offset of the held differential output, before trim
* Row: offset (mean +- 3 sigma within +-12 mV over 30 mismatch samples at tt).
* Zero differential input at 0.6 V common mode behind 50 ohm a side; four held samples of
* voutp - voutn, 22 ns after clk's falling edges found in the waveform, once the output common mode
* has settled within 1 mV; vos_mv = mean of (voutp - voutn) - (vinp - vinn) (post/offset.py).

.include cells/bootstrap.spice
.include cells/ledsam.spice
.include benches/lib/drive.spice
.include benches/lib/adc_load.spice

.options method=gear reltol=1e-4 klu

* 12 clocks: the CMFB (Cs of 296 fF) leaves about 0.3 of the common-mode error a clock; over the 30
* mismatch samples at tt the held common mode is within 1 mV of its last value by the 7th held sample
* at the latest (the 5th to 7th), so the four judged samples, the 8th to 11th, come after it with a
* clock to spare; 14 clocks read every sample's offset within 0.05 uV of 12 (docs/design-notes.md)
.param per=50n nclk=12
* time step: at most 500 ps; the held offset is a settled value, and two mismatch samples at tt read
* within 0.4 uV of their 50 ps runs (docs/design-notes.md)
.param tmax=500p

* power-up: the supplies ramp from 0 in 20 ns and the transient starts from .ic with no DC
* operating point (uic): the S/H holds nodes that only capacitors define (the CMFB gate, the top
* plates in hold, the dummy switches' gates in track, the tester pin with ten = 0), where a DC
* solution is found or not by chance of corner (docs/design-notes.md)
Vvdd vdd 0 pwl(0 0 20n {vdd})
Vvddh vddh 0 pwl(0 0 20n {vddh})
Vvcm vcm 0 0.6
Iiref 0 iref 10u
* the chip's clock and test controls, each through its driver to the pin (R15: benches/lib/drive.spice)
Vck ck 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
Xdck ck clk vdd 0 drv_clk
Vctl zero 0 0
Xdho zero hold vdd 0 drv_ctl
Xdte zero ten vdd 0 drv_ctl
Xdt1 zero tsel1 vdd 0 drv_ctl
Xdt0 zero tsel0 vdd 0 drv_ctl
Vsp sp 0 0.6
Vsn sn 0 0.6
Rsp sp vinp 50
Rsn sn vinn 50

XDUT vinp vinn voutp voutn clk hold ten tsel1 tsel0 tpin iref vcm vdd vddh 0 ledsam

* the ADC's first stage with its memory (R13), its phases from the chip's clock
Xph ps pr adc_phases per={per}
Xadc voutp voutn vcm ps pr adc_load
Ctp tpin 0 20p
Rtp tpin 0 100meg

* start in hold (clk low) from the state the CMFB settles to at tt: outputs at vcm, its gate node
* near vbn, its switched capacitors as the hold phase (c2) lays them across outputs and gate, vcmi
* and the top plates at their settled level
.ic v(voutp)=0.6 v(voutn)=0.6 v(xdut.xota.cmg)=0.34 v(xdut.cs_top_p)=0.477 v(xdut.cs_top_n)=0.477
+ v(xdut.xota.xcm.ap)=0.6 v(xdut.xota.xcm.an)=0.6 v(xdut.xota.xcm.bp)=0.34 v(xdut.xota.xcm.bn)=0.34 v(xdut.vcmi)=0.483

.save v(voutp) v(voutn) v(vinp) v(vinn) v(clk)
.tran {tmax} {nclk*per} uic
.control
run
write offset.raw v(voutp) v(voutn) v(vinp) v(vinn) v(clk)
.endc
.end

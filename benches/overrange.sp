Ledsam overrange: recovery from a 1.5x full-scale input within one sample
* Row: the project's overrange_recovery (R11): <= 450 uV, at ss_cold and ff_hot.
* The input is a held level for each sample (set 30 ns before clk falls, while the S/H tracks):
* zero for nine clocks while the output common mode settles, then four samples at 1.5x full scale
* (+0.675 V differential, 0.2625 and 0.9375 V a side, past the bootstrap's 0.3-0.9 V), then the
* first in-range sample at -0.45 V (the whole range back) and one more at +0.2 V. The same deck
* runs twice: with the over-range, and with those four samples at full scale (+0.45 V) instead.
* post/overrange.py reads each run's held samples 22 ns after clk's falls found in the waveform
* and prints dev_uv, the larger difference between the two runs over the two in-range samples
* after the over-range, with the over-range samples' own held values.
* The load is the ADC's first stage with its memory (R13), the pins are driven as on the chip (R15).

.include cells/bootstrap.spice
.include cells/ledsam.spice
.include benches/lib/drive.spice
.include benches/lib/adc_load.spice

.options method=gear reltol=1e-4 klu

.param per=50n

* power-up: the supplies ramp from 0 in 20 ns and the transient starts from .ic with no DC
* operating point (uic), as in the sfdr bench (docs/design-notes.md)
Vvdd vdd 0 pwl(0 0 20n {vdd})
Vvddh vddh 0 pwl(0 0 20n {vddh})
Vvcm vcm 0 0.6
Iiref 0 iref 10u
Vck ck 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
Xdck ck clk vdd 0 drv_clk
Vctl zero 0 0
Xdho zero hold vdd 0 drv_ctl
Xdte zero ten vdd 0 drv_ctl
Xdt1 zero tsel1 vdd 0 drv_ctl
Xdt0 zero tsel0 vdd 0 drv_ctl
* the input: xb is the differential level of each sample (clk falls at m * 50 ns; level set at
* m * 50 ns - 30 ns); w marks the four over-range samples 10-13; ovr scales them (1.5, then 1.0).
* Nine zero samples: from the start below the output common mode settles within 1 mV by the 6th held
* sample at ss_cold and the 7th at ff_hot (the CMFB's Cs of 296 fF), so the over-range comes 3 clocks
* after it at the later corner (twelve with Cs at 75 fF; docs/design-notes.md)
Vxb xb 0 pwl(0 0 {9*per+20n} 0 {9*per+20.1n} 0.45 {13*per+20n} 0.45 {13*per+20.1n} -0.45
+ {14*per+20n} -0.45 {14*per+20.1n} 0.2)
Vw w 0 pwl(0 0 {9*per+20n} 0 {9*per+20.1n} 1 {13*per+20n} 1 {13*per+20.1n} 0)
Vovr ovr 0 dc 1.5
Bsp sp 0 V=0.6 + 0.5*V(xb)*(1 + (V(ovr)-1)*V(w))
Bsn sn 0 V=0.6 - 0.5*V(xb)*(1 + (V(ovr)-1)*V(w))
Rsp sp vinp 50
Rsn sn vinn 50

XDUT vinp vinn voutp voutn clk hold ten tsel1 tsel0 tpin iref vcm vdd vddh 0 ledsam

* loads: the ADC's first stage with its memory, its phases from the chip's clock; the tester pin
Xph ps pr adc_phases per={per}
Xadc voutp voutn vcm ps pr adc_load
Ctp tpin 0 20p
Rtp tpin 0 100meg

* start in hold (clk low) from the state the CMFB settles to at tt (as benches/sfdr.sp): outputs at
* vcm, its gate node near vbn, its switched capacitors as the hold phase (c2) lays them across
* outputs and gate, vcmi and the top plates at their settled level
.ic v(voutp)=0.6 v(voutn)=0.6 v(xdut.xota.cmg)=0.34 v(xdut.cs_top_p)=0.477 v(xdut.cs_top_n)=0.477
+ v(xdut.xota.xcm.ap)=0.6 v(xdut.xota.xcm.an)=0.6 v(xdut.xota.xcm.bp)=0.34 v(xdut.xota.xcm.bn)=0.34 v(xdut.vcmi)=0.483

.save v(voutp) v(voutn) v(clk)
.control
* 15 clocks and the last hold's 22 ns, twice; time step at most 200 ps (the settle bench reads
* within 0.01 ns of its 50 ps run with it)
tran 200p 775n uic
write overrange.raw v(voutp) v(voutn) v(clk)
set appendwrite
alter @vovr[dc] = 1.0
tran 200p 775n uic
write overrange.raw v(voutp) v(voutn) v(clk)
.endc
.end

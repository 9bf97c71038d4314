Ledsam power_up: wake-up from zero supplies with every node at 0 V
* Row: power_up_clocks (the project's, every corner; R32).
* vdd, vddh, the reference current, vcm and the clock's driver all ramp from 0 V together in 100 ns,
* with every node of the S/H and its load at 0 V: no .ic and no operating point (uic with nothing
* preset), unlike every other transient deck, which starts the CMFB and the top plates from .ic.
* The clock runs from the start; the input is a static 0.4 V differential at 0.6 V common mode.
* post/power_up.py takes one held sample a clock, 22 ns after each falling edge of clk found in the
* waveform, and prints:
*   wake_cm_clocks    the held sample from which the output common mode stays within 1 mV of the
*                     settled circuit's (the mean of the last four held samples; printed against vcm
*                     as cm_settled_mv: the CMFB's own static error, 1.87 mV at tt)
*   wake_held_clocks  the held sample from which voutp - voutn stays within the settle band (450 uV)
*                     of the settled circuit's, the mean of the last four held samples
*   power_up_clocks   the larger of the two (clocks counted from the supplies' ramp at t = 0), and
*                     wake_up_us, the same in time
* It fails when the last four held samples spread by more than a tenth of the band or of 1 mV (the
* run ended before the circuit settled) or the settled value is not 0.4 V within 2 %.

.include cells/bootstrap.spice
.include cells/ledsam.spice
.include benches/lib/drive.spice
.include benches/lib/adc_load.spice

.options method=gear reltol=1e-4 klu

* nclk: the run's clocks; every corner wakes by the 9th held sample, and the last four judge the
* settled value. tmax: 500 ps reads the same clocks as 250 ps at tt, and the settled common mode
* within 2 uV (docs/design-notes.md)
.param per=50n nclk=20 tmax=500p tramp=100n
.param vcmin=0.6 vd=0.4

* supplies, reference current and vcm from 0 V, together
Vvdd vdd 0 pwl(0 0 {tramp} {vdd})
Vvddh vddh 0 pwl(0 0 {tramp} {vddh})
Vvcm vcm 0 pwl(0 0 {tramp} 0.6)
Iiref 0 iref pwl(0 0 {tramp} 10u)
* the chip's clock and test controls, each through its driver on vdd (R15), so the clock reaching
* the pin grows with vdd
Vck ck 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
Xdck ck clk vdd 0 drv_clk
Vctl zero 0 0
Xdho zero hold vdd 0 drv_ctl
Xdte zero ten vdd 0 drv_ctl
Xdt1 zero tsel1 vdd 0 drv_ctl
Xdt0 zero tsel0 vdd 0 drv_ctl
* the input, behind 50 ohm a side
Vsp sp 0 {vcmin+vd/2}
Vsn sn 0 {vcmin-vd/2}
Rsp sp vinp 50
Rsn sn vinn 50

XDUT vinp vinn voutp voutn clk hold ten tsel1 tsel0 tpin iref vcm vdd vddh 0 ledsam

* the ADC's first stage with its memory (R13), its phases from the chip's clock (joining tjoin
* before clk's fall, as every deck); its plates start at 0 V like every other node
Xph ps pr adc_phases per={per}
Xadc voutp voutn vcm ps pr adc_load
Ctp tpin 0 20p
Rtp tpin 0 100meg

.save v(voutp) v(voutn) v(vcm) v(clk)
.tran {tmax} {nclk*per} uic
.control
run
write power_up.raw v(voutp) v(voutn) v(vcm) v(clk)
.endc
.end

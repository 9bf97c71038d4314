Ledsam sfdr: SFDR of the held output, 20 MS/s, 9.6875 MHz, 0.9 Vpp differential, 64-point coherent FFT
* Rows: sfdr (>= 66 dB, every corner), sfdr_typical_stretch (>= 72 dB, tt), the project's sfdr_tt.
* A 0.9 Vpp differential sine at 31/64 of fs, 0.6 V common mode, behind 50 ohm a side. Held samples
* of voutp - voutn are read 22 ns after each falling edge of clk found in the waveform (the instant
* the hold_settling row guarantees), from the first sample at which the output common mode has
* settled within 1 mV; 64 of them, coherent, no window (post/sfdr.py). Fails when the fundamental
* is more than 5 % off 0.9 Vpp.

.include cells/bootstrap.spice
.include cells/ledsam.spice
.include benches/lib/drive.spice
.include benches/lib/adc_load.spice

.options method=gear reltol=1e-4 klu

* nwait: clocks of the record before the post's 64 samples; they only wait for the start to settle.
* From the start below the held output common mode settles within 1 mV by the 4th (ff_cold) to 7th
* (ff_hot) held sample: tt's start misses the other corners' levels (cmg 0.309-0.397 V, vcmi
* 0.28-0.65 V) and the CMFB leaves about 0.3 of the error a clock. 9 leaves 2 clocks of margin, and the
* post takes no sample before the common mode has settled (docs/design-notes.md, the CMFB's refresh)
.param fs=20e6 cycles=31 npts=64 nwait=9
.param fin={cycles/npts*fs} amp=0.225 vcmin=0.6
.param tstop={(nwait+npts+0.5)/fs+22n}
* tstep: the step limit, 25 ps (R25, docs/design-notes.md, "the sfdr deck's step"): halving it moves the
* slow corners' figures (82-84 dB) by 0.1-0.2 dB and the fast and typical ones (100-107 dB) by up to
* 2 dB, which no affordable step resolves to 0.5 dB (signoff/pending, sfdr-step); other steps by
* --at tstep=... (make sfdr-step)
.param tstep=25p

* sources: supplies, references, clock, controls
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
Xdck ck clk vdd 0 drv_clk
Vctl zero 0 0
Xdho zero hold vdd 0 drv_ctl
Xdte zero ten vdd 0 drv_ctl
Xdt1 zero tsel1 vdd 0 drv_ctl
Xdt0 zero tsel0 vdd 0 drv_ctl
* the input: 50 ohm a side
Vsp sp 0 sin({vcmin} {amp} {fin} 0 0 0)
Vsn sn 0 sin({vcmin} {amp} {fin} 0 0 180)
Rsp sp vinp 50
Rsn sn vinn 50

XDUT vinp vinn voutp voutn clk hold ten tsel1 tsel0 tpin iref vcm vdd vddh 0 ledsam

* loads: the ADC's first stage with its memory (R13: benches/lib/adc_load.spice), its phases from
* the chip's clock: it samples from tjoin (2 ns before) clk's fall to 0.5 ns before clk rises; the tester
* pin, 20 pF with a 100 Mohm input (high impedance, not infinite)
Xph ps pr adc_phases per={1/fs}
Xadc voutp voutn vcm ps pr adc_load
Ctp tpin 0 20p
Rtp tpin 0 100meg

* start in hold (clk low) from the state the CMFB settles to at tt (as benches/offset.sp): outputs at
* vcm, its gate node near vbn, its switched capacitors as the hold phase (c2) lays them across outputs
* and gate, vcmi and the top plates at their settled level. Levels read at tt from a settled record
* of this deck, 24 ns into a hold: outputs' common mode 0.601, cmg 0.339, vcmi 0.483, top plates 0.477
.ic v(voutp)=0.6 v(voutn)=0.6 v(xdut.xota.cmg)=0.34 v(xdut.cs_top_p)=0.477 v(xdut.cs_top_n)=0.477
+ v(xdut.xota.xcm.ap)=0.6 v(xdut.xota.xcm.an)=0.6 v(xdut.xota.xcm.bp)=0.34 v(xdut.xota.xcm.bn)=0.34 v(xdut.vcmi)=0.483

.save v(voutp) v(voutn) v(clk)
.tran {tstep} {tstop} uic
.control
run
write sfdr.raw v(voutp) v(voutn) v(clk)
.endc
.end

Ledsam join: the held value against the level the next stage's plate starts from, at its join time
* Row: join_kick_uv_per_v (every corner).
* The next stage (the ADC's first stage, benches/lib/adc_load.spice) closes its switch, 1 pF a side,
* at tjoin from clk's fall (-2 ns from the clock source's: 2.09-2.18 ns before the pin's), a little
* later than the datasheet allows (Pins, the next stage's join: 2.2 ns before clk's fall); its
* plate starts from its last residue r, up to +-0.45 V differential (vcm +- r/2 a side). A plate
* that joins near or after the sampling instant moves the sample (R34, docs/design-notes.md, "the
* next stage's join"). The whole S/H as the sfdr deck places it (drivers,
* tester pin, power-up, .ic), 20 MS/s, the input fixed at +0.45 V differential (full scale); the
* bench sets r during each track phase. Held samples 1-9 wait for the output common mode (r = 0; it
* settles within 1 mV by the 6th-7th, docs/design-notes.md, the CMFB's refresh), then samples 10, 11,
* 12 start the plate from r = +0.45, 0, -0.45 V. post/join.py reads each held value 22 ns after
* clk's fall (the sfdr deck's instant) and prints kick_uv_per_v, the held value's move per volt of r
* (|held(+0.45) - held(-0.45)| / 0.9 V), the bow at r = 0 and the join time read from the waveform
* (the stage's switch against clk's pin). The stage's switch is 20 ohm, a faster join than
* adc_load's 100 ohm.

.include cells/bootstrap.spice
.include cells/ledsam.spice
.include benches/lib/drive.spice
.include benches/lib/adc_load.spice

.options method=gear reltol=1e-4 klu

* tmax: the step limit, 200 ps (the model's hold block's): at 100 ps tt reads 0.83 against 0.60 uV/V,
* and 30.82 against 31.80 with tjoin = -1 ns, far inside the row's 50 (docs/design-notes.md, R34)
.param per=50n nclk=12 tmax=200p

Vvdd vdd 0 pwl(0 0 20n {vdd})
Vvddh vddh 0 pwl(0 0 20n {vddh})
Vvcm vcm 0 0.6
Iiref 0 iref 10u
* the chip's clock and test controls, each through its driver to the pin (R15)
Vck ck 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
Xdck ck clk vdd 0 drv_clk
Vctl zero 0 0
Xdho zero hold vdd 0 drv_ctl
Xdte zero ten vdd 0 drv_ctl
Xdt1 zero tsel1 vdd 0 drv_ctl
Xdt0 zero tsel0 vdd 0 drv_ctl
* the input: +0.45 V differential behind 50 ohm a side at 0.6 V common mode
Vsp vinp_s 0 0.825
Vsn vinn_s 0 0.375
Rsp vinp_s vinp 50
Rsn vinn_s vinn 50

XDUT vinp vinn voutp voutn clk hold ten tsel1 tsel0 tpin iref vcm vdd vddh 0 ledsam

* the next stage: its 1 pF plates, its sampling switch from tjoin after the clock source's 50 %
* fall (before the pin's, which the driver delays) to 0.6 ns before the next rise (ps), its residue
* switch in track (pr) setting the plate to vcm +- r/2; r changes 1 ns into each track phase
Vr r 0 pwl(0n 0 476n 0 477n 0.45 526n 0.45 527n 0 576n 0 577n -0.45)
Brp rp 0 V = V(vcm) + 0.5*V(r)
Brn rn 0 V = V(vcm) - 0.5*V(r)
Xph ps pr adc_phases per={per}
Ssp voutp cp ps 0 swjoin
Ssn voutn cn ps 0 swjoin
Srp cp rp pr 0 swjoin
Srn cn rn pr 0 swjoin
.model swjoin sw vt=0.5 vh=0.001 ron=20 roff=1e12
Cadp cp 0 1p
Cadn cn 0 1p
Ctp tpin 0 20p
Rtp tpin 0 100meg

* start in hold from the settled state at tt (as benches/sfdr.sp)
.ic v(voutp)=0.6 v(voutn)=0.6 v(xdut.xota.cmg)=0.34 v(xdut.cs_top_p)=0.477 v(xdut.cs_top_n)=0.477
+ v(xdut.xota.xcm.ap)=0.6 v(xdut.xota.xcm.an)=0.6 v(xdut.xota.xcm.bp)=0.34 v(xdut.xota.xcm.bn)=0.34 v(xdut.vcmi)=0.483
+ v(cp)=0.6 v(cn)=0.6

.save v(voutp) v(voutn) v(clk) v(ps)
.tran {tmax} {nclk*per+23n} uic
.control
run
write join.raw v(voutp) v(voutn) v(clk) v(ps)
.endc
.end

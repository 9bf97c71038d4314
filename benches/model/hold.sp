Ledsam model block: the hold phase of the whole S/H, its offset, slew and the next stage's kick
* Used by the model's block runs (benches/cmd/model_blocks.py, for the model and sfdr benches), which
* run it through the corner's header and netlist.
* The whole S/H as the sfdr deck places it (drivers, tester pin, power-up, .ic), 20 MS/s, with DC
* differential inputs that change once a clock, during track, and the ADC's first stage as its load
* with the level its plate starts each hold from (its residue r, differential) set by the bench:
* the stage's sampling switch joins the 1 pF plate a side to the output from tjoin (2 ns before) clk falls,
* and its residue switch sets the plate to vcm +- r/2 during track (as benches/lib/adc_load.spice,
* with r from a source here instead of from the stage's last sample).
* Samples 1-9 wait for the output common mode (input 0, r = 0): from the start below it settles within
* 1 mV by the 6th-7th held sample (docs/design-notes.md, the CMFB's refresh), and the bench checks it by
* the 10th. Then (input, r) in V differential:
*   10 (0, 0)  11 (0, +0.45)  12 (0, 0)  13 (0, -0.45)  14 (0, 0)
*   15 (+0.45, +0.45)  16 (+0.45, 0)  17 (-0.45, -0.45)  18 (-0.45, 0)  19 (0, 0)
* Held samples are read 22 ns after each falling edge of clk (the sfdr deck's instant). The model
* bench takes: the offset (input 0, r = 0), the kick per volt of r (11 against 13), the same at
* full scale (15 against 16, 17 against 18), and from the steps 15-18 (the output
* starts each hold from vcm, where Sr left it) the slew rate and the delay to the output's start.

.include cells/bootstrap.spice
.include cells/ledsam.spice
.include benches/lib/drive.spice
* for the next stage's phases (adc_phases, its join time tjoin); its switches are the bench's own, below
.include benches/lib/adc_load.spice

.options method=gear reltol=1e-4 klu

* tmax: the step limit, 200 ps, the coarsest tried at which the model's figure holds when it is halved
* (model_sfdr64 at 50, 100, 200 ps: ss_hot 83.275, 83.268, 83.296 dB; ff_hot 106.82, 106.86, 106.68 dB;
* signoff sim signoff/ledsam.toml model --corner C --samples 0 --at tmax=T). The clock's edges set the
* time points: the run is no shorter at 200 ps than at 100 ps
.param per=50n nclk=19 tmax=200p

* power-up and start as the transient benches (benches/sfdr.sp)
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
* the differential input level (V), behind 50 ohm a side at 0.6 V common mode
Vdi di 0 pwl(0n 0 726n 0 727n 0.45 826n 0.45 827n -0.45 926n -0.45 927n 0)
Bsp sp 0 V = 0.6 + 0.5*V(di)
Bsn sn 0 V = 0.6 - 0.5*V(di)
Rsp sp vinp 50
Rsn sn vinn 50

XDUT vinp vinn voutp voutn clk hold ten tsel1 tsel0 tpin iref vcm vdd vddh 0 ledsam

* the ADC's first stage: its 1 pF plates, sampling switch in hold (ps), residue switch in track (pr)
Vr r 0 pwl(0n 0 526n 0 527n 0.45 576n 0.45 577n 0 626n 0 627n -0.45 676n -0.45 677n 0 726n 0 727n 0.45 776n 0.45 777n 0 826n 0 827n -0.45 876n -0.45 877n 0)
Brp rp 0 V = V(vcm) + 0.5*V(r)
Brn rn 0 V = V(vcm) - 0.5*V(r)
Xph ps pr adc_phases per={per}
Ssp voutp cp ps 0 swadc
Ssn voutn cn ps 0 swadc
Srp cp rp pr 0 swadc
Srn cn rn pr 0 swadc
.model swadc sw vt=0.5 vh=0.001 ron=100 roff=1e12
Cadp cp 0 1p
Cadn cn 0 1p
Ctp tpin 0 20p
Rtp tpin 0 100meg

* start in hold from the settled state at tt (as benches/offset.sp)
.ic v(voutp)=0.6 v(voutn)=0.6 v(xdut.xota.cmg)=0.34 v(xdut.cs_top_p)=0.477 v(xdut.cs_top_n)=0.477
+ v(xdut.xota.xcm.ap)=0.6 v(xdut.xota.xcm.an)=0.6 v(xdut.xota.xcm.bp)=0.34 v(xdut.xota.xcm.bn)=0.34 v(xdut.vcmi)=0.483
+ v(cp)=0.6 v(cn)=0.6

.save v(voutp) v(voutn) v(vinp) v(vinn) v(clk) v(xdut.p2)
.tran {tmax} {nclk*per+23n} uic
.control
run
write hold.raw v(voutp) v(voutn) v(vinp) v(vinn) v(clk) v(xdut.p2)
.endc
.end

Ledsam settle: hold settling of a 0.9 V differential step to 0.05 %
* Row: hold_settling (<= 22 ns, every corner).
* The held value steps from -0.45 V to +0.45 V differential and back. Each of those two holds is
* stretched to 500 ns by keeping clk low, so the end of the hold gives the final value. t = 0 at
* clk's falling 50 % point found in the waveform; t_settle_ns is the last exit from +-450 uV around
* the final value, the window length (500 ns) if the output never enters it; the worse of the two
* steps. post/settle.py also prints the parts of R7 (clock delay from clk to p2, slew time, tau)
* and the overshoot, and fails when the held step is not 0.9 V within 2 %.
* (The test-mode hold input is not used to stretch the hold: with it the clock keeps running and
* the CMFB's refresh kicks the held output at every clock, which is R8's long-hold row.)
* The load is the ADC's first stage with its memory (R13): before the first step its plates start
* the hold from the residue of a -0.45 V sample, before the second from that of a +0.45 V sample;
* post/settle.py prints the held error 22 ns after clk's fall beside each starting level.
* Input common mode vcmin: 0.6 V, and 0.55 and 0.65 V in the project's rows (R11).

.include cells/bootstrap.spice
.include cells/ledsam.spice
.include benches/lib/drive.spice
.include benches/lib/adc_load.spice

.options method=gear reltol=1e-4 klu

* nwait: clocks before the first step, which is the nwait-th held sample. From the start below the
* output common mode settles within 1 mV by the 6th held sample at tt, ss_hot and ss_cold and the 7th
* at ff_hot (the CMFB's Cs of 296 fF), so 9 leaves 2 clocks at ff_hot (10 with Cs at 75 fF: t_settle
* within 0.07 ns of 20 clocks); a 200 ps step, within 0.003 ns of 50 ps at tt (docs/design-notes.md)
.param per=50n nwait=9 tmax=200p
.param ts1={nwait*per}
.param vcmin=0.6 vlo={vcmin-0.225} vhi={vcmin+0.225}

* power-up: the supplies ramp from 0 in 20 ns and the transient starts from .ic with no DC
* operating point (uic): the S/H holds nodes that only capacitors define (the CMFB gate, the top
* plates in hold, the dummy switches' gates in track, the tester pin with ten = 0), where a DC
* solution is found or not by chance of corner (docs/design-notes.md)
Vvdd vdd 0 pwl(0 0 20n {vdd})
Vvddh vddh 0 pwl(0 0 20n {vddh})
Vvcm vcm 0 0.6
Iiref 0 iref 10u
* the chip's clock = the free-running clock (falls at every multiple of 50 ns) gated off for 500 ns
* after its falls at ts1 and ts1 + 550 ns; the gate's edges fall where the free clock is low. It
* reaches the pin clk through the clock driver (R15), as hold, ten and tsel reach theirs.
Vckf ckf 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
Vgate gate 0 pwl(0 1 {ts1+10n} 1 {ts1+10.1n} 0 {ts1+510n} 0 {ts1+510.1n} 1
+ {ts1+560n} 1 {ts1+560.1n} 0)
Bck ck 0 V=V(ckf)*V(gate)
Xdck ck clk vdd 0 drv_clk
Vctl zero 0 0
Xdho zero hold vdd 0 drv_ctl
Xdte zero ten vdd 0 drv_ctl
Xdt1 zero tsel1 vdd 0 drv_ctl
Xdt0 zero tsel0 vdd 0 drv_ctl
* the ADC stage's phases, gated like the clock: it samples from tjoin (2 ns before) clk's fall to
* 0.5 ns before clk rises (ps, benches/lib/adc_load.spice), and holds its plates at the residue in
* between (pr)
Vcka cka 0 pulse(0 1 {per/2-0.5n} 50p 50p {per/2+0.475n+tjoin} {per})
Vckb ckb 0 pulse(0 1 {per/2+0.5n} 50p 50p {per/2-1.1n+min(tjoin,0)} {per})
Bps ps 0 V=1-V(cka)*V(gate)
Bpr pr 0 V=V(ckb)*V(gate)
* the input: -0.45 V differential, +0.45 V for the sample taken at ts1, -0.45 V again from ts1 + 503 ns,
* after the first stretched hold's 500 ns window and before the next track phase; the held output's
* kick from that 0.9 V input step through the off switch (hold-mode feedthrough) is printed
Vsp sp 0 pwl(0 {vlo} {ts1-40n} {vlo} {ts1-39n} {vhi} {ts1+503n} {vhi} {ts1+504n} {vlo})
Vsn sn 0 pwl(0 {vhi} {ts1-40n} {vhi} {ts1-39n} {vlo} {ts1+503n} {vlo} {ts1+504n} {vhi})
Rsp sp vinp 50
Rsn sn vinn 50

XDUT vinp vinn voutp voutn clk hold ten tsel1 tsel0 tpin iref vcm vdd vddh 0 ledsam

Xadc voutp voutn vcm ps pr adc_load
Ctp tpin 0 20p
Rtp tpin 0 100meg

* start in hold (clk low) from the state the CMFB settles to at tt (as benches/sfdr.sp): outputs at
* vcm, its gate node near vbn, its switched capacitors as the hold phase (c2) lays them across
* outputs and gate, vcmi and the top plates at their settled level
.ic v(voutp)=0.6 v(voutn)=0.6 v(xdut.xota.cmg)=0.34 v(xdut.cs_top_p)=0.477 v(xdut.cs_top_n)=0.477
+ v(xdut.xota.xcm.ap)=0.6 v(xdut.xota.xcm.an)=0.6 v(xdut.xota.xcm.bp)=0.34 v(xdut.xota.xcm.bn)=0.34 v(xdut.vcmi)=0.483

.save v(voutp) v(voutn) v(clk) v(xdut.p2) v(xadc.cp) v(xadc.cn)
.tran {tmax} {ts1+1060n} uic
.control
run
write settle.raw v(voutp) v(voutn) v(clk) v(xdut.p2) v(xadc.cp) v(xadc.cn)
.endc
.end

* ledsam_ideal: an ideal stand-in for the whole S/H, with the top's ports and inner net names, for
* the numeric checks of the benches' methods only (tests/test_bench_methods.py): the sfdr bench's
* numeric floor and the noise bench's sampled-noise method (R4). Not a design; never signed off.
* Ideal switches (20 ohm, with a resistor's thermal noise), Cs = 2.0 pF, Cp = 0.5 pF on each top
* plate (beta = 0.8), an ideal OTA with gain 1e4 behind 50 ohm; track while clk is high.
.subckt ledsam vinp vinn voutp voutn clk hold ten tsel1 tsel0 tpin iref vcm vdd vddh vss
Vvcmi vcmi vss 0.3
* p2, as the clock generator's hold phase, for benches that read it
Bp2 p2 vss V={vddh}*(V(vdd)-V(clk))/V(vdd)
xSsp vinp cs_bot_p clk vss swi
xSsn vinn cs_bot_n clk vss swi
Csp cs_bot_p cs_top_p 2p
Csn cs_bot_n cs_top_n 2p
Cpp cs_top_p vss 0.5p
Cpn cs_top_n vss 0.5p
xSxp cs_top_p vcmi clk vss swi
xSxn cs_top_n vcmi clk vss swi
xSfp cs_bot_p voutp vdd clk swi
xSfn cs_bot_n voutn vdd clk swi
xSrp voutp vcm clk vss swi
xSrn voutn vcm clk vss swi
xota cs_top_n cs_top_p oap oan vcm vss ota_ideal
Rop oap voutp 50
Ron oan voutn 50
Rtp tpin vss 1e9
Riref iref vss 50k
* the OTA bias net that the noise bench's DC-equivalent CMFB reads
Vib ib_ota1 vss 0.5
.ends ledsam

* ota_ideal: outp - outn = A (inp - inn); its output common mode is held at vcm - (cmg - 0.5 V), so a
* bench's DC-equivalent CMFB on the net cmg closes a common-mode loop as on the transistor OTA.
.subckt ota_ideal inp inn outp outn vcm vss
Ep outp vss value={V(vcm) - (V(cmg)-0.5) + 5e3*(V(inp)-V(inn))}
En outn vss value={V(vcm) - (V(cmg)-0.5) - 5e3*(V(inp)-V(inn))}
Rcmg cmg vss 1e15 noisy=0
.ends ota_ideal

* swi: an ideal switch, on (20 ohm, noisy) while V(c, d) > vdd/2, off (1e13 ohm) below.
* ngspice's own sw model is not used: ngspice 45 takes it as off in .ac and .noise.
.subckt swi a b c d
R1 a m 20
B1 m b I=V(m,b)*(1e-13 + 1e3/(1+exp(-(V(c,d)-{vdd/2})/0.01)))
.ends swi

* ---- the same ideal S/H as blocks, with the blocks' ports, for the decks that join the blocks
* themselves with their phases held by sources (benches/noise.sp): Cs = 2.0 pF, Cp = 0.5 pF
* (beta = 0.8), ideal switches on the phases, the same ideal OTA. Not a design; never signed off.
.subckt biasgen iref ten ibp_boot ibn_boot ib_ota1 ib_ota2 ib_tp vcmi vdd vddh vss
Vvcmi vcmi vss 0.3
* the OTA bias net that the noise bench's DC-equivalent CMFB reads
Vib ib_ota1 vss 0.5
Riref iref vss 50k
.ends biasgen
.subckt bootstrap vin vsw ga gb ton tonb tdum tdumb ib vddh vss
xSs vin vsw ton vss swi
Rg ga vss 1e9
.ends bootstrap
.subckt sampler botp botn topp topn outp outn vcm vcmi p1 p1e p2 vss
Csp botp topp 2p
Csn botn topn 2p
Cpp topp vss 0.5p
Cpn topn vss 0.5p
xSxp topp vcmi p1e vss swi
xSxn topn vcmi p1e vss swi
xSfp botp outp p2 vss swi
xSfn botn outn p2 vss swi
xSrp outp vcm p1 vss swi
xSrn outn vcm p1 vss swi
.ends sampler
.subckt ota inp inn outp outn vcm c1 c2 ib1 ib2 vdd vddh vss
Ep oap vss value={V(vcm) - (V(cmg)-0.5) + 5e3*(V(inp)-V(inn))}
En oan vss value={V(vcm) - (V(cmg)-0.5) - 5e3*(V(inp)-V(inn))}
Rcmg cmg vss 1e15 noisy=0
Rop oap outp 50
Ron oan outn 50
.ends ota
.subckt testpath voutp voutn vcm ten tsel0 tsel1 tpin ib vdd vddh vss
Rtp tpin vss 1e9
.ends testpath
.subckt ledsam_wires cs_bot_p cs_bot_n cs_top_p cs_top_n voutp voutn p1 p1e p2 ton tonb tdum tdumb c1 c2 vcmi vss
Rw vcmi vss 1e15 noisy=0
.ends ledsam_wires

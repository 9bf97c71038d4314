Ledsam cmfb_loop: the OTA's common-mode (CMFB) loop gain in the hold-phase loop
* Row: cmfb_phase_margin (>= 45 deg, every corner; R12).
* The hold configuration of the whole S/H, as benches/ota_loop.sp builds it (p2 on, p1 and p1e off,
* both bootstraps in hold, the ADC's 1 pF a side, the test mux with ten = 0), with the OTA built from
* its parts (cells/ota.spice: ota_core, the four boosters, ota_cmfb) so that the common-mode loop can
* be broken at the sink-gate node cmg: the CMFB network's cmg (driver side, cmgd) -> Vm (ammeter) ->
* m -> Vinj -> the sinks' gates (load side, cmgl), and Iinj into m. Middlebrook's double injection
* (ledsam/loop.py) gives the loop gain whatever the impedances at the break; post/cmfb_loop.py prints
* pm_deg, ugf_mhz, gain_db, gm_db and the loop's sign (+1: negative feedback).
* The SC CMFB in the hold phase, when the loop is closed (in track Sr holds the outputs at vcm): the
* cell's own ota_cmfb with c2 on, so that each Cs (296 fF) lies across out - cmg beside Cc (150 fF),
* as it does while a held sample settles. Its refresh, Cs charged to vcm - vbn in c1 and laid
* across out - cmg in c2 once a 50 ns period, moves a charge Cs [(v(out) - v(cmg)) - (vcm - vbn)] a
* period: a resistor 1/(fs Cs) = 1/(20 MHz x 296 fF) = 169 kohm from v(out) - (vcm - vbn) to cmg, a
* side, gives the CMFB's DC equilibrium (cmg = vbn + output common mode - vcm) and its pole-zero
* below fs. Near the crossing (tens of MHz) the loop senses through Cc + Cs; with both phases off
* (c2on=0, Cs floating, as this deck stood when Cs was 75 fF) it senses through Cc alone.
* The differential hold loop stays closed through Sf and Cs; the top plates get their DC paths as in
* ota_loop (1 TH inductors to vcmi with the differential DC feedback from the outputs, R9). The deck
* prints the operating point (output common mode within 10 mV of vcm) and the OTA devices' least
* saturation margin, and fails on either.

.include cells/bootstrap.spice
.include cells/ledsam.spice
* the OTA's parts by name: the deck builds the OTA from ota_core, its boosters and ota_cmfb rather than
* instantiating the cell ota, so it reads the cell's file itself (its schematic, until the OTA is drawn)
.include cells/ota.spice

* rshunt: 1 Tohm from every node to ground, the leakage that lets the operating point converge
* with the nodes that only capacitors hold (the CMFB's floating Cs, the dummy switches' gates, the
* tester path with ten = 0).
.options method=gear reltol=1e-4 rshunt=1e12

* the CMFB's clock and its switched capacitor (cells/ota.spice, ota_cmfb: XCsp 14u x 14u cap_cmim,
* 1.5 fF/um^2 and 40 aF/um of edge); c2on: the hold phase's c2 (1) or both phases off (0)
.param fs=20e6 ccs=296f c2on=1

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvcm vcm 0 0.6
Iiref 0 iref 10u
Vten ten 0 0
Vts1 tsel1 0 0
Vts0 tsel0 0 0
* the clock phases, held in hold; the CMFB's c2 on (c2on=1), c1 off; its refresh by the resistor below
Vp1 p1 0 0
Vp1e p1e 0 0
Vp2 p2 0 {vddh}
Vton ton 0 0
Vtonb tonb 0 {vddh}
Vtdum tdum 0 {vddh}
Vtdumb tdumb 0 0
Vc1 c1 0 0
Vc2 c2 0 {c2on*vddh}
Vsp sp 0 0.6
Vsn sn 0 0.6
Rsp sp vinp 50
Rsn sn vinn 50

* the blocks, joined as in cells/ledsam.spice
XBIAS iref ten ibp_boot ibn_boot ib_ota1 ib_ota2 ib_tp vcmi vdd vddh 0 biasgen
XBP vinp cs_bot_p gp gp ton tonb tdum tdumb ibp_boot vddh 0 bootstrap
XBN vinn cs_bot_n gn gn ton tonb tdum tdumb ibn_boot vddh 0 bootstrap
XS cs_bot_p cs_bot_n cs_top_p cs_top_n voutp voutn vcm vcmi p1 p1e p2 0 sampler
XTP voutp voutn vcm ten tsel0 tsel1 tpin ib_tp vdd vddh 0 testpath
* the wire loads of the nets between blocks, as in the top (R14)
XW cs_bot_p cs_bot_n cs_top_p cs_top_n voutp voutn p1 p1e p2 ton tonb tdum tdumb c1 c2 vcmi 0 ledsam_wires
* the OTA from its parts, joined as in cells/ota.spice (subckt ota) but for the break at cmg
XCORE cs_top_n cs_top_p voutp voutn cmgl oxn oxp oyn oyp ogn ogp ogpn ogpp vrefn vrefp vbp ib_ota1 ib_ota2 vdd 0 ota_core
XBN1 oxn vrefn ogn vbp ib_ota1 vdd 0 ota_gbn
XBN2 oxp vrefn ogp vbp ib_ota1 vdd 0 ota_gbn
XBP1 oyn vrefp ogpn vbp ib_ota1 vdd 0 ota_gbp
XBP2 oyp vrefp ogpp vbp ib_ota1 vdd 0 ota_gbp
XCM voutp voutn cmgd ib_ota1 vcm c1 c2 vddh 0 ota_cmfb

* the switched Cs a side as its continuous-time equivalent: 1/(fs Cs) from v(out) - (vcm - vbn) to cmg
Bsp dsp 0 V = V(voutp) - (V(vcm) - V(ib_ota1))
Bsn dsn 0 V = V(voutn) - (V(vcm) - V(ib_ota1))
Rsqp dsp cmgd {1/(fs*ccs)}
Rsqn dsn cmgd {1/(fs*ccs)}

* the break at cmg: cmgd -> Vm -> m -> Vinj -> cmgl, and Iinj into m
Vm cmgd m 0
Vinj m cmgl dc 0 ac 0
Iinj 0 m dc 0 ac 0

* loads
Clp voutp 0 1p
Cln voutn 0 1p
Ctp tpin 0 20p

* DC paths of the floating top plates (R9), as in ota_loop
Bfbp fbp 0 V=V(vcmi) + 0.5*(V(voutp)-V(voutn))
Bfbn fbn 0 V=V(vcmi) - 0.5*(V(voutp)-V(voutn))
Ldcp fbp cs_top_p 1e12
Ldcn fbn cs_top_n 1e12

.control
set appendwrite
op
let cm_err_mv = (0.5*(v(voutp)+v(voutn)) - v(vcm))*1e3
let cmg_v = v(cmgl)
echo "cm_err_mv = $&cm_err_mv"
echo "cmg_v = $&cmg_v"
* --- op checks: OTA devices M0-M10 in saturation ---
let mv = vector(11)
let mv[0] = (abs(@n.xcore.xm0.nsg13_lv_pmos[vds]) - abs(@n.xcore.xm0.nsg13_lv_pmos[vdss]))*1e3
let mv[1] = (abs(@n.xcore.xm1.nsg13_lv_pmos[vds]) - abs(@n.xcore.xm1.nsg13_lv_pmos[vdss]))*1e3
let mv[2] = (abs(@n.xcore.xm2.nsg13_lv_pmos[vds]) - abs(@n.xcore.xm2.nsg13_lv_pmos[vdss]))*1e3
let mv[3] = (abs(@n.xcore.xm3.nsg13_lv_nmos[vds]) - abs(@n.xcore.xm3.nsg13_lv_nmos[vdss]))*1e3
let mv[4] = (abs(@n.xcore.xm4.nsg13_lv_nmos[vds]) - abs(@n.xcore.xm4.nsg13_lv_nmos[vdss]))*1e3
let mv[5] = (abs(@n.xcore.xm5.nsg13_lv_nmos[vds]) - abs(@n.xcore.xm5.nsg13_lv_nmos[vdss]))*1e3
let mv[6] = (abs(@n.xcore.xm6.nsg13_lv_nmos[vds]) - abs(@n.xcore.xm6.nsg13_lv_nmos[vdss]))*1e3
let mv[7] = (abs(@n.xcore.xm7.nsg13_lv_pmos[vds]) - abs(@n.xcore.xm7.nsg13_lv_pmos[vdss]))*1e3
let mv[8] = (abs(@n.xcore.xm8.nsg13_lv_pmos[vds]) - abs(@n.xcore.xm8.nsg13_lv_pmos[vdss]))*1e3
let mv[9] = (abs(@n.xcore.xm9.nsg13_lv_pmos[vds]) - abs(@n.xcore.xm9.nsg13_lv_pmos[vdss]))*1e3
let mv[10] = (abs(@n.xcore.xm10.nsg13_lv_pmos[vds]) - abs(@n.xcore.xm10.nsg13_lv_pmos[vdss]))*1e3
let sat_min_mv = vecmin(mv)
echo "ota_sat_margin_mv = $&sat_min_mv"
if sat_min_mv < 0
  echo "cmfb_loop: an OTA device is out of saturation"
  let cm_err_mv = 1e3
end
write cmfb_loop.raw cm_err_mv cmg_v
alter @vinj[acmag] = 1
ac dec 40 1k 100g
let tv = -v(m)/v(cmgl)
write cmfb_loop.raw tv
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 100g
let ti = -i(vm)/i(vinj)
write cmfb_loop.raw ti
.endc
.end

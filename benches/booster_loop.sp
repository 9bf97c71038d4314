Ledsam booster_loop: each gain booster's own loop (the booster with its cascode), in the hold-phase loop
* Rows: booster_nmos_pm and booster_pmos_pm (>= 45 deg, every corner).
* The hold configuration of the whole S/H, as benches/ota_loop.sp builds it (p2 on, p1 and p1e off,
* both bootstraps in hold, the ADC's 1 pF a side, the test mux with ten = 0, the CMFB's clocks held in
* hold), with the OTA built from its parts (cells/ota.spice: ota_core, the four boosters, ota_cmfb)
* so that a booster's loop can be broken at its output: booster output (driver side) -> Vm
* (ammeter) -> m -> Vinj -> the cascode's gate (load side), and Iinj into m. The loop runs booster
* output -> cascode gate -> cascode source (the fold node xn for the nMOS booster xbn1, the top-source
* drain yn for the pMOS booster xbp1) -> booster input. One booster of each kind is broken (xbn1,
* xbp1; their twins on the other side are the same by symmetry) while the main hold loop and the
* other boosters stay closed. Middlebrook's double injection (ledsam/loop.py), one break at a time;
* post/booster_loop.py prints pm_nmos_deg, pm_pmos_deg, with each loop's ugf and low-frequency gain.
* DC paths that vanish above 1 kHz (R9), as in ota_loop: 1 TH inductors set the floating top plates
* to vcmi with a differential DC feedback from the outputs; the CMFB gets its DC equivalent (cmg =
* vbn + output common mode - vcm) through one at cmg. The deck prints the operating point (output
* common mode within 10 mV of vcm, the OTA devices' least saturation margin) and fails on either.

.include cells/bootstrap.spice
.include cells/ledsam.spice
* the OTA's parts by name: the deck builds the OTA from ota_core, its boosters and ota_cmfb rather than
* instantiating the cell ota, so it reads the cell's file itself (its schematic, until the OTA is drawn)
.include cells/ota.spice

* rshunt: 1 Tohm from every node to ground, the leakage that lets the operating point converge
* with the nodes that only capacitors hold (the dummy switches' gates, the tester path with ten = 0).
.options method=gear reltol=1e-4 rshunt=1e12

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvcm vcm 0 0.6
Iiref 0 iref 10u
Vten ten 0 0
Vts1 tsel1 0 0
Vts0 tsel0 0 0
* the clock phases, held in hold
Vp1 p1 0 0
Vp1e p1e 0 0
Vp2 p2 0 {vddh}
Vton ton 0 0
Vtonb tonb 0 {vddh}
Vtdum tdum 0 {vddh}
Vtdumb tdumb 0 0
Vc1 c1 0 0
Vc2 c2 0 {vddh}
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
* the OTA from its parts, joined as in cells/ota.spice (subckt ota) but for the breaks at the outputs
* of xbn1 (bgn, driving the cascode gate ogn) and xbp1 (bgpn, driving ogpn)
XCORE cs_top_n cs_top_p voutp voutn cmg oxn oxp oyn oyp ogn ogp ogpn ogpp vrefn vrefp vbp ib_ota1 ib_ota2 vdd 0 ota_core
XBN1 oxn vrefn bgn vbp ib_ota1 vdd 0 ota_gbn
XBN2 oxp vrefn ogp vbp ib_ota1 vdd 0 ota_gbn
XBP1 oyn vrefp bgpn vbp ib_ota1 vdd 0 ota_gbp
XBP2 oyp vrefp ogpp vbp ib_ota1 vdd 0 ota_gbp
XCM voutp voutn cmg ib_ota1 vcm c1 c2 vddh 0 ota_cmfb

* the breaks: booster output -> Vm -> m -> Vinj -> cascode gate, and Iinj into m
Vmn bgn mn 0
Vinjn mn ogn dc 0 ac 0
Iinjn 0 mn dc 0 ac 0
Vmp bgpn mp 0
Vinjp mp ogpn dc 0 ac 0
Iinjp 0 mp dc 0 ac 0

* loads
Clp voutp 0 1p
Cln voutn 0 1p
Ctp tpin 0 20p

* DC paths of the floating top plates (R9), as in ota_loop
Bfbp fbp 0 V=V(vcmi) + 0.5*(V(voutp)-V(voutn))
Bfbn fbn 0 V=V(vcmi) - 0.5*(V(voutp)-V(voutn))
Ldcp fbp cs_top_p 1e12
Ldcn fbn cs_top_n 1e12
Bcm cmdc 0 V=V(ib_ota1) + 0.5*(V(voutp)+V(voutn)) - V(vcm)
Lcm cmdc cmg 1e12

.control
set appendwrite
op
let cm_err_mv = (0.5*(v(voutp)+v(voutn)) - v(vcm))*1e3
echo "cm_err_mv = $&cm_err_mv"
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
  echo "booster_loop: an OTA device is out of saturation"
  let cm_err_mv = 1e3
end
write booster_loop.raw cm_err_mv
* nMOS booster xbn1
alter @vinjn[acmag] = 1
ac dec 40 1k 100g
let tv = -v(mn)/v(ogn)
write booster_loop.raw tv
alter @vinjn[acmag] = 0
alter @iinjn[acmag] = 1
ac dec 40 1k 100g
let ti = -i(vmn)/i(vinjn)
write booster_loop.raw ti
alter @iinjn[acmag] = 0
* pMOS booster xbp1
alter @vinjp[acmag] = 1
ac dec 40 1k 100g
let tv = -v(mp)/v(ogpn)
write booster_loop.raw tv
alter @vinjp[acmag] = 0
alter @iinjp[acmag] = 1
ac dec 40 1k 100g
let ti = -i(vmp)/i(vinjp)
write booster_loop.raw ti
.endc
.end

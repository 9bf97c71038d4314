Ledsam ota_loop: differential loop gain of the OTA in its hold-phase loop
* Row: ota_phase_margin (>= 60 deg, every corner).
* The hold configuration of the whole S/H, built from its blocks with the clock phases held still
* (p2 on, p1 and p1e off, both bootstraps in hold so Ms loads the bottom plates as an off switch):
* OTA -> Sf -> Cs -> top plate (with its parasitics) -> OTA input, loaded by the ADC's 1 pF a side
* and the test mux (ten = 0). The loop is broken at the OTA's outputs; Middlebrook's double
* injection, applied differentially (+1/2 and -1/2 on the two sides), gives the differential loop
* gain exactly. post/ota_loop.py prints pm_deg, ugf_mhz, gain_db, the loop's sign (R3: +1 is
* negative feedback; a positive loop fails with pm_deg = 0) and hold_gain = |T / (1 + T)| at 1 MHz,
* which must lie within 0.95 to 1.0. The deck prints the operating point it used (output common
* mode, tail headroom) and fails when the output common mode is off vcm by more than 10 mV.
* DC paths that vanish above 1 kHz (R9): 1 TH inductors set the floating top plates to vcmi with a
* differential DC feedback from the outputs; the CMFB gets its DC equivalent (cmg = vbn + output
* common mode - vcm) through one at its gate node cmg (why inductors of 1 TH: benches/noise.sp).

.include cells/bootstrap.spice
.include cells/ledsam.spice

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

* the blocks, joined as in cells/ledsam.spice but for the break at the OTA outputs (oap, oan)
XBIAS iref ten ibp_boot ibn_boot ib_ota1 ib_ota2 ib_tp vcmi vdd vddh 0 biasgen
XBP vinp cs_bot_p gp gp ton tonb tdum tdumb ibp_boot vddh 0 bootstrap
XBN vinn cs_bot_n gn gn ton tonb tdum tdumb ibn_boot vddh 0 bootstrap
XS cs_bot_p cs_bot_n cs_top_p cs_top_n voutp voutn vcm vcmi p1 p1e p2 0 sampler
XOTA cs_top_n cs_top_p oap oan vcm c1 c2 ib_ota1 ib_ota2 vdd vddh 0 ota
XTP voutp voutn vcm ten tsel0 tsel1 tpin ib_tp vdd vddh 0 testpath
* the wire loads of the nets between blocks, as in the top (R14)
XW cs_bot_p cs_bot_n cs_top_p cs_top_n voutp voutn p1 p1e p2 ton tonb tdum tdumb c1 c2 vcmi 0 ledsam_wires

* the break: oa -> Vm (ammeter) -> m -> Vinj -> vout, and Iinj into m; the n side in antiphase
Vmp oap mp 0
Vinjp mp voutp dc 0 ac 0
Iinjp 0 mp dc 0 ac 0
Vmn oan mn 0
Vinjn mn voutn dc 0 ac 0 180
Iinjn 0 mn dc 0 ac 0 180

* loads
Clp voutp 0 1p
Cln voutn 0 1p
Ctp tpin 0 20p

* DC paths (R9)
Bfbp fbp 0 V=V(vcmi) + 0.5*(V(voutp)-V(voutn))
Bfbn fbn 0 V=V(vcmi) - 0.5*(V(voutp)-V(voutn))
Ldcp fbp cs_top_p 1e12
Ldcn fbn cs_top_n 1e12
Bcm cmdc 0 V=V(ib_ota1) + 0.5*(V(voutp)+V(voutn)) - V(vcm)
Lcm cmdc xota.cmg 1e12

.control
set appendwrite
op
let cm_err_mv = (0.5*(v(voutp)+v(voutn)) - v(vcm))*1e3
let top_cm_v = 0.5*(v(cs_top_p)+v(cs_top_n))
let vcmi_v = v(vcmi)
echo "cm_err_mv = $&cm_err_mv"
echo "top_cm_v = $&top_cm_v"
echo "vcmi_v = $&vcmi_v"
* --- op checks (transistor level): OTA devices in saturation, tail headroom (R2) ---
* each device: |Vds| - |Vdsat| in mV, the least printed; the tail keeps >= 0.15 V
let mv = vector(11)
let mv[0] = (abs(@n.xota.xcore.xm0.nsg13_lv_pmos[vds]) - abs(@n.xota.xcore.xm0.nsg13_lv_pmos[vdss]))*1e3
let mv[1] = (abs(@n.xota.xcore.xm1.nsg13_lv_pmos[vds]) - abs(@n.xota.xcore.xm1.nsg13_lv_pmos[vdss]))*1e3
let mv[2] = (abs(@n.xota.xcore.xm2.nsg13_lv_pmos[vds]) - abs(@n.xota.xcore.xm2.nsg13_lv_pmos[vdss]))*1e3
let mv[3] = (abs(@n.xota.xcore.xm3.nsg13_lv_nmos[vds]) - abs(@n.xota.xcore.xm3.nsg13_lv_nmos[vdss]))*1e3
let mv[4] = (abs(@n.xota.xcore.xm4.nsg13_lv_nmos[vds]) - abs(@n.xota.xcore.xm4.nsg13_lv_nmos[vdss]))*1e3
let mv[5] = (abs(@n.xota.xcore.xm5.nsg13_lv_nmos[vds]) - abs(@n.xota.xcore.xm5.nsg13_lv_nmos[vdss]))*1e3
let mv[6] = (abs(@n.xota.xcore.xm6.nsg13_lv_nmos[vds]) - abs(@n.xota.xcore.xm6.nsg13_lv_nmos[vdss]))*1e3
let mv[7] = (abs(@n.xota.xcore.xm7.nsg13_lv_pmos[vds]) - abs(@n.xota.xcore.xm7.nsg13_lv_pmos[vdss]))*1e3
let mv[8] = (abs(@n.xota.xcore.xm8.nsg13_lv_pmos[vds]) - abs(@n.xota.xcore.xm8.nsg13_lv_pmos[vdss]))*1e3
let mv[9] = (abs(@n.xota.xcore.xm9.nsg13_lv_pmos[vds]) - abs(@n.xota.xcore.xm9.nsg13_lv_pmos[vdss]))*1e3
let mv[10] = (abs(@n.xota.xcore.xm10.nsg13_lv_pmos[vds]) - abs(@n.xota.xcore.xm10.nsg13_lv_pmos[vdss]))*1e3
let sat_min_mv = vecmin(mv)
let tail_vds_v = abs(@n.xota.xcore.xm0.nsg13_lv_pmos[vds])
echo "ota_sat_margin_mv = $&sat_min_mv"
echo "ota_tail_vds_v = $&tail_vds_v"
if sat_min_mv < 0
  echo "ota_loop: an OTA device is out of saturation"
  let cm_err_mv = 1e3
end
if tail_vds_v < 0.15
  echo "ota_loop: the OTA tail has less than 0.15 V (R2)"
  let cm_err_mv = 1e3
end
* --- end op checks ---
write ota_loop.raw cm_err_mv top_cm_v vcmi_v
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
ac dec 40 1k 100g
let tv = -(v(mp)-v(mn))/(v(voutp)-v(voutn))
write ota_loop.raw tv
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 40 1k 100g
let ti = -(i(vmp)-i(vmn))/(i(vinjp)-i(vinjn))
write ota_loop.raw ti
.endc
.end

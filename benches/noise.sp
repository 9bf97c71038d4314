Ledsam noise: differential output noise, sampled kT/C included (an estimate from .noise)
* Row: noise (<= 200 uV rms, every corner).
* Two .noise runs on the whole S/H with its clock held still. Track (clk high): the charge frozen
* on each isolated top plate when Sx opens, referred to the output, [(Cs + Cp) v(cs_top) - Cs
* v(cs_bot)] / Cs = v(cs_top) / beta - v(cs_bot) a side (R4), differential, 1 kHz to 100 GHz.
* Hold (clk low): v(voutp, voutn), 1 kHz to 10 GHz. vn_uv is the root of the sum of squares.
* beta = Cs / (Cs + Cp) is measured first, in hold, from a differential test current into the
* outputs: beta = v(cs_top_p, cs_top_n) / v(voutp, voutn) at 1 MHz.
* DC paths that vanish above 1 kHz (R9): inductors set the floating top plates to vcmi with a
* differential DC feedback from the outputs, and the switched-capacitor CMFB, whose gate node cmg
* only sees capacitors with its clocks still, gets its DC equivalent (cmg = vbn + output common
* mode - vcm, as the CMFB settles) through one. They are 1 TH, not resistors, because the OTA's
* gate leakage (about 50 pA) moves a node fed through 1 Gohm or more; and not 1 GH, which with
* the top plate's 2.2 pF would resonate at 3.4 kHz, inside the band (1 TH: about 0.1 kHz).
* The deck prints the operating point it used and turns vn_uv into a failing 1e6 when it is wrong:
* output common mode off vcm by more than 10 mV, beta outside 0.5 to 1, or an OTA device out of
* saturation (at tt and every corner the OTA devices listed below are read).

.include cells/bootstrap.spice
.include cells/ledsam.spice

* rshunt: 1 Tohm from every node to ground, the leakage that lets the operating point converge
* with the nodes that only capacitors hold (the CMFB gate, the dummy switches' gates, the tester
* pin with ten = 0); its noise current, 0.13 fA/rtHz, is nothing against the nodes' impedances.
.options method=gear reltol=1e-4 rshunt=1e12

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvcm vcm 0 0.6
Iiref 0 iref 10u
Vclk clk 0 dc 0
Vhold hold 0 0
Vten ten 0 0
Vts1 tsel1 0 0
Vts0 tsel0 0 0
Vsp sp 0 dc 0.6 ac 1
Vsn sn 0 dc 0.6
Rsp sp vinp 50
Rsn sn vinn 50

XDUT vinp vinn voutp voutn clk hold ten tsel1 tsel0 tpin iref vcm vdd vddh 0 ledsam

Clp voutp 0 1p
Cln voutn 0 1p
Ctp tpin 0 20p
Rtp tpin 0 100meg

* DC paths (R9): top plates to vcmi with differential DC feedback; the CMFB's DC equivalent
Bfbp fbp 0 V=V(xdut.vcmi) + 0.5*(V(voutp)-V(voutn))
Bfbn fbn 0 V=V(xdut.vcmi) - 0.5*(V(voutp)-V(voutn))
Ldcp fbp xdut.cs_top_p 1e12
Ldcn fbn xdut.cs_top_n 1e12
Bcm cmdc 0 V=V(xdut.ib_ota1) + 0.5*(V(voutp)+V(voutn)) - V(vcm)
Lcm cmdc xdut.xota.cmg 1e12

* beta: a differential test current into the outputs (AC only)
Iinjp 0 voutp dc 0 ac 0
Iinjn 0 voutn dc 0 ac 0 180
* the sampled charge referred to the output: nq = v(cs_top_p, cs_top_n) / beta - v(cs_bot_p, cs_bot_n)
Eq1 nq1 0 xdut.cs_top_p xdut.cs_top_n 1
Eq2 nq nq1 xdut.cs_bot_n xdut.cs_bot_p 1

.control
* figures pass between analyses as variables; a wrong operating point sets bad and fails vn_uv
set bad = 0
* ---- hold: operating point, beta, output noise
op
let cm_err_mv = (0.5*(v(voutp)+v(voutn)) - v(vcm))*1e3
let top_cm = 0.5*(v(xdut.cs_top_p)+v(xdut.cs_top_n))
let vcmi = v(xdut.vcmi)
echo "hold_cm_err_mv = $&cm_err_mv"
echo "hold_top_cm_v = $&top_cm"
echo "vcmi_v = $&vcmi"
if abs(cm_err_mv) > 10
  echo "noise: output common mode off vcm by more than 10 mV in hold"
  set bad = 1
end
* --- op checks (transistor level): OTA devices in saturation, tail headroom (R2) ---
* each device: |Vds| - |Vdsat| in mV, the least printed; the tail keeps >= 0.15 V
let mv = vector(11)
let mv[0] = (abs(@n.xdut.xota.xcore.xm0.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xcore.xm0.nsg13_lv_pmos[vdss]))*1e3
let mv[1] = (abs(@n.xdut.xota.xcore.xm1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xcore.xm1.nsg13_lv_pmos[vdss]))*1e3
let mv[2] = (abs(@n.xdut.xota.xcore.xm2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xcore.xm2.nsg13_lv_pmos[vdss]))*1e3
let mv[3] = (abs(@n.xdut.xota.xcore.xm3.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xcore.xm3.nsg13_lv_nmos[vdss]))*1e3
let mv[4] = (abs(@n.xdut.xota.xcore.xm4.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xcore.xm4.nsg13_lv_nmos[vdss]))*1e3
let mv[5] = (abs(@n.xdut.xota.xcore.xm5.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xcore.xm5.nsg13_lv_nmos[vdss]))*1e3
let mv[6] = (abs(@n.xdut.xota.xcore.xm6.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xcore.xm6.nsg13_lv_nmos[vdss]))*1e3
let mv[7] = (abs(@n.xdut.xota.xcore.xm7.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xcore.xm7.nsg13_lv_pmos[vdss]))*1e3
let mv[8] = (abs(@n.xdut.xota.xcore.xm8.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xcore.xm8.nsg13_lv_pmos[vdss]))*1e3
let mv[9] = (abs(@n.xdut.xota.xcore.xm9.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xcore.xm9.nsg13_lv_pmos[vdss]))*1e3
let mv[10] = (abs(@n.xdut.xota.xcore.xm10.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xcore.xm10.nsg13_lv_pmos[vdss]))*1e3
let sat_min_mv = vecmin(mv)
let tail_vds_v = abs(@n.xdut.xota.xcore.xm0.nsg13_lv_pmos[vds])
echo "ota_sat_margin_mv = $&sat_min_mv"
echo "ota_tail_vds_v = $&tail_vds_v"
if sat_min_mv < 0
  echo "noise: an OTA device is out of saturation"
  set bad = 1
end
if tail_vds_v < 0.15
  echo "noise: the OTA tail has less than 0.15 V (R2)"
  set bad = 1
end
* --- end op checks ---
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac lin 1 1meg 1meg
let beta = mag((v(xdut.cs_top_p) - v(xdut.cs_top_n)) / (v(voutp) - v(voutn)))
echo "beta = $&beta"
if beta < 0.5 or beta > 1
  echo "noise: beta outside 0.5 to 1 (no sane top-plate network)"
  set bad = 1
end
let gq = 1/beta
alter @eq1[gain] = gq
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
noise v(voutp,voutn) vsp dec 20 1k 10g
let vn_hold_uv = onoise_total*1e6
echo "vn_hold_uv = $&vn_hold_uv"
set vnh = "$&vn_hold_uv"
* ---- track: the frozen top-plate charge referred to the output
alter @vclk[dc] = $&@vvdd[dc]
op
let cm_trk_mv = (0.5*(v(voutp)+v(voutn)) - v(vcm))*1e3
echo "track_cm_err_mv = $&cm_trk_mv"
if abs(cm_trk_mv) > 10
  echo "noise: output common mode off vcm by more than 10 mV in track"
  set bad = 1
end
noise v(nq) vsp dec 20 1k 100g
let vn_track_uv = onoise_total*1e6
echo "vn_track_uv = $&vn_track_uv"
let vn_uv = sqrt($vnh^2 + vn_track_uv^2)
if $bad > 0
  let vn_uv = 1e6
end
echo "vn_uv = $&vn_uv"
.endc
.end

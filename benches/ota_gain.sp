Ledsam ota_gain: the OTA's DC open-loop differential gain against output level, and its saturation margins
* Rows: ota_gain_mid_db (>= 70 dB) and ota_gain_swing_db (>= 64 dB), every corner and 4 mismatch
* samples at ss_cold (R6, R17).
* The OTA alone, biased by the real bias generator (ib_ota1, ib_ota2, and its inputs at vcmi), its
* SC CMFB by its DC equivalent (cmg = vbn + output common mode - vcm, as the CMFB settles) through a
* 1 TH inductor at the sink-gate node cmg (why 1 TH: benches/noise.sp), the CMFB clocks held in the
* hold state (c2 high). Bench-side ideal elements close a differential loop around the OTA that puts
* its output at the level vt: vid = -10 (vod - vt) + v(inj), the inputs at vcmi +- vid/2 (the gain of
* 10 keeps the level within a tenth of the OTA's offset of vt, with mismatch; with 100 the operating
* point at -0.45 V failed to converge in one mismatch sample at ss_cold). At each level (the
* rows': vod = 0 (mid) and +-0.45 V differential, +-0.225 V a side, hi and lo), the operating point
* is taken and an .ac point at 10 Hz (the OTA's dominant pole is near 30 kHz) reads the ratio of
* the OTA's differential output to its own differential input, both measured in the loop, which is
* the open-loop gain whatever the loop.
* Loads a side, from the circuit in hold: the ADC's 1 pF, 30 fF of wire, Cs (2 pF) through Sf to the
* top plate (an AC ground here); the OTA's own Cn is inside the cell. At 10 Hz they do not matter.
* Prints gain_mid_db, gain_hi_db, gain_lo_db, gain_swing_db (the worse end), and sat_margin_mv: the
* least |Vds| - |Vdsat| over the main devices M0-M10 and every device of the four gain boosters at
* any level (sat_mid_mv, sat_hi_mv, sat_lo_mv each level; worst_dev names the device, as an index
* into the list below). For the error model (R24) the same is taken at ten more levels after the
* rows' three, so that the gain is known every 0.075 V differential from -0.45 to +0.45 V: a gain
* that falls off near the swing's ends needs that step (at 0.15 V the model's fit put a collapsing
* end's static error 44 % above a fit on 0.025-0.05 V steps, docs/design-notes.md). Each level k prints
* level_k_v and gain_k_db (k = 0..12). A wrong operating point (output off its level by more than
* 1 mV, output common mode off vcm by more than 10 mV, or a device out of saturation at mid-swing,
* as the ota_loop and noise decks check) turns the gain figures into a failing 0. At the ends a
* device at the triode edge is what the swing gain measures, so there it only prints: at 85 C the
* kit's Vdsat floor (about 0.125 V in weak inversion) leaves M7/M8 and M9/M10 short of the 0.255 V
* that +0.225 V a side leaves at vdd 1.08 V (ss_hot), whatever their sizes.

.include cells/bootstrap.spice
.include cells/ledsam.spice

* rshunt: 1 Tohm from every node to ground, as in the other AC decks; against the OTA's output
* resistance (about 1 Mohm) it moves the gain by nothing that prints.
.options method=gear reltol=1e-4 rshunt=1e12

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvcm vcm 0 0.6
Iiref 0 iref 10u
Vten ten 0 0
* the CMFB phases held in hold (c2: its Cs across outputs and cmg)
Vc1 c1 0 0
Vc2 c2 0 {vddh}

* bias generator; the outputs the OTA does not use are loaded as in the circuit (bootstraps'
* inputs about 1 V on vddh; the test path's, cut by ten = 0)
XBIAS iref ten ibp_boot ibn_boot ib_ota1 ib_ota2 ib_tp vcmi vdd vddh 0 biasgen
Vlbp ibp_boot 0 1
Vlbn ibn_boot 0 1
Vltp ib_tp 0 1

* the OTA under test: outp - outn = A (inp - inn)
XOTA inp inn outp outn vcm c1 c2 ib_ota1 ib_ota2 vdd vddh 0 ota

* the level-setting loop: vt is the differential output level; inj the AC test signal
Vvt vt 0 0
Bvf vf 0 V = -10*(V(outp) - V(outn) - V(vt))
Vinj vd vf dc 0 ac 1
Binp inp 0 V = V(vcmi) + 0.5*V(vd)
Binn inn 0 V = V(vcmi) - 0.5*V(vd)

* loads a side
Cadcp outp 0 1p
Cadcn outn 0 1p
Cwp outp 0 30f
Cwn outn 0 30f
Csp outp 0 2p
Csn outn 0 2p

* the CMFB's DC equivalent (R9)
Bcm cmdc 0 V = V(ib_ota1) + 0.5*(V(outp) + V(outn)) - V(vcm)
Lcm cmdc xota.cmg 1e12

.control
set bad = 0
set smin = 1e6
set wdev = -1
* the devices whose saturation margin is read (under xota): the main amplifier (xcore), then the
* boosters xbn1, xbn2 (ota_gbn) and xbp1, xbp2 (ota_gbp); worst_dev is the index in this list
set devs = ( xcore.xm0.nsg13_lv_pmos xcore.xm1.nsg13_lv_pmos xcore.xm2.nsg13_lv_pmos xcore.xm3.nsg13_lv_nmos xcore.xm4.nsg13_lv_nmos xcore.xm5.nsg13_lv_nmos xcore.xm6.nsg13_lv_nmos xcore.xm7.nsg13_lv_pmos xcore.xm8.nsg13_lv_pmos xcore.xm9.nsg13_lv_pmos xcore.xm10.nsg13_lv_pmos xbn1.xmt.nsg13_lv_pmos xbn1.xma.nsg13_lv_pmos xbn1.xmb.nsg13_lv_pmos xbn1.xda.nsg13_lv_nmos xbn1.xdb.nsg13_lv_nmos xbn1.xno.nsg13_lv_nmos xbn1.xnm.nsg13_lv_nmos xbn1.xpd.nsg13_lv_pmos xbn1.xpo.nsg13_lv_pmos xbn2.xmt.nsg13_lv_pmos xbn2.xma.nsg13_lv_pmos xbn2.xmb.nsg13_lv_pmos xbn2.xda.nsg13_lv_nmos xbn2.xdb.nsg13_lv_nmos xbn2.xno.nsg13_lv_nmos xbn2.xnm.nsg13_lv_nmos xbn2.xpd.nsg13_lv_pmos xbn2.xpo.nsg13_lv_pmos xbp1.xmt.nsg13_lv_nmos xbp1.xma.nsg13_lv_nmos xbp1.xmb.nsg13_lv_nmos xbp1.xpa.nsg13_lv_pmos xbp1.xpb.nsg13_lv_pmos xbp1.xpo.nsg13_lv_pmos xbp1.xpm.nsg13_lv_pmos xbp1.xnd.nsg13_lv_nmos xbp1.xno.nsg13_lv_nmos xbp2.xmt.nsg13_lv_nmos xbp2.xma.nsg13_lv_nmos xbp2.xmb.nsg13_lv_nmos xbp2.xpa.nsg13_lv_pmos xbp2.xpb.nsg13_lv_pmos xbp2.xpo.nsg13_lv_pmos xbp2.xpm.nsg13_lv_pmos xbp2.xnd.nsg13_lv_nmos xbp2.xno.nsg13_lv_nmos )
set names = ( mid hi lo m375 m300 m225 m150 m075 p075 p150 p225 p300 p375 )
set levels = ( 0 0.45 -0.45 -0.375 -0.3 -0.225 -0.15 -0.075 0.075 0.15 0.225 0.3 0.375 )
let k = 1
repeat 13
  set nm = $names[$&k]
  let lev = $levels[$&k]
  alter @vvt[dc] = $&lev
  op
  let lev_err_mv = (v(outp) - v(outn) - v(vt))*1e3
  let cm_err_mv = (0.5*(v(outp) + v(outn)) - v(vcm))*1e3
  * each op starts afresh; where every homotopy fails at one level (-0.15 V at ss_cold since R22),
  * ngspice's transient fallback can leave the output off its level: that level is taken again
  * 2 mV aside, and the level printed is the one used (docs/design-notes.md)
  if abs(lev_err_mv) > 1 or abs(cm_err_mv) > 10
    echo "ota_gain: the output is not at its level ($nm), taken again 2 mV aside"
    let lev = lev + 0.002
    alter @vvt[dc] = $&lev
    op
    let lev_err_mv = (v(outp) - v(outn) - v(vt))*1e3
    let cm_err_mv = (0.5*(v(outp) + v(outn)) - v(vcm))*1e3
  end
  echo "lev_err_{$nm}_mv = $&lev_err_mv"
  echo "cm_err_{$nm}_mv = $&cm_err_mv"
  if abs(lev_err_mv) > 1 or abs(cm_err_mv) > 10
    echo "ota_gain: the output is not at its level ($nm)"
    set bad = 1
  end
  let m = 1e6
  let j = 0
  foreach d $devs
    let x = (abs(@n.xota.{$d}[vds]) - abs(@n.xota.{$d}[vdss]))*1e3
    if x < m
      let m = x
    end
    if x < $smin
      set smin = "$&x"
      set wdev = "$&j"
    end
    let j = j + 1
  end
  echo "sat_{$nm}_mv = $&m"
  if k = 1 and m < 0
    echo "ota_gain: a device is out of saturation at mid-swing"
    set bad = 1
  end
  let tail_vds_v = abs(@n.xota.xcore.xm0.nsg13_lv_pmos[vds])
  echo "tail_vds_{$nm}_v = $&tail_vds_v"
  ac lin 1 10 10
  let g = db(mag((v(outp) - v(outn))/(v(inp) - v(inn))))
  set g_$nm = "$&g"
  let kk = k - 1
  echo "level_{$&kk}_v = $&lev"
  echo "gain_{$&kk}_db = $&g"
  let k = k + 1
end
let sat_margin_mv = $smin
let worst_dev = $wdev
echo "sat_margin_mv = $&sat_margin_mv"
echo "worst_dev = $&worst_dev"
let gain_mid_db = $g_mid
let gain_hi_db = $g_hi
let gain_lo_db = $g_lo
let gain_swing_db = gain_hi_db
if gain_lo_db < gain_swing_db
  let gain_swing_db = gain_lo_db
end
if $bad > 0
  let gain_mid_db = 0
  let gain_swing_db = 0
end
echo "gain_hi_db = $&gain_hi_db"
echo "gain_lo_db = $&gain_lo_db"
echo "gain_mid_db = $&gain_mid_db"
echo "gain_swing_db = $&gain_swing_db"
.endc
.end

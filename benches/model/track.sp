Ledsam model block: the track phase, Ms's on-resistance against input and the track time constant
* Used by the model's block runs (benches/cmd/model_blocks.py, for the model and sfdr benches), which
* run it through the corner's header and netlist.
* The blocks of the whole S/H joined as in cells/ledsam.spice, with the clock phases held in track
* (p1, p1e on, p2 off; Ms's transfer gate on, Md's off): both bootstraps with their own op amps and
* bias from the bias generator, the sampler, the OTA (its CMFB by the DC equivalent, as in
* benches/ota_loop.sp), the test path off, the wire loads of the top (R14).
* 1. DC: the p side's input swept 0.3 to 0.9 V in 12.5 mV while a source holds the bottom plate
*    cs_bot_p 1 mV below vinp (Ms at almost zero bias, as the signal sees it): ron = 1 mV / I.
*    Ms's gate follows through the replica loop at every step (the bootstrap's own op amp and bias).
* 2. AC at the input frequency, 9.6875 MHz, with the bottom plate free, at input levels 0.3 to 0.9 V
*    in 50 mV: the transfer from the source (behind 50 ohm) to cs_bot_p, H = 1 / (1 + j w tau), gives
*    the track time constant tau at each level, with the bootstrap's own tracking of the input at
*    that frequency and the input side's junction capacitance in it (tau_tab), and at 0.6 V the
*    sampling capacitance the switch sees, C = tau / (50 + ron(0.6 V)).
* Prints ron at each step as a table (ron_tab), tau at each level (tau_ps_0 .. tau_ps_12), tau_track_ps (0.6 V), and
* vs_err_mv, the largest miss of the replica's source on vin over the sweep (a broken replica loop
* reads large there).

.include cells/bootstrap.spice
.include cells/ledsam.spice
.options method=gear reltol=1e-4 rshunt=1e12

Vsp sp 0 dc 0.6 ac 1
Vsn sn 0 0.6
.include benches/model/track_side.spice
* the CMFB's DC equivalent's gate (cmdc, benches/model/track_side.spice), as benches/ota_loop.sp
Lcm cmdc xota.cmg 1e12

* the probe on the p side's bottom plate: 1 mV below vinp, through the ammeter Vm (DC run only)
Efp fp 0 vinp 0 1
Vd fp fm 1m
Vm fm pm 0
Sprb pm cs_bot_p prb 0 swprb
Vprb prb 0 1
.model swprb sw vt=0.5 vh=0.01 ron=1e-3 roff=1e15

.control
set num_threads=1
dc Vsp 0.3 0.9 0.0125
let ron = 1m / abs(i(Vm))
let vin = v(vinp)
let vserr = vecmax(abs(v(xbp.vs) - v(vinp)))*1e3
echo "vs_err_mv = $&vserr"
wrdata ron_tab.txt vin ron
alter Vprb dc 0
* the track time constant at each input level, 0.3 + 0.05 k V for k = 0..12 (the p side's source at that
* DC level, the n side at 0.6 V): tau_ps_k = -Im(H) / (w Re(H)) at 9.6875 MHz
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
  let vl = 0.3 + 0.05 * $k
  alter Vsp dc = vl
  op
  ac lin 1 9.6875meg 9.6875meg
  let h = v(cs_bot_p) / v(sp)
  let taup = -imag(h) / (real(h) * 2 * pi * 9.6875e6) * 1e12
  echo "tau_ps_$k = $&taup"
  if $k = 6
    echo "tau_track_ps = $&taup"
  end
end
.endc
.end

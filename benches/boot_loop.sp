Ledsam boot_loop: phase margin of the bootstrap's op-amp and replica loop, track and hold
* Row: bootstrap_phase_margin (>= 50 deg, every corner).
* One bootstrap with its own loads: the 2.0 pF sampling capacitor from vsw to the top plate (at
* vcmi, 0.3 V, in track), the input behind 50 ohm, its bias current from the bias generator (fed
* by iref, on vdd and vddh, as in the whole circuit). The loop is broken between the op
* amp's output ga and the node gb that drives the replica and the transfer gates (the cell keeps
* them as two ports for this); Middlebrook's double injection (a series voltage, then a shunt
* current) gives the loop gain exactly. Track (Ms's gate on gb) and hold (Md's gate on gb), each
* at vin 0.3, 0.6 and 0.9 V; post/boot_loop.py prints pm_deg, the worst of the six over every 0 dB
* crossing (a loop whose gain rises back above 0 dB fails), gm_db, the least gain margin, and each one.

.include cells/bootstrap.spice
.include cells/ledsam.spice

.param cs_side=36.5u

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Iiref 0 iref 10u
Vten ten 0 0
XBIAS iref ten ib ibn_boot ib_ota1 ib_ota2 ib_tp vcmi vdd vddh 0 biasgen
* the other outputs of the bias generator into their blocks' diode levels
Vibn ibn_boot 0 1.0
Vio1 ib_ota1 0 0.34
Vio2 ib_ota2 0 0.57
Vsrc src 0 dc 0.6
Rsrc src vin 50
* phases: track (ton high, tdum low); the control block turns them to hold (state 1)
Vton ton 0 dc {vddh}
Vtonb tonb 0 dc 0
Vtdum tdum 0 dc 0
Vtdumb tdumb 0 dc {vddh}

XB vin vsw ga gb ton tonb tdum tdumb ib vddh 0 bootstrap

* loads: Cs = 2.0 pF (36.5 um square of cap_cmim), its top plate at vcmi
XCs top vsw cap_cmim w={cs_side} l={cs_side}
Vtop top 0 0.3

* the break: ga -> Vm (ammeter) -> m -> Vinj -> gb, and Iinj into m
Vm ga m 0
Vinj m gb dc 0 ac 0
Iinj 0 m dc 0 ac 0

.control
set appendwrite
let vh = @vton[dc]
foreach state 0 1
  if $state = 1
    alter @vton[dc] = 0
    alter @vtonb[dc] = $&vh
    alter @vtdum[dc] = $&vh
    alter @vtdumb[dc] = 0
  end
  foreach vin 0.3 0.6 0.9
    alter @vsrc[dc] = $vin
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 40 10k 100g
    let tv = -v(m)/v(gb)
    write boot_loop.raw tv
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 40 10k 100g
    let ti = -i(vm)/i(vinj)
    write boot_loop.raw ti
    echo "case hold=$state vin=$vin done"
  end
end
.endc
.end

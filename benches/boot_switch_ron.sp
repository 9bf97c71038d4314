Ledsam boot_switch_ron: on-resistance of the sampling switch Ms over the input range, replica-biased
* Row: boot_switch_ron_spread (signoff/bootstrap.toml; <= 1 %, every corner), on the switch core alone.
* The core as the circuit biases it in track: the replica Mrep sunk by 60 uA (an ideal sink standing
* for boot_bias), an ideal op amp (a B source standing for boot_opamp) driving gb so that the
* replica's source vs sits at vin; ton and tdumb at vddh (Ms's transfer gate on, Md's off).
* Ms is measured at (almost) zero bias across it, as the signal sees it: vsw is held 1 mV below vin
* and R_on = 1 mV / I(vsw). vin steps 0.3 to 0.9 V in 25 mV. Prints ron_ohm (the largest R_on),
* ron_min_ohm, ron_spread_pct = 100 (max - min) / min, and vgs_v (gb - vs at vin 0.6 V, the
* replica's Vgs). The deck fails ron_spread_pct (sets it to 100) if the op amp did not hold vs
* at vin (|vs - vin| > 1 mV at any step), so a broken replica loop cannot pass.

Vvddh vddh 0 {vddh}
Vton ton 0 {vddh}
Vtonb tonb 0 0
Vtdum tdum 0 0
Vtdumb tdumb 0 {vddh}
Vin vin 0 0.6
* ideal op amp, gain 1.65e5 at mid-rail, output held between its rails vss and vddh (a linear E source
* with no rails let the first Newton steps throw gb to kilovolts, where the model's answer is junk)
Boa gb 0 V = {vddh} / 2 * (1 + tanh(1e5 * (v(vin) - v(vs))))
* the replica's sink (boot_bias's 60 uA cascode mirror, here ideal)
Isink vs 0 60u
* vsw 1 mV below vin; Vm measures the current from Ms into vsw
Esw vswe 0 vin 0 1
Vd vswe vswm -1m
Vm vswm vsw 0

Xdut vin vsw gb vs ton tonb tdum tdumb vddh 0 boot_switch

* Md's gate (gd) floats in track by design. Without a DC path there the extracted cell's operating
* point fell back to a transient one and one step of the sweep read 0.5 % high; 1 Tohm from every
* node gives it a path without touching the figures (pA against Mrep's 60 uA and Ms's 25 uA)
.option rshunt=1e12

.control
set num_threads=1
option reltol=1e-6
dc Vin 0.3 0.9 0.025
let ron = 1m / abs(i(Vm))
let verr = abs(v(vs) - v(vin))
let rmax = vecmax(ron)
let rmin = vecmin(ron)
let spread = 100 * (rmax - rmin) / rmin
if vecmax(verr) > 1m
  echo "boot_switch_ron: vs does not follow vin (replica loop broken)"
  let spread = 100
end
let vgsall = v(gb) - v(vs)
let vgsv = vgsall[12]
echo "ron_ohm = $&rmax"
echo "ron_min_ohm = $&rmin"
echo "ron_spread_pct = $&spread"
echo "vgs_v = $&vgsv"
.endc
.end

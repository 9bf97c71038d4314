* adc_load: the pipeline ADC's first stage as the S/H's load, for the benches (R13). Not part of the IP.
*   Each side is a 1 pF sampling capacitor whose plate is joined to the S/H's output through the
*   stage's sampling switch (100 ohm) while ps is high (the S/H's hold phase), and sits at the
*   stage's residue while pr is high (the S/H's track phase, when the stage amplifies the sample it
*   took at the end of the last hold). So the plate starts each hold from the level the previous
*   conversion left on it, as the real stage's does. The stage is a 1.5-bit MDAC: d = +1, 0, -1
*   from two comparators at +-Vref/4 on the differential sample x, residue r = 2 x - d Vref with
*   Vref = 0.45 V differential: r within +-0.45 V differential, the plate within +-0.225 V of vcm.
*   The bench makes ps and pr (0/1 V) from its ideal clock, non-overlapping: the stage samples
*   from tjoin after clk's fall to 0.5 ns before clk rises, i.e. before the S/H's reset, and
*   amplifies from 0.5 ns after clk rises to about 0.4 ns before its switch closes.
* Ports: outp outn vcm ps pr
* tjoin: the stage's sampling switch closes tjoin after clk's fall (the clock source's 50 % point in a
*   bench; the pin falls 0.09-0.18 ns later, the driver's delay). -2 ns: 2.09-2.18 ns before the
*   pin's fall, a little later than the datasheet's latest join (2.2 ns; Pins, the next stage's
*   join; R34), so the benches judge the harder case: the plate joins in the S/H's track phase, where Sr and Srd
*   take its charge to vcm before the sampling instant; a join after clk's fall moves the sample.
*   adc_phases below makes ps and pr for a free-running clock of period per: ps rises at
*   {per+tjoin+25p} (its first join one clock late), pr ends 0.4 ns before ps rises.
.param tjoin=-2.0n
* Ports: ps pr. The stage's phases (0/1 V) from the bench's clock source, period per, for every deck
* whose clock runs free (settle gates its own).
.subckt adc_phases ps pr params: per=50n
Vps ps 0 pulse(0 1 {per+tjoin+25p} 50p 50p {per/2-0.6n-tjoin} {per})
Vpr pr 0 pulse(0 1 {per/2+0.5n} 50p 50p {per/2-1.1n+min(tjoin,0)} {per})
.ends adc_phases
.subckt adc_load outp outn vcm ps pr
* the sampling switches and the residue switches (100 ohm: the stage's switch, its amplifier's output)
Ssp outp cp ps 0 swadc
Ssn outn cn ps 0 swadc
Srp cp rp pr 0 swadc
Srn cn rn pr 0 swadc
.model swadc sw vt=0.5 vh=0.001 ron=100 roff=1e12
Cadp cp 0 1p
Cadn cn 0 1p
* the stage's memory: the differential sample it takes, held through the S/H's track phase
Bx xin 0 V=V(cp) - V(cn)
Smem xin xm ps 0 swadc
Cmem xm 0 1p
* the residue of that sample, half of it a side around vcm
Bd d 0 V=u(V(xm) - 0.1125) - u(-0.1125 - V(xm))
Brp rp 0 V=V(vcm) + 0.5*(2*V(xm) - 0.45*V(d))
Brn rn 0 V=V(vcm) - 0.5*(2*V(xm) - 0.45*V(d))
.ends adc_load

* boot_switch: the switch core of one bootstrap (leaf cell, drawn by layout/bootstrap.py):
*   the replica Mrep, the sampling switch Ms, the dummy Md, their transfer gates and Ms's pull-down.
*   Mrep is one more 1u finger of Ms's row (same L, orientation and surroundings), so Ms copies its
*   Vgs: constant on-conductance, body effect included (both bodies at vss). Md (same as Ms, source
*   and drain at vin) loads the op amp in hold.
* Ports: vin vsw gb vs ton tonb tdum tdumb vddh vss
*   vin   : Ms's input side (the source is behind 50 Ohm), 0.3-0.9 V.
*   vsw   : Ms's other side, bottom plate of the 2 pF sampling cap.
*   gb    : the op amp's output: Mrep's gate and both transfer gates' inputs.
*   vs    : the replica's source, held at vin by the op amp, sunk by boot_bias (60 uA).
*   ton/tonb   : Ms transfer gate on (ton high in track); tonb high also pulls Ms's gate to vss.
*   tdum/tdumb : Md transfer gate on (high in hold). Order: ton rises before tdum falls; ton falls
*                before tdum rises (Md's charged gate then helps turn Ms on).
* Budget (architecture): R_on(Ms) <= 50 Ohm, spread over vin 0.3-0.9 V <= 1 %; Ms gate <= vddh - 0.4 V
*   at ss_cold. First cut (its own design bench, not kept): R_on 39.7 Ohm tt, 45.7 Ohm ff_hot (worst);
*   spread 0.10-0.66 %; gate 2.33 V at ss_cold vin 0.9 V; track HD3 -115 dBc tt.
* Extracted, with the replica in Ms's diffusion and its drain resistor (signoff run signoff/bootstrap.toml):
*   spread 0.449 % tt, 0.296 % ss_hot, 0.520 % ff_cold; 0.819 % ss_cold (scratch run of the same deck).
* No wire loads here: the cell is drawn, and its extracted netlist carries its wires.
.subckt boot_switch vin vsw gb vs ton tonb tdum tdumb vddh vss
* replica: one 1u finger like Ms's at 60 uA/um (past the hv_nmos_gmid L=0.45 gm/ID 4 row,
* 34.6 uA/um): Vov ~ 0.45 V gives Ms 40 Ohm; same L as Ms so Vt and body effect track. Drawn as
* the middle finger of Ms's own diffusion (SA, SB those of Ms's interior fingers: the same STI stress)
XMREP vdr gb vs vss sg13_hv_nmos w=1u l=0.45u ng=1
* Mrep's drain resistor: 60 uA through rhigh 0.5u x 2u takes 0.28 V (ff_hot) to 0.54 V (ss_cold)
* off Mrep's drain, so its Vds stays under the hv device's 3.3 V at vddh 3.6 V down to vin 0.2 V
* (3.14 V at ff_hot; 3.40 V with the drain at vddh). Not more: Mrep's Vgs follows its Vds (gds/gm),
* its Vds swings with vin, and each volt off widens Ms's R_on spread (an ideal 1 V drop: 1.50 %
* at ss_cold, 1.16 % at ss_hot; docs/design-notes.md, R23)
XRD vddh vdr vss rhigh w=0.5u l=2u
* the off fingers either side of Mrep in Ms's diffusion (gate at vss): part vdr and vs from vin
XOFD vdr vss vin vss sg13_hv_nmos w=1u l=0.45u ng=1
XOFS vs vss vin vss sg13_hv_nmos w=1u l=0.45u ng=1
* sampling switch Ms: 120 x 1u fingers (finger = Mrep): R_on 39.7 Ohm tt, 45.7 Ohm ff_hot; Cgg 0.19 pF
XMS vin gs vsw vss sg13_hv_nmos w=120u l=0.45u ng=120
* Ms transfer gate: passes 1.35-2.45 V; nMOS carries the low end, pMOS the high end (a pMOS alone
* is 4 kOhm at 1.4 V): 290-590 Ohm over corners -> < 0.12 ns with Ms's gate
XTPS gb tonb gs vddh sg13_hv_pmos w=24u l=0.45u ng=4
XTNS gb ton gs vss sg13_hv_nmos w=8u l=0.45u ng=2
* pull-down of Ms's gate in hold (tonb high): 4u (hv_nmos_ron: 1.5-1.9 kOhm um at gate vddh, i.e.
* ~ 0.45 kOhm once the gate is low; saturated above): gate at 10 mV 0.8 ns after ton falls (first-cut block bench)
XPD gs tonb vss vss sg13_hv_nmos w=4u l=0.45u ng=1
* dummy Md, same as Ms, source and drain at vin: loads the op amp like Ms in hold; in track its
* floating gate holds ~ vin + Vgs, the charge that helps turn Ms on at the track edge
XMD vin gd vin vss sg13_hv_nmos w=120u l=0.45u ng=120
XTPD gb tdumb gd vddh sg13_hv_pmos w=24u l=0.45u ng=4
XTND gb tdum gd vss sg13_hv_nmos w=8u l=0.45u ng=2
.ends boot_switch

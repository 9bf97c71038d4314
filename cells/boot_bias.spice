* boot_bias: the replica's current sink and the op amp's bias of one bootstrap (leaf cell).
* Ports: ib vs ibo vddh vss
*   ib  : 20 uA DC into the block (biasgen pMOS mirror on vddh); lands on the diode-connected
*         low-voltage cascode MSR/MCR (pin about 0.7 V).
*   vs  : the replica's source (0.3-0.9 V, follows vin): the 60 uA sink's output.
*   ibo : the op amp's bias, 20 uA drawn out of boot_opamp's ib pin.
* Budget: the sink moves <= 1 % over vs 0.3-0.9 V. Ms copies Mrep's overdrive, which goes as the
*   square root of its current near strong inversion, so R_on(Ms) moves about half as much as the
*   sink: 0.5 % of the architecture's 1 % R_on spread, the other half left to the switch core.
*   Measured (signoff run signoff/bootstrap.toml, extracted): 0.52 % tt, 0.65 % ss_hot, 0.48 % ff_cold.
* The replica sink must stay accurate with only 0.3 V at vs: a plain L=4u sink drifts 2.3 % over
* vs 0.3-0.9 V (1.2 % R_on spread); cascoded 0.5-0.6 % (docs/design-notes.md).
* Drawn as rows of unit fingers (5u/1u): every device below is whole units of that finger.
.subckt boot_bias ib vs ibo vddh vss
* ref: ib lands on MSR (bottom, gate = ib) under MCR; 0.5 uA/um at L=1u (hv_nmos_gmid L=1.00,
* gm/ID 15 row, Vdsat 0.14 V): MSR Vds 0.17 V, so vs >= 0.3 V leaves the cascodes saturated
XMCR ib vcn mr vss sg13_hv_nmos w=40u l=1u ng=8
XMSR mr ib vss vss sg13_hv_nmos w=40u l=1u ng=8
* cascode gate vcn: ~13 uA on a 3u/1u diode (4.5 uA/um, gm/ID ~ 7 row): vcn = Vgs(cascode) + 0.17 V
XMN1 pbl ib vss vss sg13_hv_nmos w=20u l=1u ng=4
XMP1 pbl pbl vddh vddh sg13_hv_pmos w=4u l=1u ng=1
XMP2 vcn pbl vddh vddh sg13_hv_pmos w=4u l=1u ng=1
XMA vcn vcn vss vss sg13_hv_nmos w=3u l=1u ng=1
* replica sink 60 uA (x3 of the ref, same 5u fingers)
XMCS vs vcn ms vss sg13_hv_nmos w=120u l=1u ng=24
XMSS ms ib vss vss sg13_hv_nmos w=120u l=1u ng=24
* op amp bias: 20 uA drawn from the op amp's pMOS diode (x1, cascoded like the ref)
XMCO ibo vcn mo vss sg13_hv_nmos w=40u l=1u ng=8
XMSO mo ib vss vss sg13_hv_nmos w=40u l=1u ng=8
.ends boot_bias

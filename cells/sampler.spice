* sampler: bottom-plate flip-around sampling network of Ledsam (caps and switches around the ota).
* Ports: botp botn topp topn outp outn vcm vcmi p1 p1e p2 vss
*   botp/botn: Cs bottom plates (driven by the bootstrap Ms in track, by Sf from the outputs in hold)
*   topp/topn: Cs top plates = ota inputs (topp -> ota inn, topn -> ota inp, so Cs_p closes outp -> inn)
*   outp/outn: ota outputs; vcm: output reset level (0.6 V); vcmi: ota input common mode (~0.3 V)
*   p1, p1e, p2: clock phases 0..vddh (clockgen), switches are sg13_hv nMOS.
* Budget: Cs = 2.0 pF a side; Sf <= 150 ohm over 0.375-0.825 V at ss_cold; Sx <= 1 mV sigma injection
*   mismatch; parasitic on topp/topn (ota input + switches + cap) <= 0.4 pF (beta >= 0.8); vcm decoupled by 4 pF.
* Plate choice: cap_cmim PLUS (top plate, Metal3) goes to the ota input side (topp/topn). Its parasitic to
*   substrate is the smaller one, and the ota input is the node where parasitic costs beta and where charge
*   is conserved in hold; the MINUS plate's larger substrate parasitic sits on botp/botn, which are always
*   driven by low-impedance nodes (Ms or Sf + ota output) and only add to the output load.
.subckt sampler botp botn topp topn outp outn vcm vcmi p1 p1e p2 vss
* --- Cs_p, Cs_n: 8 unit caps of 250 fF each (12.91u x 12.91u at 1.5 fF/um^2), separate instances for a
*     common-centroid 4x4 array (A B B A / B A A B ...), unit caps identical so the ratio tracks ---
XCp1 topp botp cap_cmim w=12.91u l=12.91u
XCp2 topp botp cap_cmim w=12.91u l=12.91u
XCp3 topp botp cap_cmim w=12.91u l=12.91u
XCp4 topp botp cap_cmim w=12.91u l=12.91u
XCp5 topp botp cap_cmim w=12.91u l=12.91u
XCp6 topp botp cap_cmim w=12.91u l=12.91u
XCp7 topp botp cap_cmim w=12.91u l=12.91u
XCp8 topp botp cap_cmim w=12.91u l=12.91u
XCn1 topn botn cap_cmim w=12.91u l=12.91u
XCn2 topn botn cap_cmim w=12.91u l=12.91u
XCn3 topn botn cap_cmim w=12.91u l=12.91u
XCn4 topn botn cap_cmim w=12.91u l=12.91u
XCn5 topn botn cap_cmim w=12.91u l=12.91u
XCn6 topn botn cap_cmim w=12.91u l=12.91u
XCn7 topn botn cap_cmim w=12.91u l=12.91u
XCn8 topn botn cap_cmim w=12.91u l=12.91u
* --- Sx (p1e): differential top-plate switch; its opening is the sampling instant. Symmetric device, so its
*     channel charge splits equally onto both tops (common mode); the differential residue is only mismatch.
*     W=4u L=0.45u: Qch ~ W L Cox (Vgs-Vt) ~ 4 fC, half a side on 2.4 pF -> ~0.8 mV CM; 2 % split mismatch
*     -> ~0.02 mV differential, far below 1 mV sigma. R_on ~390 ohm at 0.3 V (hv_nmos_ron tt 0.30: 1.51 kohm*um),
*     R_on/2 a side in series with Ms while tracking.
XSx  topp p1e topn vss sg13_hv_nmos w=4u l=0.45u ng=1
* small switches that set the top plates' common mode to vcmi (carry only CM charge): 1u/0.45u, ~2 kohm
XSxp topp p1e vcmi vss sg13_hv_nmos w=1u l=0.45u ng=1
XSxn topn p1e vcmi vss sg13_hv_nmos w=1u l=0.45u ng=1
* --- Sf (p2): bottom plates to the outputs in hold, inside the ota loop. hv_nmos_ron.txt, ss_cold, vddh 3.0 V:
*     (hv_nmos_ron ss_cold 0.85: 2.10 kohm*um) -> W = 20u gives 102 ohm at 0.825 V (first-cut switch bench; budget 150)
XSfp botp p2 outp vss sg13_hv_nmos w=20u l=0.45u ng=4
XSfn botn p2 outn vss sg13_hv_nmos w=20u l=0.45u ng=4
* --- Sr (p1): outputs to vcm in track: 4u/0.45u ~ 500 ohm, tau ~0.7 ns on 1.4 pF, far inside 25 ns ---
XSrp outp p1 vcm vss sg13_hv_nmos w=4u l=0.45u ng=1
XSrn outn p1 vcm vss sg13_hv_nmos w=4u l=0.45u ng=1
* --- Srd (p1): the outputs to each other in track (R34): the next stage's plate joins in track with
*     its last residue (up to 0.45 V differential); Sr alone (1 kohm differential on about 2 pF a side)
*     leaves the outputs' kick a 1 ns tail, which moves the fold nodes and reaches the sample through
*     the input pair's gate-drain charge at p1e's fall. 40u/0.45u, about 50 ohm: a 0.1 ns tail. It opens
*     with Sr on p1, after p1e, so its channel charge lands on the outputs, not in the sample; p2 waits
*     for msr, not for p1, so clk's fall to p2 is unchanged
XSrd outp p1 outn vss sg13_hv_nmos w=40u l=0.45u ng=4
* --- vcm decoupling (architecture, top ports: >= 4 pF cap_cmim inside): four 1 pF units (25.8u square,
*     1.51 fF/um^2) hold vcm against the Sr and CMFB charge kicks, which come from the ADC's reference
XCd1 vcm vss cap_cmim w=25.8u l=25.8u
XCd2 vcm vss cap_cmim w=25.8u l=25.8u
XCd3 vcm vss cap_cmim w=25.8u l=25.8u
XCd4 vcm vss cap_cmim w=25.8u l=25.8u
* --- wire loads inside the array (R14; estimates): each side's eight top plates joined by TopMetal1
*     straps over the 4x4 array, about 180 um at 0.06 fF/um (thick, high above the substrate), with
*     the strap coupling to the other side's plates in it; each side's bottom plates (Metal5) joined by
*     Metal4 jumpers and a bus to Sf and Ms, about 120 um at 0.1 fF/um
Cw_tpp topp vss 11f
Cw_tpn topn vss 11f
Cw_btp botp vss 12f
Cw_btn botn vss 12f
.ends sampler

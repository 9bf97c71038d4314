* ledsam: the whole sample-and-hold, the top that every bench .includes (not a leaf cell of the sign-off).
* Fully differential, bottom-plate flip-around, a replica-biased bootstrap on each input; 0.9 Vpp
* differential at 20 MS/s. clk high = track, clk low = hold.
* Ports (architecture, top ports):
*   vinp vinn      analog in, 0.55-0.65 V common mode, +-0.225 V a side, from 50 ohm a side
*   voutp voutn    held output, 0.6 V common mode (vcm), +-0.225 V a side; load 1 pF a side
*   clk            1.2 V CMOS, 20 MHz; hold, ten, tsel1, tsel0: 1.2 V CMOS test controls
*   tpin           tester pin (20 pF), high impedance with ten = 0
*   iref           10 uA in;  vcm: 0.6 V reference in (decoupled inside, in the sampler)
*   vdd vddh vss   1.08-1.32 V, 3.0-3.6 V, 0 V
* Signal path: vinp -> bootstrap P (Ms) -> cs_bot_p | Cs_p | cs_top_p -> OTA inn (inverting input), so
* Cs_p closes the loop from voutp back to inn in hold (R3); vinn -> cs_top_n -> OTA inp.
.subckt ledsam vinp vinn voutp voutn clk hold ten tsel1 tsel0 tpin iref vcm vdd vddh vss
* bias: every block's current from iref, and the OTA input common mode vcmi
Xbias iref ten ibp_boot ibn_boot ib_ota1 ib_ota2 ib_tp vcmi vdd vddh vss biasgen
* phases, all at vddh: p1 (Sr), p1e (Sx: the sampling instant), p2 (Sf), the bootstraps' transfer
* phases, and the CMFB's c1, c2, which hold never gates (R8)
Xclk clk hold p1 p1b p1e p1eb p2 p2b ton tonb tdum tdumb c1 c2 vdd vddh vss clockgen
* bootstraps: the op amp's output and the replica's gate are one net here (gp, gn); the boot_loop
* bench breaks it between the two ports
Xbp vinp cs_bot_p gp gp ton tonb tdum tdumb ibp_boot vddh vss bootstrap
Xbn vinn cs_bot_n gn gn ton tonb tdum tdumb ibn_boot vddh vss bootstrap
* sampling network: Cs, Sx, Sf, Sr, and the vcm decoupling
Xs cs_bot_p cs_bot_n cs_top_p cs_top_n voutp voutn vcm vcmi p1 p1e p2 vss sampler
* OTA: inp = cs_top_n, inn = cs_top_p (outp - outn = A (inp - inn)), with its SC CMFB on c1, c2
Xota cs_top_n cs_top_p voutp voutn vcm c1 c2 ib_ota1 ib_ota2 vdd vddh vss ota
* test path: mux (voutp, voutn, vcm, vss) and follower to the tester pin
Xtp voutp voutn vcm ten tsel0 tsel1 tpin ib_tp vdd vddh vss testpath
* wire loads of the nets between blocks (R14): ledsam_wires below, which the decks that build the
* S/H from its blocks (ota_loop, noise, ota_gain, cmfb_loop, booster_loop) instantiate too
Xw cs_bot_p cs_bot_n cs_top_p cs_top_n voutp voutn p1 p1e p2 ton tonb tdum tdumb c1 c2 vcmi vss ledsam_wires
.ends ledsam

.subckt ledsam_wires cs_bot_p cs_bot_n cs_top_p cs_top_n voutp voutn p1 p1e p2 ton tonb tdum tdumb c1 c2 vcmi vss
* wire loads of the nets between blocks (R14): estimates from the floorplan (the cap array in the
* middle, a bootstrap on each side of it, the OTA above it, the clock generator and bias generator
* below), at about 0.1 fF/um for Metal2-Metal4 over substrate (area and fringe); a net that a drawn
* cell carries inside itself keeps only its length outside that cell here
* bottom plates: Ms's vsw to the array's bottom-plate bus, about 120 um of Metal3 2 um wide (0.13 fF/um)
Cw_botp cs_bot_p vss 16f
Cw_botn cs_bot_n vss 16f
* top plates: the array's top-plate bus to the OTA's input pair, about 120 um of Metal4, shielded
* on both sides by vss lines (0.12 fF/um)
Cw_topp cs_top_p vss 15f
Cw_topn cs_top_n vss 15f
* OTA outputs: to Sf and Sr in the array, the test mux and the output pins to the ADC, about 300 um
* of Metal3
Cw_outp voutp vss 30f
Cw_outn voutn vss 30f
* sampling-network phases across the array, about 200 um of Metal2 each
Cw_p1 p1 vss 20f
Cw_p1e p1e vss 20f
Cw_p2 p2 vss 20f
* the bootstraps' phases, to both sides of the array, about 400 um of Metal2 each
Cw_ton ton vss 40f
Cw_tonb tonb vss 40f
Cw_tdum tdum vss 40f
Cw_tdumb tdumb vss 40f
* the CMFB's phases, about 150 um to the OTA
Cw_c1 c1 vss 15f
Cw_c2 c2 vss 15f
* the op amps' outputs to the replica and Ms's transfer gate: inside each bootstrap (cells/bootstrap.spice)
* bias lines from the bias generator, about 300 um of Metal1 (DC, decoupled or slow)
Cw_vcmi vcmi vss 30f
.ends ledsam_wires

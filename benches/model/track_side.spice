* track_side: the track-phase blocks of the whole S/H, for the model's track blocks
* (benches/model/track.sp, track_sine.sp), each of which sets its own sources sp, sn and holds the CMFB's
* gate xota.cmg from cmdc its own way. Not a subcircuit: its lines go into the deck, which first includes
* cells/bootstrap.spice and cells/ledsam.spice.
* The blocks of the whole S/H joined as in cells/ledsam.spice, with the clock phases held in track
* (p1, p1e on, p2 off; Ms's transfer gate on, Md's off): both bootstraps with their own op amps and
* bias from the bias generator, the sampler, the OTA (its CMFB by the DC equivalent, as in
* benches/ota_loop.sp), the test path off, the wire loads of the top (R14); the source behind 50 ohm a side.

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvcm vcm 0 0.6
Iiref 0 iref 10u
Vten ten 0 0
Vts1 tsel1 0 0
Vts0 tsel0 0 0
* the clock phases, held in track
Vp1 p1 0 {vddh}
Vp1e p1e 0 {vddh}
Vp2 p2 0 0
Vton ton 0 {vddh}
Vtonb tonb 0 0
Vtdum tdum 0 0
Vtdumb tdumb 0 {vddh}
Vc1 c1 0 {vddh}
Vc2 c2 0 0
Rsp sp vinp 50
Rsn sn vinn 50

XBIAS iref ten ibp_boot ibn_boot ib_ota1 ib_ota2 ib_tp vcmi vdd vddh 0 biasgen
XBP vinp cs_bot_p gp gp ton tonb tdum tdumb ibp_boot vddh 0 bootstrap
XBN vinn cs_bot_n gn gn ton tonb tdum tdumb ibn_boot vddh 0 bootstrap
XS cs_bot_p cs_bot_n cs_top_p cs_top_n voutp voutn vcm vcmi p1 p1e p2 0 sampler
XOTA cs_top_n cs_top_p voutp voutn vcm c1 c2 ib_ota1 ib_ota2 vdd vddh 0 ota
XTP voutp voutn vcm ten tsel0 tsel1 tpin ib_tp vdd vddh 0 testpath
XW cs_bot_p cs_bot_n cs_top_p cs_top_n voutp voutn p1 p1e p2 ton tonb tdum tdumb c1 c2 vcmi 0 ledsam_wires
Clp voutp 0 1p
Cln voutn 0 1p
Ctp tpin 0 20p
* the CMFB's DC equivalent (R9; as benches/ota_loop.sp)
Bcm cmdc 0 V=V(ib_ota1) + 0.5*(V(voutp)+V(voutn)) - V(vcm)

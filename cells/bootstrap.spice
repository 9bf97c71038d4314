* bootstrap: replica-biased gate drive of the input sampling switch Ms (Pan 2000, Sec. V-B), one side.
*   A level of three leaf cells (not a leaf of the sign-off; every deck .includes it before the top):
*   boot_switch (Mrep, Ms, Md, transfer gates, pull-down; drawn), boot_opamp, boot_bias.
*   The op amp forces the source vs of the replica Mrep (fixed 60 uA sink, drain at vddh) to follow
*   vin; Mrep's gate (op amp output ga = gb at the top level) drives Ms's gate through a transfer gate,
*   so Ms copies Mrep's Vgs: constant overdrive, body effect included.
* Ports: vin vsw ga gb ton tonb tdum tdumb ib vddh vss
*   vin, vsw : Ms's two sides (input behind 50 ohm, 0.3-0.9 V; the sampling cap's bottom plate).
*   ga : op amp output.  gb : drives Mrep's gate and both transfer gates. At the top level ga and gb
*        are one net; they are separate only so that a bench can break the loop there.
*   ton/tonb, tdum/tdumb : the transfer phases (boot_switch's header).  ib : 20 uA DC into the block.
* Budget (architecture): loop PM >= 55 deg in track and in hold; <= 1.6 mW at tt (1.29 mW first cut).
.subckt bootstrap vin vsw ga gb ton tonb tdum tdumb ib vddh vss
Xbias ib vs ibo vddh vss boot_bias
XOA vin vs ga ibo vddh vss boot_opamp
Xsw vin vsw gb vs ton tonb tdum tdumb vddh vss boot_switch
* wire loads between the leaf cells (R14; estimates, Metal2 0.3-1 um wide at about 0.1 fF/um, area
* and fringe to substrate): the op amp sits beside the switch row, the bias block below it
Cw_gb gb vss 8f
* gb: op amp output to Mrep's gate and the transfer gates, about 80 um of Metal2
Cw_vs vs vss 6f
* vs: replica source to the op amp's inn and the sink, about 60 um of Metal2
Cw_ibo ibo vss 4f
* ibo: op amp bias from boot_bias, about 40 um of Metal1
Cw_vin vin vss 10f
* vin: Ms's input side to the op amp's inp, about 100 um (Ms's source bus is the switch core's own)
.ends bootstrap

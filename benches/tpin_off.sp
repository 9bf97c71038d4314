Ledsam tpin_off: the tester pin's current with the test path off (R19)
* Row: tpin_off_na (<= 0.1 nA, every corner).
* The whole S/H at its DC operating point in hold (clk low), ten = 0, with the tester pin held at
* 1.2 V (mid-range of the follower's output) by a source, as a tester that drives the pin would;
* tpin_na is the magnitude of the current into the pin (tpin_signed_na: positive into the chip).
* With ten = 0 the architecture asks for zero current and a high-impedance pin: what is left is
* junction and off-state leakage.
* The operating point converges as in the noise bench: rshunt (1 Tohm from every node to ground)
* holds the nodes that only capacitors define (the CMFB gate, the top plates in hold, the dummy
* switches' gates); on the pin it draws 1.2 pA from the source, a hundredth of the row.

.include benches/lib/drive.spice
.include cells/bootstrap.spice
.include cells/ledsam.spice

.options method=gear reltol=1e-4 rshunt=1e12

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvcm vcm 0 0.6
Iiref 0 iref 10u
* logic pins low through the bench drivers: clk low (hold phase), hold, ten, tsel = 0
Vlo lo 0 0
Xdclk lo clk vdd 0 drv_clk
Xdhold lo hold vdd 0 drv_ctl
Xdten lo ten vdd 0 drv_ctl
Xdts1 lo tsel1 vdd 0 drv_ctl
Xdts0 lo tsel0 vdd 0 drv_ctl
Vsp sp 0 0.6
Vsn sn 0 0.6
Rsp sp vinp 50
Rsn sn vinn 50

XDUT vinp vinn voutp voutn clk hold ten tsel1 tsel0 tpin iref vcm vdd vddh 0 ledsam

Clp voutp 0 1p
Cln voutn 0 1p
* the tester holding the pin at 1.2 V
Vtpin tpin 0 1.2

.control
op
* i(Vtpin) is the current from tpin into the source: the current into the pin is its negative
let itp = -i(vtpin)*1e9
let tpin_na = abs(itp)
let ib_tp_na = abs(@n.xdut.xtp.xnd.nsg13_hv_nmos[ids])*1e9
echo "tpin_signed_na = $&itp"
echo "tpin_na = $&tpin_na"
echo "ib_diode_na = $&ib_tp_na"
.endc
.end

Ledsam boot_opamp_gbw: open-loop gain and gain-bandwidth product of the bootstrap op amp, on boot_opamp alone
* Rows: boot_opamp_gbw (>= 100 MHz, every corner) and boot_opamp_gbw_tt (>= 150 MHz at tt), signoff/bootstrap.toml
* (architecture: loaded GBW >= 150 MHz at tt, >= 100 MHz at ss_hot).
* The op amp as the bootstrap loads and biases it: 20 uA drawn out of ib (an ideal sink standing for
* boot_bias), inp at 0.6 V (mid input range), the output loaded by 0.2 pF (Ms's gate, 0.19 pF, and the
* transfer gates) and held at inp + 1.3 V (the replica's Vgs: gb in the circuit) by a DC-only feedback:
* inn = out - 1.3 V through 1 GH, and 1 F from inn to ground, so that the AC analysis sees the open loop.
* Prints gbw_mhz, the gain-bandwidth product |out/inp| f at 10 MHz (on the first pole's -20 dB/decade, well
* under the zero of Rz and Cc at about 130 MHz, this is gm1 / (2 pi Cc)); ugf_mhz, where |out/inp| = 1
* (past Rz's zero the gain flattens, so this is no GBW); dc_gain_db (at 10 Hz); pm_deg, 180 + the
* phase at ugf_mhz on this load alone (the loop's margin, with the replica, is boot_loop's row); out_v.

Vvddh vddh 0 {vddh}
Iib ib 0 20u
Vinp inp 0 dc 0.6 ac 1
Efb fb 0 out 0 1
Vsh fb fb2 1.3
Lbig fb2 inn 1G
Cbig inn 0 1
Cload out 0 0.2p

Xdut inp inn out ib vddh 0 boot_opamp

.control
set num_threads=1
op
let outv = v(out)
echo "out_v = $&outv"
ac dec 40 10 10G
let g = db(v(out))
let ph = 180 / pi * cph(v(out))
meas ac ugf when g=0 fall=1
meas ac phu find ph when g=0 fall=1
meas ac g10 find g at=10e6
let dcg = g[0]
let ugf_mhz = ugf / 1e6
let gbw_mhz = 10 * 10^(g10 / 20)
let pm = 180 + phu
echo "gbw_mhz = $&gbw_mhz"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dcg"
echo "pm_deg = $&pm"
.endc
.end

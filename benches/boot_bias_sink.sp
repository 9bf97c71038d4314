Ledsam boot_bias_sink: the replica's 60 uA sink over the range of vs, on boot_bias alone
* Row: boot_bias_sink_drift (signoff/bootstrap.toml; <= 0.6 %, every corner): the sink's current may
* move by at most 0.6 % while vs (the replica's source, following vin) goes 0.3 to 0.9 V, so that
* R_on(Ms) spreads <= 1 % (boot_bias.spice's budget).
* The block as the bootstrap feeds it: 20 uA into ib from vddh (an ideal source standing for the
* bias generator's pMOS mirror); ibo held at vddh - 1.0 V, the op amp's bias diode pin; vs swept.
* Prints isink_ua (at vs 0.6 V), ibo_ua (the op amp's bias, at vs 0.6 V) and
* sink_drift_pct = 100 (max - min) / min of the sink current over vs 0.3 to 0.9 V.

Vvddh vddh 0 {vddh}
Iib vddh ib 20u
Vibo ibo 0 {vddh - 1.0}
Vvs vs 0 0.6

Xdut ib vs ibo vddh 0 boot_bias

.control
set num_threads=1
option reltol=1e-6
dc Vvs 0.3 0.9 0.025
let isink = -i(Vvs)
let ibov = -i(Vibo)
let imax = vecmax(isink)
let imin = vecmin(isink)
let drift = 100 * (imax - imin) / imin
let isink_mid = 1e6 * isink[12]
let ibo_mid = 1e6 * ibov[12]
echo "isink_ua = $&isink_mid"
echo "ibo_ua = $&ibo_mid"
echo "sink_drift_pct = $&drift"
.endc
.end

Ledsam model block: the track phase's large-signal response to the sfdr deck's sine
* Used by the model's block runs (benches/cmd/model_blocks.py, for the model and sfdr benches), which
* run it through the corner's header and netlist.
* The track-phase blocks joined as in benches/model/track.sp (both bootstraps with their own op amps
* and bias, the sampler, the OTA with its CMFB by a DC equivalent, the test path off, the top's wire
* loads), the phases held in track, driven by the sfdr deck's input: 31/64 of 20 MHz (9.6875 MHz),
* 0.225 V a side about 0.6 V, behind 50 ohm a side.
* Why a transient: Ms's gate lags the input through the replica loop's op amp (about 41 mV of Vgs at
* 9.69 MHz at tt, in quadrature with the input), so Ms's on-resistance moves with dv/dt while the
* current through it is C dv/dt; their product, weighted by the level (the op amp's gain and Ms's
* body effect along the swing), is a third harmonic (the likely carrier, not measured apart) that no
* small-signal AC at a DC level can hold
* (benches/model/track.sp's tau(v) table is linear at each level). docs/design-notes.md, 2026-12-21.
* What it leaves out: the per-clock track start. Measured over 64 clocks of these blocks clocked by the
* clock generator, with an ideal hold side (design notes, 2026-12-21), the start adds a third harmonic
* of its own, already on the pins (tt, reltol 1e-5: -114.9 dBc continuous, -107.9 dBc clocked), not
* carried by the dummy Md (it stays with Md taken out); its carrier is not found yet.
* The response is periodic within a quarter of the input period from the operating point at 0.6 V
* (the loops settle in a few ns; the RC in 160 ps): the run is 1.25 periods and the record is the last
* period, from which model_blocks.py takes the harmonics of the charge on the sampling capacitors,
* (cs_bot_p - cs_top_p) - (cs_bot_n - cs_top_n), the differential that p1e's fall freezes.
* Writes track_sine.raw (time, the plates, the pins, the op amps' outputs).

.include cells/bootstrap.spice
.include cells/ledsam.spice
.options method=gear reltol=1e-4 rshunt=1e12

.param fin={31/64*20e6} amp=0.225 vcmin=0.6
.param tstep=25p tstop={1.25/fin}

* the sfdr deck's input
Vsp sp 0 sin({vcmin} {amp} {fin} 0 0 0)
Vsn sn 0 sin({vcmin} {amp} {fin} 0 0 180)
.include benches/model/track_side.spice
* the CMFB's DC equivalent's gate (cmdc, benches/model/track_side.spice) held by 10 us of RC in the
* transient (the 1e12 H inductor of the AC decks stops the transient's first step: "timestep too small" at iref)
Rcm cmdc xota.cmg 1meg
Ccm xota.cmg 0 10p

.save v(sp) v(sn) v(vinp) v(vinn) v(cs_bot_p) v(cs_bot_n) v(cs_top_p) v(cs_top_n) v(gp) v(gn)
.tran {tstep} {tstop}
.control
set num_threads=1
run
write track_sine.raw v(sp) v(sn) v(vinp) v(vinn) v(cs_bot_p) v(cs_bot_n) v(cs_top_p) v(cs_top_n) v(gp) v(gn)
.endc
.end

* drive: the chip side of Ledsam's logic pins, for the benches (R15). Not part of the IP.
*   The patch chip's clock tree ends in a buffer of sg13_lv inverters on vdd; its test controller's
*   outputs are standard-cell-sized inverters. Each pin is reached over an estimated wire (R and C,
*   a lumped pi: about 300 um of Metal2, 0.1 fF/um and 0.1 ohm/um). The ideal source on `in` is the
*   chip's internal signal (100 ps edges); `out` is the S/H's pin.
* Ports: in out vdd vss
* Table rows: tables/inv_delay.txt (lv 1u/2u inverter: 50.7 ps into 10 fF, 114 ps into 50 fF).

* clock buffer: x1 -> x4 taper into the wire and the S/H's clk pin (level shifter input and the
* CMFB phase NORs, about 10 fF): about 60 ps and 50 ps edges at tt
.subckt drv_clk in out vdd vss
xn1 m in vss vss sg13_lv_nmos w=1u l=0.13u
xp1 m in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 d m vss vss sg13_lv_nmos w=4u l=0.13u
xp2 d m vdd vdd sg13_lv_pmos w=8u l=0.13u
Cw1 d vss 15f
Rw d out 30
Cw2 out vss 15f
.ends drv_clk

* a control pin (hold, ten, tsel): a unit inverter pair, as a flip-flop's output buffer
.subckt drv_ctl in out vdd vss
xn1 m in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 m in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 d m vss vss sg13_lv_nmos w=1u l=0.13u
xp2 d m vdd vdd sg13_lv_pmos w=2u l=0.13u
Cw1 d vss 15f
Rw d out 30
Cw2 out vss 15f
.ends drv_ctl

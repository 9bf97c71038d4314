* drive_ideal: ideal stand-ins for the benches' pin drivers (benches/lib/drive.spice), with the same
* subcircuit names and ports, for the numeric checks of the benches' methods only
* (tests/test_bench_methods.py), which run without the kit's models. Not a design.
* Each is a unity buffer behind 30 ohm into 30 fF, about the real drivers' edge.
.subckt drv_clk in out vdd vss
Bb b vss V=V(in)
Rw b out 30
Cw out vss 30f
.ends drv_clk
.subckt drv_ctl in out vdd vss
Bb b vss V=V(in)
Rw b out 30
Cw out vss 30f
.ends drv_ctl

* ------------------------------------------------------------------------
* sources.spice  bench drivers for pins and bias
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- bias
* 10 uA into IBIAS from a PMOS mirror on its own supply. The reference
* current flows in a diode-connected PMOS, so the output has the real
* impedance and compliance of a long PMOS.
.subckt bias_source ibias
vsup  sup 0 {vdd}
iref  ref 0 10u
xmref ref ref sup sup sg13_lv_pmos w=2u l=1u
xmout ibias ref sup sup sg13_lv_pmos w=2u l=1u
.ends bias_source

* ---------------------------------------------------------------- static pins
* Static inputs through 1 kOhm from their own sources.
.subckt trim_pins trim0 trim1 trim2
v0 s0 0 {vdd*trim_b0}
v1 s1 0 {vdd*trim_b1}
v2 s2 0 {vdd*trim_b2}
r0 s0 trim0 1k
r1 s1 trim1 1k
r2 s2 trim2 1k
.ends trim_pins

* ------------------------------------------------------------------------
* power_switch.spice  VDDP header, its gate driver and decoupling
* ------------------------------------------------------------------------
* PD high turns the header off. The driver sits on the always-on VDD, so
* every device that is off in standby is chosen for low leakage. NMOS leak
* least at minimum length on this process, PMOS at long length.
.subckt power_switch pd vdd vddp vss

* ---------------------------------------------------------------- gate driver
xd1_p   pd_b  pd    vdd  vdd  sg13_lv_pmos w=0.3u  l=1.0u  as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; off in standby, long for leakage
xd1_n   pd_b  pd    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2_p   gate  pd_b  vdd  vdd  sg13_lv_pmos w=1.0u  l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u  ; on in standby, holds the header gate at VDD
xd2_n   gate  pd_b  vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; off in standby, minimum size leaks least

* ---------------------------------------------------------------- header
* Ten fingers of 10 um. A 10/0.5 um device passes 64 uA at 50 mV at slow
* and leaks 2.5 nA off at fast, so 100 um drops about 13 mV at 170 uA and
* leaks about 25 nA.
xhead   vddp  gate  vdd  vdd  sg13_lv_pmos w=100u l=0.5u ng=10 as=22.0p ad=19.0p ps=124.4u pd=103.8u

* ---------------------------------------------------------------- decoupling
* NMOS gate capacitance of about 28 pF carries the burst of sixteen sense
* amplifiers and their Q stages as the sense timer's sharp SAE fires them,
* since the header alone would let VDDP fall by more than 100 mV. Half of
* it let VDDP fall 70 mV at fast against the plan's 50 mV. L of 2 um keeps
* the channel time constant near 15 ps. The decoupling collapses with VDDP
* in standby, so its gate leakage costs nothing there.
xdecap  vss   vddp  vss  vss  sg13_lv_nmos w=1120u l=2.0u ng=112 as=217.6p ad=212.8p ps=1203.6u pd=1162.8u  ; 2240 um2, 12.8 fF/um2

* ---------------------------------------------------------------- wire loads
cw_gate gate  vss 4f    ; 20 um x 0.2 fF/um along the header fingers
.ends power_switch

power_switch_off  header and driver current from VDD in standby
* ------------------------------------------------------------------------
* power_switch_off.sp  off current of the VDDP header with PD high
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5

* ---------------------------------------------------------------- switch
* PD is high from the start. The gated domain is replaced by 1 kOhm to VSS,
* which holds VDDP near ground, so the header sees the whole supply across
* it as in the deepest standby.
vpd  pd_src 0 {vdd}
rpd  pd_src pd 100
xsw  pd vdd vddp 0 power_switch
rdom vddp 0 1k

.save v(vddp) i(vsupply)
.tran 1n 200n

.control
run
meas tran supply_na avg i(vsupply) from=150n to=200n
meas tran vddp_level avg v(vddp) from=150n to=200n
let off_na = -supply_na * 1e9
let vddp_uv = vddp_level * 1e6
echo "off_current_na = $&off_na"
echo "vddp_standby_uv = $&vddp_uv"
rusage time
.endc
.end

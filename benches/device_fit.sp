device_fit: square-law parameters of the cell devices for the static read model
* ------------------------------------------------------------------------
* device_fit.sp  square-law fit of the cell devices
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- devices
* nmos at the access size, pmos at the pull-up size
xn dn gn sn bn sg13_lv_nmos w=0.30u l=0.13u
xp dp gp sp bp sg13_lv_pmos w=0.15u l=0.30u
vdn dn 0 {vdd}
vgn gn 0 {vdd}
vsn sn 0 0
vbn bn 0 0
vdp dp 0 0
vgp gp 0 0
vsp sp 0 {vdd}
vbp bp 0 {vdd}
.csparam supply = {vdd}

.control
* Results are kept in shell variables because every op starts a new plot.
* ---------------------------------------------------------------- nmos saturation
* Threshold by extrapolating sqrt(Id) between gate overdrives of 0.75 and
* 0.95 V with the drain at the supply, for source raised by 0, 0.3, 0.6 V.
foreach vs 0 0.3 0.6
  alter vsn dc = $vs
  let vg1 = $vs + 0.75
  let vg2 = $vs + 0.95
  alter vgn dc = vg1
  op
  let i1 = -i(vdn)
  set i1 = "$&i1"
  alter vgn dc = vg2
  op
  let i2 = -i(vdn)
  let slope = (sqrt(i2) - sqrt($i1)) / 0.2
  let vt = 0.95 - sqrt(i2) / slope
  let ksat = 2 * slope * slope / (0.30 / 0.13)
  set vt_$vs = "$&vt"
  set ksat_$vs = "$&ksat"
end

* ---------------------------------------------------------------- nmos linear
alter vsn dc = 0
alter vgn dc = supply
alter vdn dc = 0.05
op
let ilin = -i(vdn)
let klin = ilin / ((0.30 / 0.13) * (supply - $vt_0 - 0.025) * 0.05)
set klin = "$&klin"

* ---------------------------------------------------------------- pmos saturation
alter vgp dc = supply - 0.75
op
let j1 = -i(vsp)
set j1 = "$&j1"
alter vgp dc = supply - 0.95
op
let j2 = -i(vsp)
let pslope = (sqrt(j2) - sqrt($j1)) / 0.2
let vtp = 0.95 - sqrt(j2) / pslope
let kpsat = 2 * pslope * pslope / (0.15 / 0.30)

* ---------------------------------------------------------------- figures
* Body factor with 2 phi_F held at 0.8 V, the mean over the two raised sources
let phi2 = 0.8
let gamma = (($vt_0.3 - $vt_0) / (sqrt(phi2 + 0.3) - sqrt(phi2)) + ($vt_0.6 - $vt_0) / (sqrt(phi2 + 0.6) - sqrt(phi2))) / 2
let nvt0 = $vt_0
let nksat = $ksat_0 * 1e6
let nklin = $klin * 1e6
let pksat = kpsat * 1e6
echo "nmos_vt0_v = $&nvt0"
echo "nmos_gamma = $&gamma"
echo "nmos_kp_sat_uav2 = $&nksat"
echo "nmos_kp_lin_uav2 = $&nklin"
echo "pmos_vt0_v = $&vtp"
echo "pmos_kp_sat_uav2 = $&pksat"
.endc
.end

device_fit: square-law parameters of the cell devices for the static read model
* ------------------------------------------------------------------------
* device_fit.sp  square-law fit of the cell devices
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- devices
* Sizes of cells/halfcell.spice: access, pull-down and pull-up
xax  dax  gax  sax  0   sg13_lv_nmos w=0.30u l=0.13u
xpd  dpd  gpd  0    0   sg13_lv_nmos w=0.15u l=0.13u
xpu  dpu  gpu  spu  spu sg13_lv_pmos w=0.15u l=0.40u
vdax dax 0 {vdd}
vgax gax 0 {vdd}
vsax sax 0 0
vdpd dpd 0 {vdd}
vgpd gpd 0 {vdd}
vdpu dpu 0 0
vgpu gpu 0 0
vspu spu 0 {vdd}
.csparam supply = {vdd}

.control
* Results are kept in shell variables because every op starts a new plot.
* Thresholds come from extrapolating sqrt(Id) between gate overdrives of
* 0.75 and 0.95 V in saturation, with the drain at the supply.

* ---------------------------------------------------------------- access, source raised by 0, 0.3, 0.6 V
foreach vs 0 0.3 0.6
  alter vsax dc = $vs
  let vg1 = $vs + 0.75
  let vg2 = $vs + 0.95
  alter vgax dc = vg1
  op
  let i1 = -i(vdax)
  set i1 = "$&i1"
  alter vgax dc = vg2
  op
  let i2 = -i(vdax)
  let slope = (sqrt(i2) - sqrt($i1)) / 0.2
  let vt = 0.95 - sqrt(i2) / slope
  let ksat = 2 * slope * slope / (0.30 / 0.13)
  set vt_$vs = "$&vt"
  set ksat_$vs = "$&ksat"
end

* ---------------------------------------------------------------- pull-down, saturation and linear
alter vgpd dc = 0.75
op
let i1 = -i(vdpd)
set i1 = "$&i1"
alter vgpd dc = 0.95
op
let i2 = -i(vdpd)
let slope = (sqrt(i2) - sqrt($i1)) / 0.2
let vt = 0.95 - sqrt(i2) / slope
let ksat = 2 * slope * slope / (0.15 / 0.13)
set pd_vt = "$&vt"
set pd_ksat = "$&ksat"
alter vgpd dc = supply
alter vdpd dc = 0.05
op
let ilin = -i(vdpd)
let klin = ilin / ((0.15 / 0.13) * (supply - $pd_vt - 0.025) * 0.05)
set pd_klin = "$&klin"

* ---------------------------------------------------------------- pull-up, saturation
alter vgpu dc = supply - 0.75
op
let j1 = -i(vspu)
set j1 = "$&j1"
alter vgpu dc = supply - 0.95
op
let j2 = -i(vspu)
let pslope = (sqrt(j2) - sqrt($j1)) / 0.2
let vtp = 0.95 - sqrt(j2) / pslope
let kpsat = 2 * pslope * pslope / (0.15 / 0.40)

* ---------------------------------------------------------------- figures
* Body factor with 2 phi_F held at 0.8 V, the mean over the two raised sources
let phi2 = 0.8
let gamma = (($vt_0.3 - $vt_0) / (sqrt(phi2 + 0.3) - sqrt(phi2)) + ($vt_0.6 - $vt_0) / (sqrt(phi2 + 0.6) - sqrt(phi2))) / 2
let access_vt = $vt_0
let access_k = $ksat_0 * 1e6
let pull_down_vt = $pd_vt
let pull_down_k = $pd_klin * 1e6
let pull_down_ks = $pd_ksat * 1e6
let pull_up_k = kpsat * 1e6
echo "access_vt0_v = $&access_vt"
echo "access_gamma = $&gamma"
echo "access_kp_sat_uav2 = $&access_k"
echo "pull_down_vt0_v = $&pull_down_vt"
echo "pull_down_kp_lin_uav2 = $&pull_down_k"
echo "pull_down_kp_sat_uav2 = $&pull_down_ks"
echo "pull_up_vt0_v = $&vtp"
echo "pull_up_kp_sat_uav2 = $&pull_up_k"
.endc
.end

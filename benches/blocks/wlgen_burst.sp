wlgen_burst  rail sag and recovery over the bursts of macro_rw
* ------------------------------------------------------------------------
* wlgen_burst.sp  rail over back-to-back writes and reads
* ------------------------------------------------------------------------
.include benches/lib/sources.spice
.include benches/lib/trim.spice
.include benches/blocks/wlgen_load.spice

* ---------------------------------------------------------------- supply and pins
vdd    vdd    0  {vdd}
vcells vddc   0  {vdd}
xbias  ibias  bias_source
xtrim  trim0  trim1  trim2  trim_pins
vpd    pdsrc  0  0
rpd    pdsrc  pd  1k

* ---------------------------------------------------------------- access pattern
* As in macro_rw: sixteen writes, sixteen reads, sixteen writes and sixteen
* reads at 100 MHz from 100 ns. A write opens its row 2.0 ns after the
* launch for 2.5 ns, and a read opens its row and the replica row 0.8 ns
* after it for 0.5 ns, as macro_rw's wave file shows at typical (2.39 and
* 0.46 ns above half the rail).
.param first  = 100n
.param period = 10n
.param group  = 160n
vrow     row0   0      {vdd}
vwrite1  row1   row0   pulse(0 {-vdd} {first + 1.975n}             50p 50p 2.45n {period} 16)
vread1   row2   row1   pulse(0 {-vdd} {first + group + 0.775n}     50p 50p 0.45n {period} 16)
vwrite2  row3   row2   pulse(0 {-vdd} {first + 2 * group + 1.975n} 50p 50p 2.45n {period} 16)
vread2   row4   row3   pulse(0 {-vdd} {first + 3 * group + 0.775n} 50p 50p 0.45n {period} 16)
rrow     row4   row    100

vrep     rep0   0      {vdd}
vrread1  rep1   rep0   pulse(0 {-vdd} {first + group + 0.775n}     50p 50p 0.45n {period} 16)
vrread2  rep2   rep1   pulse(0 {-vdd} {first + 3 * group + 0.775n} 50p 50p 0.45n {period} 16)
rrep     rep2   rep    100

* ---------------------------------------------------------------- generator and load
xgen   ibias  trim0  trim1  trim2  pd  vwl  vdd  0  wl_generator
xload  vwl    row    rep    vddc  0  wlgen_rows

.csparam first_s  = {first}
.csparam period_s = {period}

.control
save v(vwl)
tran 0.1n 750n 0 0.2n
let index = vector(length(time))

* ---------------------------------------------------------------- idle level and end of run
* The run ends 10 ns after the last launch, as macro_rw does.
let t_end = first_s + 64 * period_s
let i0 = vecmax(index * (time lt first_s))
let idle = v(vwl)[i0] + (first_s - time[i0]) / (time[i0 + 1] - time[i0]) * (v(vwl)[i0 + 1] - v(vwl)[i0])
let i0 = vecmax(index * (time lt t_end))
let rail_end = v(vwl)[i0] + (t_end - time[i0]) / (time[i0 + 1] - time[i0]) * (v(vwl)[i0 + 1] - v(vwl)[i0])
let recovery = abs(rail_end - idle) / 1m
let after = (time ge first_s) and (time le t_end)
let sag = (idle - vecmin(v(vwl) + 10 * (1 - after))) / 1m

* ---------------------------------------------------------------- droop within each cycle
let droop = 0
let cycle = 0
while cycle < 64
  let start = first_s + cycle * period_s
  let i0 = vecmax(index * (time lt start))
  let at_launch = v(vwl)[i0] + (start - time[i0]) / (time[i0 + 1] - time[i0]) * (v(vwl)[i0 + 1] - v(vwl)[i0])
  let inside = (time ge start) and (time lt start + period_s)
  let fall = (at_launch - vecmin(v(vwl) + 10 * (1 - inside))) / 1m
  if fall > droop
    let droop = fall
  end
  let cycle = cycle + 1
end

echo "rail_droop_mv = $&droop"
echo "rail_sag_mv = $&sag"
echo "rail_recovery_error_mv = $&recovery"
wrdata wlgen_burst_rail.txt v(vwl)
.endc
.end

sense_offset  input offset of the sense amplifier
* ------------------------------------------------------------------------
* sense_offset.sp  decision threshold by bisection, both prior states
* ------------------------------------------------------------------------

.include benches/lib/array_loads.spice

* ---------------------------------------------------------------- supplies
vsupply   vdd      0 {vdd}
vsupply_p vddp_src 0 {vdd}
rvddp     vddp_src vddp 20
cvddp     vddp     0    1p

* ---------------------------------------------------------------- bitlines
* The lines are 20 fF each, precharged by the real precharge cell and left
* floating for each decision, so the kickback acts as in the column. The
* split is injected through 10 fF after the precharge lets go: a first
* decision on the prior split sets Q, and the second one is under test.
cbl     bl  0 20f
cblb    blb 0 20f
vpre_n  pre_n_src 0 PULSE(0 {vdd} 0.2n 50p 50p 0.8n 1.7n)
rpre_n  pre_n_src pre_n 500
xpre    bl blb pre_n vdd precharge
vprior  prior 0 0.2
vtest   test  0 0
vgate   gate  0 PULSE(0 1 0.28n 30p 30p 0.7n 1.7n)
binj_p  inject_p 0 v =  0.5*v(gate)*(time < 1.45n ? v(prior) : v(test))
binj_n  inject_n 0 v = -0.5*v(gate)*(time < 1.45n ? v(prior) : v(test))
ccbl    inject_p bl  10f
ccblb   inject_n blb 10f

* ---------------------------------------------------------------- sense enable
* SAE has the macro's edge: the sense timer fires on a replica bitline that
* falls in 0.2 ns and drives the line across the array, each drawn column's
* part of it and the SAE gates of fifteen more amplifiers.
vrbl    rbl_src 0 PULSE({vdd} 0 0.3n 0.2n 50p 0.7n 1.7n)
rrbl    rbl_src rbl 100
crbl    rbl 0 16f
vsen    sen_src 0 PULSE(0 {vdd} 0.1n 50p 50p 0.85n 1.7n)
xsen    sae_en sen_src vddp 0 sg13g2_buf_1
xtimer  rbl sae_en sae sae_n vddp 0 sense_timer
cw_sae  sae 0 {c_phase_route + 16 * c_sae_column}
xtail   0    sae 0    0    sg13_lv_nmos w=30u l=0.13u ng=15
xreset  vddp sae vddp vddp sg13_lv_pmos w=45u l=0.13u ng=45

* ---------------------------------------------------------------- amplifier
xsense  bl blb sae q vddp 0 sense_amp
cq      q 0 10f
xload   q_next q vddp 0 sg13g2_inv_1

.save v(bl) v(blb) v(sae) v(xsense.left) v(xsense.right)
.csparam vdd_value = {vdd}

* ---------------------------------------------------------------- measure
.control
* The threshold is the split at which the second decision changes sign,
* searched on the injected step (about 0.3 of it reaches the lines) and read
* on the lines as SAE starts to rise
foreach prior_step 0.2 -0.2
  alter vprior dc = $prior_step
  let low = -0.5
  let high = 0.5
  let step = 0
  while step lt 12
    let middle = (low + high)/2
    alter vtest dc = middle
    tran 5p 2.55n 0 10p
    let count = length(time)
    let index = vector(count)
    let flag = (time gt 2n)*(v(sae) gt 0.1*vdd_value)
    let start = vecmin(index + count*(flag eq 0))
    let split = v(bl)[$&start] - v(blb)[$&start]
    let outcome = v(xsense.right)[count - 1] - v(xsense.left)[count - 1]
    if outcome gt 0
      let high = middle
    else
      let low = middle
    end
    set gain = $&split
    set applied = $&middle
    destroy all
    let step = step + 1
  end
  let gain = $gain/$applied
  let threshold = gain*(low + high)/2
  if abs(low + high) gt 0.99
    echo "error: no threshold inside the search range"
    quit 1
  end
  if $prior_step gt 0
    set after_one = $&threshold
  else
    set after_zero = $&threshold
  end
end

let after_one = $after_one
let after_zero = $after_zero
let offset_mv = 500*(after_one + after_zero)
let hysteresis_mv = 1000*(after_one - after_zero)
echo "thresholds $&after_one V after Q = 1, $&after_zero V after Q = 0"
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "hysteresis_mv = $&hysteresis_mv"
rusage time
.endc

.end

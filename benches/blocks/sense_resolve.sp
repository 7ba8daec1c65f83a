sense_resolve  sense amplifier decision on 50 mV
* ------------------------------------------------------------------------
* sense_resolve.sp  resolve time and Q delay on a 50 mV split
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vsupply_p vddp_src 0 {vdd}
rvddp     vddp_src vddp 20
cvddp     vddp     0    1p

* ---------------------------------------------------------------- bitlines
* Each bitline is 20 fF fed through 10 kOhm, so the line floats during the
* decision as in the column. SAE stays low for 2 ns (ten time constants),
* so the kickback of one decision has decayed before the next. The split
* changes sign while SAE is low: the first decision sets Q to 0, and the
* next two must move it to 1 and back to 0.
vbl     bl_src  0 {vdd}
vblb    blb_src 0 PWL(0 {vdd + 0.05} 2.2n {vdd + 0.05} 2.4n {vdd - 0.05}
+                   5.2n {vdd - 0.05} 5.4n {vdd + 0.05})
rbl     bl_src  bl  10k
rblb    blb_src blb 10k
cbl     bl  0 20f
cblb    blb 0 20f

* ---------------------------------------------------------------- sense enable
vsae    sae_src 0 PULSE(0 {vdd} 1n 50p 50p 0.95n 3n)
rsae    sae_src sae 500

* ---------------------------------------------------------------- amplifier
xsense  bl blb sae q vddp 0 sense_amp
cq      q 0 10f
xload   q_next q vddp 0 sg13g2_inv_1

.save v(sae) v(q) v(bl) v(blb) v(xsense.left) v(xsense.right)
.csparam vdd_value = {vdd}

* ---------------------------------------------------------------- measure
.control
tran 2p 8.2n 0 5p

let count = length(time)
let index = vector(count)
let half = vdd_value/2

* Resolved once the outputs are apart by half the supply

let flag = (time gt 3.5n)*(v(sae) gt half)
let i = vecmin(index + count*(flag eq 0))
let t_sae_one = time[$&i]
let split_one = v(bl)[$&i] - v(blb)[$&i]
let flag = (time gt 6.5n)*(v(sae) gt half)
let i = vecmin(index + count*(flag eq 0))
let t_sae_zero = time[$&i]
let split_zero = v(blb)[$&i] - v(bl)[$&i]

let flag = (time gt t_sae_one)*((v(xsense.right) - v(xsense.left)) gt half)
let i = vecmin(index + count*(flag eq 0))
let resolve_one = time[$&i] - t_sae_one
let flag = (time gt t_sae_one)*(v(q) gt half)
let i = vecmin(index + count*(flag eq 0))
let q_one = time[$&i] - t_sae_one
let flag = (time gt t_sae_zero)*((v(xsense.left) - v(xsense.right)) gt half)
let i = vecmin(index + count*(flag eq 0))
let resolve_zero = time[$&i] - t_sae_zero
let flag = (time gt t_sae_zero)*(v(q) lt half)
let i = vecmin(index + count*(flag eq 0))
let q_zero = time[$&i] - t_sae_zero

let split_one_mv = 1000*split_one
let split_zero_mv = 1000*split_zero
echo "split at SAE $&split_one_mv mV and $&split_zero_mv mV"
let resolve1_ps = 1e12*resolve_one
let resolve0_ps = 1e12*resolve_zero
let q_delay1_ps = 1e12*q_one
let q_delay0_ps = 1e12*q_zero
echo "resolve1_ps = $&resolve1_ps"
echo "resolve0_ps = $&resolve0_ps"
echo "q_delay1_ps = $&q_delay1_ps"
echo "q_delay0_ps = $&q_delay0_ps"
rusage time
.endc

.end

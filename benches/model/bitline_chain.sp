bitline_chain  sense timer's response to the model's replica bitline
* ------------------------------------------------------------------------
* bitline_chain.sp  SAE time from a modelled replica bitline
* ------------------------------------------------------------------------
* scripts/model_bitline.py adds vrbl, the replica bitline that the model
* predicts, as a PWL source on rbl. SAE drives sixteen amplifiers' SAE gates
* and the line across the array.
.include benches/lib/array_loads.spice

* ---------------------------------------------------------------- timer
vddp   vddp   0 {vdd}
vsen   sae_en 0 {vdd}
xtimer rbl sae_en sae sae_n vddp 0 sense_timer

* ---------------------------------------------------------------- SAE line
cw_sae sae 0 {c_phase_route + 16 * c_sae_column}
xtail  0    sae 0    0    sg13_lv_nmos w=32u l=0.13u ng=16
xreset vddp sae vddp vddp sg13_lv_pmos w=48u l=0.13u ng=48
.csparam half = {vdd/2}

.control
tran 2p 6n 0 20p
meas tran t_sense when v(sae) = half rise = 1
echo "t_sense_s = $&t_sense"
.endc

.end

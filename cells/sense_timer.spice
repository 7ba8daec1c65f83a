* ------------------------------------------------------------------------
* sense_timer.spice  SAE from the replica bitline's fall
* ------------------------------------------------------------------------
* SAE rises once RBL has fallen through the trip inverter while SAE_EN is
* high, and falls with SAE_EN. sae_n also closes the read row. At slow the
* trip inverter swings only once RBL is near 0.45 V, with both devices near
* threshold, so the chain behind it is kept short. Every wide device is
* fingered, because the kit's model gives one 60 um finger a quarter of the
* current of ten 6 um ones.
.subckt sense_timer rbl sae_en sae sae_n vddp vss

* ---------------------------------------------------------------- trip inverter
xtp    trip   rbl    vddp   vddp sg13_lv_pmos w=3.0u l=0.13u ng=2 as=0.51p ad=0.57p ps=3.68u pd=6.76u  $ strong pull-up lifts the threshold
xtn    trip   rbl    vss    vss  sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- enable
xep1   sae_n  trip   vddp   vddp sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.41p ad=0.46p ps=3.08u pd=5.56u
xep2   sae_n  sae_en vddp   vddp sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.41p ad=0.46p ps=3.08u pd=5.56u
xen1   sae_n  trip   mid    vss  sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.24p ad=0.46p ps=2.80u pd=5.56u  $ drives the SAE driver and the row gate
xen2   mid    sae_en vss    vss  sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.41p ad=0.24p ps=3.08u pd=2.80u

* ---------------------------------------------------------------- SAE driver
* Sixteen amplifiers and the line across the array, about 200 fF. SAE
* rises in 240 ps at slow (10 to 90 %), against 590 ps from the buf_4 that
* drove it before. A sharper edge raised the sense offset sigma at slow from
* 11.4 mV to 12.4 mV (12 um), and every read charges the driver's own gates:
* 32 um and 12 um cost 3.7 uW more at typical than 20 um and 8 um. SAE falls
* only at the step 4 edge, so the NMOS stays small.
xdp    sae    sae_n  vddp   vddp sg13_lv_pmos w=8u  l=0.13u ng=4 as=1.36p ad=1.36p ps=11.4u pd=11.4u
xdn    sae    sae_n  vss    vss  sg13_lv_nmos w=3u  l=0.13u ng=2 as=0.51p ad=0.57p ps=3.68u pd=6.76u
.ends sense_timer

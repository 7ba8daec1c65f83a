* ------------------------------------------------------------------------
* sense_amp.spice  StrongARM sense amplifier with SR latch
* ------------------------------------------------------------------------
* While SAE is low every inner node is reset to VDDP and the NAND latch holds
* Q through its keeper. Only NMOS gates touch the bitlines, because VDDP
* collapses in standby while the bitlines stay at VDD.
.subckt sense_amp bl blb sae q vddp vss

* ---------------------------------------------------------------- StrongARM
xtail  tail    sae   vss     vss  sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=4.38u         $ fast discharge at slow
xinl   left_d  bl    tail    vss  sg13_lv_nmos w=4.0u l=0.13u ng=2 as=0.76p ad=1.36p ps=4.76u pd=6.72u  $ input pair, area for offset, about 6 fF on each bitline
xinr   right_d blb   tail    vss  sg13_lv_nmos w=4.0u l=0.13u ng=2 as=0.76p ad=1.36p ps=4.76u pd=6.72u
xnl    left    right left_d  vss  sg13_lv_nmos w=2.0u l=0.26u as=0.38p ad=0.68p ps=4.38u pd=4.68u         $ long for matching
xnr    right   left  right_d vss  sg13_lv_nmos w=2.0u l=0.26u as=0.38p ad=0.68p ps=4.38u pd=4.68u
xpl    left    right vddp    vddp sg13_lv_pmos w=2.0u l=0.26u as=0.38p ad=0.38p ps=4.38u pd=4.38u         $ long for matching
xpr    right   left  vddp    vddp sg13_lv_pmos w=2.0u l=0.26u as=0.38p ad=0.38p ps=4.38u pd=4.38u

* The reset devices still load the pair while SAE rises, so it amplifies
* before the latch takes over. Wider ones lower the offset a little more,
* but they load SAE in all sixteen columns, and every read charges them:
* 1 um and 0.5 um keep the offset sigma at 11.2 mV at slow with the
* macro's SAE edge and save 6.8 uW at typical against 2 um and 1 um.
xrl    left    sae   vddp    vddp sg13_lv_pmos w=1.0u l=0.13u as=0.19p ad=0.34p ps=1.38u pd=2.68u
xrr    right   sae   vddp    vddp sg13_lv_pmos w=1.0u l=0.13u as=0.19p ad=0.34p ps=1.38u pd=2.68u
xrdl   left_d  sae   vddp    vddp sg13_lv_pmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.88u pd=1.68u
xrdr   right_d sae   vddp    vddp sg13_lv_pmos w=0.5u l=0.13u as=0.095p ad=0.17p ps=0.88u pd=1.68u

* ---------------------------------------------------------------- NAND latch
* The NMOS gated by left or right sits at the foot of its stack, so its
* source and drain stay at VSS whatever Q holds. With the stack the other
* way round, the inverted channel loads only one side and adds an offset
* of tens of mV towards the last Q.
xsp1   hold    left    vddp    vddp sg13_lv_pmos w=0.45u l=0.13u as=0.09p ad=0.09p ps=1.28u pd=1.28u  $ kept small, its drain follows Q
xsp2   hold    hold_n  vddp    vddp sg13_lv_pmos w=0.30u l=0.13u as=0.06p ad=0.06p ps=0.98u pd=0.98u
xsn1   hold    hold_n  set_mid vss  sg13_lv_nmos w=0.30u l=0.13u as=0.06p ad=0.10p ps=0.98u pd=1.28u
xsn2   set_mid left    vss     vss  sg13_lv_nmos w=0.30u l=0.13u as=0.10p ad=0.06p ps=1.28u pd=0.98u
xrp1   hold_n  right   vddp    vddp sg13_lv_pmos w=0.45u l=0.13u as=0.09p ad=0.09p ps=1.28u pd=1.28u
xrp2   hold_n  hold    vddp    vddp sg13_lv_pmos w=0.30u l=0.13u as=0.06p ad=0.06p ps=0.98u pd=0.98u
xrn1   hold_n  hold    rst_mid vss  sg13_lv_nmos w=0.30u l=0.13u as=0.06p ad=0.10p ps=0.98u pd=1.28u
xrn2   rst_mid right   vss     vss  sg13_lv_nmos w=0.30u l=0.13u as=0.10p ad=0.06p ps=1.28u pd=0.98u

* ---------------------------------------------------------------- Q stage
* While SAE is high Q follows the StrongARM itself: left falling pulls Q up
* through xqp, right falling pulls it down through its inverter and xqn. qd
* is the mirror image, so that left and right carry the same devices in the
* same bias; a Q stage on one side alone shifted the decision by 55 mV at
* fast. In reset left and right sit at VDDP and every driver is off.
xqp    q       left    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.20p ad=0.23p ps=2.56u pd=3.58u  $ Q wire and next stage, sized for power
xdp    qd      right   vddp    vddp sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.20p ad=0.23p ps=2.56u pd=3.58u
xlip   left_b  left    vddp    vddp sg13_lv_pmos w=0.9u l=0.13u as=0.31p ad=0.31p ps=2.48u pd=2.48u
xlin   left_b  left    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xrip   right_b right   vddp    vddp sg13_lv_pmos w=0.9u l=0.13u as=0.31p ad=0.31p ps=2.48u pd=2.48u
xrin   right_b right   vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xqn    q       right_b vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xdn    qd      left_b  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

* ---------------------------------------------------------------- keepers
* Long and narrow, so the Q stage overrides them before the latch turns
xkqp   q       hold_n  vddp    vddp sg13_lv_pmos w=0.3u l=0.26u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xkqn   q       hold_n  vss     vss  sg13_lv_nmos w=0.3u l=0.26u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xkdp   qd      hold    vddp    vddp sg13_lv_pmos w=0.3u l=0.26u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xkdn   qd      hold    vss     vss  sg13_lv_nmos w=0.3u l=0.26u as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends sense_amp

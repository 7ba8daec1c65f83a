* ------------------------------------------------------------------------
* wl_driver.spice  wordline driver inverter on the VWL rail
* ------------------------------------------------------------------------
* The PMOS source and n-well sit on VWL, so the selected wordline rises to
* the underdriven rail. The gate swings to VDDP, above VWL, which holds the
* PMOS of every unselected row firmly off.
.subckt wl_driver in wl vwl vss
xp wl in vwl vwl sg13_lv_pmos w=5.0u l=0.13u ng=2 as=1.70p ad=0.95p ps=11.36u pd=5.76u  ; 16 drawn cells and their wiring, drain shared by both fingers
xn wl in vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2 as=0.34p ad=0.38p ps=2.68u pd=4.38u  ; closes the read row soon after SAE, which stops the bitlines
.ends wl_driver

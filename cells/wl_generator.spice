* ------------------------------------------------------------------------
* wl_generator.spice  replica-tracking wordline rail generator
* ------------------------------------------------------------------------
.subckt wl_generator ibias trim0 trim1 trim2 pd vwl vdd vss

* ---------------------------------------------------------------- power-down logic
xpdi_p  pdb   pd    vdd  vdd  sg13_lv_pmos w=0.5u l=0.5u  as=0.170p ad=0.170p ps=1.68u pd=1.68u   ; long L for standby leakage
xpdi_n  pdb   pd    vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum, leaks least
xpdb_p  pdx   pdb   vdd  vdd  sg13_lv_pmos w=1.0u l=0.5u  as=0.340p ad=0.340p ps=2.68u pd=2.68u   ; drives header and clamp gates
xpdb_n  pdx   pdb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum, off in standby

* ---------------------------------------------------------------- bias input and mirror
* The mirror's 27 unit fingers stand apart in one interdigitated row, so
* each carries the junctions of a lone 1u/1u device.
xbsw_n  ibias pdb   bias vss  sg13_lv_nmos w=2u l=0.13u   as=0.680p ad=0.680p ps=4.68u pd=4.68u   ; series switch, carries IBIAS at 0.9 V
xbsw_p  ibias pdx   bias vdd  sg13_lv_pmos w=1u l=0.2u    as=0.340p ad=0.340p ps=2.68u pd=2.68u   ; series switch, L=0.2 for leakage
xbclamp bias  pdx   vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; grounds the mirror gates

xbdiode bias  bias  vss  vss  sg13_lv_nmos w=10u l=1u ng=10 as=3.400p ad=3.400p ps=26.8u pd=26.8u  ; 10 unit fingers of 1u/1u at 1 uA
xrsink  vrep  bias  vss  vss  sg13_lv_nmos w=9u  l=1u ng=9  as=3.060p ad=3.060p ps=24.1u pd=24.1u  ; 9 units, holds the static budget at fast
xtail1  sink  bias  vss  vss  sg13_lv_nmos w=1u  l=1u ng=1  as=0.340p ad=0.340p ps=2.68u pd=2.68u  ; 1 unit of the tail's 2
xosink  vwl   bias  vss  vss  sg13_lv_nmos w=7u  l=1u ng=7  as=2.380p ad=2.380p ps=18.8u pd=18.8u  ; 7 units, near 10 uA at the rail
xtail2  sink  bias  vss  vss  sg13_lv_nmos w=1u  l=1u ng=1  as=0.340p ad=0.340p ps=2.68u pd=2.68u  ; drawn beside the tail switch

* ---------------------------------------------------------------- replica
* The headers cut the replica and ladder from VDD in standby. Without them
* vrep rises to VDD, and the wide sink leaks near 10 nA/um at fast because
* long lv NMOS devices leak more than short ones.
xhrep   rtop  pdx   vdd  vdd  sg13_lv_pmos w=2u   l=0.5u  as=0.680p ad=0.680p ps=4.68u pd=4.68u   ; drop does not reach vrep
xrep    rtop  vdd   vrep vss  sg13_lv_nmos w=0.30u l=0.13u as=0.045p ad=0.045p ps=0.6u pd=0.6u   ; copy of halfcell xax, 0.30/0.13

* ---------------------------------------------------------------- ladder
* 29 units of 25 kOhm from ltop to vrep. Tap k sits 4 + k units below ltop,
* so a0 = 4/29 and the step is 1/29 of V_REP. Move the tap names to change them.
xhlad   ltop  pdx   vdd  vdd  sg13_lv_pmos w=4u   l=0.5u  as=1.360p ad=1.360p ps=8.68u pd=8.68u   ; 1 uA, few mV drop
xrdum1  ltop  ltop  vss  rppd w=0.5u l=48u
xr01    ltop  l1    vss  rppd w=0.5u l=48u
xr02    l1    l2    vss  rppd w=0.5u l=48u
xr03    l2    l3    vss  rppd w=0.5u l=48u
xr04    l3    l4    vss  rppd w=0.5u l=48u
xr05    l4    l5    vss  rppd w=0.5u l=48u
xr06    l5    l6    vss  rppd w=0.5u l=48u
xr07    l6    l7    vss  rppd w=0.5u l=48u
xr08    l7    l8    vss  rppd w=0.5u l=48u
xr09    l8    l9    vss  rppd w=0.5u l=48u
xr10    l9    l10   vss  rppd w=0.5u l=48u
xr11    l10   l11   vss  rppd w=0.5u l=48u
xr12    l11   l12   vss  rppd w=0.5u l=48u
xr13    l12   l13   vss  rppd w=0.5u l=48u
xr14    l13   l14   vss  rppd w=0.5u l=48u
xr15    l14   l15   vss  rppd w=0.5u l=48u
xr16    l15   l16   vss  rppd w=0.5u l=48u
xr17    l16   l17   vss  rppd w=0.5u l=48u
xr18    l17   l18   vss  rppd w=0.5u l=48u
xr19    l18   l19   vss  rppd w=0.5u l=48u
xr20    l19   l20   vss  rppd w=0.5u l=48u
xr21    l20   l21   vss  rppd w=0.5u l=48u
xr22    l21   l22   vss  rppd w=0.5u l=48u
xr23    l22   l23   vss  rppd w=0.5u l=48u
xr24    l23   l24   vss  rppd w=0.5u l=48u
xr25    l24   l25   vss  rppd w=0.5u l=48u
xr26    l25   l26   vss  rppd w=0.5u l=48u
xr27    l26   l27   vss  rppd w=0.5u l=48u
xr28    l27   l28   vss  rppd w=0.5u l=48u
xr29    l28   vrep  vss  rppd w=0.5u l=48u
xrdum2  vrep  vrep  vss  rppd w=0.5u l=48u

* ---------------------------------------------------------------- trim decode
xt0i_p  trim0b trim0 vdd vdd  sg13_lv_pmos w=0.3u l=0.3u  as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; long L for leakage
xt0i_n  trim0b trim0 vss vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt1i_p  trim1b trim1 vdd vdd  sg13_lv_pmos w=0.3u l=0.3u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt1i_n  trim1b trim1 vss vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt2i_p  trim2b trim2 vdd vdd  sg13_lv_pmos w=0.3u l=0.3u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt2i_n  trim2b trim2 vss vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------- tap select
* Minimum transmission gates. The buffer input draws no DC current, so their
* resistance sets only the input pole. Pair outputs share one diffusion.
xs0a_n  l4   trim0b s00 vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.76u
xs0a_p  l4   trim0  s00 vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.76u
xs0b_n  l5   trim0  s00 vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.76u
xs0b_p  l5   trim0b s00 vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.76u
xs1a_n  l6   trim0b s01 vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.76u
xs1a_p  l6   trim0  s01 vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.76u
xs1b_n  l7   trim0  s01 vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.76u
xs1b_p  l7   trim0b s01 vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.76u
xs2a_n  l8   trim0b s02 vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.76u
xs2a_p  l8   trim0  s02 vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.76u
xs2b_n  l9   trim0  s02 vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.76u
xs2b_p  l9   trim0b s02 vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.76u
xs3a_n  l10  trim0b s03 vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.76u
xs3a_p  l10  trim0  s03 vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.76u
xs3b_n  l11  trim0  s03 vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.76u
xs3b_p  l11  trim0b s03 vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.76u

xs4a_n  s00  trim1b s10 vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.76u pd=0.76u
xs4a_p  s00  trim1  s10 vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.76u pd=0.76u
xs4b_n  s01  trim1  s10 vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.76u pd=0.76u
xs4b_p  s01  trim1b s10 vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.76u pd=0.76u
xs5a_n  s02  trim1b s11 vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.76u pd=0.76u
xs5a_p  s02  trim1  s11 vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.76u pd=0.76u
xs5b_n  s03  trim1  s11 vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.76u pd=0.76u
xs5b_p  s03  trim1b s11 vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.76u pd=0.76u

xs6a_n  s10  trim2b tap vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.76u pd=0.76u
xs6a_p  s10  trim2  tap vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.76u pd=0.76u
xs6b_n  s11  trim2  tap vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.76u pd=0.76u
xs6b_p  s11  trim2b tap vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.76u pd=0.76u

* ---------------------------------------------------------------- buffer, first stage
* The pair is drawn A B B A in one cell: xm1 drains on the outer stripes,
* xm2 on the middle one, and the tail stripes shared between them.
xm1     o1   tap  tail vss  sg13_lv_nmos w=1u l=0.25u ng=2 as=0.190p ad=0.340p ps=1.76u pd=3.36u  ; narrow for VGS at the top of the range, L=0.25 for a gain near 11
xm2     mir  vwl  tail vss  sg13_lv_nmos w=1u l=0.25u ng=2 as=0.190p ad=0.190p ps=1.76u pd=1.76u
xm3     mir  mir  vdd  vdd  sg13_lv_pmos w=4u l=0.4u        as=1.360p ad=1.360p ps=8.68u pd=8.68u  ; current density of xmout
xm4     o1   mir  vdd  vdd  sg13_lv_pmos w=4u l=0.4u        as=1.360p ad=1.360p ps=8.68u pd=8.68u

* In standby o1 and mir sit at VDD and both pair gates near VSS. The tail
* switch stacks a second off device under the pair, which cuts the leakage
* that the two tail units and the longer pair would add.
xtsw    tail pdb  sink vss  sg13_lv_nmos w=1u l=0.13u       as=0.340p ad=0.340p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- buffer, output stage
xmout   vwl  o1   vdd  vdd  sg13_lv_pmos w=40u l=0.4u ng=8 as=9.100p ad=7.600p ps=53.6u pd=43.0u  ; weak inversion for a low gate drive at fast, L=0.4 for less load on o1
xoff    o1   pdb  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u    as=0.170p ad=0.170p ps=1.68u pd=1.68u  ; holds xmout off in standby
xwclamp vwl  pdx  vss  vss  sg13_lv_nmos w=1u l=0.13u      as=0.340p ad=0.340p ps=2.68u pd=2.68u  ; rail to VSS in standby

* The Miller capacitor is lifted off the rail in standby and its lower plate
* held at VDD. It then wakes with almost no charge to move, instead of the
* full supply that the tail current would have to slew.
xccsw   rz0  pdx  vwl  vdd  sg13_lv_pmos w=0.3u l=0.2u     as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 9 to 16 kOhm more in series with xrz1 to xrz4
xccpre  rz0  pdb  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u    as=0.170p ad=0.170p ps=1.68u pd=1.68u

* With the reservoir on VWL, the nulling resistor sets the crossover: above
* the zero 1/(Rz Cc) the loop gain is gm1 Rz gm2 / (s C_VWL), and Cc need
* only hold that zero below the crossover. A small Cc lets o1 follow the
* current of a read burst within tens of ns, so the rail recovers in the burst.
xrz1    rz0  rz1  vss  rppd w=0.5u l=48u                                                       ; 100 kOhm in four ladder units
xrz2    rz1  rz2  vss  rppd w=0.5u l=48u
xrz3    rz2  rz3  vss  rppd w=0.5u l=48u
xrz4    rz3  cc   vss  rppd w=0.5u l=48u
xcc     o1   cc   cap_cmim w=16.7u l=24u                                                        ; 400 um2

* ---------------------------------------------------------------- reservoir
* Each read charges two rows from VWL, the read row and the replica row,
* and the fast corner sets the size, because the rail is highest there.
* With 4608 um2 of MIM alone, wlgen_droop read 20.5 mV at typical and
* 25.9 mV at fast. NMOS gate under the plates gives about eight times the
* MIM's capacitance for its area, and took the place of one MIM unit.
xres1   vwl  vss  cap_cmim w=24u l=24u                                                          ; 4032 um2, 5.4 pF at the low cap corner
xres2   vwl  vss  cap_cmim w=24u l=24u
xres3   vwl  vss  cap_cmim w=24u l=24u
xres4   vwl  vss  cap_cmim w=24u l=24u
xres5   vwl  vss  cap_cmim w=24u l=24u
xres6   vwl  vss  cap_cmim w=24u l=24u
xres7   vwl  vss  cap_cmim w=24u l=24u

* Ten fingers of 8.7 by 2 um each, two devices under each plate of the
* middle row. The gate leaks about 2.1 uA from the rail at fast, 85 C, and
* nothing in standby, where VWL is clamped to VSS.
xmres1  vss  vwl  vss  vss  sg13_lv_nmos w=87u l=2u ng=10 as=19.14p ad=16.53p ps=108.8u pd=90.8u  ; 1044 um2 in all, 8.3 mV of droop at fast (wlgen_droop)
xmres2  vss  vwl  vss  vss  sg13_lv_nmos w=87u l=2u ng=10 as=19.14p ad=16.53p ps=108.8u pd=90.8u
xmres3  vss  vwl  vss  vss  sg13_lv_nmos w=87u l=2u ng=10 as=19.14p ad=16.53p ps=108.8u pd=90.8u
xmres4  vss  vwl  vss  vss  sg13_lv_nmos w=87u l=2u ng=10 as=19.14p ad=16.53p ps=108.8u pd=90.8u
xmres5  vss  vwl  vss  vss  sg13_lv_nmos w=87u l=2u ng=10 as=19.14p ad=16.53p ps=108.8u pd=90.8u
xmres6  vss  vwl  vss  vss  sg13_lv_nmos w=87u l=2u ng=10 as=19.14p ad=16.53p ps=108.8u pd=90.8u
.ends wl_generator

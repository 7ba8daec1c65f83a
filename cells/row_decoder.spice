* ------------------------------------------------------------------------
* row_decoder.spice  address latch, NAND-NOR decode and wordline drivers
* ------------------------------------------------------------------------
* Junction areas use a 0.34 um contacted end, half of a 0.38 um strip where
* two devices share a rail or output contact, and half of a 0.2 um strip for
* the inner node of a stack.
.subckt row_decoder a0 a1 a2 a3 latch wlen_n read_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl vwl vddp vss

* ---------------------------------------------------------------- latch enable
xlb_p   latch_b latch   vddp    vddp sg13_lv_pmos w=1.0u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u  ; drives the four latch clocks
xlb_n   latch_b latch   vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* ---------------------------------------------------------------- address latch
* A clocked inverter samples each pin while LATCH is high, so the pins only
* ever meet a gate on VDDP. A keeper closes the loop while LATCH is low.
xa0_fp1 a0_fp   a0      vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.060p ps=0.98u pd=0.20u  ; input at the rail
xa0_fp2 a0_b    latch_b a0_fp   vddp sg13_lv_pmos w=0.6u l=0.13u as=0.060p ad=0.114p ps=0.20u pd=0.98u
xa0_fn2 a0_b    latch   a0_fn   vss  sg13_lv_nmos w=0.3u l=0.13u as=0.030p ad=0.057p ps=0.20u pd=0.68u
xa0_fn1 a0_fn   a0      vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.030p ps=0.68u pd=0.20u
xa0_tp  a0_t    a0_b    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u  ; true line to two NANDs
xa0_tn  a0_t    a0_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
xa0_kp1 a0_kp   a0_t    vddp    vddp sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.030p ps=0.68u pd=0.20u  ; keeper, minimum
xa0_kp2 a0_b    latch   a0_kp   vddp sg13_lv_pmos w=0.3u l=0.13u as=0.030p ad=0.057p ps=0.20u pd=0.68u
xa0_kn2 a0_b    latch_b a0_kn   vss  sg13_lv_nmos w=0.3u l=0.13u as=0.030p ad=0.057p ps=0.20u pd=0.68u
xa0_kn1 a0_kn   a0_t    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.030p ps=0.68u pd=0.20u

xa1_fp1 a1_fp   a1      vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.060p ps=0.98u pd=0.20u
xa1_fp2 a1_b    latch_b a1_fp   vddp sg13_lv_pmos w=0.6u l=0.13u as=0.060p ad=0.114p ps=0.20u pd=0.98u
xa1_fn2 a1_b    latch   a1_fn   vss  sg13_lv_nmos w=0.3u l=0.13u as=0.030p ad=0.057p ps=0.20u pd=0.68u
xa1_fn1 a1_fn   a1      vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.030p ps=0.68u pd=0.20u
xa1_tp  a1_t    a1_b    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u
xa1_tn  a1_t    a1_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
xa1_kp1 a1_kp   a1_t    vddp    vddp sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.030p ps=0.68u pd=0.20u
xa1_kp2 a1_b    latch   a1_kp   vddp sg13_lv_pmos w=0.3u l=0.13u as=0.030p ad=0.057p ps=0.20u pd=0.68u
xa1_kn2 a1_b    latch_b a1_kn   vss  sg13_lv_nmos w=0.3u l=0.13u as=0.030p ad=0.057p ps=0.20u pd=0.68u
xa1_kn1 a1_kn   a1_t    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.030p ps=0.68u pd=0.20u

xa2_fp1 a2_fp   a2      vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.060p ps=0.98u pd=0.20u
xa2_fp2 a2_b    latch_b a2_fp   vddp sg13_lv_pmos w=0.6u l=0.13u as=0.060p ad=0.114p ps=0.20u pd=0.98u
xa2_fn2 a2_b    latch   a2_fn   vss  sg13_lv_nmos w=0.3u l=0.13u as=0.030p ad=0.057p ps=0.20u pd=0.68u
xa2_fn1 a2_fn   a2      vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.030p ps=0.68u pd=0.20u
xa2_tp  a2_t    a2_b    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u
xa2_tn  a2_t    a2_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
xa2_kp1 a2_kp   a2_t    vddp    vddp sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.030p ps=0.68u pd=0.20u
xa2_kp2 a2_b    latch   a2_kp   vddp sg13_lv_pmos w=0.3u l=0.13u as=0.030p ad=0.057p ps=0.20u pd=0.68u
xa2_kn2 a2_b    latch_b a2_kn   vss  sg13_lv_nmos w=0.3u l=0.13u as=0.030p ad=0.057p ps=0.20u pd=0.68u
xa2_kn1 a2_kn   a2_t    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.030p ps=0.68u pd=0.20u

xa3_fp1 a3_fp   a3      vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.060p ps=0.98u pd=0.20u
xa3_fp2 a3_b    latch_b a3_fp   vddp sg13_lv_pmos w=0.6u l=0.13u as=0.060p ad=0.114p ps=0.20u pd=0.98u
xa3_fn2 a3_b    latch   a3_fn   vss  sg13_lv_nmos w=0.3u l=0.13u as=0.030p ad=0.057p ps=0.20u pd=0.68u
xa3_fn1 a3_fn   a3      vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.030p ps=0.68u pd=0.20u
xa3_tp  a3_t    a3_b    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u
xa3_tn  a3_t    a3_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
xa3_kp1 a3_kp   a3_t    vddp    vddp sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.030p ps=0.68u pd=0.20u
xa3_kp2 a3_b    latch   a3_kp   vddp sg13_lv_pmos w=0.3u l=0.13u as=0.030p ad=0.057p ps=0.20u pd=0.68u
xa3_kn2 a3_b    latch_b a3_kn   vss  sg13_lv_nmos w=0.3u l=0.13u as=0.030p ad=0.057p ps=0.20u pd=0.68u
xa3_kn1 a3_kn   a3_t    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.030p ps=0.68u pd=0.20u

* ---------------------------------------------------------------- predecoders
* 2-to-4 NANDs with active-low outputs, p from A1:A0 and q from A3:A2. The
* address is set up 2.5 ns before the launching edge while the latches are
* open, so they settle before a read's WLEN_N falls and stay small.
xp0_pa  p0_n    a1_b    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xp0_pb  p0_n    a0_b    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xp0_na  p0_n    a1_b    p0_m    vss  sg13_lv_nmos w=0.6u l=0.13u as=0.060p ad=0.204p ps=0.20u pd=1.88u
xp0_nb  p0_m    a0_b    vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.060p ps=1.88u pd=0.20u
xp1_pa  p1_n    a1_b    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xp1_pb  p1_n    a0_t    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xp1_na  p1_n    a1_b    p1_m    vss  sg13_lv_nmos w=0.6u l=0.13u as=0.060p ad=0.204p ps=0.20u pd=1.88u
xp1_nb  p1_m    a0_t    vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.060p ps=1.88u pd=0.20u
xp2_pa  p2_n    a1_t    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xp2_pb  p2_n    a0_b    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xp2_na  p2_n    a1_t    p2_m    vss  sg13_lv_nmos w=0.6u l=0.13u as=0.060p ad=0.204p ps=0.20u pd=1.88u
xp2_nb  p2_m    a0_b    vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.060p ps=1.88u pd=0.20u
xp3_pa  p3_n    a1_t    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xp3_pb  p3_n    a0_t    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xp3_na  p3_n    a1_t    p3_m    vss  sg13_lv_nmos w=0.6u l=0.13u as=0.060p ad=0.204p ps=0.20u pd=1.88u
xp3_nb  p3_m    a0_t    vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.060p ps=1.88u pd=0.20u

xq0_pa  q0_n    a3_b    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xq0_pb  q0_n    a2_b    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xq0_na  q0_n    a3_b    q0_m    vss  sg13_lv_nmos w=0.6u l=0.13u as=0.060p ad=0.204p ps=0.20u pd=1.88u
xq0_nb  q0_m    a2_b    vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.060p ps=1.88u pd=0.20u
xq1_pa  q1_n    a3_b    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xq1_pb  q1_n    a2_t    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xq1_na  q1_n    a3_b    q1_m    vss  sg13_lv_nmos w=0.6u l=0.13u as=0.060p ad=0.204p ps=0.20u pd=1.88u
xq1_nb  q1_m    a2_t    vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.060p ps=1.88u pd=0.20u
xq2_pa  q2_n    a3_t    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xq2_pb  q2_n    a2_b    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xq2_na  q2_n    a3_t    q2_m    vss  sg13_lv_nmos w=0.6u l=0.13u as=0.060p ad=0.204p ps=0.20u pd=1.88u
xq2_nb  q2_m    a2_b    vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.060p ps=1.88u pd=0.20u
xq3_pa  q3_n    a3_t    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xq3_pb  q3_n    a2_t    vddp    vddp sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xq3_na  q3_n    a3_t    q3_m    vss  sg13_lv_nmos w=0.6u l=0.13u as=0.060p ad=0.204p ps=0.20u pd=1.88u
xq3_nb  q3_m    a2_t    vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.060p ps=1.88u pd=0.20u

* ---------------------------------------------------------------- rows
* Row r = 4j + i takes p(i)_n, q(j)_n and WLEN_N. The WLEN_N device sits next
* to the output because it switches last. The NOR is high only on the
* selected row, the VDDP inverter pulls wlb low, and the driver on VWL
* raises the wordline. NOR PMOS 1.2 um for a 50 ps rise through the stack,
* NMOS minimum. Inverter NMOS 1.2 um pulls the 5 um driver gate down fast.
* The NMOS on WLEN_N is twice the others, because it alone closes the read
* row when SAE rises, and the bitlines fall until it does.
xr0_p1  r0_s1   p0_n    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.120p ps=1.58u pd=0.20u
xr0_p2  r0_s2   q0_n    r0_s1   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.120p ps=0.20u pd=0.20u
xr0_p3  row0    wlen_n  r0_s2   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.408p ps=0.20u pd=3.08u
xr0_n1  row0    p0_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr0_n2  row0    q0_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr0_n3  row0    wlen_n  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xr0_ip  wlb0    row0    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xr0_in  wlb0    row0    vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrv0   wlb0    wl0     vwl     vss  wl_driver

xr1_p1  r1_s1   p1_n    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.120p ps=1.58u pd=0.20u
xr1_p2  r1_s2   q0_n    r1_s1   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.120p ps=0.20u pd=0.20u
xr1_p3  row1    wlen_n  r1_s2   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.408p ps=0.20u pd=3.08u
xr1_n1  row1    p1_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr1_n2  row1    q0_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr1_n3  row1    wlen_n  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xr1_ip  wlb1    row1    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xr1_in  wlb1    row1    vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrv1   wlb1    wl1     vwl     vss  wl_driver

xr2_p1  r2_s1   p2_n    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.120p ps=1.58u pd=0.20u
xr2_p2  r2_s2   q0_n    r2_s1   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.120p ps=0.20u pd=0.20u
xr2_p3  row2    wlen_n  r2_s2   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.408p ps=0.20u pd=3.08u
xr2_n1  row2    p2_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr2_n2  row2    q0_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr2_n3  row2    wlen_n  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xr2_ip  wlb2    row2    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xr2_in  wlb2    row2    vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrv2   wlb2    wl2     vwl     vss  wl_driver

xr3_p1  r3_s1   p3_n    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.120p ps=1.58u pd=0.20u
xr3_p2  r3_s2   q0_n    r3_s1   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.120p ps=0.20u pd=0.20u
xr3_p3  row3    wlen_n  r3_s2   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.408p ps=0.20u pd=3.08u
xr3_n1  row3    p3_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr3_n2  row3    q0_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr3_n3  row3    wlen_n  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xr3_ip  wlb3    row3    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xr3_in  wlb3    row3    vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrv3   wlb3    wl3     vwl     vss  wl_driver

xr4_p1  r4_s1   p0_n    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.120p ps=1.58u pd=0.20u
xr4_p2  r4_s2   q1_n    r4_s1   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.120p ps=0.20u pd=0.20u
xr4_p3  row4    wlen_n  r4_s2   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.408p ps=0.20u pd=3.08u
xr4_n1  row4    p0_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr4_n2  row4    q1_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr4_n3  row4    wlen_n  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xr4_ip  wlb4    row4    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xr4_in  wlb4    row4    vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrv4   wlb4    wl4     vwl     vss  wl_driver

xr5_p1  r5_s1   p1_n    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.120p ps=1.58u pd=0.20u
xr5_p2  r5_s2   q1_n    r5_s1   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.120p ps=0.20u pd=0.20u
xr5_p3  row5    wlen_n  r5_s2   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.408p ps=0.20u pd=3.08u
xr5_n1  row5    p1_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr5_n2  row5    q1_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr5_n3  row5    wlen_n  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xr5_ip  wlb5    row5    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xr5_in  wlb5    row5    vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrv5   wlb5    wl5     vwl     vss  wl_driver

xr6_p1  r6_s1   p2_n    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.120p ps=1.58u pd=0.20u
xr6_p2  r6_s2   q1_n    r6_s1   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.120p ps=0.20u pd=0.20u
xr6_p3  row6    wlen_n  r6_s2   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.408p ps=0.20u pd=3.08u
xr6_n1  row6    p2_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr6_n2  row6    q1_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr6_n3  row6    wlen_n  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xr6_ip  wlb6    row6    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xr6_in  wlb6    row6    vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrv6   wlb6    wl6     vwl     vss  wl_driver

xr7_p1  r7_s1   p3_n    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.120p ps=1.58u pd=0.20u
xr7_p2  r7_s2   q1_n    r7_s1   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.120p ps=0.20u pd=0.20u
xr7_p3  row7    wlen_n  r7_s2   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.408p ps=0.20u pd=3.08u
xr7_n1  row7    p3_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr7_n2  row7    q1_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr7_n3  row7    wlen_n  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xr7_ip  wlb7    row7    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xr7_in  wlb7    row7    vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrv7   wlb7    wl7     vwl     vss  wl_driver

xr8_p1  r8_s1   p0_n    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.120p ps=1.58u pd=0.20u
xr8_p2  r8_s2   q2_n    r8_s1   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.120p ps=0.20u pd=0.20u
xr8_p3  row8    wlen_n  r8_s2   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.408p ps=0.20u pd=3.08u
xr8_n1  row8    p0_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr8_n2  row8    q2_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr8_n3  row8    wlen_n  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xr8_ip  wlb8    row8    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xr8_in  wlb8    row8    vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrv8   wlb8    wl8     vwl     vss  wl_driver

xr9_p1  r9_s1   p1_n    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.120p ps=1.58u pd=0.20u
xr9_p2  r9_s2   q2_n    r9_s1   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.120p ps=0.20u pd=0.20u
xr9_p3  row9    wlen_n  r9_s2   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.408p ps=0.20u pd=3.08u
xr9_n1  row9    p1_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr9_n2  row9    q2_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr9_n3  row9    wlen_n  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xr9_ip  wlb9    row9    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xr9_in  wlb9    row9    vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrv9   wlb9    wl9     vwl     vss  wl_driver

xr10_p1 r10_s1  p2_n    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.120p ps=1.58u pd=0.20u
xr10_p2 r10_s2  q2_n    r10_s1  vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.120p ps=0.20u pd=0.20u
xr10_p3 row10   wlen_n  r10_s2  vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.408p ps=0.20u pd=3.08u
xr10_n1 row10   p2_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr10_n2 row10   q2_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr10_n3 row10   wlen_n  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xr10_ip wlb10   row10   vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xr10_in wlb10   row10   vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrv10  wlb10   wl10    vwl     vss  wl_driver

xr11_p1 r11_s1  p3_n    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.120p ps=1.58u pd=0.20u
xr11_p2 r11_s2  q2_n    r11_s1  vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.120p ps=0.20u pd=0.20u
xr11_p3 row11   wlen_n  r11_s2  vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.408p ps=0.20u pd=3.08u
xr11_n1 row11   p3_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr11_n2 row11   q2_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr11_n3 row11   wlen_n  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xr11_ip wlb11   row11   vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xr11_in wlb11   row11   vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrv11  wlb11   wl11    vwl     vss  wl_driver

xr12_p1 r12_s1  p0_n    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.120p ps=1.58u pd=0.20u
xr12_p2 r12_s2  q3_n    r12_s1  vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.120p ps=0.20u pd=0.20u
xr12_p3 row12   wlen_n  r12_s2  vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.408p ps=0.20u pd=3.08u
xr12_n1 row12   p0_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr12_n2 row12   q3_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr12_n3 row12   wlen_n  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xr12_ip wlb12   row12   vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xr12_in wlb12   row12   vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrv12  wlb12   wl12    vwl     vss  wl_driver

xr13_p1 r13_s1  p1_n    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.120p ps=1.58u pd=0.20u
xr13_p2 r13_s2  q3_n    r13_s1  vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.120p ps=0.20u pd=0.20u
xr13_p3 row13   wlen_n  r13_s2  vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.408p ps=0.20u pd=3.08u
xr13_n1 row13   p1_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr13_n2 row13   q3_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr13_n3 row13   wlen_n  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xr13_ip wlb13   row13   vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xr13_in wlb13   row13   vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrv13  wlb13   wl13    vwl     vss  wl_driver

xr14_p1 r14_s1  p2_n    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.120p ps=1.58u pd=0.20u
xr14_p2 r14_s2  q3_n    r14_s1  vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.120p ps=0.20u pd=0.20u
xr14_p3 row14   wlen_n  r14_s2  vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.408p ps=0.20u pd=3.08u
xr14_n1 row14   p2_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr14_n2 row14   q3_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr14_n3 row14   wlen_n  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xr14_ip wlb14   row14   vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xr14_in wlb14   row14   vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrv14  wlb14   wl14    vwl     vss  wl_driver

xr15_p1 r15_s1  p3_n    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.120p ps=1.58u pd=0.20u
xr15_p2 r15_s2  q3_n    r15_s1  vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.120p ps=0.20u pd=0.20u
xr15_p3 row15   wlen_n  r15_s2  vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.408p ps=0.20u pd=3.08u
xr15_n1 row15   p3_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr15_n2 row15   q3_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xr15_n3 row15   wlen_n  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xr15_ip wlb15   row15   vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xr15_in wlb15   row15   vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrv15  wlb15   wl15    vwl     vss  wl_driver

* ---------------------------------------------------------------- replica row
* A copy of one row's path from the same WLEN_N line, so that the replica
* row rises with the read row. Its predecode inputs are held active and its
* third input is the read flag, so it stays closed in writes.
xrr_p1  rr_s1   vss     vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.120p ps=1.58u pd=0.20u
xrr_p2  rr_s2   read_n  rr_s1   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.120p ps=0.20u pd=0.20u
xrr_p3  rrow    wlen_n  rr_s2   vddp sg13_lv_pmos w=1.2u l=0.13u as=0.120p ad=0.408p ps=0.20u pd=3.08u
xrr_n1  rrow    vss     vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xrr_n2  rrow    read_n  vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.057p ps=0.68u pd=0.68u
xrr_n3  rrow    wlen_n  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
xrr_ip  rwlb    rrow    vddp    vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xrr_in  rwlb    rrow    vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrvr   rwlb    rwl     vwl     vss  wl_driver

* ---------------------------------------------------------------- wire loads
* Lines along the decoder run 17 rows of 1.2 um plus 10 um of entry, at
* 0.2 fF/um. Wordline wire over the array is counted in each column.
cw_wlen   wlen_n  vss 6f
cw_latch  latch   vss 4f
cw_latchb latch_b vss 3f
cw_p0     p0_n    vss 4f
cw_p1     p1_n    vss 4f
cw_p2     p2_n    vss 4f
cw_p3     p3_n    vss 4f
cw_q0     q0_n    vss 4f
cw_q1     q1_n    vss 4f
cw_q2     q2_n    vss 4f
cw_q3     q3_n    vss 4f
.ends row_decoder

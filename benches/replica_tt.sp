replica_tt: plumram replica column against one real column, RDET timing and BL level at RDET
* Replica (cells/replica.sp) beside one real column (cells/column.sp: 16 wacells on net bl,
* precharge, sense amp, write driver, BL wire), rows driven by the row decoder
* (cells/row_decoder.sp). Row 0 holds 0, row 1 holds 1, the rest
* alternate (checkerboard). Cycle 1 reads row 0 (read-0), cycle 2 reads row 1 (read-1):
* PRE_N low 0.5 ns, then WLEN and RWLEN rise together 0.1 ns after PRE_N rises for 3 ns
* (longer than RDET takes at the slow corners; in the macro the control ends them after SAE), through the
* kit buffers the control uses (buf_4 for WLEN, buf_1 for RWLEN); RDET loads: one nand2_1
* input and 4 fF, as in the control and plumram_core. WL0 and WL1 carry a whole row's load
* (15 more N3 gates and 8 fF); the other rows carry their cell and 8 fF.
* Printed: RDET delay from RWLEN (50% to 50%), and bl at RDET's 50% point in each read.
vdd vdd 0 {vdd}
.include cells/column.sp
* stimulus through kit buffers
vpre pres 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1.0n 0 1.05n {vdd} 5.5n {vdd} 5.55n 0 6.0n 0 6.05n {vdd})
vwl  wls  0 pwl(0 0 1.15n 0 1.2n {vdd} 4.2n {vdd} 4.25n 0 6.15n 0 6.2n {vdd} 9.2n {vdd} 9.25n 0)
va0  a0s  0 pwl(0 0 5.0n 0 5.05n {vdd})
xbpre pre_n pres vdd 0 sg13g2_buf_4
xbwl  wlen  wls  vdd 0 sg13g2_buf_4
xbrwl rwlen wls  vdd 0 sg13g2_buf_1
xba0  ar0   a0s  vdd 0 sg13g2_buf_2
xwwlen wlen 0 cparasitic c=4f
xwrwlen rwlen 0 cparasitic c=4f
xwpre pre_n 0 cparasitic c=12f
* the other 15 NAND3 WLEN inputs of a decoder are in xdec itself
* replica and its RDET load
xrep rwlen pre_n rdet 0 vdd vdd 0 replica
xrl rdet_n rdet vdd vdd 0 sg13g2_nand2_1
xwrdet rdet 0 cparasitic c=4f
* row decoder: address 0 then 1 (AR1..AR3 = 0), WA = 0
xdec ar0 0 0 0 wlen 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 waz0 waz1 waz2 waz3 waz4 waz5 waz6 waz7 waz8 waz9 waz10 waz11 waz12 waz13 waz14 waz15 0 vdd vdd 0 row_decoder
* the real column (cells/column.sp): 16 wacells on its net bl, precharge, sense amp (SAE = 0)
* and write driver (WE = 0)
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ waz0 waz1 waz2 waz3 waz4 waz5 waz6 waz7 waz8 waz9 waz10 waz11 waz12 waz13 waz14 waz15
+ pre_n 0 0 0 q 0 vdd 0 column
* WL and WAZ wires; rows 0 and 1 also carry the other 15 columns' N3 gates
xwwl0 wl0 0 cparasitic c=8f
xwwaz0 waz0 0 cparasitic c=8f
xwwl1 wl1 0 cparasitic c=8f
xwwaz1 waz1 0 cparasitic c=8f
xwwl2 wl2 0 cparasitic c=8f
xwwaz2 waz2 0 cparasitic c=8f
xwwl3 wl3 0 cparasitic c=8f
xwwaz3 waz3 0 cparasitic c=8f
xwwl4 wl4 0 cparasitic c=8f
xwwaz4 waz4 0 cparasitic c=8f
xwwl5 wl5 0 cparasitic c=8f
xwwaz5 waz5 0 cparasitic c=8f
xwwl6 wl6 0 cparasitic c=8f
xwwaz6 waz6 0 cparasitic c=8f
xwwl7 wl7 0 cparasitic c=8f
xwwaz7 waz7 0 cparasitic c=8f
xwwl8 wl8 0 cparasitic c=8f
xwwaz8 waz8 0 cparasitic c=8f
xwwl9 wl9 0 cparasitic c=8f
xwwaz9 waz9 0 cparasitic c=8f
xwwl10 wl10 0 cparasitic c=8f
xwwaz10 waz10 0 cparasitic c=8f
xwwl11 wl11 0 cparasitic c=8f
xwwaz11 waz11 0 cparasitic c=8f
xwwl12 wl12 0 cparasitic c=8f
xwwaz12 waz12 0 cparasitic c=8f
xwwl13 wl13 0 cparasitic c=8f
xwwaz13 waz13 0 cparasitic c=8f
xwwl14 wl14 0 cparasitic c=8f
xwwaz14 waz14 0 cparasitic c=8f
xwwl15 wl15 0 cparasitic c=8f
xwwaz15 waz15 0 cparasitic c=8f
xg0_0 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg0_1 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg0_2 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg0_3 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg0_4 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg0_5 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg0_6 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg0_7 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg0_8 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg0_9 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg0_10 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg0_11 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg0_12 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg0_13 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg0_14 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg1_0 0 wl1 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg1_1 0 wl1 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg1_2 0 wl1 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg1_3 0 wl1 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg1_4 0 wl1 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg1_5 0 wl1 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg1_6 0 wl1 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg1_7 0 wl1 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg1_8 0 wl1 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg1_9 0 wl1 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg1_10 0 wl1 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg1_11 0 wl1 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg1_12 0 wl1 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg1_13 0 wl1 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg1_14 0 wl1 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qz)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qz)=0 v(xcol.xcell2.q)=0 v(xcol.xcell2.qz)={vdd} v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qz)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qz)={vdd} v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qz)=0 v(xcol.xcell6.q)=0 v(xcol.xcell6.qz)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qz)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qz)={vdd} v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qz)=0 v(xcol.xcell10.q)=0 v(xcol.xcell10.qz)={vdd} v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qz)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qz)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qz)=0 v(xcol.xcell14.q)=0 v(xcol.xcell14.qz)={vdd} v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qz)=0
.save v(vdd) v(rwlen) v(rdet) v(xcol.bl) v(xrep.rbl) v(wl0) v(wl1) v(xcol.xcell0.q) v(xcol.xcell1.q)
.control
set num_threads=1
tran 5p 10n 0 20p
let vd = v(vdd)[0]
let v50 = 0.5*vd
* sentinels: a measure that finds nothing leaves them, and its figure is not printed
let trdet = -1
let trdet2 = -1
let tr0 = -1
let tr1 = -1
let bl0 = -1
let bl1 = -1
let rbl0 = -1
let q0max = -1
let q1min = -1
meas tran trdet  trig v(rwlen) val=$&v50 rise=1 targ v(rdet) val=$&v50 rise=1
meas tran trdet2 trig v(rwlen) val=$&v50 rise=2 targ v(rdet) val=$&v50 rise=2
meas tran tr0 when v(rdet)=$&v50 rise=1
meas tran tr1 when v(rdet)=$&v50 rise=2
if tr0 gt 0
  meas tran bl0 find v(xcol.bl) at=$&tr0
  meas tran rbl0 find v(xrep.rbl) at=$&tr0
end
if tr1 gt 0
  meas tran bl1 find v(xcol.bl) at=$&tr1
end
meas tran q0max max v(xcol.xcell0.q) from=1n to=5n
meas tran q1min min v(xcol.xcell1.q) from=6n to=10n
if trdet gt 0
  let t_rdet_ps = trdet*1e12
  echo "t_rdet_ps = $&t_rdet_ps"
end
if trdet2 gt 0
  let t_rdet2_ps = trdet2*1e12
  echo "t_rdet2_ps = $&t_rdet2_ps"
end
if tr0 gt 0 and bl0 gt -0.5
  let bl_read0_mv = bl0*1e3
  let bl_read0_frac = bl0/vd
  let rbl_at_rdet_mv = rbl0*1e3
  echo "bl_read0_mv = $&bl_read0_mv"
  echo "bl_read0_frac = $&bl_read0_frac"
  echo "rbl_at_rdet_mv = $&rbl_at_rdet_mv"
end
if tr1 gt 0 and bl1 gt -0.5
  let bl_read1_mv = bl1*1e3
  let bl_read1_frac = bl1/vd
  echo "bl_read1_mv = $&bl_read1_mv"
  echo "bl_read1_frac = $&bl_read1_frac"
end
if q0max gt -0.5
  let q0_max_mv = q0max*1e3
  echo "q0_max_mv = $&q0_max_mv"
end
if q1min gt -0.5
  let q1_min_mv = q1min*1e3
  echo "q1_min_mv = $&q1_min_mv"
end
rusage totalcputime
.endc
.end

column_rw: one plumram column writes 1 and 0 into three words and reads them back
* Its PWL source strings were typed out once by a throwaway script that was not kept; they are a
* plain part of this deck now, edited by hand.
* The column (cells/column.sp) with its real neighbours: row-driver stand-ins made of kit cells
* (per active row: NAND2 of row select and WLEN into an inverter for WL, NAND2 of row select and
* WA for WAZ; idle rows held by kit inverters), PRE_N, SAE and WE through kit buffers that also
* carry the other 15 columns' precharge, sense-amp and write-driver inputs, D through a kit buffer,
* Q into a kit flip-flop's D input and 10 fF of wire. Ideal PWL sources only at buffer inputs.
* Sequence, 10 ns cycles (doc/blocks.md):
*   0 write 1 to word 0 (held 0)    1 write 0 to word 7 (held 1)   2 write 1 to word 15 (held 0)
*   3 read word 0 (Q = 1)           4 read word 7 (Q = 0)          5 read word 15 (Q = 1)
*   6 write 0 to word 0             7 read word 0 (Q = 0)
* Write: WE at +0.3 ns, WLEN +0.6 to +2.6 ns (2.0 ns, the control's write WL at tt), WA +0.75
* to +2.15 ns (as benches/write1.sp: WAZ low about 0.15 ns after WL, back high about 0.45 ns
* before WL falls), WE falls at +3.0 ns.
* Read: PRE_N low +0.2 to +0.9 ns, WLEN +1.1 to +2.1 ns, SAE +1.9 to +2.4 ns (fixed time: the
* replica's place, 0.8 ns after WLEN). The other words hold a pattern set by .ic (word r holds
* r mod 2; word 15 starts at 0) and must keep it.
* Figures: errors (wrong Q reads plus cells in a wrong state at the end), t_sae_q_ns (SAE 50% to
* Q 50%, the slower of a rising and a falling Q), bl_at_sae_mv (read-0 BL at SAE 50%, word 7),
* bl1_at_sae_mv (read-1 BL at SAE, word 0), t_wa_after_wl_ns and t_wa_before_wlend_ns (assist
* spacing at the cell's WL and WAZ, word 0's first write).

.include cells/column.sp

vdd  vdd  0 {vdd}
vss  vss  0 0
vfg  fgnd 0 0

* ---- control edges (ideal PWL) into kit buffers --------------------------------------------
vwlen wlenin 0 pwl(0n 0 0.6n 0 0.63n {vdd} 2.6n {vdd} 2.63n 0 10.6n 0 10.63n {vdd} 12.6n {vdd} 12.63n 0 20.6n 0 20.63n {vdd} 22.6n {vdd} 22.63n 0 31.1n 0 31.13n {vdd} 32.1n {vdd} 32.13n 0 41.1n 0 41.13n {vdd} 42.1n {vdd} 42.13n 0 51.1n 0 51.13n {vdd} 52.1n {vdd} 52.13n 0 60.6n 0 60.63n {vdd} 62.6n {vdd} 62.63n 0 71.1n 0 71.13n {vdd} 72.1n {vdd} 72.13n 0)
vwa   wain   0 pwl(0n 0 0.75n 0 0.78n {vdd} 2.15n {vdd} 2.18n 0 10.75n 0 10.78n {vdd} 12.15n {vdd} 12.18n 0 20.75n 0 20.78n {vdd} 22.15n {vdd} 22.18n 0 60.75n 0 60.78n {vdd} 62.15n {vdd} 62.18n 0)
vwe   wein   0 pwl(0n 0 0.3n 0 0.33n {vdd} 3.0n {vdd} 3.03n 0 10.3n 0 10.33n {vdd} 13.0n {vdd} 13.03n 0 20.3n 0 20.33n {vdd} 23.0n {vdd} 23.03n 0 60.3n 0 60.33n {vdd} 63.0n {vdd} 63.03n 0)
vd    din    0 pwl(0n 0 0.1n 0 0.13n {vdd} 10.1n {vdd} 10.13n 0 20.1n 0 20.13n {vdd} 30.1n {vdd} 30.13n 0)
vpre  prein  0 pwl(0n {vdd} 30.2n {vdd} 30.23n 0 30.9n 0 30.93n {vdd} 40.2n {vdd} 40.23n 0 40.9n 0 40.93n {vdd} 50.2n {vdd} 50.23n 0 50.9n 0 50.93n {vdd} 70.2n {vdd} 70.23n 0 70.9n 0 70.93n {vdd})
vsae  saein  0 pwl(0n 0 31.9n 0 31.93n {vdd} 32.4n {vdd} 32.43n 0 41.9n 0 41.93n {vdd} 42.4n {vdd} 42.43n 0 51.9n 0 51.93n {vdd} 52.4n {vdd} 52.43n 0 71.9n 0 71.93n {vdd} 72.4n {vdd} 72.43n 0)
vs0   s0in   0 pwl(0n 0 0.1n 0 0.13n {vdd} 9.5n {vdd} 9.53n 0 30.1n 0 30.13n {vdd} 39.5n {vdd} 39.53n 0 60.1n 0 60.13n {vdd} 69.5n {vdd} 69.53n 0 70.1n 0 70.13n {vdd} 79.5n {vdd} 79.53n 0)
vs7   s7in   0 pwl(0n 0 10.1n 0 10.13n {vdd} 19.5n {vdd} 19.53n 0 40.1n 0 40.13n {vdd} 49.5n {vdd} 49.53n 0)
vs15  s15in  0 pwl(0n 0 20.1n 0 20.13n {vdd} 29.5n {vdd} 29.53n 0 50.1n 0 50.13n {vdd} 59.5n {vdd} 59.53n 0)

xbwlen wlen  wlenin vdd vss sg13g2_buf_4
xbwa   wa    wain   vdd vss sg13g2_buf_4
xbwe   we    wein   vdd vss sg13g2_buf_4
xbd    d     din    vdd vss sg13g2_buf_1
xbpre  pre_n prein  vdd vss sg13g2_buf_8
xbsae  sae   saein  vdd vss sg13g2_buf_8
xbs0   sel0  s0in   vdd vss sg13g2_buf_1
xbs7   sel7  s7in   vdd vss sg13g2_buf_1
xbs15  sel15 s15in  vdd vss sg13g2_buf_1

* ---- row-driver stand-ins ----------------------------------------------------------------------
* active rows 0, 7, 15: WL = NOT NAND2(sel, WLEN); WAZ = NAND2(sel, WA); each WL and WAZ also
* carries the other 15 columns' cell gates and 8 fF of wire (rowload)
xn0   wlb0  sel0  wlen vdd vss sg13g2_nand2_1
xi0   wl0   wlb0  vdd vss sg13g2_inv_4
xz0   waz0  sel0  wa   vdd vss sg13g2_nand2_2
xl0   wl0   waz0  vss vdd rowload
xn7   wlb7  sel7  wlen vdd vss sg13g2_nand2_1
xi7   wl7   wlb7  vdd vss sg13g2_inv_4
xz7   waz7  sel7  wa   vdd vss sg13g2_nand2_2
xl7   wl7   waz7  vss vdd rowload
xn15  wlb15 sel15 wlen vdd vss sg13g2_nand2_1
xi15  wl15  wlb15 vdd vss sg13g2_inv_4
xz15  waz15 sel15 wa   vdd vss sg13g2_nand2_2
xl15  wl15  waz15 vss vdd rowload
* idle rows: WL held low, WAZ held high by kit inverters
xiw1  wl1  vdd vdd vss sg13g2_inv_1
xiz1  waz1 vss vdd vss sg13g2_inv_1
xiw2  wl2  vdd vdd vss sg13g2_inv_1
xiz2  waz2 vss vdd vss sg13g2_inv_1
xiw3  wl3  vdd vdd vss sg13g2_inv_1
xiz3  waz3 vss vdd vss sg13g2_inv_1
xiw4  wl4  vdd vdd vss sg13g2_inv_1
xiz4  waz4 vss vdd vss sg13g2_inv_1
xiw5  wl5  vdd vdd vss sg13g2_inv_1
xiz5  waz5 vss vdd vss sg13g2_inv_1
xiw6  wl6  vdd vdd vss sg13g2_inv_1
xiz6  waz6 vss vdd vss sg13g2_inv_1
xiw8  wl8  vdd vdd vss sg13g2_inv_1
xiz8  waz8 vss vdd vss sg13g2_inv_1
xiw9  wl9  vdd vdd vss sg13g2_inv_1
xiz9  waz9 vss vdd vss sg13g2_inv_1
xiw10 wl10 vdd vdd vss sg13g2_inv_1
xiz10 waz10 vss vdd vss sg13g2_inv_1
xiw11 wl11 vdd vdd vss sg13g2_inv_1
xiz11 waz11 vss vdd vss sg13g2_inv_1
xiw12 wl12 vdd vdd vss sg13g2_inv_1
xiz12 waz12 vss vdd vss sg13g2_inv_1
xiw13 wl13 vdd vdd vss sg13g2_inv_1
xiz13 waz13 vss vdd vss sg13g2_inv_1
xiw14 wl14 vdd vdd vss sg13g2_inv_1
xiz14 waz14 vss vdd vss sg13g2_inv_1

* ---- the column under test ---------------------------------------------------------------------
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ waz0 waz1 waz2 waz3 waz4 waz5 waz6 waz7 waz8 waz9 waz10 waz11 waz12 waz13 waz14 waz15
+ pre_n sae we d q fgnd vdd vss column
* Q's load: a kit flip-flop D input and about 10 fF of wire
xqff qff vss q vdd vdd vss sg13g2_dfrbpq_1
xwq  q vss cparasitic c=10f

* ---- the other 15 columns' loads on PRE_N, SAE and WE (their real input devices) -------------
xwpre pre_n vss cparasitic c=12f
xwsae sae   vss cparasitic c=12f
xwwe  we    vss cparasitic c=12f
xp1  vdd pre_n vdd precharge
xp2  vdd pre_n vdd precharge
xp3  vdd pre_n vdd precharge
xp4  vdd pre_n vdd precharge
xp5  vdd pre_n vdd precharge
xp6  vdd pre_n vdd precharge
xp7  vdd pre_n vdd precharge
xp8  vdd pre_n vdd precharge
xp9  vdd pre_n vdd precharge
xp10 vdd pre_n vdd precharge
xp11 vdd pre_n vdd precharge
xp12 vdd pre_n vdd precharge
xp13 vdd pre_n vdd precharge
xp14 vdd pre_n vdd precharge
xp15 vdd pre_n vdd precharge
xs1  vdd sae sq1  vdd vss sense_amp
xs2  vdd sae sq2  vdd vss sense_amp
xs3  vdd sae sq3  vdd vss sense_amp
xs4  vdd sae sq4  vdd vss sense_amp
xs5  vdd sae sq5  vdd vss sense_amp
xs6  vdd sae sq6  vdd vss sense_amp
xs7  vdd sae sq7  vdd vss sense_amp
xs8  vdd sae sq8  vdd vss sense_amp
xs9  vdd sae sq9  vdd vss sense_amp
xs10 vdd sae sq10 vdd vss sense_amp
xs11 vdd sae sq11 vdd vss sense_amp
xs12 vdd sae sq12 vdd vss sense_amp
xs13 vdd sae sq13 vdd vss sense_amp
xs14 vdd sae sq14 vdd vss sense_amp
xs15 vdd sae sq15 vdd vss sense_amp
xw1  vss vss we vdd vss write_driver
xw2  vss vss we vdd vss write_driver
xw3  vss vss we vdd vss write_driver
xw4  vss vss we vdd vss write_driver
xw5  vss vss we vdd vss write_driver
xw6  vss vss we vdd vss write_driver
xw7  vss vss we vdd vss write_driver
xw8  vss vss we vdd vss write_driver
xw9  vss vss we vdd vss write_driver
xw10 vss vss we vdd vss write_driver
xw11 vss vss we vdd vss write_driver
xw12 vss vss we vdd vss write_driver
xw13 vss vss we vdd vss write_driver
xw14 vss vss we vdd vss write_driver
xw15 vss vss we vdd vss write_driver

* A row's other 15 columns on its WL and WAZ: the N3 and P3 gates of 15 cells (devices as in
* cells/wacell.sp) and 8 fF of wire each
.subckt rowload WL WAZ VSS VDD
xw1 WL  VSS cparasitic c=8f
xw2 WAZ VSS cparasitic c=8f
xa1  VSS WL VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xa2  VSS WL VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xa3  VSS WL VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xa4  VSS WL VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xa5  VSS WL VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xa6  VSS WL VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xa7  VSS WL VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xa8  VSS WL VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xa9  VSS WL VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xa10 VSS WL VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xa11 VSS WL VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xa12 VSS WL VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xa13 VSS WL VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xa14 VSS WL VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xa15 VSS WL VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xb1 VDD WAZ VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xb2 VDD WAZ VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xb3 VDD WAZ VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xb4 VDD WAZ VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xb5 VDD WAZ VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xb6 VDD WAZ VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xb7 VDD WAZ VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xb8 VDD WAZ VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xb9 VDD WAZ VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xb10 VDD WAZ VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xb11 VDD WAZ VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xb12 VDD WAZ VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xb13 VDD WAZ VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xb14 VDD WAZ VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xb15 VDD WAZ VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
.ends rowload

* ---- initial data: word r holds r mod 2, word 15 holds 0; Q starts at 0; BL at VDD -------------
.ic v(xcol.bl)={vdd} v(q)=0 v(xcol.xsa.y)={vdd}
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qz)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qz)=0
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qz)={vdd} v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qz)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qz)={vdd} v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qz)=0
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qz)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qz)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qz)={vdd} v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qz)=0
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qz)={vdd} v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qz)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qz)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qz)=0
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qz)={vdd} v(xcol.xcell15.q)=0 v(xcol.xcell15.qz)={vdd}

.control
set num_threads=1
save v(vdd) v(q) v(sae) v(xcol.bl) v(wl0) v(waz0)
+ v(xcol.xcell0.q) v(xcol.xcell1.q) v(xcol.xcell2.q) v(xcol.xcell3.q) v(xcol.xcell4.q)
+ v(xcol.xcell5.q) v(xcol.xcell6.q) v(xcol.xcell7.q) v(xcol.xcell8.q) v(xcol.xcell9.q)
+ v(xcol.xcell10.q) v(xcol.xcell11.q) v(xcol.xcell12.q) v(xcol.xcell13.q) v(xcol.xcell14.q)
+ v(xcol.xcell15.q)
tran 10p 80n 0 20p
let vh = 0.5*v(vdd)[0]
* Q after each read (sampled late in the cycle, after SAE has fallen: Q must hold)
meas tran qa find v(q) at=39n
meas tran qb find v(q) at=49n
meas tran qc find v(q) at=59n
meas tran qd find v(q) at=79.5n
let errors = 0
if qa lt vh
  let errors = errors + 1
end
if qb gt vh
  let errors = errors + 1
end
if qc lt vh
  let errors = errors + 1
end
if qd gt vh
  let errors = errors + 1
end
let qerrors = errors
* every cell's state at the end: expected word r mod 2, word 0 = 0, word 7 = 0, word 15 = 1
let n = length(time) - 1
if v(xcol.xcell0.q)[n] gt vh
  let errors = errors + 1
  echo "cell 0 holds the wrong value"
end
if v(xcol.xcell1.q)[n] lt vh
  let errors = errors + 1
  echo "cell 1 holds the wrong value"
end
if v(xcol.xcell2.q)[n] gt vh
  let errors = errors + 1
  echo "cell 2 holds the wrong value"
end
if v(xcol.xcell3.q)[n] lt vh
  let errors = errors + 1
  echo "cell 3 holds the wrong value"
end
if v(xcol.xcell4.q)[n] gt vh
  let errors = errors + 1
  echo "cell 4 holds the wrong value"
end
if v(xcol.xcell5.q)[n] lt vh
  let errors = errors + 1
  echo "cell 5 holds the wrong value"
end
if v(xcol.xcell6.q)[n] gt vh
  let errors = errors + 1
  echo "cell 6 holds the wrong value"
end
if v(xcol.xcell7.q)[n] gt vh
  let errors = errors + 1
  echo "cell 7 holds the wrong value"
end
if v(xcol.xcell8.q)[n] gt vh
  let errors = errors + 1
  echo "cell 8 holds the wrong value"
end
if v(xcol.xcell9.q)[n] lt vh
  let errors = errors + 1
  echo "cell 9 holds the wrong value"
end
if v(xcol.xcell10.q)[n] gt vh
  let errors = errors + 1
  echo "cell 10 holds the wrong value"
end
if v(xcol.xcell11.q)[n] lt vh
  let errors = errors + 1
  echo "cell 11 holds the wrong value"
end
if v(xcol.xcell12.q)[n] gt vh
  let errors = errors + 1
  echo "cell 12 holds the wrong value"
end
if v(xcol.xcell13.q)[n] lt vh
  let errors = errors + 1
  echo "cell 13 holds the wrong value"
end
if v(xcol.xcell14.q)[n] gt vh
  let errors = errors + 1
  echo "cell 14 holds the wrong value"
end
if v(xcol.xcell15.q)[n] lt vh
  let errors = errors + 1
  echo "cell 15 holds the wrong value"
end
echo "q_read_errors = $&qerrors"
echo "errors = $&errors"
* Timing and levels below are printed only when their measures succeeded: each result is set
* to a sentinel first (a failed measure keeps the old value), and these measures are listed in
* the bench's may_fail, so a read that never switched Q leaves its figure out and voids nothing.
* timing: SAE to Q, rising Q (read 1 of word 0, cycle 3) and falling Q (read 0 of word 7, cycle 4)
let tsqr = -1
let tsqf = -1
meas tran tsqr trig v(sae) val=$&vh rise=1 td=30n targ v(q) val=$&vh rise=1 td=30n
meas tran tsqf trig v(sae) val=$&vh rise=1 td=40n targ v(q) val=$&vh fall=1 td=40n
if tsqr gt 0
  if tsqf gt 0
    let tsq = tsqr
    if tsqf gt tsqr
      let tsq = tsqf
    end
    let t_sae_q_ns = tsq*1e9
    echo "t_sae_q_ns = $&t_sae_q_ns"
  end
end
* bitline at SAE: read 0 (word 7, cycle 4) and read 1 (word 0, cycle 3)
let bl0 = -1
let bl1 = -1
meas tran bl0 find v(xcol.bl) when v(sae)=$&vh rise=1 td=40n
meas tran bl1 find v(xcol.bl) when v(sae)=$&vh rise=1 td=30n
if bl0 gt -0.5
  let bl_at_sae_mv = bl0*1000
  echo "bl_at_sae_mv = $&bl_at_sae_mv"
end
if bl1 gt -0.5
  let bl1_at_sae_mv = bl1*1000
  echo "bl1_at_sae_mv = $&bl1_at_sae_mv"
end
* assist spacing at the cell, word 0's first write
let twl = -1
let twaz = -1
let twazr = -1
let twlf = -1
meas tran twl when v(wl0)=$&vh rise=1
meas tran twaz when v(waz0)=$&vh fall=1
meas tran twazr when v(waz0)=$&vh rise=1
meas tran twlf when v(wl0)=$&vh fall=1
if twl gt 0
  if twaz gt 0
    let t_wa_after_wl_ns = (twaz - twl)*1e9
    echo "t_wa_after_wl_ns = $&t_wa_after_wl_ns"
  end
end
if twazr gt 0
  if twlf gt 0
    let t_wa_before_wlend_ns = (twlf - twazr)*1e9
    echo "t_wa_before_wlend_ns = $&t_wa_before_wlend_ns"
  end
end
rusage totalcputime
.endc
.end

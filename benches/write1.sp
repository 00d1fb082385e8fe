write1: write-1 over a stored 0 in one wacell; WL-level margin of the completing path
* What it measures (design review R1): overdrive_mv is the largest delta, in mV, by which the
* WL driver's own rail VWL = VDD - delta can sit below VDD with the write still completing and
* holding after WL and WAZ are released. Q's ceiling is a source follower of WL (through N3),
* so delta is the margin by which Q clears the trip of N1 (the completing path) at this corner
* and mismatch sample. Found by bisection inside .control: delta = 0 first, then 7 halvings
* of (0, 0.64 V) (5 mV), and 0.64 V itself only if every halving wrote. If delta = 0 fails,
* the bisection runs upward (VWL above VDD, up to +0.4 V) and overdrive_mv is printed
* negative: the WL level the write lacks. At the search's ends overdrive_mv is printed as the
* bound (640 when the write completes at VDD - 0.64 V, -400 when it fails at VDD + 0.4 V), so
* every sample prints it.
* q_ceiling_mv: highest Q reached while WL is on, at the first failing level (delta just above
* the margin): the level of Q that is one step short of flipping the cell.
* read0_bump_mv: a second case on the same cell, stored 0, WL at VDD, write driver off,
* BL floating from a precharged VDD, no assist: the read-0 bump of Q (watch at fs_hot).
* t_flip_ns: WL rising (50%) to Q crossing 90% of VDD at delta = 0 (the WL pulse must cover it).
* Write-0, from the same delta = 0 run: the row's other 15 cells (each on its own bitline and
* write driver, D = 0) are written 0 over a stored 1 in the assisted row. w0_errors counts those
* that still hold 1 at the end (always printed); t_w0_ns is WL rising (50%) to the slowest one's
* qz crossing VDD/2, and t_w0_recover_ns is WAZ rising (50%) to that crossing (negative when the
* cell flipped while the assist was still on): the gap the control must leave from WA's end to
* WL's end. Both are printed only when all 15 cells were written.
* Timing (doc/blocks.md): WE before WL; WA (WAZ low) >= 0.1 ns after WL rises; WAZ back high
* >= 0.3 ns before WL falls; WE falls after WL. The deck prints the two assist spacings.

vdd  vdd  0 {vdd}
vss  vss  0 0
vfg  fgnd 0 0
* WL driver rail: VDD - delta (set by the bisection)
vwl  vwl  0 {vdd}
* DC enables, changed only between runs: row select of the WAZ gate, write enable gate
vsel sel  0 {vdd}
vwen wen  0 {vdd}
* data (1)
vdat din  0 {vdd}
* edges (ideal PWL) into kit buffers; every block input comes from a kit cell.
* The write window is the control's (cells/control.sp, five WL-length stages) at the shorter of
* the two corners of the row: in the whole macro (write_read with its nets saved) the row's WL is
* 3.52 ns wide at fs, -40 C (4.30 ns at ss_cold), WAZ low 2.50 ns (2.98) from 0.28 ns (0.39) after
* WL rises, back high 0.74 ns (0.93) before WL falls. So: WL request 1.0 to 4.5 ns, WA 1.25 to
* 3.70 ns, WE 0.4 to 4.9 ns; run to 7.5 ns. (The first cut's 2.0 ns WL and 1.4 ns WA were the
* three-stage control's at tt.)
vwlb wlbin 0 pwl(0 {vdd} 1.0n {vdd} 1.03n 0 4.5n 0 4.53n {vdd})
vwa  wain  0 pwl(0 0 1.25n 0 1.28n {vdd} 3.7n {vdd} 3.73n 0)
vwe  wein  0 pwl(0 0 0.4n 0 0.43n {vdd} 4.9n {vdd} 4.93n 0)

* WL: buffered request into a kit inverter on the VWL rail (the row's WL driver), 16-cell row.
* The buffer sits on the VWL rail too, so the inverter's pMOS gate swings to VWL and the pMOS
* stays off while WL is low when VWL is raised above VDD (the upward search).
xbwl  wlb  wlbin vwl vss sg13g2_buf_1
xiwl  wl   wlb   vwl vss sg13g2_inv_4
* WAZ: NAND2(WA, row select), as in the row decoder, 16-cell row
xbwa  wa   wain  vdd vss sg13g2_buf_1
xnwaz waz  wa sel vdd vss sg13g2_nand2_2
* write driver inputs
xbwe  wer  wein  vdd vss sg13g2_buf_1
xawe  we   wer wen vdd vss sg13g2_and2_2
xwwe  we   vss cparasitic c=12f
xbd   d    din   vdd vss sg13g2_buf_1
xwd   bl d we vdd vss write_driver

* the cell under test (BL lumped: cells and wire on one node)
xdut bl wl waz fgnd vdd vss wacell
* the other 15 cells of the column (WL low, no assist, holding 0)
xc1 bl vss vdd fgnd vdd vss wacell
xc2 bl vss vdd fgnd vdd vss wacell
xc3 bl vss vdd fgnd vdd vss wacell
xc4 bl vss vdd fgnd vdd vss wacell
xc5 bl vss vdd fgnd vdd vss wacell
xc6 bl vss vdd fgnd vdd vss wacell
xc7 bl vss vdd fgnd vdd vss wacell
xc8 bl vss vdd fgnd vdd vss wacell
xc9 bl vss vdd fgnd vdd vss wacell
xc10 bl vss vdd fgnd vdd vss wacell
xc11 bl vss vdd fgnd vdd vss wacell
xc12 bl vss vdd fgnd vdd vss wacell
xc13 bl vss vdd fgnd vdd vss wacell
xc14 bl vss vdd fgnd vdd vss wacell
xc15 bl vss vdd fgnd vdd vss wacell
* the other 15 cells of the row: real WL and WAZ gate loads; written 0 over a stored 1, each
* on its own bitline (wire load) with its own write driver (D = 0, the common WE)
xr1 blr1 wl waz fgnd vdd vss wacell
xwr1 blr1 d0 we vdd vss write_driver
xwbr1 blr1 vss cparasitic c=12f
xr2 blr2 wl waz fgnd vdd vss wacell
xwr2 blr2 d0 we vdd vss write_driver
xwbr2 blr2 vss cparasitic c=12f
xr3 blr3 wl waz fgnd vdd vss wacell
xwr3 blr3 d0 we vdd vss write_driver
xwbr3 blr3 vss cparasitic c=12f
xr4 blr4 wl waz fgnd vdd vss wacell
xwr4 blr4 d0 we vdd vss write_driver
xwbr4 blr4 vss cparasitic c=12f
xr5 blr5 wl waz fgnd vdd vss wacell
xwr5 blr5 d0 we vdd vss write_driver
xwbr5 blr5 vss cparasitic c=12f
xr6 blr6 wl waz fgnd vdd vss wacell
xwr6 blr6 d0 we vdd vss write_driver
xwbr6 blr6 vss cparasitic c=12f
xr7 blr7 wl waz fgnd vdd vss wacell
xwr7 blr7 d0 we vdd vss write_driver
xwbr7 blr7 vss cparasitic c=12f
xr8 blr8 wl waz fgnd vdd vss wacell
xwr8 blr8 d0 we vdd vss write_driver
xwbr8 blr8 vss cparasitic c=12f
xr9 blr9 wl waz fgnd vdd vss wacell
xwr9 blr9 d0 we vdd vss write_driver
xwbr9 blr9 vss cparasitic c=12f
xr10 blr10 wl waz fgnd vdd vss wacell
xwr10 blr10 d0 we vdd vss write_driver
xwbr10 blr10 vss cparasitic c=12f
xr11 blr11 wl waz fgnd vdd vss wacell
xwr11 blr11 d0 we vdd vss write_driver
xwbr11 blr11 vss cparasitic c=12f
xr12 blr12 wl waz fgnd vdd vss wacell
xwr12 blr12 d0 we vdd vss write_driver
xwbr12 blr12 vss cparasitic c=12f
xr13 blr13 wl waz fgnd vdd vss wacell
xwr13 blr13 d0 we vdd vss write_driver
xwbr13 blr13 vss cparasitic c=12f
xr14 blr14 wl waz fgnd vdd vss wacell
xwr14 blr14 d0 we vdd vss write_driver
xwbr14 blr14 vss cparasitic c=12f
xr15 blr15 wl waz fgnd vdd vss wacell
xwr15 blr15 d0 we vdd vss write_driver
xwbr15 blr15 vss cparasitic c=12f
xbd0  d0   vss   vdd vss sg13g2_buf_1
* wire loads: BL over 16 cells (about 27 fF with the cells' junctions), WL and WAZ over 16 columns
xwbl  bl  vss cparasitic c=12f
xwwl  wl  vss cparasitic c=10f
xwwaz waz vss cparasitic c=10f

.ic v(xdut.q)=0 v(xdut.qz)={vdd} v(bl)={vdd}
.ic v(xc1.q)=0 v(xc1.qz)={vdd} v(xc2.q)=0 v(xc2.qz)={vdd} v(xc3.q)=0 v(xc3.qz)={vdd} v(xc4.q)=0 v(xc4.qz)={vdd} v(xc5.q)=0 v(xc5.qz)={vdd} v(xc6.q)=0 v(xc6.qz)={vdd} v(xc7.q)=0 v(xc7.qz)={vdd} v(xc8.q)=0 v(xc8.qz)={vdd} v(xc9.q)=0 v(xc9.qz)={vdd} v(xc10.q)=0 v(xc10.qz)={vdd} v(xc11.q)=0 v(xc11.qz)={vdd} v(xc12.q)=0 v(xc12.qz)={vdd} v(xc13.q)=0 v(xc13.qz)={vdd} v(xc14.q)=0 v(xc14.qz)={vdd} v(xc15.q)=0 v(xc15.qz)={vdd}
.ic v(blr1)={vdd} v(blr2)={vdd} v(blr3)={vdd} v(blr4)={vdd} v(blr5)={vdd} v(blr6)={vdd} v(blr7)={vdd} v(blr8)={vdd} v(blr9)={vdd} v(blr10)={vdd} v(blr11)={vdd} v(blr12)={vdd} v(blr13)={vdd} v(blr14)={vdd} v(blr15)={vdd}
.ic v(xr1.q)={vdd} v(xr1.qz)=0 v(xr2.q)={vdd} v(xr2.qz)=0 v(xr3.q)={vdd} v(xr3.qz)=0 v(xr4.q)={vdd} v(xr4.qz)=0 v(xr5.q)={vdd} v(xr5.qz)=0 v(xr6.q)={vdd} v(xr6.qz)=0 v(xr7.q)={vdd} v(xr7.qz)=0 v(xr8.q)={vdd} v(xr8.qz)=0 v(xr9.q)={vdd} v(xr9.qz)=0 v(xr10.q)={vdd} v(xr10.qz)=0 v(xr11.q)={vdd} v(xr11.qz)=0 v(xr12.q)={vdd} v(xr12.qz)=0 v(xr13.q)={vdd} v(xr13.qz)=0 v(xr14.q)={vdd} v(xr14.qz)=0 v(xr15.q)={vdd} v(xr15.qz)=0

.control
set num_threads=1
save v(xdut.q) v(xdut.qz) v(wl) v(waz) v(bl) v(vdd)
+ v(xr1.q) v(xr1.qz) v(xr2.q) v(xr2.qz) v(xr3.q) v(xr3.qz) v(xr4.q) v(xr4.qz) v(xr5.q) v(xr5.qz) v(xr6.q) v(xr6.qz) v(xr7.q) v(xr7.qz) v(xr8.q) v(xr8.qz) v(xr9.q) v(xr9.qz) v(xr10.q) v(xr10.qz) v(xr11.q) v(xr11.qz) v(xr12.q) v(xr12.qz) v(xr13.q) v(xr13.qz) v(xr14.q) v(xr14.qz) v(xr15.q) v(xr15.qz)
* loop variables live in the const plot (declared before the first run)
let lo = 0
let hi = 0.64
let dl = 0
let ok = 0
let pass0 = 0
let topok = 0
let qfail = 0
* --- delta = 0 ---------------------------------------------------------------------
tran 5p 7.5n 0 20p
let vtmp = v(vdd)[0]
set vddv = $&vtmp
let n = length(time) - 1
if v(xdut.q)[n] gt 0.9*$vddv
  if v(xdut.qz)[n] lt 0.1*$vddv
    let pass0 = 1
  end
end
* --- write-0 of the row's other 15 cells (this same run) ---------------------------
let vh0 = 0.5*$vddv
let w0_errors = 0
let tw0 = 0
* each cell: still 1 -> error; else flipped: qz rose from 0 through VDD/2 once, so the
* crossing exists and is measured
if v(xr1.q)[n] gt vh0
  let w0_errors = w0_errors + 1
else
  if v(xr1.qz)[n] gt vh0
    meas tran tqz1 when v(xr1.qz)=$&vh0 rise=1
    if tqz1 gt tw0
      let tw0 = tqz1
    end
  else
    let w0_errors = w0_errors + 1
  end
end
if v(xr2.q)[n] gt vh0
  let w0_errors = w0_errors + 1
else
  if v(xr2.qz)[n] gt vh0
    meas tran tqz2 when v(xr2.qz)=$&vh0 rise=1
    if tqz2 gt tw0
      let tw0 = tqz2
    end
  else
    let w0_errors = w0_errors + 1
  end
end
if v(xr3.q)[n] gt vh0
  let w0_errors = w0_errors + 1
else
  if v(xr3.qz)[n] gt vh0
    meas tran tqz3 when v(xr3.qz)=$&vh0 rise=1
    if tqz3 gt tw0
      let tw0 = tqz3
    end
  else
    let w0_errors = w0_errors + 1
  end
end
if v(xr4.q)[n] gt vh0
  let w0_errors = w0_errors + 1
else
  if v(xr4.qz)[n] gt vh0
    meas tran tqz4 when v(xr4.qz)=$&vh0 rise=1
    if tqz4 gt tw0
      let tw0 = tqz4
    end
  else
    let w0_errors = w0_errors + 1
  end
end
if v(xr5.q)[n] gt vh0
  let w0_errors = w0_errors + 1
else
  if v(xr5.qz)[n] gt vh0
    meas tran tqz5 when v(xr5.qz)=$&vh0 rise=1
    if tqz5 gt tw0
      let tw0 = tqz5
    end
  else
    let w0_errors = w0_errors + 1
  end
end
if v(xr6.q)[n] gt vh0
  let w0_errors = w0_errors + 1
else
  if v(xr6.qz)[n] gt vh0
    meas tran tqz6 when v(xr6.qz)=$&vh0 rise=1
    if tqz6 gt tw0
      let tw0 = tqz6
    end
  else
    let w0_errors = w0_errors + 1
  end
end
if v(xr7.q)[n] gt vh0
  let w0_errors = w0_errors + 1
else
  if v(xr7.qz)[n] gt vh0
    meas tran tqz7 when v(xr7.qz)=$&vh0 rise=1
    if tqz7 gt tw0
      let tw0 = tqz7
    end
  else
    let w0_errors = w0_errors + 1
  end
end
if v(xr8.q)[n] gt vh0
  let w0_errors = w0_errors + 1
else
  if v(xr8.qz)[n] gt vh0
    meas tran tqz8 when v(xr8.qz)=$&vh0 rise=1
    if tqz8 gt tw0
      let tw0 = tqz8
    end
  else
    let w0_errors = w0_errors + 1
  end
end
if v(xr9.q)[n] gt vh0
  let w0_errors = w0_errors + 1
else
  if v(xr9.qz)[n] gt vh0
    meas tran tqz9 when v(xr9.qz)=$&vh0 rise=1
    if tqz9 gt tw0
      let tw0 = tqz9
    end
  else
    let w0_errors = w0_errors + 1
  end
end
if v(xr10.q)[n] gt vh0
  let w0_errors = w0_errors + 1
else
  if v(xr10.qz)[n] gt vh0
    meas tran tqz10 when v(xr10.qz)=$&vh0 rise=1
    if tqz10 gt tw0
      let tw0 = tqz10
    end
  else
    let w0_errors = w0_errors + 1
  end
end
if v(xr11.q)[n] gt vh0
  let w0_errors = w0_errors + 1
else
  if v(xr11.qz)[n] gt vh0
    meas tran tqz11 when v(xr11.qz)=$&vh0 rise=1
    if tqz11 gt tw0
      let tw0 = tqz11
    end
  else
    let w0_errors = w0_errors + 1
  end
end
if v(xr12.q)[n] gt vh0
  let w0_errors = w0_errors + 1
else
  if v(xr12.qz)[n] gt vh0
    meas tran tqz12 when v(xr12.qz)=$&vh0 rise=1
    if tqz12 gt tw0
      let tw0 = tqz12
    end
  else
    let w0_errors = w0_errors + 1
  end
end
if v(xr13.q)[n] gt vh0
  let w0_errors = w0_errors + 1
else
  if v(xr13.qz)[n] gt vh0
    meas tran tqz13 when v(xr13.qz)=$&vh0 rise=1
    if tqz13 gt tw0
      let tw0 = tqz13
    end
  else
    let w0_errors = w0_errors + 1
  end
end
if v(xr14.q)[n] gt vh0
  let w0_errors = w0_errors + 1
else
  if v(xr14.qz)[n] gt vh0
    meas tran tqz14 when v(xr14.qz)=$&vh0 rise=1
    if tqz14 gt tw0
      let tw0 = tqz14
    end
  else
    let w0_errors = w0_errors + 1
  end
end
if v(xr15.q)[n] gt vh0
  let w0_errors = w0_errors + 1
else
  if v(xr15.qz)[n] gt vh0
    meas tran tqz15 when v(xr15.qz)=$&vh0 rise=1
    if tqz15 gt tw0
      let tw0 = tqz15
    end
  else
    let w0_errors = w0_errors + 1
  end
end
echo "w0_errors = $&w0_errors"
if w0_errors = 0
  meas tran twl0 when v(wl)=$&vh0 rise=1
  meas tran twazr0 when v(waz)=$&vh0 rise=1
  let t_w0_ns = (tw0 - twl0)*1e9
  let t_w0_recover_ns = (tw0 - twazr0)*1e9
  echo "t_w0_ns = $&t_w0_ns"
  echo "t_w0_recover_ns = $&t_w0_recover_ns"
end
if pass0 = 1
  let vh = 0.5*$vddv
  let v9 = 0.9*$vddv
  meas tran twl when v(wl)=$&vh rise=1
  meas tran tq9 when v(xdut.q)=$&v9 rise=1
  meas tran twaz when v(waz)=$&vh fall=1
  meas tran twazr when v(waz)=$&vh rise=1
  meas tran twlf when v(wl)=$&vh fall=1
  let t_flip_ns = (tq9 - twl)*1e9
  let t_wa_after_wl_ns = (twaz - twl)*1e9
  let t_wa_before_wlend_ns = (twlf - twazr)*1e9
  echo "t_flip_ns = $&t_flip_ns"
  echo "t_wa_after_wl_ns = $&t_wa_after_wl_ns"
  echo "t_wa_before_wlend_ns = $&t_wa_before_wlend_ns"
  * --- downward bisection on delta over (0, 0.64 V), 7 halvings ----------------------
  * Q's highest level is kept from each failing run, so the last one is at the final hi.
  repeat 7
    let dl = (lo + hi)/2
    alter vwl dc = $vddv - dl
    tran 5p 7.5n 0 20p
    let n = length(time) - 1
    let ok = 0
    if v(xdut.q)[n] gt 0.9*$vddv
      if v(xdut.qz)[n] lt 0.1*$vddv
        let ok = 1
      end
    end
    if ok = 1
      let lo = dl
    else
      let hi = dl
      meas tran qm max v(xdut.q) from=1.0n to=4.5n
      let qfail = qm
    end
  end
  if hi gt 0.639
    * every halving wrote: the search's top end, 0.64 V, is run only now
    alter vwl dc = $vddv - hi
    tran 5p 7.5n 0 20p
    let n = length(time) - 1
    if v(xdut.q)[n] gt 0.9*$vddv
      if v(xdut.qz)[n] lt 0.1*$vddv
        let topok = 1
      end
    end
    if topok = 0
      meas tran qm max v(xdut.q) from=1.0n to=4.5n
      let qfail = qm
    end
  end
  if topok = 1
    * still writes with WL 0.64 V low: the margin is at least that (printed as a bound)
    let overdrive_above_mv = hi*1000
    echo "overdrive_above_mv = $&overdrive_above_mv"
    * printed as overdrive_mv too (a lower bound: the write still completes at the search's end)
    let overdrive_mv = hi*1000
    echo "overdrive_mv = $&overdrive_mv"
  else
    let q_ceiling_mv = qfail*1000
    echo "q_ceiling_mv = $&q_ceiling_mv"
    let overdrive_mv = lo*1000
    echo "overdrive_mv = $&overdrive_mv"
  end
else
  * --- the write fails at delta = 0: how far above VDD must WL go? -------------------
  let hi = 0.4
  alter vwl dc = $vddv + hi
  tran 5p 7.5n 0 20p
  let n = length(time) - 1
  let ok = 0
  if v(xdut.q)[n] gt 0.9*$vddv
    if v(xdut.qz)[n] lt 0.1*$vddv
      let ok = 1
    end
  end
  if ok = 1
    repeat 7
      let dl = (lo + hi)/2
      alter vwl dc = $vddv + dl
      tran 5p 7.5n 0 20p
      let n = length(time) - 1
      let ok = 0
      if v(xdut.q)[n] gt 0.9*$vddv
        if v(xdut.qz)[n] lt 0.1*$vddv
          let ok = 1
        end
      end
      if ok = 1
        let hi = dl
      else
        let lo = dl
      end
    end
    let overdrive_mv = -hi*1000
    echo "overdrive_mv = $&overdrive_mv"
  else
    echo "write1_fails_at_plus_400mv = 1"
    * printed as overdrive_mv too (an upper bound, far below the row's 100 mV)
    let overdrive_mv = -400
    echo "overdrive_mv = $&overdrive_mv"
  end
end
* --- read-0 bump: stored 0, BL precharged and floating, WL at VDD, no assist ------------
alter vwl dc = $vddv
alter vsel dc = 0
alter vwen dc = 0
tran 5p 7.5n 0 20p
meas tran qb max v(xdut.q) from=1.0n to=4.5n
let read0_bump_mv = qb*1000
echo "read0_bump_mv = $&read0_bump_mv"
rusage totalcputime
.endc
.end

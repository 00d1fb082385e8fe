decoder_tt: plumram row_decoder, one-hot check over all 16 addresses, WL and WAZ timing, idle current
* 32 cycles of 4 ns: cycle 2m writes address m (WLEN and WA), cycle 2m + 1 reads it (WLEN only),
* m = 0..15, so every address is decoded once with the assist and once without. In a cycle the
* address changes at its start (it settles while PRE_N is low in the macro), WLEN rises at
* +1.0 ns for 1.6 ns, and in a write WA rises 0.2 ns after WLEN and falls 0.4 ns before it
* (doc/blocks.md: >= 0.1 ns and >= 0.3 ns). Then the inputs stay idle (WLEN = WA = 0).
* Every input comes through a kit buffer from a PWL/pulse source (real edges); AR through
* buf_2 as in the control, WLEN and WA through buf_4 with 30 fF of wire along the 16 rows.
* Every WL and WAZ carries its row's load (subcircuits wlload, wazload below): 16 gates of the
* cell's N3 or P3 and the row wire, the far end being node wlfN / wazfN.
* Printed: errors (wrong lines over 32 cycles x 16 rows x WL and WAZ), lines_checked, the worst
* WLEN-to-far-WL delay (50% to 90%) and far-WL 10-90% rise time over the 32 cycles, the WL fall
* delay, the worst WA-to-far-WAZ delay (50% to 10%) and its release, and the decoder's idle
* current (its own supply, WLEN = WA = 0, address held) averaged over 0.8 to 1 us of a transient.

* WL over 16 cells: 4 segments of kit Rparasitic (10 um of 0.16 um Metal1, about 8 ohm) and
* cparasitic (10 fF across 16 columns), 4 N3 gates a segment; the far end is node F.
* N3 copies wacell's xn3 (keep W and L equal to cells/wacell.sp), source and drain at VSS:
* a cell holding 0 on a discharged BL, the largest gate charge.
.subckt wlload N F VSS
xr1 N  n1 Rparasitic r=8
xr2 n1 n2 Rparasitic r=8
xr3 n2 n3 Rparasitic r=8
xr4 n3 F  Rparasitic r=8
xc1 n1 VSS cparasitic c=2.5f
xc2 n2 VSS cparasitic c=2.5f
xc3 n3 VSS cparasitic c=2.5f
xc4 F  VSS cparasitic c=2.5f
xg1  VSS n1 VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg2  VSS n1 VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg3  VSS n1 VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg4  VSS n1 VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg5  VSS n2 VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg6  VSS n2 VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg7  VSS n2 VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg8  VSS n2 VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg9  VSS n3 VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg10 VSS n3 VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg11 VSS n3 VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg12 VSS n3 VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg13 VSS F  VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg14 VSS F  VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg15 VSS F  VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg16 VSS F  VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
.ends wlload

* WAZ over 16 cells, as WL; P3 copies wacell's xp3 (keep equal), source, drain and bulk at
* VDD: a cell holding 0 (QZ high), whose P3 channel forms when WAZ falls.
.subckt wazload N F VDD VSS
xr1 N  n1 Rparasitic r=8
xr2 n1 n2 Rparasitic r=8
xr3 n2 n3 Rparasitic r=8
xr4 n3 F  Rparasitic r=8
xc1 n1 VSS cparasitic c=2.5f
xc2 n2 VSS cparasitic c=2.5f
xc3 n3 VSS cparasitic c=2.5f
xc4 F  VSS cparasitic c=2.5f
xg1  VDD n1 VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xg2  VDD n1 VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xg3  VDD n1 VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xg4  VDD n1 VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xg5  VDD n2 VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xg6  VDD n2 VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xg7  VDD n2 VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xg8  VDD n2 VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xg9  VDD n3 VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xg10 VDD n3 VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xg11 VDD n3 VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xg12 VDD n3 VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xg13 VDD F  VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xg14 VDD F  VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xg15 VDD F  VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
xg16 VDD F  VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1
.ends wazload

vdd  vdd  0 {vdd}
* the decoder's own supply, for its idle current; the loads' P3 channels sit on vld
vdec vdec 0 {vdd}
vld  vld  0 {vdd}

* address bit i toggles every 2^(i+1) cycles (cycle = 4 ns): pulses of 2^(i+1) x 4 ns,
* period 2^(i+2) x 4 ns, a count that ends them after cycle 31 (address 0 held after)
va0 a0s 0 pulse(0 {vdd} 8n  50p 50p 7.95n  16n  8)
va1 a1s 0 pulse(0 {vdd} 16n 50p 50p 15.95n 32n  4)
va2 a2s 0 pulse(0 {vdd} 32n 50p 50p 31.95n 64n  2)
va3 a3s 0 pulse(0 {vdd} 64n 50p 50p 63.95n 128n 1)
vwlen wlens 0 pulse(0 {vdd} 1.0n 50p 50p 1.55n 4n 32)
vwa   was   0 pulse(0 {vdd} 1.2n 50p 50p 0.95n 8n 16)
xb0 ar0 a0s vdd 0 sg13g2_buf_2
xb1 ar1 a1s vdd 0 sg13g2_buf_2
xb2 ar2 a2s vdd 0 sg13g2_buf_2
xb3 ar3 a3s vdd 0 sg13g2_buf_2
xbwlen wlen wlens vdd 0 sg13g2_buf_4
xbwa   wa   was   vdd 0 sg13g2_buf_4
* AR wires to the predecoders; WLEN and WA wires along the 16 rows
xwa0 ar0 0 cparasitic c=4f
xwa1 ar1 0 cparasitic c=4f
xwa2 ar2 0 cparasitic c=4f
xwa3 ar3 0 cparasitic c=4f
xwwlen wlen 0 cparasitic c=30f
xwwa   wa   0 cparasitic c=30f

xdut ar0 ar1 ar2 ar3 wlen wa
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ waz0 waz1 waz2 waz3 waz4 waz5 waz6 waz7 waz8 waz9 waz10 waz11 waz12 waz13 waz14 waz15
+ 0 vdec vdec 0 row_decoder

xl0  wl0  wlf0  0 wlload
xl1  wl1  wlf1  0 wlload
xl2  wl2  wlf2  0 wlload
xl3  wl3  wlf3  0 wlload
xl4  wl4  wlf4  0 wlload
xl5  wl5  wlf5  0 wlload
xl6  wl6  wlf6  0 wlload
xl7  wl7  wlf7  0 wlload
xl8  wl8  wlf8  0 wlload
xl9  wl9  wlf9  0 wlload
xl10 wl10 wlf10 0 wlload
xl11 wl11 wlf11 0 wlload
xl12 wl12 wlf12 0 wlload
xl13 wl13 wlf13 0 wlload
xl14 wl14 wlf14 0 wlload
xl15 wl15 wlf15 0 wlload
xz0  waz0  wazf0  vld 0 wazload
xz1  waz1  wazf1  vld 0 wazload
xz2  waz2  wazf2  vld 0 wazload
xz3  waz3  wazf3  vld 0 wazload
xz4  waz4  wazf4  vld 0 wazload
xz5  waz5  wazf5  vld 0 wazload
xz6  waz6  wazf6  vld 0 wazload
xz7  waz7  wazf7  vld 0 wazload
xz8  waz8  wazf8  vld 0 wazload
xz9  waz9  wazf9  vld 0 wazload
xz10 waz10 wazf10 vld 0 wazload
xz11 waz11 wazf11 vld 0 wazload
xz12 waz12 wazf12 vld 0 wazload
xz13 waz13 wazf13 vld 0 wazload
xz14 waz14 wazf14 vld 0 wazload
xz15 waz15 wazf15 vld 0 wazload

.save v(vdd) v(wlen) v(wa) i(vdec)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(waz0) v(waz1) v(waz2) v(waz3) v(waz4) v(waz5) v(waz6) v(waz7)
+ v(waz8) v(waz9) v(waz10) v(waz11) v(waz12) v(waz13) v(waz14) v(waz15)
+ v(wlf0) v(wlf1) v(wlf2) v(wlf3) v(wlf4) v(wlf5) v(wlf6) v(wlf7)
+ v(wlf8) v(wlf9) v(wlf10) v(wlf11) v(wlf12) v(wlf13) v(wlf14) v(wlf15)
+ v(wazf0) v(wazf1) v(wazf2) v(wazf3) v(wazf4) v(wazf5) v(wazf6) v(wazf7)
+ v(wazf8) v(wazf9) v(wazf10) v(wazf11) v(wazf12) v(wazf13) v(wazf14) v(wazf15)

.control
set num_threads=1
tran 5p 130n 0 20p
let vd = v(vdd)[0]
let v50 = 0.5*vd
let v90 = 0.9*vd
let v10 = 0.1*vd
* One-hot check, cycle k (address m = floor(k/2), write when k is even), window from 0.5 ns
* into the cycle to its end: the addressed row's far WL must pass 90%; every other row's
* near WL (where a glitch is largest) must stay under 10%; in a write the addressed row's far
* WAZ must pass under 10%, and every other WAZ (all of them in a read) must stay over 90% at
* its near end. A measure that finds nothing counts as a wrong line (sentinels).
* Timing on the addressed row: WLEN 50% to far WL 90% and far WL 10%-90%, WA 50% to far WAZ
* 10%, the worst of the cycles kept.
let nbad = 0
let nok = 0
let twlmax = 0
let trwmax = 0
let twazmax = 0
let ntim = 0
let k = 0
while k lt 32
  let m = floor(k/2)
  let wr = 1 - (k - 2*m)
  let t1 = (0.5 + 4*k)*1e-9
  let t2 = (4.0 + 4*k)*1e-9
  let row = 0
  while row lt 16
    set r = "$&row"
    let wmax = -1
    let zmin = 2
    if row eq m
      meas tran wmax max v(wlf$r) from=$&t1 to=$&t2
      if wmax gt v90
        let nok = nok + 1
      else
        let nbad = nbad + 1
      end
      if wr eq 1
        meas tran zmin min v(wazf$r) from=$&t1 to=$&t2
        if zmin lt v10
          let nok = nok + 1
        else
          let nbad = nbad + 1
        end
      else
        meas tran zmin min v(waz$r) from=$&t1 to=$&t2
        if zmin gt v90
          let nok = nok + 1
        else
          let nbad = nbad + 1
        end
      end
      let te = -1
      let tw9 = -1
      let tw1 = -1
      meas tran te when v(wlen)=$&v50 rise=1 from=$&t1
      meas tran tw9 when v(wlf$r)=$&v90 rise=1 from=$&t1
      meas tran tw1 when v(wlf$r)=$&v10 rise=1 from=$&t1
      if te gt 0 and tw9 gt te and tw1 gt 0
        let ntim = ntim + 1
        if tw9 - te gt twlmax
          let twlmax = tw9 - te
        end
        if tw9 - tw1 gt trwmax
          let trwmax = tw9 - tw1
        end
      else
        let nbad = nbad + 1
      end
      if wr eq 1
        let ta = -1
        let tz = -1
        meas tran ta when v(wa)=$&v50 rise=1 from=$&t1
        meas tran tz when v(wazf$r)=$&v10 fall=1 from=$&t1
        if ta gt 0 and tz gt ta
          let ntim = ntim + 1
          if tz - ta gt twazmax
            let twazmax = tz - ta
          end
        else
          let nbad = nbad + 1
        end
      end
    else
      meas tran wmax max v(wl$r) from=$&t1 to=$&t2
      meas tran zmin min v(waz$r) from=$&t1 to=$&t2
      if wmax lt v10 and wmax gt -0.5
        let nok = nok + 1
      else
        let nbad = nbad + 1
      end
      if zmin gt v90 and zmin lt 1.9
        let nok = nok + 1
      else
        let nbad = nbad + 1
      end
    end
    let row = row + 1
  end
  let k = k + 1
end
* fall and release in the first cycle (row 0, a write): WLEN 50% to far WL 10% (falling),
* WA 50% falling to far WAZ 90% (rising)
let twlf = -1
let twazr = -1
meas tran twlf  trig v(wlen) val=$&v50 fall=1 targ v(wlf0) val=$&v10 fall=1
meas tran twazr trig v(wa)   val=$&v50 fall=1 targ v(wazf0) val=$&v90 rise=1
let checks = nok + nbad
echo "errors = $&nbad"
echo "lines_checked = $&checks"
* 32 WL and 16 WAZ timings expected
if ntim eq 48
  let t_wl_ps = twlmax*1e12
  let t_wl_rise_ps = trwmax*1e12
  let t_waz_ps = twazmax*1e12
  echo "t_wl_ps = $&t_wl_ps"
  echo "t_wl_rise_ps = $&t_wl_rise_ps"
  echo "t_waz_ps = $&t_waz_ps"
end
if twlf gt 0
  let t_wl_fall_ps = twlf*1e12
  echo "t_wl_fall_ps = $&t_wl_fall_ps"
end
if twazr gt 0
  let t_waz_rise_ps = twazr*1e12
  echo "t_waz_rise_ps = $&t_waz_rise_ps"
end
* Idle current: a second run of the same stimulus, 1 us long, step up to 2 ns once the cycles
* are over. Stack nodes charge by leakage alone (time constants of 0.1 to 10 us), so the
* average is taken over 0.8 to 1 us with WLEN = WA = 0 and address 0 held.
tran 5p 1u 0 2n
let iidle = 1
meas tran iidle avg i(vdec) from=0.8u to=1u
if iidle lt 0.5
  let i_idle_na = -iidle*1e9
  echo "i_idle_na = $&i_idle_na"
end
rusage totalcputime
.endc
.end

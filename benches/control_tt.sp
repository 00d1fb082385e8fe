control_tt: plumram control block, cycle sequence, SLEEP clock gating and standby current
* The control (cells/control.sp) alone at the corner signoff gives (written for tt; run also at
* ss_hot, ss_cold and ff_hot). Every input comes from a PWL or pulse source through a kit buffer
* (real edges); CLK runs at 100 MHz (rises at 10, 20, ... ns; inputs change at the falling edges).
* Outputs carry the loads of the control's header as kit gates, device instances and kit
* cparasitic wires (subcircuits below).
* RDET: a stand-in for the replica column in this block bench only (no ideal element): RWLEN
* AND a kit delay of it (sd3 + sd1, about 0.6 ns at tt). So RDET, like the replica's detector,
* rises about 0.6 ns after RWLEN and falls when RWLEN falls. The real replica (cells/replica.sp)
* sets RDET in the core decks.
*
* Run 1 (0 to 127 ns), cycles at the CLK rises:
*   10 write A=5   D=0x5555     | 20 read A=5 | 30 write ADIS=1 A=10 D=0xAAAA (no WA)
*   40 CEN=1, A and D change (nothing moves, AR/DR hold, the flops' clock stays low)
*   50 write A=3 D=0x5555, SLEEP rises at 50.2 ns, CLK high (R4: the write completes in full)
*   60, 70 SLEEP with CLK running and CEN=0 (harder than the pin contract): no cycle, no toggle
*   SLEEP falls at 72 ns (CLK high) | 80 read A=12 (first access after) | SLEEP rises at 86 ns
*   (CLK low) | 90 blocked | SLEEP falls at 97 ns (CLK low) | 100 write A=9 D=0xAAAA | 110 read
*   A=9 | CEN=1 from 115 ns: 120 no cycle (GCLK runs, the flops' clock does not).
*   Checks (each failing one adds 1 to errors): order and spacing of doc/blocks.md, pulse counts,
*   runts (GCLK and the flops' clocks: every pulse crosses 20, 50 and 80% VDD the same number of
*   times and is at least 40% of the CLK high time wide), the data flops' clock in the writes only, the enable latch changing only while
*   CLK is low, zero transitions of internal nets in SLEEP with CLK running, every pulse over
*   1 ns before the next CLK rise.
* Run 2 (alterparam run2=1): the same start, SLEEP from 45.5 ns, CLK stopped after its rise at
*   40 ns until 200 us, then running again at 100 MHz; the control's supply current averaged over
*   150..199.9 us (CLK stopped) and 200.1..200.3 us (20 CLK periods, i_leak_na), both in SLEEP;
*   internal nets counted for transitions while CLK runs.

.param run2=0 np1={1e6 - run2*(1e6 - 4)} t2={1 - run2*(1 - 200u)}
* KLU: without it the op fails at sf, -40 C, 1.08 V (doc/failures.md)
.option klu
* EN held high in the op: the enable latch's loop has a metastable op that KLU finds
.ic v(xdut.en)={vdd}

* ---- supplies: the control alone on vddc (its current is measured); bench parts on vddb --
vc   vddc 0 {vdd}
vb   vddb 0 {vdd}

* ---- sources and kit input buffers ---------------------------------------------------------
* CLK: burst 1 from 10 ns (run 1: all through; run 2: 4 pulses, then stopped), burst 2 from
* t2 (run 2 only: 30 pulses from 200 us); no source edge while CLK is stopped.
vck1  ck1 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n {np1})
vck2  ck2 0 pulse(0 {vdd} {t2} 50p 50p 4.95n 10n 30)
xckg  ckg ck1 ck2 vddb 0 sg13g2_or2_1
xbck  clk ckg vddb 0 sg13g2_buf_4
vsl   sls 0 pwl(0 0 45.5n 0 45.55n {vdd*run2} 50.2n {vdd*run2} 50.25n {vdd} 72n {vdd}
+ 72.05n {vdd*run2} 86n {vdd*run2} 86.05n {vdd} 97n {vdd} 97.05n {vdd*run2})
xbsl  sleep sls vddb 0 sg13g2_buf_2
vcen  cens 0 pwl(0 0 35n 0 35.05n {vdd} 45n {vdd} 45.05n 0 115n 0 115.05n {vdd})
xbcen cen cens vddb 0 sg13g2_buf_2
vwen  wens 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 55n 0 55.05n {vdd} 95n {vdd}
+ 95.05n 0 105n 0 105.05n {vdd})
xbwen wen wens vddb 0 sg13g2_buf_2
vadis adiss 0 pwl(0 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0)
xbad  adis adiss vddb 0 sg13g2_buf_2
va0   a0s 0 pwl(0 {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd} 55n {vdd} 55.05n 0 95n 0 95.05n {vdd})
va1   a1s 0 pwl(0 0 25n 0 25.05n {vdd} 55n {vdd} 55.05n 0)
va2   a2s 0 pwl(0 {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd} 45n {vdd} 45.05n 0 55n 0 55.05n {vdd}
+ 95n {vdd} 95.05n 0)
va3   a3s 0 pwl(0 0 25n 0 25.05n {vdd} 45n {vdd} 45.05n 0 55n 0 55.05n {vdd})
xba0  a0 a0s vddb 0 sg13g2_buf_2
xba1  a1 a1s vddb 0 sg13g2_buf_2
xba2  a2 a2s vddb 0 sg13g2_buf_2
xba3  a3 a3s vddb 0 sg13g2_buf_2
* data: even bits follow dev, odd bits dod
vdev  devs 0 pwl(0 {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd} 95n {vdd} 95.05n 0)
vdod  dods 0 pwl(0 0 25n 0 25.05n {vdd} 45n {vdd} 45.05n 0 95n 0 95.05n {vdd})
xbd0  d0  devs vddb 0 sg13g2_buf_1
xbd1  d1  dods vddb 0 sg13g2_buf_1
xbd2  d2  devs vddb 0 sg13g2_buf_1
xbd3  d3  dods vddb 0 sg13g2_buf_1
xbd4  d4  devs vddb 0 sg13g2_buf_1
xbd5  d5  dods vddb 0 sg13g2_buf_1
xbd6  d6  devs vddb 0 sg13g2_buf_1
xbd7  d7  dods vddb 0 sg13g2_buf_1
xbd8  d8  devs vddb 0 sg13g2_buf_1
xbd9  d9  dods vddb 0 sg13g2_buf_1
xbd10 d10 devs vddb 0 sg13g2_buf_1
xbd11 d11 dods vddb 0 sg13g2_buf_1
xbd12 d12 devs vddb 0 sg13g2_buf_1
xbd13 d13 dods vddb 0 sg13g2_buf_1
xbd14 d14 devs vddb 0 sg13g2_buf_1
xbd15 d15 dods vddb 0 sg13g2_buf_1

* ---- the control ----------------------------------------------------------------------------
xdut clk cen wen sleep adis a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ rdet ar0 ar1 ar2 ar3
+ dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
+ pre_n wlen rwlen we wa sae gclk idle vddc 0 vddc vddc 0 control

* ---- RDET stand-in for the replica (this block bench only) ----------------------------------
* rwlen -> sd3 + sd1 delay (replica discharge time); RDET = RWLEN AND the delayed copy
xr1   rd1 rwlen vddb 0 sg13g2_dlygate4sd3_1
xr2   rd2 rd1 vddb 0 sg13g2_dlygate4sd1_1
xr3   rdet rwlen rd2 vddb 0 sg13g2_and2_1
xwrd  rdet 0 cparasitic c=5f

* ---- loads ------------------------------------------------------------------------------------
* PRE_N: 17 precharge pMOS gates (1 um) and 20 fF of wire
.subckt preload N VDD VSS
xp1  VDD N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp2  VDD N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp3  VDD N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp4  VDD N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp5  VDD N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp6  VDD N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp7  VDD N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp8  VDD N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp9  VDD N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp10 VDD N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp11 VDD N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp12 VDD N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp13 VDD N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp14 VDD N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp15 VDD N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp16 VDD N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xp17 VDD N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xw   N VSS cparasitic c=20f
.ends preload
* WLEN: 16 NAND3 inputs of the row decoder (one row selected) and 20 fF of wire
.subckt wlenload N VDD VSS
xg1  y1  N VDD VDD VDD VSS sg13g2_nand3_1
xg2  y2  N VDD VSS VDD VSS sg13g2_nand3_1
xg3  y3  N VDD VSS VDD VSS sg13g2_nand3_1
xg4  y4  N VDD VSS VDD VSS sg13g2_nand3_1
xg5  y5  N VSS VDD VDD VSS sg13g2_nand3_1
xg6  y6  N VSS VDD VDD VSS sg13g2_nand3_1
xg7  y7  N VSS VDD VDD VSS sg13g2_nand3_1
xg8  y8  N VSS VSS VDD VSS sg13g2_nand3_1
xg9  y9  N VSS VSS VDD VSS sg13g2_nand3_1
xg10 y10 N VSS VSS VDD VSS sg13g2_nand3_1
xg11 y11 N VSS VSS VDD VSS sg13g2_nand3_1
xg12 y12 N VSS VSS VDD VSS sg13g2_nand3_1
xg13 y13 N VSS VSS VDD VSS sg13g2_nand3_1
xg14 y14 N VSS VSS VDD VSS sg13g2_nand3_1
xg15 y15 N VSS VSS VDD VSS sg13g2_nand3_1
xg16 y16 N VSS VSS VDD VSS sg13g2_nand3_1
xw   N VSS cparasitic c=20f
.ends wlenload
* WA: 16 NAND2 inputs (WAZ drivers; one row selected) and 15 fF of wire
.subckt waload N VDD VSS
xg1  y1  N VDD VDD VSS sg13g2_nand2_1
xg2  y2  N VSS VDD VSS sg13g2_nand2_1
xg3  y3  N VSS VDD VSS sg13g2_nand2_1
xg4  y4  N VSS VDD VSS sg13g2_nand2_1
xg5  y5  N VSS VDD VSS sg13g2_nand2_1
xg6  y6  N VSS VDD VSS sg13g2_nand2_1
xg7  y7  N VSS VDD VSS sg13g2_nand2_1
xg8  y8  N VSS VDD VSS sg13g2_nand2_1
xg9  y9  N VSS VDD VSS sg13g2_nand2_1
xg10 y10 N VSS VDD VSS sg13g2_nand2_1
xg11 y11 N VSS VDD VSS sg13g2_nand2_1
xg12 y12 N VSS VDD VSS sg13g2_nand2_1
xg13 y13 N VSS VDD VSS sg13g2_nand2_1
xg14 y14 N VSS VDD VSS sg13g2_nand2_1
xg15 y15 N VSS VDD VSS sg13g2_nand2_1
xg16 y16 N VSS VDD VSS sg13g2_nand2_1
xw   N VSS cparasitic c=15f
.ends waload
* WE, SAE: 16 column blocks (an inv_1 input, about 3 fF, each) and 20 fF of wire
.subckt colload N VDD VSS
xg1  y1  N VDD VSS sg13g2_inv_1
xg2  y2  N VDD VSS sg13g2_inv_1
xg3  y3  N VDD VSS sg13g2_inv_1
xg4  y4  N VDD VSS sg13g2_inv_1
xg5  y5  N VDD VSS sg13g2_inv_1
xg6  y6  N VDD VSS sg13g2_inv_1
xg7  y7  N VDD VSS sg13g2_inv_1
xg8  y8  N VDD VSS sg13g2_inv_1
xg9  y9  N VDD VSS sg13g2_inv_1
xg10 y10 N VDD VSS sg13g2_inv_1
xg11 y11 N VDD VSS sg13g2_inv_1
xg12 y12 N VDD VSS sg13g2_inv_1
xg13 y13 N VDD VSS sg13g2_inv_1
xg14 y14 N VDD VSS sg13g2_inv_1
xg15 y15 N VDD VSS sg13g2_inv_1
xg16 y16 N VDD VSS sg13g2_inv_1
xw   N VSS cparasitic c=20f
.ends colload
* AR: a predecoder line, 6 gate inputs and 5 fF of wire
.subckt arload N VDD VSS
xg1 y1 N VSS VDD VSS sg13g2_nor2_1
xg2 y2 N VSS VDD VSS sg13g2_nor2_1
xg3 y3 N VSS VDD VSS sg13g2_nor2_1
xg4 y4 N VSS VDD VSS sg13g2_nor2_1
xg5 y5 N VSS VDD VSS sg13g2_nor2_1
xg6 y6 N VSS VDD VSS sg13g2_nor2_1
xw  N VSS cparasitic c=5f
.ends arload
* DR: one write-driver input and 3 fF of wire
.subckt drload N VDD VSS
xg1 y1 N VDD VDD VSS sg13g2_nand2_1
xw  N VSS cparasitic c=3f
.ends drload

xlpre pre_n vddb 0 preload
xlwl  wlen vddb 0 wlenload
xlrw  rwlen vddb 0 wlenload1
.subckt wlenload1 N VDD VSS
xg1 y1 N VDD VDD VDD VSS sg13g2_nand3_1
xw  N VSS cparasitic c=5f
.ends wlenload1
xlwa  wa vddb 0 waload
xlwe  we vddb 0 colload
xlsae sae vddb 0 colload
* GCLK: the self-test clock tree input (4 gate inputs) and 10 fF of wire
xlg1  g1 gclk vddb 0 sg13g2_inv_1
xlg2  g2 gclk vddb 0 sg13g2_inv_1
xlg3  g3 gclk vddb 0 sg13g2_inv_1
xlg4  g4 gclk vddb 0 sg13g2_inv_1
xlgw  gclk 0 cparasitic c=10f
xla0  ar0 vddb 0 arload
xla1  ar1 vddb 0 arload
xla2  ar2 vddb 0 arload
xla3  ar3 vddb 0 arload
xld0  dr0  vddb 0 drload
xld1  dr1  vddb 0 drload
xld2  dr2  vddb 0 drload
xld3  dr3  vddb 0 drload
xld4  dr4  vddb 0 drload
xld5  dr5  vddb 0 drload
xld6  dr6  vddb 0 drload
xld7  dr7  vddb 0 drload
xld8  dr8  vddb 0 drload
xld9  dr9  vddb 0 drload
xld10 dr10 vddb 0 drload
xld11 dr11 vddb 0 drload
xld12 dr12 vddb 0 drload
xld13 dr13 vddb 0 drload
xld14 dr14 vddb 0 drload
xld15 dr15 vddb 0 drload

.save v(vddc) v(clk) v(sleep) v(gclk) v(pre_n) v(wlen) v(rwlen) v(we) v(wa) v(sae) v(rdet)
+ v(ar0) v(dr0) i(vc) v(xdut.en) v(xdut.le) v(xdut.gclk_n) v(xdut.fck_n) v(xdut.fck)
+ v(xdut.cel) v(xdut.go) v(xdut.en_n) v(xdut.fckd) v(xdut.fckd_n) v(xdut.wrl)

.control
set num_threads=1
let errors = 0
* nmiss counts failed measures: a figure is printed only when every measure it uses succeeded
let nmiss = 0
* ================= run 1: the cycle sequence =================
tran 5p 127n 0 0.1n
let vd = v(vddc)[0]
let vh = 0.5*vd
let vlo = 0.1*vd
let vhi = 0.9*vd
let nt = length(time)

* --- write at 10 ns ---
let tck1 = -1
let we_r1 = -1
let we_f1 = -1
let wl_r1 = -1
let wl_f1 = -1
let wa_r1 = -1
let wa_f1 = -1
let go_f1 = -1
let gck1 = -1
let fck1 = -1
let fckd1 = -1
meas tran tck1 when v(clk)=$&vh rise=1 td=9n
meas tran gck1 when v(gclk)=$&vh rise=1 td=9n
meas tran fck1 when v(xdut.fck)=$&vh rise=1 td=9n
meas tran fckd1 when v(xdut.fckd)=$&vh rise=1 td=9n
meas tran we_r1 when v(we)=$&vh rise=1 td=9n
meas tran we_f1 when v(we)=$&vh fall=1 td=9n
meas tran wl_r1 when v(wlen)=$&vh rise=1 td=9n
meas tran wl_f1 when v(wlen)=$&vh fall=1 td=9n
meas tran wa_r1 when v(wa)=$&vh rise=1 td=9n
meas tran wa_f1 when v(wa)=$&vh fall=1 td=9n
meas tran go_f1 when v(xdut.go)=$&vh fall=1 td=9n
if (tck1 lt 0) | (gck1 lt 0) | (fck1 lt 0) | (fckd1 lt 0) | (we_r1 lt 0) | (we_f1 lt 0) | (wl_r1 lt 0)
  let nmiss = nmiss + 1
end
if (wl_f1 lt 0) | (wa_r1 lt 0) | (wa_f1 lt 0) | (go_f1 lt 0)
  let nmiss = nmiss + 1
end
let t_clk_gclk_ns = (gck1 - tck1)*1e9
let t_clk_fck_ns = (fck1 - tck1)*1e9
let t_clk_fckd_ns = (fckd1 - tck1)*1e9
let t_clk_we_ns = (we_r1 - tck1)*1e9
let t_clk_wlen_write_ns = (wl_r1 - tck1)*1e9
let t_wl_write_ns = (wl_f1 - wl_r1)*1e9
let t_wa_width_ns = (wa_f1 - wa_r1)*1e9
let t_wa_lead_ns = (wa_r1 - wl_r1)*1e9
let t_wa_tail_ns = (wl_f1 - wa_f1)*1e9
let t_we_lead_ns = (wl_r1 - we_r1)*1e9
let t_we_lag_ns = (we_f1 - wl_f1)*1e9
let t_clk_done_write_ns = (go_f1 - tck1)*1e9
let t_clk_we_end_ns = (we_f1 - tck1)*1e9
* the WL pulse must cover the write-1 flip (about 1 ns or less at ss_cold) with room
if t_wl_write_ns lt 1.5
  let errors = errors + 1
  echo "FAIL write WL pulse shorter than 1.5 ns"
end
if t_wa_lead_ns lt 0.1
  let errors = errors + 1
  echo "FAIL WA rises less than 0.1 ns after WLEN"
end
if t_wa_tail_ns lt 0.3
  let errors = errors + 1
  echo "FAIL WA falls less than 0.3 ns before WLEN"
end
if (t_we_lead_ns le 0) | (t_we_lag_ns le 0)
  let errors = errors + 1
  echo "FAIL WE does not span WLEN"
end
* every pulse ends 1 ns before the next CLK rise
if (t_clk_we_end_ns gt 9) | (t_clk_done_write_ns gt 9)
  let errors = errors + 1
  echo "FAIL the write does not end within the cycle"
end
meas tran w1_sae max v(sae) from=10n to=19.9n
meas tran w1_rwl max v(rwlen) from=10n to=19.9n
if (w1_sae gt vlo) | (w1_rwl gt vlo)
  let errors = errors + 1
  echo "FAIL SAE or RWLEN moved in a write"
end
* R9: the precharge is off before WE and WLEN rise and on again only after both fall
let pre_r1 = -1
let pre_f1 = -1
meas tran pre_r1 when v(pre_n)=$&vh rise=1 td=9n
meas tran pre_f1 when v(pre_n)=$&vh fall=1 td=9n
if (pre_r1 lt 0) | (pre_f1 lt 0)
  let nmiss = nmiss + 1
end
let t_pre_we_write_ns = (we_r1 - pre_r1)*1e9
let t_pre_wl_write_ns = (wl_r1 - pre_r1)*1e9
let t_we_pre_end_ns = (pre_f1 - we_f1)*1e9
if (t_pre_we_write_ns le 0) | (t_pre_wl_write_ns lt 0.1) | (t_we_pre_end_ns le 0) | (pre_f1 lt wl_f1)
  let errors = errors + 1
  echo "FAIL PRE_N not high across WE and WLEN in a write"
end

* --- read at 20 ns ---
let tck2 = -1
let pre_f2 = -1
let pre_r2 = -1
let wl_r2 = -1
let wl_f2 = -1
let rwl_r2 = -1
let rwl_f2 = -1
let rdet_r2 = -1
let sae_r2 = -1
let sae_f2 = -1
let go_f2 = -1
meas tran tck2 when v(clk)=$&vh rise=1 td=19n
meas tran pre_f2 when v(pre_n)=$&vh fall=1 td=19n
meas tran pre_r2 when v(pre_n)=$&vh rise=1 td=19n
meas tran wl_r2 when v(wlen)=$&vh rise=1 td=19n
meas tran wl_f2 when v(wlen)=$&vh fall=1 td=19n
meas tran rwl_r2 when v(rwlen)=$&vh rise=1 td=19n
meas tran rwl_f2 when v(rwlen)=$&vh fall=1 td=19n
meas tran rdet_r2 when v(rdet)=$&vh rise=1 td=19n
meas tran sae_r2 when v(sae)=$&vh rise=1 td=19n
meas tran sae_f2 when v(sae)=$&vh fall=1 td=19n
meas tran go_f2 when v(xdut.go)=$&vh fall=1 td=19n
if (tck2 lt 0) | (pre_f2 lt 0) | (pre_r2 lt 0) | (wl_r2 lt 0) | (wl_f2 lt 0) | (rwl_r2 lt 0)
  let nmiss = nmiss + 1
end
if (rwl_f2 lt 0) | (rdet_r2 lt 0) | (sae_r2 lt 0) | (sae_f2 lt 0) | (go_f2 lt 0)
  let nmiss = nmiss + 1
end
let t_clk_pre_ns = (pre_r2 - tck2)*1e9
let t_sae_pre_end_ns = (pre_f2 - sae_f2)*1e9
let t_pre_wl_gap_ns = (wl_r2 - pre_r2)*1e9
let t_clk_wlen_ns = (wl_r2 - tck2)*1e9
let t_rwl_wl_skew_ns = (rwl_r2 - wl_r2)*1e9
let t_rwl_rdet_ns = (rdet_r2 - rwl_r2)*1e9
let t_rdet_sae_ns = (sae_r2 - rdet_r2)*1e9
let t_clk_sae_ns = (sae_r2 - tck2)*1e9
let t_sae_width_ns = (sae_f2 - sae_r2)*1e9
let t_sae_wl_off_ns = (wl_f2 - sae_r2)*1e9
let t_sae_rwl_off_ns = (rwl_f2 - sae_r2)*1e9
let t_clk_done_read_ns = (go_f2 - tck2)*1e9
let t_clk_sae_end_ns = (sae_f2 - tck2)*1e9
* R9: the precharge back on only after SAE and WLEN have fallen
if (t_sae_pre_end_ns le 0) | (pre_f2 lt wl_f2) | (pre_f2 lt rwl_f2)
  let errors = errors + 1
  echo "FAIL PRE_N low before SAE, WLEN or RWLEN fell"
end
if t_pre_wl_gap_ns lt 0.1
  let errors = errors + 1
  echo "FAIL WLEN less than 0.1 ns after PRE_N rises"
end
if t_rdet_sae_ns le 0
  let errors = errors + 1
  echo "FAIL SAE not after RDET"
end
if (t_sae_width_ns lt 0.2) | (t_sae_width_ns gt 1)
  let errors = errors + 1
  echo "FAIL SAE width"
end
* WLEN falls right after SAE rises (within 0.3 ns); RWLEN only after SAE has fallen (RDET holds SAE)
if (t_sae_wl_off_ns lt 0) | (t_sae_wl_off_ns gt 0.3) | (rwl_f2 lt sae_f2)
  let errors = errors + 1
  echo "FAIL WLEN not ended right after SAE, or RWLEN ended before SAE"
end
if (t_clk_sae_end_ns gt 9) | (t_clk_done_read_ns gt 9)
  let errors = errors + 1
  echo "FAIL the read does not end within the cycle"
end
meas tran r2_we max v(we) from=20n to=29.9n
meas tran r2_wa max v(wa) from=20n to=29.9n
if (r2_we gt vlo) | (r2_wa gt vlo)
  let errors = errors + 1
  echo "FAIL WE or WA moved in a read"
end

* --- write with ADIS = 1 at 30 ns: WLEN, WE, no WA ---
meas tran a3_wa max v(wa) from=30n to=39.9n
meas tran a3_wl max v(wlen) from=30n to=39.9n
meas tran a3_we max v(we) from=30n to=39.9n
if (a3_wa gt vlo) | (a3_wl lt vhi) | (a3_we lt vhi)
  let errors = errors + 1
  echo "FAIL ADIS write"
end

* --- CEN = 1 at 40 ns: nothing moves (A0 and even D changed at 35 ns) ---
meas tran c4_wl max v(wlen) from=40n to=49.9n
meas tran c4_we max v(we) from=40n to=49.9n
meas tran c4_wa max v(wa) from=40n to=49.9n
meas tran c4_sae max v(sae) from=40n to=49.9n
meas tran c4_rwl max v(rwlen) from=40n to=49.9n
meas tran c4_pre max v(pre_n) from=40n to=49.9n
meas tran c4_ar0 max v(ar0) from=36n to=49.9n
meas tran c4_dr0 max v(dr0) from=36n to=49.9n
meas tran c4_fck max v(xdut.fck) from=36n to=49.9n
meas tran c4_fckd max v(xdut.fckd) from=36n to=49.9n
if (c4_wl gt vlo) | (c4_we gt vlo) | (c4_wa gt vlo) | (c4_sae gt vlo) | (c4_rwl gt vlo)
  let errors = errors + 1
  echo "FAIL a pulse in a CEN = 1 cycle"
end
if (c4_pre gt vlo) | (c4_ar0 gt vlo) | (c4_dr0 gt vlo) | (c4_fck gt vlo) | (c4_fckd gt vlo)
  let errors = errors + 1
  echo "FAIL PRE_N left the precharge, or AR, DR or a flops' clock moved, in a CEN = 1 cycle"
end

* --- R4: write at 50 ns, SLEEP rises at 50.2 ns: full WL and WA ---
let wl_r5 = -1
let wl_f5 = -1
let wa_r5 = -1
let wa_f5 = -1
meas tran wl_r5 when v(wlen)=$&vh rise=1 td=49n
meas tran wl_f5 when v(wlen)=$&vh fall=1 td=49n
meas tran wa_r5 when v(wa)=$&vh rise=1 td=49n
meas tran wa_f5 when v(wa)=$&vh fall=1 td=49n
if (wl_r5 lt 0) | (wl_f5 lt 0) | (wa_r5 lt 0) | (wa_f5 lt 0)
  let nmiss = nmiss + 1
end
let t_wl_write_sleep_ns = (wl_f5 - wl_r5)*1e9
let t_wa_width_sleep_ns = (wa_f5 - wa_r5)*1e9
if (wl_r5 gt 59n) | (abs(t_wl_write_sleep_ns - t_wl_write_ns) gt 0.02*t_wl_write_ns)
  let errors = errors + 1
  echo "FAIL R4: WL cut by SLEEP"
end
if (wa_r5 gt 59n) | (abs(t_wa_width_sleep_ns - t_wa_width_ns) gt 0.02*t_wa_width_ns)
  let errors = errors + 1
  echo "FAIL R4: WA cut by SLEEP"
end

* --- SLEEP with CLK running (56 to 71.9 ns and 87 to 96.9 ns): zero transitions ---
let wsl = ((time gt 56e-9) * (time lt 71.9e-9)) + ((time gt 87e-9) * (time lt 96.9e-9))
let wsl1 = wsl[1,nt-1]
let n_toggle_sleep = 0
foreach nd gclk xdut.fck xdut.fckd pre_n wlen rwlen we wa sae xdut.gclk_n xdut.fck_n xdut.fckd_n xdut.le xdut.en xdut.en_n xdut.cel xdut.go
  let xk = v($nd) gt vh
  let nx = mean(abs(xk[1,nt-1] - xk[0,nt-2]) * wsl1)*(nt-1)
  if nx gt 0.5
    echo "FAIL $nd toggles in SLEEP with CLK running"
  end
  let n_toggle_sleep = n_toggle_sleep + nx
end
if n_toggle_sleep gt 0.5
  let errors = errors + 1
end
* R9: the SLEEP pin holds the precharge off
meas tran sl_pre1 min v(pre_n) from=56n to=71.9n
meas tran sl_pre2 min v(pre_n) from=87n to=96.9n
if (sl_pre1 lt vhi) | (sl_pre2 lt vhi)
  let errors = errors + 1
  echo "FAIL PRE_N low in SLEEP"
end
* largest bump (coupling from CLK, not a transition) on a gated net, for the record
let sleep_bump_mv = 0
foreach nd gclk xdut.fck xdut.fckd xdut.gclk_n xdut.fck_n xdut.fckd_n xdut.le xdut.en
  meas tran bp1 pp v($nd) from=56n to=71.9n
  meas tran bp2 pp v($nd) from=87n to=96.9n
  if bp1*1e3 gt sleep_bump_mv
    let sleep_bump_mv = bp1*1e3
  end
  if bp2*1e3 gt sleep_bump_mv
    let sleep_bump_mv = bp2*1e3
  end
end

* --- S1: the enable latch changes only while CLK is low; 4 changes after 5 ns ---
let ek = v(xdut.en) gt vh
let wt = time gt 5e-9
let n_en = mean(abs(ek[1,nt-1] - ek[0,nt-2]) * wt[1,nt-1])*(nt-1)
if abs(n_en - 4) gt 0.5
  let errors = errors + 1
  echo "FAIL the enable latch changed $&n_en times (4 expected)"
end
let ken = 1
let en_clk_max_mv = 0
while ken le 4
  let ten = -1
  meas tran ten when v(xdut.en)=$&vh cross=$&ken td=5n
  if ten gt 0
    meas tran ckat find v(clk) at=$&ten
    let ten2 = ten + 0.1e-9
    meas tran ckat2 find v(clk) at=$&ten2
    if ckat*1e3 gt en_clk_max_mv
      let en_clk_max_mv = ckat*1e3
    end
    if (ckat gt vlo) | (ckat2 gt vlo)
      let errors = errors + 1
      echo "FAIL enable change $&ken not inside a CLK low phase"
    end
  end
  let ken = ken + 1
end
* wake in CLK high (72 ns): no GCLK until 80 ns; first read after SLEEP at 80 ns
meas tran w_gck max v(gclk) from=72n to=79.9n
if w_gck gt vlo
  let errors = errors + 1
  echo "FAIL GCLK before 80 ns after a release in CLK high"
end
let sae_r8 = -1
meas tran sae_r8 when v(sae)=$&vh rise=1 td=79n
if (sae_r8 lt 80n) | (sae_r8 gt 84n)
  let errors = errors + 1
  echo "FAIL first read after SLEEP"
end
* asleep at 86 ns (CLK low): the CLK rise at 90 ns is blocked
meas tran b9_gck max v(gclk) from=86n to=99.9n
meas tran b9_wl max v(wlen) from=86n to=99.9n
if (b9_gck gt vlo) | (b9_wl gt vlo)
  let errors = errors + 1
  echo "FAIL cycle in SLEEP at 90 ns"
end
* write at 100 ns after a release in CLK low, read at 110 ns
let wl_r10 = -1
let wl_f10 = -1
meas tran wl_r10 when v(wlen)=$&vh rise=1 td=99n
meas tran wl_f10 when v(wlen)=$&vh fall=1 td=99n
if (wl_r10 lt 0) | (wl_r10 gt 104n) | (abs((wl_f10 - wl_r10)*1e9 - t_wl_write_ns) gt 0.02*t_wl_write_ns)
  let errors = errors + 1
  echo "FAIL write after SLEEP"
end
let sae_r11 = -1
meas tran sae_r11 when v(sae)=$&vh rise=1 td=109n
if (sae_r11 lt 110n) | (sae_r11 gt 114n)
  let errors = errors + 1
  echo "FAIL read at 110 ns"
end

* --- S1: runts and extra or missing cycles on GCLK and the flops' clock ---
* Expected rises: GCLK 9 (10 20 30 40 50 80 100 110 120 ns), flops' clock 7 (CEN = 1 at 40
* and 120 ns). A runt crosses 20% but not 80% VDD, or is narrower than 40% of CLK high (2 ns).
let lv1 = 0.2*vd
let lv3 = 0.8*vd
let n_runt = 0
let t_gclk_min_ns = 100
let t_fck_min_ns = 100
let t_fckd_min_ns = 100
let n_gclk = 0
let n_fck = 0
let n_fckd = 0
let idx = 0
foreach nd gclk xdut.fck xdut.fckd
  let idx = idx + 1
  let nl = 0
  let nm = 0
  let nu = 0
  let xl = v($nd) gt lv1
  let nl = mean((xl[1,nt-1] - xl[0,nt-2]) gt 0.5)*(nt-1)
  let xm = v($nd) gt vh
  let nm = mean((xm[1,nt-1] - xm[0,nt-2]) gt 0.5)*(nt-1)
  let xu = v($nd) gt lv3
  let nu = mean((xu[1,nt-1] - xu[0,nt-2]) gt 0.5)*(nt-1)
  if (abs(nl - nm) gt 0.5) | (abs(nu - nm) gt 0.5)
    let n_runt = n_runt + abs(nl - nu)
    echo "FAIL $nd has a partial pulse (rises at 20/50/80%: $&nl $&nm $&nu)"
  end
  let kp = 1
  let wmin = 100
  while kp le nm
    let pr = -1
    let pf = -1
    meas tran pr when v($nd)=$&vh rise=$&kp
    meas tran pf when v($nd)=$&vh fall=$&kp
    if (pr gt 0) & (pf gt pr)
      let wp = (pf - pr)*1e9
      if wp lt wmin
        let wmin = wp
      end
      if wp lt 2
        let n_runt = n_runt + 1
        echo "FAIL $nd pulse $&kp is $&wp ns wide"
      end
    else
      let nmiss = nmiss + 1
    end
    let kp = kp + 1
  end
  if idx eq 1
    let n_gclk = nm
    let t_gclk_min_ns = wmin
  end
  if idx eq 2
    let n_fck = nm
    let t_fck_min_ns = wmin
  end
  if idx eq 3
    let n_fckd = nm
    let t_fckd_min_ns = wmin
  end
end
if n_runt gt 0.5
  let errors = errors + 1
end
if abs(n_gclk - 9) gt 0.5
  let errors = errors + 1
  echo "FAIL GCLK rises $&n_gclk times (9 expected)"
end
if abs(n_fck - 7) gt 0.5
  let errors = errors + 1
  echo "FAIL the flops' clock rises $&n_fck times (7 expected)"
end
* the data flops' clock: the four writes only (10, 30, 50, 100 ns)
if abs(n_fckd - 4) gt 0.5
  let errors = errors + 1
  echo "FAIL the data flops' clock rises $&n_fckd times (4 expected)"
end

* --- pulse counts over the run: no extra or missing pulse ---
let wk = v(wlen) gt vh
let n_wlen = mean((wk[1,nt-1] - wk[0,nt-2]) gt 0.5)*(nt-1)
let sk = v(sae) gt vh
let n_sae = mean((sk[1,nt-1] - sk[0,nt-2]) gt 0.5)*(nt-1)
let ak = v(wa) gt vh
let n_wa = mean((ak[1,nt-1] - ak[0,nt-2]) gt 0.5)*(nt-1)
let ek2 = v(we) gt vh
let n_we = mean((ek2[1,nt-1] - ek2[0,nt-2]) gt 0.5)*(nt-1)
* PRE_N falls at the end of each awake cycle (7) and at each release of SLEEP (2), less the
* write at 50 ns, which SLEEP follows: 8
let pk = v(pre_n) lt vh
let n_pre = mean((pk[1,nt-1] - pk[0,nt-2]) gt 0.5)*(nt-1)
let rk = v(rwlen) gt vh
let n_rwl = mean((rk[1,nt-1] - rk[0,nt-2]) gt 0.5)*(nt-1)
if abs(n_wlen - 7) gt 0.5
  let errors = errors + 1
  echo "FAIL WLEN pulses $&n_wlen (7 expected)"
end
if (abs(n_sae - 3) gt 0.5) | (abs(n_rwl - 3) gt 0.5) | (abs(n_pre - 8) gt 0.5)
  let errors = errors + 1
  echo "FAIL SAE, RWLEN or PRE_N pulses $&n_sae $&n_rwl $&n_pre (3, 3 and 8 expected)"
end
if (abs(n_wa - 3) gt 0.5) | (abs(n_we - 4) gt 0.5)
  let errors = errors + 1
  echo "FAIL WA or WE pulses $&n_wa $&n_we (3 and 4 expected)"
end
* --- every pulse over 1 ns before each next CLK rise (cycles 10 to 120 ns) ---
let kc = 1
let n_late = 0
while kc le 11
  let tw0 = kc*10e-9 + 9e-9
  let tw1 = kc*10e-9 + 9.95e-9
  meas tran lw max v(wlen) from=$&tw0 to=$&tw1
  meas tran lr max v(rwlen) from=$&tw0 to=$&tw1
  meas tran lwe max v(we) from=$&tw0 to=$&tw1
  meas tran la max v(wa) from=$&tw0 to=$&tw1
  meas tran ls max v(sae) from=$&tw0 to=$&tw1
  meas tran lg max v(xdut.go) from=$&tw0 to=$&tw1
  meas tran lp min v(pre_n) from=$&tw0 to=$&tw1
  meas tran lpx max v(pre_n) from=$&tw0 to=$&tw1
  * precharge on in the last ns of an awake cycle, off in SLEEP (cycles 5, 6 and 8)
  let asleep = (kc eq 5) | (kc eq 6) | (kc eq 8)
  let lpbad = (asleep & (lp lt vhi)) | ((asleep eq 0) & (lpx gt vlo))
  if (lw gt vlo) | (lr gt vlo) | (lwe gt vlo) | (la gt vlo) | (ls gt vlo) | (lg gt vlo) | lpbad
    let n_late = n_late + 1
    echo "FAIL a pulse still on in the last ns of cycle $&kc"
  end
  let kc = kc + 1
end
if n_late gt 0.5
  let errors = errors + 1
end
* charge of the sequence from the control supply (12 CLK periods, 7 cycles)
meas tran q_seq integ i(vc) from=5n to=125n
let q_seq_pc = -q_seq*1e12

* ---- run 1 figures (its vectors live in this plot only) ----
if nmiss gt 0.5
  let errors = errors + 1
  echo "FAIL $&nmiss measures failed: no timing figure printed"
else
  echo "t_clk_gclk_ns = $&t_clk_gclk_ns"
  echo "t_clk_fck_ns = $&t_clk_fck_ns"
  echo "t_clk_fckd_ns = $&t_clk_fckd_ns"
  echo "t_clk_pre_ns = $&t_clk_pre_ns"
  echo "t_sae_pre_end_ns = $&t_sae_pre_end_ns"
  echo "t_pre_we_write_ns = $&t_pre_we_write_ns"
  echo "t_we_pre_end_ns = $&t_we_pre_end_ns"
  echo "t_pre_wl_gap_ns = $&t_pre_wl_gap_ns"
  echo "t_clk_wlen_ns = $&t_clk_wlen_ns"
  echo "t_rwl_wl_skew_ns = $&t_rwl_wl_skew_ns"
  echo "t_rwl_rdet_ns = $&t_rwl_rdet_ns"
  echo "t_rdet_sae_ns = $&t_rdet_sae_ns"
  echo "t_clk_sae_ns = $&t_clk_sae_ns"
  echo "t_sae_width_ns = $&t_sae_width_ns"
  echo "t_sae_wl_off_ns = $&t_sae_wl_off_ns"
  echo "t_clk_done_read_ns = $&t_clk_done_read_ns"
  echo "t_clk_we_ns = $&t_clk_we_ns"
  echo "t_clk_wlen_write_ns = $&t_clk_wlen_write_ns"
  echo "t_wl_write_ns = $&t_wl_write_ns"
  echo "t_wa_width_ns = $&t_wa_width_ns"
  echo "t_wa_lead_ns = $&t_wa_lead_ns"
  echo "t_wa_tail_ns = $&t_wa_tail_ns"
  echo "t_we_lead_ns = $&t_we_lead_ns"
  echo "t_we_lag_ns = $&t_we_lag_ns"
  echo "t_clk_done_write_ns = $&t_clk_done_write_ns"
  echo "t_wl_write_sleep_ns = $&t_wl_write_sleep_ns"
  echo "t_wa_width_sleep_ns = $&t_wa_width_sleep_ns"
  echo "t_gclk_min_ns = $&t_gclk_min_ns"
  echo "t_fck_min_ns = $&t_fck_min_ns"
  echo "t_fckd_min_ns = $&t_fckd_min_ns"
  echo "en_clk_max_mv = $&en_clk_max_mv"
  echo "sleep_bump_mv = $&sleep_bump_mv"
  echo "q_seq_pc = $&q_seq_pc"
end
echo "n_gclk = $&n_gclk"
echo "n_fck = $&n_fck"
echo "n_fckd = $&n_fckd"
echo "n_runt = $&n_runt"
echo "n_toggle_sleep = $&n_toggle_sleep"
* carry the counts into run 2 (a new plot)
set err1 = "$&errors"
set miss1 = "$&nmiss"

* ================= run 2: standby in SLEEP =================
alterparam run2=1
reset
tran 50p 200.32u 0 0.5u
* run 1's vectors are not visible in this plot: set the levels again
let vd = v(vddc)[0]
let vlo = 0.1*vd
let errors = $err1
let nmiss2 = 0
let i_stop = 1
let i_run = 1
meas tran i_stop avg i(vc) from=150u to=199.9u
meas tran i_run avg i(vc) from=200.1u to=200.3u
meas tran go_sb max v(xdut.go) from=150u to=200.3u
meas tran gck_sb max v(gclk) from=150u to=200.3u
if (i_stop gt 0) | (i_run gt 0)
  let nmiss2 = nmiss2 + 1
end
let i_leak_stopped_na = -i_stop*1e9
let i_leak_na = -i_run*1e9
if (go_sb gt vlo) | (gck_sb gt vlo)
  let errors = errors + 1
  echo "FAIL standby state"
end
* transitions of internal nets with CLK running in SLEEP (200.0 to 200.3 us, 30 CLK rises)
let nt2 = length(time)
let wr = time gt 199.999e-6
let wr1 = wr[1,nt2-1]
let ckk = v(clk) gt 0.5*vd
let n_clk_sb = mean((ckk[1,nt2-1] - ckk[0,nt2-2]) gt 0.5)*(nt2-1)
let n_toggle_standby = 0
foreach nd gclk xdut.fck xdut.fckd pre_n wlen rwlen we wa sae xdut.gclk_n xdut.fck_n xdut.fckd_n xdut.le xdut.en xdut.en_n xdut.cel xdut.go
  let xk = v($nd) gt 0.5*vd
  let nx = mean(abs(xk[1,nt2-1] - xk[0,nt2-2]) * wr1)*(nt2-1)
  if nx gt 0.5
    echo "FAIL $nd toggles in standby with CLK running"
  end
  let n_toggle_standby = n_toggle_standby + nx
end
if (n_toggle_standby gt 0.5) | (n_clk_sb lt 29.5)
  let errors = errors + 1
  echo "FAIL standby with CLK running ($&n_clk_sb CLK rises)"
end
* budget share: decoder, control, SA, write drivers and flops <= 40 nA at tt 27 C
if i_leak_na gt 40
  let errors = errors + 1
  echo "FAIL control leakage in SLEEP above the 40 nA share of its group"
end

if nmiss2 gt 0.5
  let errors = errors + 1
  echo "FAIL a standby measure failed: no current printed"
else
  echo "i_leak_stopped_na = $&i_leak_stopped_na"
  echo "i_leak_na = $&i_leak_na"
end
echo "n_toggle_standby = $&n_toggle_standby"
echo "errors = $&errors"
rusage totalcputime
.endc
.end

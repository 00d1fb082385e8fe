read_margin: sense margin at SAE of a far-end read-0 (design review R2), cell, replica and sense amp as transistors
* One real column (cells/column.sp: 16 wacells on net bl, precharge, sense amp, write driver)
* at the far end of row 0, beside the replica column (cells/replica.sp). Cell 0 holds 0 and is
* read; cells 1..15 hold 1, so their N3 leakage lifts BL against the read (the worse case).
* WL0 comes from the row decoder itself (cells/row_decoder.sp, address 0, WA = 0), carrying the
* 15 other columns' N3 gates and the row wire; WAZ0 from the same row driver.
* SAE comes from RDET through the control's own path (cells/control.sp): the FIRED latch ends
* WLEN, SAE = NAND2(RDET, NOT DLY(FIRED)) and inv_4; WLEN and RWLEN open when PRE_N is high, as
* in the control (nand3, nand2 + buf_4; nand3, inv + buf_1).
* GO and PRE_N come from PWL sources through kit buffers (the control's earlier stages);
* every net has its next stage's load: WLEN the decoder's 16 NAND3 inputs, PRE_N the 15
* other columns' precharge gates, SAE the 15 other sense amps' SAE gates, plus the core's wires.
* Mismatch: every device draws its own sample (signoff's --samples), so cell, replica and sense
* amp vary together in one run.
*
* Figures:
*   bl_sae_mv    BL of the column at the moment SAE (at the sense amp) crosses VDD/2 rising
*   vth_sa_mv    the switching threshold of this same sense amp instance: a second analysis in
*                this run (same mismatch draw) holds SAE high and sweeps BL by DC; the
*                threshold is the BL level where Q crosses VDD/2 (input stage, transmission
*                gate and output inverter together). The two bench probes that do this (rpb on
*                BL, rps on SAE) are 1e15 ohm during the transient (under 2 fA) and 1 ohm only
*                in the sweep; they are the bench's instruments, not part of the circuit.
*   margin_mv    vth_sa_mv - bl_sae_mv, printed only when both were measured and the read came
*                out right (Q low at the end of the run: a misread has no margin)
*   q_end_mv     Q at 5.9 ns, held after the SAE pulse
*   t_sae_ps     WLEN (50%) to SAE (50%)
*   q_read_mv    Q 0.5 ns after SAE: a read-0 gives a low Q

vdd vdd 0 {vdd}
.include cells/column.sp
* 1e12 ohm from every node to ground: the initial operating point with the stored data failed
* at ss_cold (-40 C) in 5 of 30 samples, on nodes held only by fA leakage (stack and header
* nodes); 1 pA per volt is under 1e-6 of the read current and of the sense amp's drive.
.option rshunt=1e12
* KLU: with the default sparse solver the operating point failed at ss_cold (doc/failures.md)
.option klu

* ---- control stages before this path: GO and PRE_N from PWL sources through kit buffers ----
* GO 0.3 to 5.5 ns (buf_2 as gob in the control); PRE_N (buf_4) high from 0.45 ns, after GO as
* in the control, and low again at 5.6 ns, after GO falls.
vgo  gos  0 pwl(0 0 0.3n 0 0.33n {vdd} 5.5n {vdd} 5.53n 0)
vpre pres 0 pwl(0 0 0.45n 0 0.48n {vdd} 5.6n {vdd} 5.63n 0)
xbgo  gob   gos  vdd 0 sg13g2_buf_2
xbpre pre_n pres vdd 0 sg13g2_buf_4

* ---- the control's read path (cells/control.sp; a read: RD = 1, WRT = 0 so n2 = 1) ----
xrgo  rgo gob vdd vdd 0 sg13g2_and2_1
xn1   n1 pre_n rgo fh_n vdd 0 sg13g2_nand3_1
xn1r  n1r pre_n rgo fdl_n vdd 0 sg13g2_nand3_1
xwl   wlen_i n1 vdd vdd 0 sg13g2_nand2_1
xwlb  wlen wlen_i vdd 0 sg13g2_buf_4
xrw   rwl_i n1r vdd 0 sg13g2_inv_1
xrwb  rwlen rwl_i vdd 0 sg13g2_buf_1
xsn   set_n rdet rwl_i vdd 0 sg13g2_nand2_1
xfi   fired set_n fh_n vdd 0 sg13g2_nand2_1
xfh   fh_n fired gob vdd 0 sg13g2_nand2_1
xfdl1 fdl1 fired vdd 0 sg13g2_dlygate4sd3_1
xfdl2 fdl2 fdl1 vdd 0 sg13g2_dlygate4sd3_1
xfdl  fdl fired fdl2 vdd 0 sg13g2_and2_1
xfdn  fdl_n fdl vdd 0 sg13g2_inv_1
xsan1 sae_n rdet  san1 0 sg13_lv_nmos w=2.2u l=0.13u ng=2
xsan2 san1  fdl_n san2 0 sg13_lv_nmos w=2.2u l=0.13u ng=2
xsan3 san2  vdd   0    0 sg13_lv_nmos w=2.2u l=0.13u ng=2
xsap1 sae_n rdet  vdd  vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xsap2 sae_n fdl_n vdd  vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xsap3 sae_n vdd   vdd  vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xsaeb sae sae_n vdd 0 sg13g2_inv_4
* core wires (plumram_core): WLEN, RWLEN, RDET 4 fF; PRE_N, SAE 12 fF
xw_wlen  wlen  0 cparasitic c=4f
xw_rwlen rwlen 0 cparasitic c=4f
xw_rdet  rdet  0 cparasitic c=4f
xw_pre   pre_n 0 cparasitic c=12f
xw_sae   sae   0 cparasitic c=12f

* ---- replica column (far end of the rows) ----
xrep rwlen pre_n rdet 0 vdd vdd 0 replica

* ---- the row decoder (cells/row_decoder.sp), address 0 held (AR at VSS), WA = 0: row 0's
* driver raises WL0; the 15 deselected rows hold WL low and WAZ high and load WLEN ----
xdec 0 0 0 0 wlen 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ waz0 waz1 waz2 waz3 waz4 waz5 waz6 waz7 waz8 waz9 waz10 waz11 waz12 waz13 waz14 waz15
+ 0 vdd vdd 0 row_decoder
* WL0 and WAZ0: row wire (8 fF, plumram_core) and the 15 other columns' N3 / P3 gates
* (copies of wacell's xn3 and xp3: keep equal; a cell holding 0 on a low BL for N3)
xw_wl0  wl0  0 cparasitic c=8f
xw_waz0 waz0 0 cparasitic c=8f
xg1  0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg2  0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg3  0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg4  0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg5  0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg6  0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg7  0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg8  0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg9  0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg10 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg11 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg12 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg13 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg14 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xg15 0 wl0 0 0 sg13_lv_nmos w=1.0u l=1.0u ng=1
xz1  vdd waz0 vdd vdd sg13_lv_pmos w=3.0u l=0.3u ng=1
xz2  vdd waz0 vdd vdd sg13_lv_pmos w=3.0u l=0.3u ng=1
xz3  vdd waz0 vdd vdd sg13_lv_pmos w=3.0u l=0.3u ng=1
xz4  vdd waz0 vdd vdd sg13_lv_pmos w=3.0u l=0.3u ng=1
xz5  vdd waz0 vdd vdd sg13_lv_pmos w=3.0u l=0.3u ng=1
xz6  vdd waz0 vdd vdd sg13_lv_pmos w=3.0u l=0.3u ng=1
xz7  vdd waz0 vdd vdd sg13_lv_pmos w=3.0u l=0.3u ng=1
xz8  vdd waz0 vdd vdd sg13_lv_pmos w=3.0u l=0.3u ng=1
xz9  vdd waz0 vdd vdd sg13_lv_pmos w=3.0u l=0.3u ng=1
xz10 vdd waz0 vdd vdd sg13_lv_pmos w=3.0u l=0.3u ng=1
xz11 vdd waz0 vdd vdd sg13_lv_pmos w=3.0u l=0.3u ng=1
xz12 vdd waz0 vdd vdd sg13_lv_pmos w=3.0u l=0.3u ng=1
xz13 vdd waz0 vdd vdd sg13_lv_pmos w=3.0u l=0.3u ng=1
xz14 vdd waz0 vdd vdd sg13_lv_pmos w=3.0u l=0.3u ng=1
xz15 vdd waz0 vdd vdd sg13_lv_pmos w=3.0u l=0.3u ng=1

* ---- the column (rows 1..15 deselected: WL low, WAZ high) ----
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ waz0 waz1 waz2 waz3 waz4 waz5 waz6 waz7 waz8 waz9 waz10 waz11 waz12 waz13 waz14 waz15
+ pre_n sae 0 0 q 0 vdd 0 column
* Q: a kit flop's D input and 10 fF of wire
xw_q q 0 cparasitic c=10f
xqf qf pre_n q vdd vdd 0 sg13g2_dfrbpq_1
* PRE_N's 15 other columns' precharge gates (cells/precharge.sp's pMOS)
xlpr1  vdd pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpr2  vdd pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpr3  vdd pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpr4  vdd pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpr5  vdd pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpr6  vdd pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpr7  vdd pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpr8  vdd pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpr9  vdd pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpr10 vdd pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpr11 vdd pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpr12 vdd pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpr13 vdd pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpr14 vdd pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xlpr15 vdd pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
* SAE's 15 other sense amps: each SAE pin has nMOS 0.5 + 1.0 + 0.5 um and pMOS 1.0 + 0.3 um
* of gate (cells/sense_amp.sp xsin, xsf, xtn; xsip, xfp2), lumped per sense amp
xls1  0 sae 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1
xls2  0 sae 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1
xls3  0 sae 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1
xls4  0 sae 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1
xls5  0 sae 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1
xls6  0 sae 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1
xls7  0 sae 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1
xls8  0 sae 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1
xls9  0 sae 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1
xls10 0 sae 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1
xls11 0 sae 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1
xls12 0 sae 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1
xls13 0 sae 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1
xls14 0 sae 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1
xls15 0 sae 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=1
xlq1  vdd sae vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
xlq2  vdd sae vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
xlq3  vdd sae vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
xlq4  vdd sae vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
xlq5  vdd sae vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
xlq6  vdd sae vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
xlq7  vdd sae vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
xlq8  vdd sae vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
xlq9  vdd sae vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
xlq10 vdd sae vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
xlq11 vdd sae vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
xlq12 vdd sae vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
xlq13 vdd sae vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
xlq14 vdd sae vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
xlq15 vdd sae vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1

* ---- instruments of the threshold sweep (open during the transient; see above) ----
rpb xcol.bl pbl 1e15
vpb pbl 0 dc 0
rps sae psae 1e15
vps psae 0 dc {vdd}

* stored data: cell 0 holds 0 (read), cells 1..15 hold 1
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qz)={vdd}
.ic v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qz)=0 v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qz)=0
.ic v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qz)=0 v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qz)=0
.ic v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qz)=0 v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qz)=0
.ic v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qz)=0 v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qz)=0
.ic v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qz)=0 v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qz)=0
.ic v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qz)=0 v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qz)=0
.ic v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qz)=0 v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qz)=0
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qz)=0
.ic v(xcol.bl)={vdd} v(q)={vdd}

.save v(vdd) v(wlen) v(sae) v(q) v(xcol.bl) v(xrep.rbl) v(rdet)

.control
set num_threads=1
tran 5p 6n 0 20p
let vd = v(vdd)[0]
let v50 = 0.5*vd
let tsae = -1
let twlen = -1
let blsae = -1
let qread = -1
meas tran twlen when v(wlen)=$&v50 rise=1
meas tran tsae when v(sae)=$&v50 rise=1
if tsae gt 0
  meas tran blsae find v(xcol.bl) at=$&tsae
  let tq = tsae + 0.5e-9
  meas tran qread find v(q) at=$&tq
end
* Q at the end of the run (it holds until the next read): the read itself must come out 0
let qend = -1
meas tran qend find v(q) at=5.9n
if tsae gt 0 and blsae gt -0.5
  let bl_sae_mv = blsae*1e3
  echo "bl_sae_mv = $&bl_sae_mv"
end
if twlen gt 0 and tsae gt twlen
  let t_sae_ps = (tsae - twlen)*1e12
  echo "t_sae_ps = $&t_sae_ps"
end
if qread gt -0.5
  let q_read_mv = qread*1e3
  echo "q_read_mv = $&q_read_mv"
end
* second analysis, same instances and mismatch draw: SAE held high, BL swept by DC. The
* transient's vectors stay in its plot, so what the margin needs goes over as shell variables.
let blok = 0
if tsae gt 0 and blsae gt -0.5 and qend gt -0.5 and qend lt v50
  let blok = 1
end
if qend gt -0.5
  let q_end_mv = qend*1e3
  echo "q_end_mv = $&q_end_mv"
end
set blsaes = "$&blsae"
set bloks = "$&blok"
set v50s = "$&v50"
let vlo = 0.1*vd
let vhi = 0.9*vd
set vlos = "$&vlo"
set vhis = "$&vhi"
alter rpb = 1
alter rps = 1
dc vpb $vlos $vhis 2m
let vth = -1
meas dc vth when v(q)=$v50s rise=1
let blok2 = $bloks
let blsae2 = $blsaes
if vth gt 0
  let vth_sa_mv = vth*1e3
  echo "vth_sa_mv = $&vth_sa_mv"
end
if vth gt 0 and blok2 gt 0.5
  let margin_mv = (vth - blsae2)*1e3
  echo "margin_mv = $&margin_mv"
end
rusage totalcputime
.endc
.end

* control: clock gate, input flops and self-completing cycle one-shot of plumram.
* Ports (doc/blocks.md): CLK CEN WEN SLEEP ADIS A0..A3 D0..D15 RDET AR0..AR3 DR0..DR15
*                        PRE_N WLEN RWLEN WE WA SAE GCLK VDD VSS
* All kit standard cells (sg13g2_stdcell; output first in each port list); no own devices.
*
* Clock gate (design review R3, R4)
*   EN = NOT SLEEP, held in a latch (dlhq_1) that is transparent only while CLK is low AND a
*   change of SLEEP is pending: LE = NOR(CLK, SAME), SAME = XOR(EN, SLEEP) = 1 when EN already
*   equals NOT SLEEP. So EN changes only while CLK is low (no cut pulse, no false edge), and with
*   SLEEP steady (asleep or awake) LE stays 0 and the latch's own clock inverters stay still.
*   CLK enters three first gates only, each with a static output in SLEEP:
*     NOR2  LE     = NOR(CLK, SAME)            CLK on the pMOS at VDD (its series node stays at VDD)
*     NAND2 GCLK_N = NAND(EN, CLK)             CLK on the nMOS at VSS, EN on the one at the output
*     NAND3 FCK_N  = NAND(EN, CENL_N, CLK)     the same; the flops' clock
*   GCLK (port, for the self-test logic) = CLK AND EN. The flops' clock is also gated by CEN,
*   latched in CENL while GCLK is low (dlhq_1 with GATE = GCLK_N), so a cycle with CEN = 1
*   registers nothing and AR, DR stay still. In SLEEP GCLK_N = 1: CENL follows the static pin.
*
* Input flops: 22 sg13g2_dfrbpq_1 (A0..A3, D0..D15, WEN and GO). Measured here with a 200 us
*   transient (state written, last 50 us averaged): dfrbpq_1 0.36 to 0.41 nA at tt and 73 to 91 nA
*   at ff 1.32 V 125 C; dfrbp_1 0.40 to 0.48 / 78 to 108; sdfrbpq_1 0.51 to 0.53 / 95 to 112;
*   dfrbpq_2 0.43 / 89 to 95. dfrbpq_1 is the lowest-leakage kit flop; its reset is used by GO only.
*
* Cycle one-shot
*   GO (D = VDD) is set by the first FCK rise (CEN = 0 registered) and starts a delay chain whose
*   stages are AND2(prev, DLY(prev)): each tap rises a delay-cell time after the previous one,
*   but falls one AND2 time after it, in order, so the chain clears in about 0.5 ns and the
*   window decodes (tap_i AND NOT tap_j, i < j) cannot glitch as it clears. The last tap TEND
*   resets GO (RESET_B = NOT TEND) and holds it reset until the whole chain has cleared.
*   Neither CLK nor SLEEP reaches the chain or GO's reset: the cycle runs to completion, and
*   SLEEP forces the idle levels only through that completion (GCLK stops).
*   Internal nets of the chain are dl1 ... dl6 (never d1 ...: SPICE joins them to ports D1 ...).
*   Taps (rising delay from GO at tt, from benches/control_tt.sp):
*     T1   sd3 stage   PRE_N high again; read WLEN, RWLEN rise  PRE_N low about 0.5 ns
*     T2   buf1 stage  write WLEN rises                    >= 0.1 ns after PRE_N rises
*     TA1  sd1 stage   WA rises (write, ADIS = 0)
*     WL1..WL5 sd3     WL-length setting (see below)       TA2 = last: WA falls
*     TW   sd3 stage   WLEN falls (write)                  WA falls >= 0.3 ns before
*     TEND sd1 stage   GO reset: WE falls                  WE falls after WLEN
*   Read: WLEN and RWLEN rise at T1; RDET (replica) sets FIRED, a NAND2 latch armed only while
*   the read WL window is open (RDET stays high from the last read until the next PRE_N);
*   FIRED ends WLEN/RWLEN and raises SAE; SAE = FIRED AND NOT DLY(FIRED), two sd3 cells wide
*   (0.60 ns at tt).
*   If RDET never comes, the chain's end (TEND, GO reset) ends WLEN: the time-out.
*   Write: WE = GO AND write, from GO's rise (DR valid at the same GCLK edge) to GO's reset.
*
* Output drivers, sized for the loads of doc/blocks.md:
*   PRE_N buf_4: 17 precharge pMOS gates (about 1 um) + 20 fF wire, about 45 fF
*   WLEN  buf_4: 16 NAND3 inputs of the row decoder + wire, about 55 fF
*   RWLEN buf_1: one NAND3 input + short wire (same stage count as WLEN: the replica tracks it)
*   WE, SAE buf_4: 16 column blocks of a few fF + 20 fF wire, about 70 fF
*   WA    inv_4 after NAND4: 16 NAND2 inputs + wire, about 45 fF
*   AR    buf_2: 4 to 8 predecoder gate inputs each
*   DR    flop Q directly: one write-driver input each
*   flop clock inv_4: 22 flop clock inputs (about 2.5 fF each) + wire
*   GCLK  inv_2: the self-test logic's clock tree input
*
* Measured at tt (benches/control_tt.sp, tt run of this netlist): CLK to GCLK 0.14 ns, to the
* flops' clock 0.23 ns; read: PRE_N low 0.44 ns, WLEN 0.14 ns after PRE_N rises and 1.29 ns after
* CLK, SAE 2.27 ns after CLK and 0.60 ns wide, WLEN off 0.06 ns after SAE, cycle done 4.45 ns;
* write: WLEN 2.87 ns wide, WA 2.09 ns wide from 0.26 ns after WLEN to 0.52 ns before its end, WE
* 0.47 ns past WLEN, cycle done 4.46 ns after CLK. Leakage in SLEEP 20 nA (CLK stopped), 35 nA
* (CLK running; no internal node toggles).
* Open (S1): SLEEP is asynchronous; a SLEEP edge about 0.15 to 0.2 ns before a CLK rise (tt)
* opens the enable latch as CLK rises, EN then changes in CLK high and GCLK gets a runt (0.39 V
* seen at 0.19 ns; the flops' clock 9 mV there). Outside that window: whole pulse or none.
*
* WL-length setting: the write WL pulse is TA1..TW; stages WL1..WLn each add one sd3 stage
* (about 0.43 ns at tt). To change it, add or remove a WLk line and feed TA2's inverter and the
* TW stage from the last one (net ta2).

.subckt control CLK CEN WEN SLEEP ADIS A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RDET AR0 AR1 AR2 AR3
+ DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ PRE_N WLEN RWLEN WE WA SAE GCLK VDD VSS

* ---- clock gate ------------------------------------------------------------------------
xsln  sleep_n SLEEP VDD VSS sg13g2_inv_1
* enable latch: transparent only while LE = NOT CLK AND (EN = SLEEP)
xen   en sleep_n le VDD VSS sg13g2_dlhq_1
xsame same en SLEEP VDD VSS sg13g2_xor2_1
* first gates on CLK (input order chosen so no series node follows CLK in SLEEP)
xle   le CLK same VDD VSS sg13g2_nor2_1
xgn   gclk_n en CLK VDD VSS sg13g2_nand2_1
xfn   fck_n en cenl_n CLK VDD VSS sg13g2_nand3_1
* GCLK port and flop clock
xgck  GCLK gclk_n VDD VSS sg13g2_inv_2
xfck  fck fck_n VDD VSS sg13g2_inv_4
* CEN latched while GCLK is low (GATE = GCLK_N high)
xcl   cenl CEN gclk_n VDD VSS sg13g2_dlhq_1
xcln  cenl_n cenl VDD VSS sg13g2_inv_1

* ---- input flops (Q CLK D RESET_B) -----------------------------------------------------
xfa0  ar0_i fck A0 VDD VDD VSS sg13g2_dfrbpq_1
xfa1  ar1_i fck A1 VDD VDD VSS sg13g2_dfrbpq_1
xfa2  ar2_i fck A2 VDD VDD VSS sg13g2_dfrbpq_1
xfa3  ar3_i fck A3 VDD VDD VSS sg13g2_dfrbpq_1
xba0  AR0 ar0_i VDD VSS sg13g2_buf_2
xba1  AR1 ar1_i VDD VSS sg13g2_buf_2
xba2  AR2 ar2_i VDD VSS sg13g2_buf_2
xba3  AR3 ar3_i VDD VSS sg13g2_buf_2
xfd0  DR0  fck D0  VDD VDD VSS sg13g2_dfrbpq_1
xfd1  DR1  fck D1  VDD VDD VSS sg13g2_dfrbpq_1
xfd2  DR2  fck D2  VDD VDD VSS sg13g2_dfrbpq_1
xfd3  DR3  fck D3  VDD VDD VSS sg13g2_dfrbpq_1
xfd4  DR4  fck D4  VDD VDD VSS sg13g2_dfrbpq_1
xfd5  DR5  fck D5  VDD VDD VSS sg13g2_dfrbpq_1
xfd6  DR6  fck D6  VDD VDD VSS sg13g2_dfrbpq_1
xfd7  DR7  fck D7  VDD VDD VSS sg13g2_dfrbpq_1
xfd8  DR8  fck D8  VDD VDD VSS sg13g2_dfrbpq_1
xfd9  DR9  fck D9  VDD VDD VSS sg13g2_dfrbpq_1
xfd10 DR10 fck D10 VDD VDD VSS sg13g2_dfrbpq_1
xfd11 DR11 fck D11 VDD VDD VSS sg13g2_dfrbpq_1
xfd12 DR12 fck D12 VDD VDD VSS sg13g2_dfrbpq_1
xfd13 DR13 fck D13 VDD VDD VSS sg13g2_dfrbpq_1
xfd14 DR14 fck D14 VDD VDD VSS sg13g2_dfrbpq_1
xfd15 DR15 fck D15 VDD VDD VSS sg13g2_dfrbpq_1
* registered WEN: rd = 1 read, wrt = 1 write
xfw   rd fck WEN VDD VDD VSS sg13g2_dfrbpq_1
xwrt  wrt rd VDD VSS sg13g2_inv_1
* GO: set at the flops' clock (CEN = 0 latched), reset by the chain's end
xgo   go fck VDD rst_n VDD VSS sg13g2_dfrbpq_1
xgob  gob go VDD VSS sg13g2_buf_2

* ---- delay chain: stage = AND2(prev, DLY(prev)), slow rise, fast ordered fall ----------
xd1   dl1 gob VDD VSS sg13g2_dlygate4sd3_1
xt1   t1 gob dl1 VDD VSS sg13g2_and2_1
* T1 -> T2: a buf_1, not a delay cell. WLEN (nand3, nand2, buf_4 after T2) still rises after
* PRE_N (nand3b, buf_4 after T1), and the row decoder adds its WL delay before any cell opens;
* the sd1 cell that stood here cost 0.25 ns at tt and took read access over 5 ns at ss_hot.
xd2   dl2 t1 VDD VSS sg13g2_buf_1
xt2   t2 t1 dl2 VDD VSS sg13g2_and2_1
xd3   dl3 t2 VDD VSS sg13g2_dlygate4sd1_1
xt3   ta1 t2 dl3 VDD VSS sg13g2_and2_1
* WL-length setting: 5 sd3 stages (TA1 -> TA2). Three (WA 1.2 ns at tt) left the write-1 of a
* -3 sigma cell short of completing at ss_cold (benches/write1.sp, doc/failures.md); the cycle
* has room (a write ends 3.6 ns after CLK at tt with three).
xdw1  dw1 ta1 VDD VSS sg13g2_dlygate4sd3_1
xtw1  wl1 ta1 dw1 VDD VSS sg13g2_and2_1
xdw2  dw2 wl1 VDD VSS sg13g2_dlygate4sd3_1
xtw2  wl2 wl1 dw2 VDD VSS sg13g2_and2_1
xdw3  dw3 wl2 VDD VSS sg13g2_dlygate4sd3_1
xtw3  wl3 wl2 dw3 VDD VSS sg13g2_and2_1
xdw4  dw4 wl3 VDD VSS sg13g2_dlygate4sd3_1
xtw4  wl4 wl3 dw4 VDD VSS sg13g2_and2_1
xdw5  dw5 wl4 VDD VSS sg13g2_dlygate4sd3_1
xtw5  ta2 wl4 dw5 VDD VSS sg13g2_and2_1
* WA end -> WLEN end: one sd3 stage (>= 0.3 ns at every corner)
xd5   dl5 ta2 VDD VSS sg13g2_dlygate4sd3_1
xt5   tw ta2 dl5 VDD VSS sg13g2_and2_1
* WLEN end -> cycle end (GO reset)
xd6   dl6 tw VDD VSS sg13g2_dlygate4sd1_1
xt6   tend tw dl6 VDD VSS sg13g2_and2_1
xrst  rst_n tend VDD VSS sg13g2_inv_1

* ---- PRE_N: low from GO to T1, reads only ----------------------------------------------
xpn   pre_i t1 gob rd VDD VSS sg13g2_nand3b_1
xpb   PRE_N pre_i VDD VSS sg13g2_buf_4

* ---- WLEN / RWLEN ---------------------------------------------------------------------
* n1: read window T1 .. FIRED; n2: write window T2 .. TW.
* The read window opens at T1, the stage that ends PRE_N: PRE_N rises through two gates after T1
* (nand3b, buf_4), WLEN through three (nand3, nand2, buf_4) and the row decoder's NAND3 and driver
* follow before any WL opens, so the precharge is off first at every corner, as all are gate
* delays. Opening it at T2 cost 0.27 ns of read access at ss_hot (4.98 ns against the 5 ns row).
* Writes keep T2, which spaces WA after WLEN. T1 reaches n1 through a buf_1: without it WLEN rose
* only 0.08 ns after PRE_N at the control's pins at tt (contract: >= 0.1 ns, benches/control_tt.sp).
xt1b  t1b t1 VDD VSS sg13g2_buf_1
xn1   n1 t1b rd fh_n VDD VSS sg13g2_nand3_1
xtwn  tw_n tw VDD VSS sg13g2_inv_1
xn2   n2 t2 wrt tw_n VDD VSS sg13g2_nand3_1
xwl   wlen_i n1 n2 VDD VSS sg13g2_nand2_1
xwlb  WLEN wlen_i VDD VSS sg13g2_buf_4
xrw   rwl_i n1 VDD VSS sg13g2_inv_1
xrwb  RWLEN rwl_i VDD VSS sg13g2_buf_1

* ---- FIRED latch and SAE ----------------------------------------------------------------
* set_n = NAND(RDET, read window); FIRED = NAND(set_n, fh_n); fh_n = NAND(FIRED, GO).
* FIRED holds until GO falls; the window closes 3 gates after fh_n falls (hold first).
xsn   set_n RDET rwl_i VDD VSS sg13g2_nand2_1
xfi   fired set_n fh_n VDD VSS sg13g2_nand2_1
xfh   fh_n fired gob VDD VSS sg13g2_nand2_1
* SAE = FIRED AND NOT DLY(FIRED): two sd3 cells wide. One cell (0.26 ns at tt) cut the pulse
* before the sense amp's latch node had settled at ss_cold (benches/read_margin.sp), and the
* bitline is frozen once WL is off, so a wider SAE costs nothing but a later cycle end.
xfdl1 fdl1 fired VDD VSS sg13g2_dlygate4sd3_1
xfdl  fdl fdl1 VDD VSS sg13g2_dlygate4sd3_1
xsae  sae_i fdl fired VDD VSS sg13g2_nor2b_1
xsaeb SAE sae_i VDD VSS sg13g2_buf_4

* ---- WE and WA (writes) ------------------------------------------------------------------
xwe   we_i gob wrt VDD VSS sg13g2_and2_1
xweb  WE we_i VDD VSS sg13g2_buf_4
xadn  adis_n ADIS VDD VSS sg13g2_inv_1
xta2n ta2_n ta2 VDD VSS sg13g2_inv_1
xwa   wa_n wrt adis_n ta1 ta2_n VDD VSS sg13g2_nand4_1
xwab  WA wa_n VDD VSS sg13g2_inv_4
.ends control

* control: clock gate, input flops and self-timed cycle of plumram

.subckt control CLK CEN WEN SLEEP ADIS A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RDET AR0 AR1 AR2 AR3
+ DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ PRE_N WLEN RWLEN WE WA SAE GCLK IDLE PWR_OK HLD VDDP VDD VSS
* VDDP: the switched periphery rail (architecture Revision 3), off in SLEEP; every gate is on it
* but the last stages of PRE_N, WE, SAE and GCLK, which sit on VDD with a HLD clamp (R14), and
* CEN's and WEN's delay cells, on VDD with the test mux's stages before them.
* PWR_OK (sleep_ctrl) holds GO, the enable latch and the CEN latch reset until VDDP has
* ramped (R15); IDLE tells sleep_ctrl that no cycle runs (R17).

* ---- clamp term (VDD) -------------------------------------------------------------------
xhn   hld_n HLD VDD VSS sg13g2_inv_1

* ---- clock gate ------------------------------------------------------------------------
xsln  sleep_n SLEEP VDDP VSS sg13g2_inv_1
* enable latch: transparent only while LE = NOT CLK AND (EN = SLEEP); held at 0 while PWR_OK is
* low, so after a wake it is set again only in a CLK-low phase (R15)
xen   en sleep_n le PWR_OK VDDP VSS sg13g2_dlhrq_1
xenn  en_n en VDDP VSS sg13g2_inv_1
* LE, one gate of own devices, so that with CLK, EN and SLEEP at 0 it rises with VDDP's ramp
* (kit XOR2 and XNOR2 forms settled 0.3 ns after VDDP and held the latch shut past the first
* access's CLK). Pull-up: CLK next to the output, then (EN and SLEEP at 0) or (EN_N and SLEEP_N
* at 0); in SLEEP only that node sits between CLK and the rest, cut off from VDDP
xlpc  le    CLK     lp1  VDDP sg13_lv_pmos w=1.5u l=0.13u ng=1
xlpa  lp1   en      lp2  VDDP sg13_lv_pmos w=1.5u l=0.13u ng=1
xlpb  lp2   SLEEP   VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u ng=1
xlpd  lp1   en_n    lp3  VDDP sg13_lv_pmos w=1.5u l=0.13u ng=1
xlpe  lp3   sleep_n VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u ng=1
* pull-down: CLK, or (EN and SLEEP_N) or (EN_N and SLEEP) at 1
xlnc  le    CLK     VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
xlna  le    en      ln1  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
xlnb  ln1   sleep_n VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
xlnd  le    en_n    ln2  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
xlne  ln2   SLEEP   VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1
* first gates on CLK
xgn   gclk_n en CLK VDDP VSS sg13g2_nand2_1
xfn   fck_n en cel CLK VDDP VSS sg13g2_nand3_1
* GCLK port: the self-test logic's clock tree input; last stage on VDD, held low by HLD
xgck  GCLK gclk_n HLD VDD VSS sg13g2_nor2_2
* flops' clock: 6 flop clock inputs (A, WEN, GO; about 2.5 fF each) and wire; an inv_1 and a
* buf_1 keep the lag that the inv_4 driving all 22 flops had, and so A's and WEN's setup and hold
xfci  fck_i fck_n VDDP VSS sg13g2_inv_1
xfck  fck fck_i VDDP VSS sg13g2_buf_1
* NOT WEN latched while GCLK is low, as CEN: the 16 data flops are clocked only in a write, which
* saves their clock's charge in every read. No reset, so no load on PWR_OK, whose rise sets the
* first access after a wake: while EN is 0 (held so by PWR_OK) the latch is open and the data
* flops' clock held low, so its random power-up state never reaches a flop (R15)
xwri  wri wen_d VDDP VSS sg13g2_inv_1
xwrl  wrl wri gclk_n VDDP VSS sg13g2_dlhq_1
* both latches settle while CLK is low, so their AND is ready before CLK rises and the data
* flops' clock has the same NAND3 and inv_4 as the others had (their D setup and hold)
xcw   cw cel wrl VDDP VSS sg13g2_and2_1
xfdg  fckd_n en cw CLK VDDP VSS sg13g2_nand3_1
* data flops' clock: 16 flop clock inputs and wire
xfdk  fckd fckd_n VDDP VSS sg13g2_inv_4
* NOT CEN latched while GCLK is low (GATE = GCLK_N high); held at 0 (no access) while PWR_OK is
* low (R15: the latch powers up at random)
xcei  ce cen_d VDDP VSS sg13g2_inv_1
xcl   cel ce gclk_n PWR_OK VDDP VSS sg13g2_dlhrq_1

* ---- input hold: each pin through a delay cell that outlasts the flops' clock lag ------
* (nand3 + inv_4, 0.36 ns at ss_hot); the user's flop on the same CLK edge may launch at once
* CEN's and WEN's on VDD, as is their path through the test mux: settled before VDDP ramps, so the
* latches that take them while CLK is low are ready for the first access after a wake
xhcen cen_d CEN VDD VSS sg13g2_dlygate4sd1_1
xhwen wen_d WEN VDD VSS sg13g2_dlygate4sd1_1
xha0  a0_d A0 VDDP VSS sg13g2_dlygate4sd1_1
xha1  a1_d A1 VDDP VSS sg13g2_dlygate4sd1_1
xha2  a2_d A2 VDDP VSS sg13g2_dlygate4sd1_1
xha3  a3_d A3 VDDP VSS sg13g2_dlygate4sd1_1
xhd0  d0_d D0 VDDP VSS sg13g2_dlygate4sd1_1
xhd1  d1_d D1 VDDP VSS sg13g2_dlygate4sd1_1
xhd2  d2_d D2 VDDP VSS sg13g2_dlygate4sd1_1
xhd3  d3_d D3 VDDP VSS sg13g2_dlygate4sd1_1
xhd4  d4_d D4 VDDP VSS sg13g2_dlygate4sd1_1
xhd5  d5_d D5 VDDP VSS sg13g2_dlygate4sd1_1
xhd6  d6_d D6 VDDP VSS sg13g2_dlygate4sd1_1
xhd7  d7_d D7 VDDP VSS sg13g2_dlygate4sd1_1
xhd8  d8_d D8 VDDP VSS sg13g2_dlygate4sd1_1
xhd9  d9_d D9 VDDP VSS sg13g2_dlygate4sd1_1
xhd10 d10_d D10 VDDP VSS sg13g2_dlygate4sd1_1
xhd11 d11_d D11 VDDP VSS sg13g2_dlygate4sd1_1
xhd12 d12_d D12 VDDP VSS sg13g2_dlygate4sd1_1
xhd13 d13_d D13 VDDP VSS sg13g2_dlygate4sd1_1
xhd14 d14_d D14 VDDP VSS sg13g2_dlygate4sd1_1
xhd15 d15_d D15 VDDP VSS sg13g2_dlygate4sd1_1

* ---- input flops (Q CLK D RESET_B) -----------------------------------------------------
* dfrbpq_1: the kit's lowest-leakage flop (0.36 to 0.41 nA at tt, 73 to 91 nA at ff_hot)
* A: each flop drives AR, 3 predecoder gate inputs and wire, from its own output stage (a buffer
* after it drew charge at every address change)
xfa0  AR0 fck a0_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfa1  AR1 fck a1_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfa2  AR2 fck a2_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfa3  AR3 fck a3_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfd0  DR0  fckd d0_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfd1  DR1  fckd d1_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfd2  DR2  fckd d2_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfd3  DR3  fckd d3_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfd4  DR4  fckd d4_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfd5  DR5  fckd d5_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfd6  DR6  fckd d6_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfd7  DR7  fckd d7_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfd8  DR8  fckd d8_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfd9  DR9  fckd d9_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfd10 DR10 fckd d10_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfd11 DR11 fckd d11_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfd12 DR12 fckd d12_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfd13 DR13 fckd d13_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfd14 DR14 fckd d14_d VDDP VDDP VSS sg13g2_dfrbpq_1
xfd15 DR15 fckd d15_d VDDP VDDP VSS sg13g2_dfrbpq_1
* registered WEN: rd = 1 read, wrt = 1 write
xfw   rd fck wen_d VDDP VDDP VSS sg13g2_dfrbpq_1
xwrt  wrt rd VDDP VSS sg13g2_inv_1
* GO: set at the flops' clock (CEN = 0 latched), reset at the cycle's end (rst_n, below)
* GO's reset: the cycle's end, and PWR_OK while VDDP ramps (R15: GO powers up at random)
xgor  go_rb rst_n PWR_OK VDDP VSS sg13g2_and2_1
xgo   go fck VDDP go_rb VDDP VSS sg13g2_dfrbpq_1
xgob  gob go VDDP VSS sg13g2_buf_2

* ---- delay chain: stage = AND2(prev, DLY(prev)), slow rise, fast ordered fall ----------
xd1   dl1 gob VDDP VSS sg13g2_dlygate4sd3_1
xt1   t1 gob dl1 VDDP VSS sg13g2_and2_1
* T1 -> T2 (write WLEN): a buf_1
xd2   dl2 t1 VDDP VSS sg13g2_buf_1
xt2   t2 t1 dl2 VDDP VSS sg13g2_and2_1
xd3   dl3 t2 VDDP VSS sg13g2_dlygate4sd1_1
xt3   ta1 t2 dl3 VDDP VSS sg13g2_and2_1
* WA length: 5 sd3 stages (TA1 -> TA2) for the write-1 of a -3 sigma cell at ss_cold
xdw1  dw1 ta1 VDDP VSS sg13g2_dlygate4sd3_1
xtw1  wl1 ta1 dw1 VDDP VSS sg13g2_and2_1
xdw2  dw2 wl1 VDDP VSS sg13g2_dlygate4sd3_1
xtw2  wl2 wl1 dw2 VDDP VSS sg13g2_and2_1
xdw3  dw3 wl2 VDDP VSS sg13g2_dlygate4sd3_1
xtw3  wl3 wl2 dw3 VDDP VSS sg13g2_and2_1
xdw4  dw4 wl3 VDDP VSS sg13g2_dlygate4sd3_1
xtw4  wl4 wl3 dw4 VDDP VSS sg13g2_and2_1
xdw5  dw5 wl4 VDDP VSS sg13g2_dlygate4sd3_1
xtw5  ta2 wl4 dw5 VDDP VSS sg13g2_and2_1
* WA end -> WLEN end: one sd3 stage (>= 0.3 ns at every corner)
xd5   dl5 ta2 VDDP VSS sg13g2_dlygate4sd3_1
xt5   tw ta2 dl5 VDDP VSS sg13g2_and2_1
* WLEN end -> cycle end (GO reset)
xd6   dl6 tw VDDP VSS sg13g2_dlygate4sd1_1
xt6   tend tw dl6 VDDP VSS sg13g2_and2_1
* a read ends once SAE has fallen (FIRED's delayed copy fdl), a write at the chain's end: the
* chain's later stages do not run in a read
xrf   rfin rd fdl VDDP VSS sg13g2_and2_1
xrst  rst_n tend rfin VDDP VSS sg13g2_nor2_1

* ---- precharge: on while awake and idle (R9) ------------------------------------------
* off at GO; on again only once SAE, WE and WLEN have fallen and GO is reset. IDLE also gates
* sleep_ctrl's entry; nor4_2, so it rises inside VDDP's ramp on wake (the precharge from 0 V)
xidl  IDLE gob SAE WE WLEN VDDP VSS sg13g2_nor4_2
* the SLEEP pin itself holds it off whenever no cycle runs, whatever CLK does
xpn   pre_i IDLE sleep_n VDDP VSS sg13g2_nand2_1
* last stages on VDD: PRE_N = pre_i OR HLD (precharge off while held); 17 precharge pMOS gates
* (about 1 um each) and 20 fF of wire, about 45 fF
xpc   pre_c pre_i HLD VDD VSS sg13g2_nor2_2
xpb   PRE_N pre_c VDD VSS sg13g2_inv_4

* ---- WLEN / RWLEN: open only once PRE_N is high -----------------------------------------
xrgo  rgo gob rd VDDP VSS sg13g2_and2_1
* n1: read WL window, PRE_N high .. FIRED
xn1   n1 PRE_N rgo fh_n VDDP VSS sg13g2_nand3_1
* n1r: replica WL window, PRE_N high .. end of SAE (RDET holds SAE until then)
xn1r  n1r PRE_N rgo fdl_n VDDP VSS sg13g2_nand3_1
* n2: write WL window, T2 .. TW
xtwn  tw_n tw VDDP VSS sg13g2_inv_1
xn2   n2 t2 wrt tw_n PRE_N VDDP VSS sg13g2_nand4_1
xwl   wlen_i n1 n2 VDDP VSS sg13g2_nand2_1
* 16 NAND3 inputs of the row decoder and wire, about 55 fF
xwlb  WLEN wlen_i VDDP VSS sg13g2_buf_4
* same stage count as WLEN: the replica row tracks the real one
xrw   rwl_i n1r VDDP VSS sg13g2_inv_1
xrwb  RWLEN rwl_i VDDP VSS sg13g2_buf_1

* ---- SAE: RDET through two gates (R10) ---------------------------------------------------
* FIRED latch: set by RDET in the replica window, held until GO falls; ends WLEN
xsn   set_n RDET rwl_i VDDP VSS sg13g2_nand2_1
xfi   fired set_n fh_n VDDP VSS sg13g2_nand2_1
xfh   fh_n fired gob VDDP VSS sg13g2_nand2_1
* SAE width: two sd3 cells after FIRED; the AND clears it one gate after FIRED falls
xfdl1 fdl1 fired VDDP VSS sg13g2_dlygate4sd3_1
xfdl2 fdl2 fdl1 VDDP VSS sg13g2_dlygate4sd3_1
xfdl  fdl fired fdl2 VDDP VSS sg13g2_and2_1
xfdn  fdl_n fdl VDDP VSS sg13g2_inv_1
* last stages on VDD, HLD_N the clamp term (RDET and FIRED may be high as VDDP ramps on a wake):
* sae_n = NAND3(RDET, fdl_n, hld_n) of own devices; each nMOS 2.2 um, so the 3-stack pulls down
* as the nand2_2 of Revision 2 did (access); RDET, the late input, at the output end
xsan1 sae_n RDET  san1 VSS sg13_lv_nmos w=2.2u l=0.13u ng=2
xsan2 san1  fdl_n san2 VSS sg13_lv_nmos w=2.2u l=0.13u ng=2
xsan3 san2  hld_n VSS  VSS sg13_lv_nmos w=2.2u l=0.13u ng=2
xsap1 sae_n RDET  VDD  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xsap2 sae_n fdl_n VDD  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xsap3 sae_n hld_n VDD  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* 16 sense amps and 20 fF of wire, about 70 fF
xsaeb SAE sae_n VDD VSS sg13g2_inv_4

* ---- WE and WA (writes) ------------------------------------------------------------------
* WE only once PRE_N is high
xwe   we_i gob wrt PRE_N VDDP VSS sg13g2_and3_1
* last stages on VDD: WE = we_i AND HLD_N; 16 write drivers and 20 fF of wire, about 70 fF
xwec  we_c we_i hld_n VDD VSS sg13g2_nand2_2
xweb  WE we_c VDD VSS sg13g2_inv_4
xadn  adis_n ADIS VDDP VSS sg13g2_inv_1
xta2n ta2_n ta2 VDDP VSS sg13g2_inv_1
xwa   wa_n wrt adis_n ta1 ta2_n VDDP VSS sg13g2_nand4_1
* 16 NAND2 inputs of the WAZ drivers and wire, about 45 fF
xwab  WA wa_n VDDP VSS sg13g2_inv_4
.ends control


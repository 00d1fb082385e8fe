* sleep_ctrl: SLEEP entry and exit sequencer of plumram, always-on

* Ports: SLEEP IDLE VDDP PWR_OK HLD PSW VDD VSS. Every device here is on VDD (architecture
* Revision 3). Entry (R17): SLEEP high for a fixed delay, then, once IDLE (no cycle runs), ENT
* latches: PWR_OK falls, HLD rises (row lines, PRE_N, WE, SAE and GCLK held), then PSW turns VDDP's
* header off. Exit (R15): SLEEP low turns the header on at once and clears ENT; PWR_OK rises once
* VDDP has passed a level detector, and only then does HLD release the holds. Power-up runs as a wake:
* ENT is held set until a power-on delay has passed.
.subckt sleep_ctrl SLEEP IDLE VDDP PWR_OK HLD PSW VDD VSS
* entry delay
* two stages AND2(x, DLY(x)): slow rise, fast fall; >= 1 ns at ss_hot, past CLK to GO (0.69 ns)
* and the S1 window, from SLEEP alone (not the enable latch, which CLK stopped high never closes)
xd1  s1d  SLEEP VDD VSS sg13g2_dlygate4sd3_1
xa1  s1   SLEEP s1d VDD VSS sg13g2_and2_1
xd2  s2d  s1    VDD VSS sg13g2_dlygate4sd3_1
xa2  sdl  s1    s2d VDD VSS sg13g2_and2_1
* entry latch
* ENT = SDL AND (IDLE OR ENT): set only while no cycle runs, held while VDDP (and IDLE) decays;
* also set while POR_OK is low, so power-up runs as a wake (R15: the flops come up at random)
xent ent_n IDLE ent sdl VDD VSS sg13g2_o21ai_1
xeni ent  ent_n por_ok VDD VSS sg13g2_nand2_1
* power-on delay
* starved pMOS (gate at VSS) charging a thick-oxide nMOS gate of 18 um2 (no gate leakage at VDD):
* x follows VDD's power-up some ns late
xpp  x    VSS   VDD VDD sg13_lv_pmos w=0.15u l=1.5u ng=1
xpc  VSS  x     VSS VSS sg13_hv_nmos w=6u l=3u ng=1
* discharge: a pMOS on its own well from x to VSS, gate VDD: off while VDD is up, it empties x
* to about its threshold when VDD goes, so a short power-down restarts the delay
xpd  VSS  VDD   x   x   sg13_lv_pmos w=0.5u l=0.13u ng=1
* POR_OK once x is within about a pMOS threshold of VDD (a skewed inverter); its pMOS small, so
* VDD's ramp couples little into x
xqp  xo   x     VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xqn  xo   x     VSS VSS sg13_lv_nmos w=0.15u l=1.0u ng=1
xpor por_ok xo  VDD VSS sg13g2_inv_1
* VDDP level
* skewed NAND2 of VDDP and x: two 0.25 um nMOS in series against wide pMOS; VLO falls once VDDP
* is within about a pMOS threshold of VDD and the power-on delay is over (PWR_OK glitched to
* 0.84 V in a 1 ns VDD ramp without the x term); no current while VDDP and x sit at 0 V or at VDD
xvp  vlo  VDDP  VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1
xvp2 vlo  x     VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xvn  vlo  VDDP  vn  VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
xvn2 vn   x     VSS VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
* power-good
* PWR_OK = NOT ENT AND VDDP high: falls at once on entry, rises once VDDP has ramped on exit;
* nor2_2: it drives HLD's inv_8 and PWR_OK's buffer
xpo  pok  vlo ent VDD VSS sg13g2_nor2_2
* PWR_OK: GO's, the enable latch's and the CEN latch's resets and 6 fF of wire
xpob PWR_OK pok VDD VSS sg13g2_buf_2
* holds
* HLD: two 120 um WL headers (about 0.5 pF), 17 hold nMOS and the control's clamps (its fall
* on a wake comes long before the first WL)
xhl  HLD  pok VDD VSS sg13g2_inv_8
* switch drive
* PSW = NOT (SLEEP_N OR NOT (ENT AND HLD)): a NOR2 of own devices on the header's gate (about
* 0.9 pF). mn1 takes PSW low two gates after SLEEP falls (the wake's first step); the series
* pMOS raise it only once ENT and HLD are both high, slowly (entry is not timed)
xsn  sleep_n SLEEP VDD VSS sg13g2_inv_4
xeh  eh_n ent HLD VDD VSS sg13g2_nand2_1
xmn1 PSW sleep_n VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xmn2 PSW eh_n    VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmp1 pm  sleep_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xmp2 PSW eh_n    pm  VDD sg13_lv_pmos w=4u l=0.13u ng=2
.ends sleep_ctrl

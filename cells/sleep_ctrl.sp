* sleep_ctrl: SLEEP entry and exit sequencer of plumram, always-on

* Ports: SLEEP IDLE VDDP PWR_OK HLD PSW VDD VSS. Every device here is on VDD (architecture
* Revision 3). Entry (R17): SLEEP high for a fixed delay, then, once IDLE (no cycle runs), ENT
* latches: PWR_OK falls, HLD rises (row lines, PRE_N, WE, SAE and GCLK held), then PSW turns VDDP's
* header off. Exit (R15): SLEEP low turns the header on at once and clears ENT; PWR_OK rises once
* VDDP has passed a level detector, and only then does HLD release the holds. Power-up runs as a wake:
* ENT is held set until a power-on reset that reads VDD's level, and a delay after it, have passed.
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
* power-on reset
* detector: a thick-oxide nMOS, gate at VDD, pulls r down against the latch's pull-up once VDD
* has passed its threshold (r at half VDD from VDD 0.5 to 0.83 V over the five corners, a DC
* sweep with the pull-up on; below that the pull-up holds r near VDD at every corner, hot ones
* too). r low raises rb, which turns the pull-up off: no current once set
xrd  r    VDD  VSS  VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
* pull-up: weak enough to lose to xrd above its threshold, strong enough to win below it
xru  r    rb   VDD  VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
* holds r at 0 once set
xrn  r    rb   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* rb = NOT r, skewed low: a short-lived r on a restart at ss_cold (0.7 V) must take rb to 0;
* the pull-down a stack of two, a fifth of one device's leakage with rb high
xrbp rb   r    VDD  VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xrbn rb   r    rbm  VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xrbm rbm  r    VSS  VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
* r follows VDD's ramp on a MIM from VDD (30 fF, about 0.8 of r's capacitance): reset from the
* ramp's start, and the trip held off until the ramp has ended
xrc  VDD  r    cap_cmim w=4.5u l=4.5u
* supply fall
* s keeps VDD's level on a MIM (54 fF) through a pMOS diode, both on s's own well (long L: the
* lower threshold; s about 0.7 V at ss_cold 30 ns after a power-up). An inverter powered from s,
* its input at VDD, raises bo once VDD has fallen about a threshold below s; bo empties rb,
* POR_OK and PWR_OK and lifts r through the fall, the time at 0 V and the next ramp's first
* half, so that no node keeps a high level into the next ramp
xsd  s    s    VDD  s   sg13_lv_pmos w=2.0u l=1.0u ng=1
xsc  s    VSS  cap_cmim w=6u l=6u
xbp  bo   VDD  s    s   sg13_lv_pmos w=0.3u l=0.13u ng=1
xbn  bo   VDD  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* bo's loads small, so bo rises within a 1.5 ns power-down at ss_cold; PWR_OK's wider (it drives
* the resets and HLD's first stage, and leaks only while awake)
xbr  rb   bo   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xbo  por_ok bo VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xbw  PWR_OK bo VSS  VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xbf  s    bo   r    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* delay
* q charged while rb is low (during the reset), emptied by a starved nMOS once rb has risen:
* POR_OK 3.4 to 8.3 ns after the trip over the five corners (a deck of sleep_ctrl alone); q sits
* at 0 once done, so a power-down leaves it empty. The starved nMOS thick-oxide: a thin-oxide
* 0.15/4 um one drew about 6 nA of gate current at ff_hot with rb at VDD
xqp  q    rb   VDD  VDD sg13_lv_pmos w=0.3u l=0.25u ng=1
xqn  q    rb   VSS  VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xqc  q    VSS  cap_cmim w=3u l=3u
* rb on 6 fF to VSS, as much as the thin-oxide gate gave it: rb rises slower on a restart's
* ramp, so a short r at ss_cold still takes it to 0 (without it the restart at ss_cold failed)
xbc  rb   VSS  cap_cmim w=2u l=2u
* output
* POR_OK = NOR (q, r): while r is high it can neither rise nor keep a level from before a
* power-down; minimum nMOS (POR_OK is high through SLEEP: their leakage is standby current)
xpp  pq   q    VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xpp2 por_ok r  pq   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xpn  por_ok q  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xpr2 por_ok r  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* VDDP level
* skewed NAND2 of VDDP and POR_OK: two 0.25 um nMOS in series against wide pMOS; VLO falls once
* VDDP is within about a pMOS threshold of VDD and the power-on reset is over (PWR_OK glitched to
* 0.84 V in a 1 ns VDD ramp without the second term); no current while VDDP and POR_OK sit at
* 0 V or at VDD
xvp  vlo  VDDP  VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1
xvp2 vlo  por_ok VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xvn  vlo  VDDP  vn  VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
xvn2 vn   por_ok VSS VSS sg13_lv_nmos w=0.8u l=0.25u ng=1
* power-good
* PWR_OK = NOT (VLO OR (ENT AND SLEEP) OR R), one gate of own devices after the level detector:
* falls at once on entry (ENT), rises once VDDP has ramped on exit; SLEEP's fall takes ENT out at
* once (ENT clears about 0.43 ns after SLEEP at ss_cold, after the detector), and R's pMOS in series
* keeps PWR_OK from following a level held from before a power-down while R is high. Load: GO's,
* the enable latch's and the CEN latch's resets, HLD's first stage and 6 fF of wire
* pull-up, late input at the output: R (0 once reset), ENT or SLEEP, VLO; 3 um each, so the
* three in series raise PWR_OK about 0.16 ns after VLO falls at ss_cold
xpgr pg1    r      VDD  VDD sg13_lv_pmos w=3.0u l=0.13u ng=2
xpge pg2    ent    pg1  VDD sg13_lv_pmos w=3.0u l=0.13u ng=2
xpgs pg2    SLEEP  pg1  VDD sg13_lv_pmos w=3.0u l=0.13u ng=2
xpgv PWR_OK vlo    pg2  VDD sg13_lv_pmos w=3.0u l=0.13u ng=2
* pull-down: VLO and R each alone, ENT and SLEEP in series (the entry, not timed)
xngv PWR_OK vlo    VSS  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xngr PWR_OK r      VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xnge PWR_OK ent    ng1  VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xngs ng1    SLEEP  VSS  VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
* holds
* HLD = NOT PWR_OK three stages on, so it falls after PWR_OK's rise on a wake and rises after its
* fall on an entry: two 120 um WL headers (about 0.5 pF), 17 hold nMOS and the control's clamps
xhl1 hl1  PWR_OK VDD VSS sg13g2_inv_1
xhl2 hl2  hl1    VDD VSS sg13g2_inv_2
xhl  HLD  hl2    VDD VSS sg13g2_inv_8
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

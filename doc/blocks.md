# plumram blocks: ports and timing contract

One block a file under `cells/`, each a hand-written SPICE subcircuit on sg13_lv devices of IHP
SG13G2 (kit standard cells where logic fits). Ports are listed in the order of the `.subckt` line.
Buses are spelled out bit by bit (A0 A1 A2 A3, D0 ... D15), bit 0 first. This file is the contract
between the blocks; the plan behind it is the architecture (shared with the specification).

| block | ports (in order) | notes |
|---|---|---|
| wacell | BL WL WAZ FGND VDD VSS | N1/P1 drive QZ from Q; N2/P2 drive Q from QZ; N3 (gate WL) joins Q and BL; P3 (gate WAZ, active low) joins QZ and FGND. Internal nets `q`, `qz` (probed as v(x...x.q)) |
| precharge | BL PRE_N VDD | pMOS to VDD, on while PRE_N is low |
| sense_amp | BL SAE Q VDD VSS | samples BL at the rising edge of SAE against its own threshold (about VDD/2): Q = 1 for a high BL; holds Q until the next SAE; no DC path while SAE is low |
| write_driver | BL D WE VDD VSS | drives BL to D while WE is high; both devices off otherwise |
| column | WL0..WL15 WAZ0..WAZ15 PRE_N SAE WE D Q FGND VDD VSS | 16 wacells on one BL (net `bl`), precharge, sense_amp, write_driver; BL wire load |
| row_decoder | AR0 AR1 AR2 AR3 WLEN WA WL0..WL15 WAZ0..WAZ15 HLD VDDP VDD VSS | 2-to-4 predecoders; WLi = SELi & WLEN (NAND3 + inverter); WAZi = NAND2(WLi, WA). Predecoders and NAND3s on VDDP; WL inverters on VDD through one header (VDDW, off while HLD = 1) with a hold nMOS a row; WAZ chains on VDD |
| replica | RWLEN PRE_N RDET HLD VDDP VDD VSS | NAND3 on VDDP, RWL inverter on VDD through its own copy of the WL header; copy of the WL driver (NAND3 + inverter, 16-cell load on RWL); 6 cells with QZ tied to VDD on 3 BL loads (RBL falls twice as fast as a read-0 BL); RBL precharged by PRE_N; detector = copy of the sense amp's input stage; RDET rises when RBL has fallen past it and falls when RWLEN falls |
| control | CLK CEN WEN SLEEP ADIS A0..A3 D0..D15 RDET AR0..AR3 DR0..DR15 PRE_N WLEN RWLEN WE WA SAE GCLK IDLE PWR_OK HLD VDDP VDD VSS | clock gate (SLEEP), input flops, self-completing one-shot, all on VDDP; the last stages of PRE_N, WE, SAE and GCLK on VDD, clamped by HLD (PRE_N high, the others low), and CEN's and WEN's delay cells on VDD; GO, the enable latch and the CEN latch held reset while PWR_OK = 0; IDLE out (no cycle runs) |
| sleep_ctrl | SLEEP IDLE VDDP PWR_OK HLD PSW VDD VSS | always-on SLEEP sequencer: entry after two slow-rise delay stages from SLEEP (at least 1 ns at ss_hot) once IDLE, latched (ENT); PWR_OK = NOT (VLO OR (ENT AND SLEEP) OR R), one gate after the VDDP level detector (VLO) and the power-on reset (R); HLD = NOT PWR_OK three inverters on; PSW (the header's gate) high only while SLEEP, ENT and HLD, low two gates after SLEEP falls |
| vddp_switch | PSW VDDP VDD | the periphery's header: one lv pMOS 280/0.25 um, on while PSW = 0 |
| plumram_core | CLK CEN WEN SLEEP ADIS A0..A3 D0..D15 Q0..Q15 GCLK VDDP FGND VDD VSS | top netlist (not a listed cell); decks .include it; GCLK out to the self-test logic; VDDP (switched) out to the self-test's test mux; internal nets IDLE, PWR_OK, HLD, PSW |
| plumram_bist (cells/plumram_bist.sp; rtl/plumram_bist.sv takes VDDT_OK as a port) | GCLK TM TSTART WADIS CEN WEN A0..A3 D0..D15 Q0..Q15 CEN_C WEN_C ADIS_C A_C0..A_C3 D_C0..D_C15 TDONE TFAIL TADDR0..TADDR3 VDDP VDD VSS | the self-test: vddt_switch, plumram_testmux (on the core's VDDP) and plumram_bist_ctrl (not a listed cell; decks .include the four files) |
| vddt_switch | TM VDDT VDDT_OK VDD VSS | header (two lv pMOS 10/0.3 um) from VDD to VDDT, on while TM = 1; decoupling on VDDT; VDDT_OK = TM and TM delayed past VDDT's ramp (starved pMOS into a MOS capacitor), falls with TM at once |
| plumram_testmux (rtl/plumram_testmux.sv, 38 kit cells; cells/plumram_testmux.sp typed out by scripts/bist_netlist.py --split-supply) | GCLK TM VDDT_OK CEN WEN A0..A3 D0..D15 CEN_T WEN_T ADIS_T A_T0..A_T3 D_T TDONE_T TFAIL_T TADDR_T0..TADDR_T3 GCLK_T CEN_C WEN_C ADIS_C A_C0..A_C3 D_C0..D_C15 TDONE TFAIL TADDR0..TADDR3 VDD VDDP VSS | on VDDP (26 cells): isolation (the controller's A, D and ADIS held 0 while VDDT_OK = 0) and one mux2 a pin selected by TM, feeding only the control's VDDP gates; on VDD (12 cells, inputs from VDD and VDDT only, design review R14, R18): the controller's clock gate (lgcp_1 opened by VDDT_OK), the TDONE, TFAIL and TADDR and2 isolation stages, and CEN's and WEN's mux2 with their isolation (or2_1 each, CEN_T and WEN_T held 1 while VDDT_OK = 0, and VDDT_OK's inv_1), which feed the control's VDD delay cells (settled before VDDP ramps on a wake) |
| plumram_bist_ctrl (rtl/plumram_bist_ctrl.sv; cells/plumram_bist_ctrl_routed.sp, the flow's routed netlist, typed out by scripts/bist_netlist.py) | GCLK RST_N TSTART WADIS Q0..Q15 CEN_T WEN_T ADIS_T A_T0..A_T3 D_T TDONE_T TFAIL_T TADDR_T0..TADDR_T3 VDD VSS | on VDDT: March C- and the weak-write screen; RST_N (VDDT_OK) resets every flop and is released inside over two GCLK rises |

## Cycle (all events from the rising CLK edge; GCLK = CLK gated by SLEEP)

Idle and awake (SLEEP = 0, no cycle running): PRE_N low, every BL and RBL held at VDD.

Read (WEN = 1, CEN = 0 registered):
1. The flops' clock rises; the flops register A and WEN (AR) and GO rises. The data flops have a
   clock of their own that rises only in a write (NOT WEN latched while CLK was low, as CEN, and
   ANDed with it): they register D (DR) then, and DR holds the last write's data through reads.
2. PRE_N rises (precharge off); only then WLEN and RWLEN rise (WL of the addressed row, RWL):
   both windows are gated by PRE_N itself.
3. The replica discharges RBL; RDET rises; SAE = RDET AND NOT DLY(FIRED), two gates after RDET.
4. The FIRED latch (set by RDET) ends WLEN; the sense amplifier resolves at SAE and holds Q.
5. SAE falls two sd3 cells after FIRED; RWLEN falls after it; GO resets as SAE falls (a read
   does not wait for the chain's end, whose later stages then do not run).
6. PRE_N falls again only when GO, SAE, WE and WLEN are all low (NOR4), unless SLEEP is high.

Write (WEN = 0):
1. As read step 1; PRE_N rises; WE rises only once PRE_N is high (AND3), so the write driver
   drives BL to DR before WLEN rises.
2. WLEN rises at T2, also gated by PRE_N; WA (assist, WAZ low on the addressed row) rises
   >= 0.1 ns after WLEN and falls >= 0.3 ns before WLEN falls; ADIS = 1 holds WA low.
3. The WL pulse is as long as a write-1 needs at ss_cold; WE falls after WLEN (GO reset).
   No SAE in a write: Q keeps the last read.

SLEEP: gates the clock at the control's first gate; the enable changes only while CLK is low, so no
cut or extra clock edge reaches the flops; a cycle already started completes. The SLEEP pin itself
holds PRE_N high whenever no cycle runs (R9), whatever CLK does (running, stopped low or high). In
SLEEP: WLEN, RWLEN, WA, WE, SAE low; the bitlines float; nothing toggles inside with CLK running.

SLEEP's rail sequence (architecture Revision 3, design review R14, R15, R17, R18; `sleep_ctrl`):
1. Entry: SLEEP high for two slow-rise delay stages (at least 1 ns at ss_hot, past CLK to GO), then
   once IDLE (GO, SAE, WE and WLEN low) ENT latches: PWR_OK falls, HLD rises (WL and RWL held
   low, PRE_N high, WE, SAE and GCLK low; the WL headers off), then PSW turns VDDP's header off.
   VDDP then decays to the level its leakage sets (tens of mV).
2. Exit: SLEEP low pulls PSW low two gates later (the header on) and takes ENT out of PWR_OK's
   gate at once (ENT itself clears about 0.4 ns later); VDDP ramps; a skewed gate on VDDP (VLO)
   falls once VDDP is within about a pMOS threshold of VDD, and PWR_OK rises one gate after it
   (0.29 to 0.58 ns after SLEEP's fall, VDDP at 95% 0.30 to 0.51 ns: PWR_OK 13 ps before VDDP's
   95% at ff_hot, after it at the other four; wake_glitch, `signoff sim` runs of that change); HLD falls three inverters after PWR_OK. While PWR_OK = 0, GO, the enable latch and the
   CEN latch are held reset, so the first GCLK or flop-clock edge comes at the first CLK rise after
   a CLK-low phase with PWR_OK = 1 and CEN = 0 latched. The enable latch's gate term (LE = NOT CLK
   AND (EN = SLEEP), one gate of own devices whose pull-up conducts from its inputs alone) comes up
   open as VDDP ramps, and CEN and WEN reach their latches through stages on VDD, so with SLEEP's fall t_wake (1 ns) before
   a CLK rise, EN and the CEN latch are set before that rise (ss_cold: EN 0.06 ns and the CEN
   latch 0.17 ns before it, the flops' clock 0.36 ns after it, a probe of the wake_write deck's
   first form; the row `wake_write` at all five corners). PRE_N falls (precharge on) as HLD releases, IDLE being high.
3. Q holds the last read word through SLEEP (the sense amplifiers' latches are on VDD, SAE low).
4. Power-up runs as a wake: a power-on reset holds ENT set and PWR_OK low until VDD has passed a
   thick-oxide nMOS's threshold (0.50 to 0.83 V over the five corners, a DC sweep of the detector)
   and a delay after it (3.4 to 8.3 ns, a deck of sleep_ctrl alone). A supply-fall store (a MIM
   charged through a pMOS diode, powering an inverter whose input is VDD) empties the latch's and
   the logic's high levels through a power-down, so a restart after 1.5 ns at 0 V runs the same
   reset (not after 1.0 ns at ss_cold; doc/failures.md, "The power-on reset that reads VDD's
   level").

Input hold: every synchronous input (CEN, WEN, A0..A3, D0..D15) reaches its flop or latch through a
kit delay cell (sg13g2_dlygate4sd1_1) that outlasts the flops' clock insertion (CLK through a
NAND3 and an inv_4 for the data flops, a NAND3, an inv_1 and a buf_1 for the others, about
0.22 ns at tt), so an input launched by a kit flip-flop on the same CLK edge is captured right
(design review H1). CEN's and WEN's delay cells are on VDD, the others on VDDP.

GCLK is the SLEEP-gated clock, an output for the self-test logic (it must pause with the core).

## Pin contract (setup, hold, t_wake)

Measured by `benches/pin_timing.sp` (generated by `benches/gen_pin_timing.py`; `make pin-timing`,
outside CI) on the control alone, schematic, each pin through the same kit buffer as CLK; offsets
from the CLK rise at the sources (at the pins an input's edge comes 7 to 19 ps earlier than there:
pintim below), a negative setup meaning the input may still move after the edge.
Runs: `make pin-timing` (`signoff sim signoff/plumram.toml pin_timing --corner C` at the five
corners) on the control as it stands at ss_hot, ss_cold and fs_hot; at tt and ff_hot that run
stopped at signoff's 30-minute limit while a CI run shared the machine, and the figures are the
same make target's on the control before a read ended as SAE falls and before the write latch
lost its reset (its chain and clocks as now), which gave the figures of this table at ss_hot and
fs_hot too, and at ss_cold all but the WEN flop's (-0.06 / 0.10 there). Each figure is a bound on the
test grid (D: 50 and 30 ps steps; A: 5 and 10 ps steps from 0.02 to 0.15 ns, 50 to 150 ps
outside; WEN: -0.15, -0.1, -0.05, 0, 0.03, 0.06, 0.1, 0.4 ns; CEN, WEN as the write gate and
SLEEP: the offsets listed in the generator). WEN has two figures: the WEN flop (read or write for
the cycle) and WEN latched while CLK is low, which clocks the data flops in a write (as CEN's
latch, so its setup is CEN's); the contract takes the larger. `make pin-timing` has not been rerun since CEN's and WEN's delay
cells moved to VDD and the enable latch's gate term became one gate of own devices (f8abc56: the
same cells and logic; the wake_write row holds the first access after a wake to this contract).

| pin | tt | ss_hot | ss_cold | ff_hot | fs_hot | contract |
|---|---|---|---|---|---|---|
| D setup / hold (ns) | -0.04 / 0.07 | -0.07 / 0.10 | -0.07 / 0.10 | -0.04 / 0.07 | -0.04 / 0.07 | 0 / 0.15 |
| A setup / hold | -0.065 / 0.07 | -0.08 / 0.095 | -0.08 / 0.095 | -0.04 / 0.07 | -0.07 / 0.095 | 0 / 0.15 |
| WEN setup / hold, the WEN flop | -0.03 / 0.06 | -0.03 / 0.06 | -0.03 / 0.06 | 0 / 0.03 | -0.03 / 0.06 | |
| WEN setup / hold, the write gate | 0.20 / 0 | 0.30 / 0 | 0.30 / 0 | 0.10 / 0 | 0.20 / 0 | 0.3 / 0.15 |
| CEN setup (falling) / hold (rising) | 0.20 / 0 | 0.30 / 0 | 0.30 / 0 | 0.10 / 0 | 0.20 / 0 | 0.3 / 0.15 |
| SLEEP setup (falling, wake) / hold (rising) | 0.20 / 0.05 | 0.50 / 0.05 | 0.50 / 0.05 | 0.20 / 0.05 | 0.30 / 0.05 | see t_wake / 0.15 |

A CEN or write-gate setup of 0.30 means the case 0.3 ns before the edge passed and 0.2 ns failed.

### The whole-macro decks' launch (design review H1)

The whole-macro decks (benches/gen_macro.py) launch CEN, WEN, A and D from PWL sources through kit
buffers (sg13g2_buf_2), `tlaunch` after the CLK source's rise (CLK through sg13g2_buf_8): to commit
f395b51 they were launched by 22 kit flip-flops (sg13g2_dfrbp_1) on that CLK net, 1,080 of the
deck's 4,718 devices. At each corner tlaunch keeps the input's edge at the pins at or after the
core's hold and at or before a kit flip-flop's clock-to-Q on the same net, so the hold race is as
hard as a user's flop makes it and no harder. `benches/flop_clk2q.sp` measured the flop and the
buffers' skews (runs `signoff sim signoff/plumram.toml flop_clk2q --corner C`,
the deck of the change that brought it in), in ps:

| | tt | ss_hot | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| dfrbp_1 CLK to Q, rise / fall (the 22 flops on the decks' CLK net, each on a pin's load) | 225 / 203 | 355 / 325 | 373 / 334 | 152 / 145 | 284 / 256 |
| dfrbp_1 CLK to Q_N, rise / fall | 175 / 193 | 281 / 308 | 288 / 323 | 123 / 130 | 225 / 239 |
| bench: pin after CLK at the pins for a launch of 0, rise / fall | 7 / 13 | 13 / 20 | 12 / 21 | 5 / 6 | 10 / 18 |
| pintim: the same with pin_timing's drivers, rise / fall | -13 / -7 | -19 / -12 | -18 / -9 | -10 / -9 | -17 / -8 |
| core's hold at the pins: largest of D, A, WEN, CEN above (100 ps at every corner) plus pintim's later | 93 | 88 | 91 | 91 | 92 |
| window for tlaunch: hold less bench's earlier, to the least CLK to Q less bench's later | 86 to 162 | 75 to 261 | 79 to 267 | 87 to 117 | 83 to 207 |
| tlaunch (by supply: 1.32, 1.2 and 1.08 V) | 125 | 145 | 145 | 100 | 145 |

The kit's fast Liberty (sg13g2_stdcell_fast_1p32V_m40C.lib) gives dfrbp_1 CLK to Q rise 127 ps at
its smallest slew and load, and CLK to Q_N rise 137 ps at 0.1 ns of CLK slew into the pin's 6.6 fF;
its slow one (1.08 V, 125 C) CLK to Q_N rise 287 ps at 0.1 ns and 6.4 fF, beside the 281 ps
simulated at ss_hot.
With these launches write_read, checkerboard, checkerboard_inverse, weak_write and sleep read
every bit right at all five corners (errors = 0; cell_errors, flips and weak_flipped_bits 0 where
printed), and write_read at ss_cold with
a launch of 80 ps, the window's low end, did too (runs in doc/failures.md, "CI cost: the
whole-macro decks' launch and trtol").

t_wake, SLEEP falling to the first access's CLK rise with every BL and RBL at 0 V (sleep deck,
row `t_wake`, at most 1 ns), CI run of 85a2ae0 on the extracted column: 0.25 ns at tt and ff_hot,
0.5 ns at ss_hot, ss_cold and fs_hot (the 0.25 ns release misread there: it is inside SLEEP's
setup to CLK). The first access at t_wake may be a write with every input moving at the pins'
hold (row `wake_write`: SLEEP 0.94 to 0.97 ns before the CLK rise at the pins, the inputs 0.09
to 0.11 ns after it): 0 bits at all five corners (`signoff sim` runs of the change that made
the enable latch's gate term come up open and put CEN's and WEN's paths on VDD; 18 bits at ss_hot and ss_cold
before it, the write lost).
Contract: t_wake = 1 ns. SLEEP may rise at any phase (R4); a SLEEP rise within about 0.2 ns before
a CLK rise gives GCLK a runt (design review S1), which the flops' clock does not see.


## Layout rule scripts

`scripts/layout_rules.py GDS [--cell TOP] [--expect LAYER,...]` (`make layout-rules` on
build/layout/column.gds, with Metal2 and Metal3 expected) measures two kit rules on the project's
own layout. It is not the sign-off DRC, which stays `signoff`'s. Kit values from SG13G2 Layout Rules Rev. 0.4
(`$PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_layout_rules.pdf`); the kit's KLayout deck
(`libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`) holds the same numbers.

| rule | kit text | value | source |
|---|---|---|---|
| LU.b | Max. space from any portion of N+Activ inside PWell to a pSD-PWell tie | 20.00 um | 7.2.2; deck LU_b |
| M1.e | Min. space of Metal1 lines if at least one line is wider than 0.3 um and the parallel run is more than 1.0 um | 0.22 um | 5.16; deck M1_e, M1_e_w, M1_e_cr |
| M1.f | as M1.e, wider than 10.0 um, run more than 10.0 um | 0.60 um | 5.16; deck M1_f |
| Mn.e | Metal2 to Metal5: wider than 0.39 um, run more than 1.0 um | 0.24 um | 5.17; deck Mn_e |
| Mn.f | Metal2 to Metal5: wider than 10.0 um, run more than 10.0 um | 0.60 um | 5.17; deck Mn_f |
| TM2.bR | TopMetal2: wider than 5.0 um, run more than 50.0 um; not checked within IND | 5.00 um | 5.25; deck TM2_bR |

TopMetal1 has no wide-line rule in the kit (TM1.b, 1.64 um, holds at every width).

What it measures:
- LU.b: layers derived as in Layout Rules 4.2 (PWell = not (NWell or PWell:block) or PWell:drawing;
  N+Activ = Activ and nSD, nSD = not (pSD or nSD:block) or nSD:drawing; substrate tie = Activ and pSD
  in PWell). A tie counts only with a Cont on it. The worst figure is the largest distance from any
  point of N+Activ in PWell to the nearest tie: the smallest radius, bisected to 1 dbu, at which the
  ties grown by a 256-gon inscribed in a circle cover all N+Activ (a figure up to 4 nm over the true
  one at 20 um). Violations: N+Activ shapes with any part beyond 20 um.
- Wide-line spacing: drawing layers only (x/0). The wide part of a line is the opening of the layer
  by a square of side equal to the threshold, so a line counts only when strictly wider. Facing edges
  of the wide part and of any metal of the same layer (other lines and notches) closer than the limit
  are joined into runs along each wide edge; a run longer than the rule's run is a violation, counted
  once per merged marker. The worst figure is the smallest space at which such a run exists, searched
  up to twice the limit.
- Errors exit 2 and print no figures: no GDS, an unreadable GDS, a missing top cell (or more than one
  without --cell), an empty required layer (Activ, Cont, pSD, NWell, Metal1, and those named by
  --expect), no N+Activ in PWell, a crash. Violations exit 1. A metal layer with no shapes and not
  expected is printed as not measured.

What it does not measure: LU.a (P+Activ in NWell to an NWell tie) and LU.c to LU.d1; whether a tie is
connected to VSS; filler (x/22) and slit layers; the 45-degree rules (M1.i, Mn.i) and the plain space
rules (M1.b, Mn.b, TM1.b, TM2.b), which are sign-off DRC's alone.

Tests: `python3 -m pytest -q tests/test_layout_rules.py` builds layouts of known answer in a tmp dir
(a pass and a violation for each rule, the strict width threshold, a jogged neighbour, the IND
exemption, the missing or unreadable GDS and top cell, each empty required layer).

## Drawn column (layout/column.py)

One klayout.db script draws the column by hand (every device drawn, sizes as in the schematics; no
PCell); `make layout` writes build/layout/column.gds and the LVS schematic, `make doc/column_layout.png`
the picture (doc/column_layout.png), `make signoff-column` runs signoff/column.toml (SIGNOFF PASS:
DRC clean in the kit's deck, LVS match of 119 devices and 40 ports, column_rw 0 errors at tt, ss_hot,
ss_cold, ff_hot and fs_hot on the extraction).

- Array: 16 wacells in 8 pairs mirrored about their BL line; a pair shares the N3 drains and one
  BL contact row (y = H) and, with the next pair, the VSS, VDD and FGND sources and a substrate tie
  on its rail line (y = 0); an NWell tie on each BL line. Gates run across (W along x), so P3's
  3.0 um sets the width. Word r is cell r from the foot. BL, VSS, VDD and FGND run along the column
  on Metal2; WL and WAZ across on Metal3 (labelled at the left edge).
- Foot: row R1, the sense amplifier (one nMOS and one pMOS strip, gate columns aligned; the input
  pair on one straight poly line in the middle of both strips, L 0.25, 1.8 um or more from the
  well's edges); row R2, the write driver (two-finger stacks around the BL drains) and the
  precharge, which shares the pull-up's BL drain. Ports: SAE, PRE_N on Metal3 at the left edge;
  Q, D, WE on Metal3 at the right edge; VDD, VSS, FGND on Metal2; bl labelled (not a port).

| figure | value | measured by |
|---|---|---|
| cell pitch along BL | 2.2 um (pair 4.4 um) | layout/column.py (H) |
| column pitch (width) | 9.89 um | bounding box of build/layout/column.gds |
| size | 9.89 x 54.58 um (array 35.2 um, foot 18.4 um) | bounding box of build/layout/column.gds |
| area | 539.8 um2 | `signoff run signoff/column.toml --only lvs` (column.area_um2) |
| wiring capacitance, all nets | 103.3 fF | `signoff run signoff/column.toml --only pex` (column.wiring_fF) |
| BL wiring capacitance | 12.3 fF (3.9 to VSS, 1.2 to VDD, 1.8 to the WLs, 0.9 to the cells' q, 0.8 to the write driver's wez, 0.8 to saeb, 0.7 to PRE_N, 0.7 to SAE, 0.4 to the WAZs, 0.4 to WE, 0.7 to other nets) | sum of the capacitors on bl in build/extracted/column.spice from `signoff extract signoff/column.toml column` |
| LU.b | worst 2.65 um (limit 20) | `make layout-rules` |

The BL's devices (16 N3 drains, the sense pair's gates, the precharge and write-driver drains) are
in the extracted netlist with their drawn junctions, as in the schematic. Not drawn for abutment:
the column is a block with its own edges (the neighbour's well and WL pads are not shared).

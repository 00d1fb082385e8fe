# plumram datasheet

plumram is a 256-bit single-port SRAM hard macro, 16 words of 16 bits, on IHP SG13G2 (sg13_lv
devices), for the always-on domain of an automotive body-control microcontroller. It keeps
wake-up state while the rest of the chip sleeps: its main figure is the standby current with data
held. Its cell is the single-ended write-assist 6T cell with leakage-biased bitlines (write-assist
SRAM thesis, chapters 3 and 5): one nMOS access device on one bitline, and a pMOS assist device,
gated per row, that pulls the cell's far node toward a grounded rail while a 1 is written. In SLEEP
the bitlines float at the level their own leakage sets, the clock stops at the macro's first gate
and the periphery's rail VDDP is switched off. A March C- self-test with a weak-write screen is
built in.

Every figure below names the run that made it and what was simulated: **extracted** (the drawn
bitline column from its layout extraction in all 16 places, the other blocks as schematics with
estimated wire loads), **schematic** (hand-written netlists with estimated wire loads), **model**
(`model/plumram_model.sv`) or **flow** (the self-test logic through OpenROAD). "CI run" is
`signoff run signoff/plumram.toml` in `bash .ci/run` on a clean clone of the commit named.

## Block diagram

```
 CLK SLEEP CEN A[3:0] WEN D[15:0]                 TM TSTART WADIS
   |   |    |     |    |    |                      |    |     |
   |   |  +-v-----v----v----v----------------------v----v-----v--+
   |   |  | plumram_bist: test mux and isolation (VDDP); March     |--> TDONE TFAIL TADDR[3:0]
   |   |  |  C- controller on VDDT, switched on only while TM = 1   |
   |   |  +--+-------------------------------------------------^--+
   |   |     | CEN_C WEN_C A_C D_C ADIS_C              GCLK, Q  |
 +-v---v-----v----------------------------------------------------+--+
 | control: SLEEP enable latch (changes only while CLK is low),       |
 |  22 input flops, self-completing cycle -> PRE_N WLEN WE WA, SAE    |
 +--+--------+---------+---------+-------------------------------------+
 | row_decoder: WL[15:0], WAZ[15:0]  | 16 x column (drawn): 16 cells on one BL,  |--> Q[15:0]
 |                                   |  precharge, sense amp + Q latch, write drv|
 |                                   | replica column: times SAE                 |
 +-----------------------------------+-------------------------------------------+
```

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock, 100 MHz; every event starts at the rising edge |
| CEN | in | chip enable, active low, sampled at CLK rise |
| WEN | in | write enable, active low (0 write, 1 read), sampled at CLK rise |
| A[3:0] | in | word address, sampled at CLK rise |
| D[15:0] | in | write data, sampled at CLK rise |
| Q[15:0] | out | read data: valid within t_access of the read's CLK rise, held until the next read (also in SLEEP) |
| SLEEP | in | 1: standby with data held; blocks new cycles, a started cycle completes, then the periphery's rail is switched off; CLK may run or stop; Q holds the last read word |
| TM | in | test mode: 1 powers the self-test controller (its rail VDDT) and selects it at the test mux; 0 for functional use (the controller unpowered, its outputs isolated, its clock still) |
| TSTART | in | with TM = 1, a rise (sampled) starts the self-test; at least 10 CLK cycles after TM rises |
| WADIS | in | with TM = 1, latched at TSTART: 1 adds the weak-write screen; ignored when TM = 0 |
| TDONE, TFAIL, TADDR[3:0] | out | self-test done, sticky fail, first failing word |
| VDD, VSS | supply | 1.08 to 1.32 V; FGND (the assist rail) is tied to VSS inside the macro's boundary by the user |

## Pin contract

- Synchronous inputs (CEN, WEN, A, D) are launched by the user's flip-flops on the same CLK edge.
  They reach the core through the self-test's test mux, one kit mux2 from pin to core
  (`rtl/plumram_testmux.sv`), which adds its delay to the core's setup and takes it off the core's
  hold. The core's own figures: the control alone, schematic, `make pin-timing` on the control
  whose data flops are clocked only in writes, worst of five corners, rounded up to the contract
  (`doc/blocks.md`). WEN is latched while CLK is low, as CEN is (it gates the data flops' clock),
  so its setup is CEN's. The mux's
  pass-through: OpenSTA on its kit cells, each input from a buf_4, each output into 15 fF, 0.08 to
  0.23 ns (fast 1.32 V -40 C Liberty, minimum 0.0815 ns; slow 1.08 V 125 C, maximum 0.2315 ns;
  bench `flow`, figures pass_min_fast_ns and pass_max_slow_ns, CI run of 1b6f64e). A kit flip-flop
  on the same CLK edge (clock-to-Q at least 0.106 ns, dfrbpq_1 in the fast Liberty) meets the
  pins' 0.1 ns hold.

  | pin | core setup / hold (ns) | at the macro's pins: setup / hold (ns) |
  |---|---|---|
  | D | 0 / 0.15 | 0.25 / 0.1 |
  | A | 0 / 0.15 | 0.25 / 0.1 |
  | WEN | 0.3 / 0.15 | 0.55 / 0.1 |
  | CEN | 0.3 / 0.15 | 0.55 / 0.1 |

  Access time is counted from CLK at the pin: the mux is not in the read's path (Q leaves the
  core directly).

- In SLEEP the always-on domain holds CEN = 1 and WEN = 1 and the other inputs at static levels
  (design review R4). SLEEP may rise at any phase of CLK; a cycle already started completes.
- Wake: SLEEP falls at least **t_wake = 1 ns** before the CLK rise of the first access, from the
  deepest state (VDDP and every bitline at 0 V after a long SLEEP; section SLEEP and wake); that
  access may be a read or a write, and its inputs hold 0.1 ns after its CLK rise as every
  access's do (row `wake_write`). An access sooner is not defined (no cycle starts, or the word read is unknown; the model gives X).
- Power-up: see SLEEP and wake; the power-on reset reads VDD's level, and restarts after 1.5 ns
  and 1 us at 0 V (not after 1.0 ns at ss_cold).
- Test mode (TM = 1): SLEEP changes at least **1 ns before a CLK rise**. A SLEEP rise in a window
  of about 50 ps, 0.19 ns before a CLK rise, gives the self-test's clock a 0.39 V runt (design
  review S1); a user's flop launching SLEEP off CLK meets the 1 ns with 8.7 ns to spare. TM and
  WADIS are static during a test. TSTART rises at least **10 CLK cycles after TM**: TM switches
  the controller's rail VDDT on, VDDT_OK follows once VDDT has ramped (17.6 to 31.3 ns after TM
  over the five corners, 4.8 to 6.9 ns for the ramp to 95%: bench `bist_power_up`, at tt, ss_hot and ff_hot, CI run of 1b6f64e; 17.2 and 29.9 ns against 5.8 and 6.8 ns at ss_cold and fs_hot in a 45 ns cut of the same deck), and the
  controller's reset is then released over two GCLK rises. TDONE, TFAIL and TADDR read 0 while TM
  = 0 and until VDDT_OK.

## Operating conditions

| parameter | min | typ | max |
|---|---|---|---|
| VDD | 1.08 V | 1.2 V | 1.32 V |
| temperature | -40 C | 27 C | 125 C |
| CLK frequency | | 100 MHz | 100 MHz |

Corners run in CI: tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C), ff_hot
(1.32 V, 125 C), fs_hot (1.08 V, 125 C). Corner crossings outside CI: `doc/crossings.md`.

## Timing

Read access, CLK at 50% on the pin to the slowest Q bit at 50%, far word 15, both Q transitions
(row `access_time`, at most 5 ns; stretch 3.5 ns). Extracted, with VDDP's header as a device; CI
run of 0adc48c (read_access). The model's access time at the same corner (row `model_access`,
within 15%): bench model_access in the same CI run. t_wake: the sleep deck's release distances 2,
1, 0.5 and 0.25 ns from the deepest state (row `t_wake`, at most 1 ns), extracted, same run.

| corner | VDD, temp | t_access (ns) | rise / fall (ns) | model (ns) | model error | t_wake measured (ns) |
|---|---|---|---|---|---|---|
| tt | 1.2 V, 27 C | 2.12 | 2.03 / 2.12 | 2.07 | 2.5% | 1 |
| ss_hot | 1.08 V, 125 C | 3.40 | 3.25 / 3.40 | 3.31 | 2.6% | 1 |
| ss_cold | 1.08 V, -40 C | 3.24 | 3.07 / 3.24 | 3.14 | 3.1% | 1 |
| ff_hot | 1.32 V, 125 C | 1.66 | 1.59 / 1.66 | 1.63 | 2.0% | 0.5 |
| fs_hot | 1.08 V, 125 C | 2.80 | 2.69 / 2.80 | 2.73 | 2.5% | 1 |

Cycle: 10 ns at 100 MHz; Q holds the last read's word until the next read, through writes and
SLEEP. The write ends inside the cycle at every corner (control bench, `doc/blocks.md`).

![read access by corner](access_corners.png)

## SLEEP and wake

SLEEP switches the periphery off (architecture Revision 3; `doc/blocks.md`, SLEEP's rail
sequence). Figures: the CI run of 0adc48c (benches sleep and read_access, whole macro, extracted;
wake_glitch and sleep_entry, the read path as blocks with the two far columns extracted) unless
named otherwise. Rails inside the macro: VDD always on (the cells, the columns' precharge, sense
amplifiers with the Q latches and write drivers, the WL and WAZ drivers' last stages, the SLEEP
controller, the self-test's clock gate and its TDONE, TFAIL and TADDR stages); VDDP, switched (the
control with its flops and delay cells, the predecoders and row NAND3s, the replica's row NAND3,
the self-test's test mux and isolation towards the core); VDDT, on only while TM = 1 (the
self-test controller).

- **Entry.** SLEEP high starts a fixed delay of two slow-rise stages (at least 1 ns at ss_hot,
  longer than CLK to the cycle's start), from SLEEP alone; then, once no cycle runs, the
  controller latches the entry: PWR_OK falls, the holds come on (every WL and RWL low, PRE_N high,
  WE, SAE and GCLK low), and VDDP's header turns off. SLEEP to the header off: 2.7 to 5.4 ns over the five corners (bench
  wake_glitch, an idle cycle, `signoff sim` runs of the change that made PWR_OK one gate); with an access in flight the entry waits for its end (bench
  sleep_entry: 5.8 to 11.8 ns at ff_hot, tt and ss_hot). A cycle whose CLK rise came before SLEEP completes: SLEEP raised 0.1
  to 0.8 ns after a write's or a read's CLK rise, with CLK then stopped high, stopped low or
  running, loses no bit (rows `sleep_entry` and `sleep_entry_tt`: 0 bits at tt, ss_hot and ff_hot, CI run of be06563).
- **In SLEEP.** VDDP settles at 44.9 to 52.5 mV at tt and 54.7 to 57.8 mV at ff_hot (standby deck, every window, with the test mux on it; clean-clone CI run of f8abc56); nothing inside toggles
  whatever CLK does; Q holds the last read word.
- **Exit.** SLEEP low turns the header on two gates later; PWR_OK rises one gate after VDDP has
  passed a level detector (PWR_OK 0.29 to 0.58 ns after SLEEP falls, bench wake_glitch, `signoff sim`
  runs of the change that made it one gate); until then the cycle flop, the enable latch and the
  CEN latch are held reset and the holds stay on, so no WL, WE, SAE, GCLK or flop-clock edge comes
  before the first CLK rise with CEN = 0, from any state those flops and latches come up in (row
  `wake_glitch`: 0 edges at all five corners, four wakes each, same runs). The first access's
  CLK rise may come **t_wake = 1 ns** after SLEEP falls (row `t_wake`; the sleep deck's release
  distances 2, 1, 0.5 and 0.25 ns: 1 ns at ss_hot, ss_cold and fs_hot, 0.5 ns at tt and ff_hot,
  clean-clone CI run of 47a264d). That access may be a write with every input moving 0.1 ns after its CLK rise
  at the pins (row `wake_write`: 0 bits at all five corners, SLEEP falling 0.94 to 0.97 ns before
  the CLK rise at the pins, `signoff sim` runs of that change): the enable latch's gate term comes
  up open as VDDP ramps, and CEN's and WEN's paths through the test mux and into the control sit
  on VDD, so at t_wake the latches that take them while CLK is low are set before the CLK rise. The other pins
  pass through the test mux on VDDP, so each wake ramps it with the periphery.
- **Wake current.** VDD's peak current while VDDP ramps: 7.5 (ss_hot) to 18.3 mA (ff_hot) over
  the five corners, 12.9 mA at tt (the sleep deck's wakes, with the test mux on VDDP; CI run of
  be06563); the plan's aim is 10 mA at ff_hot: 18.3 mA, **over the aim**. One round trip from the
  deepest state (entry, VDDP and the bitlines recharged) draws 3.6 to 7.1 pC (4.9 pC at tt). The
  round trip leaves out the current that VDD draws while VDDP decays after an entry, which is far
  larger (the sleep decks pull VDDP to 0 V by a bench switch once the entry is done), so no
  break-even interval is given.
- **Power-up.** Power-up runs as a wake: a power-on reset holds the entry latch set and PWR_OK
  low until VDD has passed a thick-oxide nMOS's threshold (0.50 to 0.83 V over the five corners,
  a DC sweep of the detector) and a delay after it. In the wake deck's power-ups (1.5 ns at 0 V,
  a 1 ns ramp, the flops pushed towards a write, the presets let go at 0.8 VDD on VDDP) PWR_OK
  rose 4.1 (tt), 8.0 (ss_hot), 6.4 (ss_cold), 3.4 (ff_hot) and 5.7 ns (fs_hot) after the ramp's
  start, and no WL or WE rose at any corner, with SLEEP at 0 or at 1 (row `power_up_glitch`;
  `signoff sim` runs of wake_glitch on the change that made PWR_OK one gate; before it, one WE
  edge rose to 1.07 V at ss_cold in the power-up with SLEEP = 1, CI run of be06563). With a 10 us ramp
  from 0 V (a deck of sleep_ctrl alone, da9fa00) PWR_OK rose at VDD = 0.70 (tt), 0.69 (ss_hot),
  0.82 (ss_cold), 0.66 (ff_hot) and 0.54 V (fs_hot); slow ramps were not run on the whole macro.
  A restart needs at least 1.5 ns at 0 V at ss_cold: after 0.5 or 1.0 ns PWR_OK rose 1.5 to
  1.8 ns after the ramp there (no reset), while tt and ss_hot reset after 0.5 ns (that deck). The
  reset's own static current: 0.23 nA at tt and 18.1 nA at ff_hot, a deck of sleep_ctrl alone
  with the reset on its own supply, 20 us after a set state (the RC before it: 0.35 nA and
  25.2 nA); the standby deck at tt on da9fa00: 77.37 nA (77.53 nA with the RC).
- **Switch.** One lv pMOS header of 360/0.25 um: VDDP 20.9 mV at ss_hot (16.7 to 36.6 mV over the five corners; the plan's line is 20 mV at ss_hot) below VDD at the far reads
  (read_access); off, its leakage is part of the core's standby line below.

## Current

Standby, SLEEP = 1, the worst of four stored patterns (16, 15, 10 and 8 zeros in every column,
which hold the worst count at both corners: `doc/standby_pattern.md`) and of three clock cases
(CLK stopped high, running at 100 MHz, stopped low), with the periphery's rail VDDP switched off
and left free, and the self-test beside the core at TM = 0 as built: its controller as the flow
routes it on VDDT, switched off, its test mux and isolation on the core's VDDP, and its clock
gate, its TDONE, TFAIL and TADDR stages, its CEN and WEN stages and its switch on the always-on
supply (rows `standby_tt` at most 200 nA, `standby_ff` at most 20 uA). Extracted; the standby
bench in the clean-clone CI run of f8abc56 (the self-test's own current is its figure
i_bist_*_na; each copy of the macro in the deck has its own test mux on its own VDDP). Printed
settled in every window (design review R14): VDDP 44.9 to 52.5 mV at tt and 54.7 to 57.8 mV at
ff_hot, VDDT 11.7 and 4.7 mV, PRE_N at VDD (its lowest 1.1997 V and 1.3196 V), the all-0 copy's
bitlines at 1.5 and 3.1 mV, and the largest of its 16 write drivers' pull-up currents (the xpu1
pair's channel current, both stacks held off) 23.4 pA at tt and 8.81 nA at ff_hot, the same in
the three clock cases. The columns' line is 16 times one column's current at the worst count
(one-column deck, `make standby-pattern`, run before the periphery's rail; the columns did not
change since); the always-on periphery's is the core's figure less the columns'.

| line | tt, 1.2 V, 27 C | ff, 1.32 V, 125 C |
|---|---|---|
| 16 columns (cells, precharge, sense amp, write driver) | 50.1 nA (10 zeros a column) | 9.44 uA (15 zeros) |
| always-on periphery: WL and WAZ last stages and their headers, PRE_N, WE, SAE and GCLK last stages, CEN's and WEN's delay cells, SLEEP controller, the VDDP header off (VDDP's logic and the test mux's other stages unpowered) | 21.0 nA | 3.03 uA |
| self-test at TM = 0: the clock gate, the TDONE, TFAIL, TADDR stages and CEN's and WEN's stages, VDDT switch (controller unpowered); the test mux's other 26 cells are on VDDP, in the line above | 2.44 nA (1.93 with CLK stopped) | 0.360 uA |
| **macro** | **73.6 nA** (10 zeros, CLK running) | **12.83 uA** (15 zeros, CLK stopped high) |
| macro, `signoff sim` runs of a9d4566 (CEN's and WEN's paths on VDDP) | 72.3 nA | 12.66 uA |

The self-test's line was 6.3 nA and 1.02 uA with the whole test mux on VDD (CI run of 0adc48c),
and 1.57 nA and 0.259 uA with only its clock gate and output stages on VDD (a9d4566); of its
1.93 nA and 0.360 uA now (CLK stopped), the mux's twelve VDD stages draw 1.52 nA and 0.267 uA
(the deck's other copies' muxes, on supplies of their own). CEN's and WEN's paths went to VDD
so that the first access after a wake registers its own inputs (row `wake_write`). Revision 3's
aims for this step, 60 nA at tt and 11 uA at ff_hot, are **not met** (`signoff/pending`,
standby_aim): the columns' line waits for the cells' lifted ground (VSSA). Before the
periphery's rail (CI run of 1b6f64e) the periphery leaked 37.9 nA and 5.46 uA at full supply and the macro 94.3 nA and 15.92 uA. With CLK running in
SLEEP the clock's edges reach the first gates of the unpowered control (their inputs), 5.1 nA more
at tt (10 zeros, this run).

Active current, alternating writes and reads at 100 MHz, tt (row `active_current`, at most
0.4 mA; the plan's line 0.39 mA): **0.393 mA**, extracted (`signoff sim signoff/plumram.toml
active_current --corner tt` on the netlists of this change). The pattern: word 3 written 0xFFFF
and 0x0000 in turn, so every written bit flips, between reads of word 12 (0x0000) and word 13
(0xFFFF), so every Q bit flips on every read; the address changes every cycle (3, 12, 3, 13) and D
is 0 in the reads; the average over 8 cycles after one warm-up write and read. The whole macro is
counted, the self-test's test mux and isolation in the pins' path (TM = 0) included. With the pins
driven as a user's logic launching on CLK's fall (CLK through a buf_4, each pin from a buf_1, each
Q into an inv_1 and 10 fF), the same pattern draws 0.397 mA (a copy of the deck, same run kind).

![standby against temperature](standby_temp.png)

Standby against temperature at tt, 1.2 V, before Revision 3 (the same deck, `make standby-temp`:
`signoff sim signoff/plumram.toml standby --corner tt --at temp=-40,27,85,125` on e11c368, not rerun
on this change; extracted; data in
`doc/standby_temp.csv`): the macro's worst 34.0 nA at -40 C, 112.1 nA at 27 C, 935 nA at 85 C and
4.17 uA at 125 C, of which the self-test logic 8.3, 24.1, 172 and 738 nA.

## Margins

| figure | row and limit | result | run |
|---|---|---|---|
| read-0 SNM, mean - 3 sigma, 30 samples | `read_snm`, at least 60 mV, every corner | tt 151, ss_hot 136, ss_cold 149, ff_hot 124, fs_hot 97 mV | schematic cell, CI run of ebbc609 |
| hold DRV, mean + 3 sigma, 30 samples | `hold_drv`, at most 0.6 V (stretch 0.45) at -40, 27, 125 C | 0.17, 0.20, 0.25 V (tt); fs 0.22 / 0.29 V and sf 0.16 / 0.23 V at -40 / 125 C | schematic cell; tt: CI run of ebbc609; fs, sf: `doc/model_runs.md` |
| sense margin at SAE, mean - 3 sigma, 30 samples | `read_margin`, at least 150 mV | ss_hot 300 mV, ss_cold 429 mV | schematic, CI run of ebbc609 |
| write-1 overdrive, mean - 3 sigma, 30 samples | `write_margin`, at least 100 mV at ss and fs, -40 C | ss_cold 97 mV (**not met**, in `signoff/pending`), fs 184 mV | schematic cell with the control's write window |
| weak write: unassisted write-1 over 0 | `weak_write`, no bit flipped | 0 bits at tt | extracted, CI run of ebbc609 |

Retention: data survive any SLEEP interval at the supply (row `sleep_retention`, 0 errors at all
five corners, extracted). The hold DRV leaves 0.8 V of margin to the 1.08 V minimum supply.

![read SNM](read_snm.png) ![hold DRV](hold_drv.png)

## Self-test

Set TM = 1, wait 10 CLK cycles, raise TSTART (sampled at a CLK rise) and wait for TDONE. TM
switches on the controller's own rail VDDT (two lv pMOS headers, `cells/vddt_switch.sp`); it draws
nothing while TM = 0, and its reset holds every flop until VDDT has ramped (design review R16). The test runs March C-
{up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)} over the 16 words with solid
backgrounds, 160 operations: TDONE rises at the 161st GCLK rise after the one that saw TSTART.
With WADIS = 1 at TSTART it then runs the weak-write screen {up(w0); up(w1) with the assist off;
up(r0)}: a cell that takes an unassisted 1 has a poor read-0 margin and reads 1 (TDONE at the 209th
rise). Each read is compared at the next GCLK rise; TFAIL rises in that cycle and stays high until
TM falls; TADDR holds the first failing word. The test pauses in SLEEP (its clock is the core's
SLEEP-gated clock) and resumes with the core. A new test needs TM to fall first.

Faults that the self-test's bench (`tb/bist_bench.sv`, row `bist_bench`) injects through a fault
layer around the model (`tb/model_faults.sv`; the model itself carries none) and sees caught: stuck-at 0 and 1, transition up and down, coupling, address decoder, read-destructive,
retention (a 1 decaying within 200 ns), and a weak cell (caught only by the screen). Not caught:
a deceptive read disturb (the read returns the right value and flips the cell), listed in the
bench as a coverage miss: March C- rewrites every cell after its read of 0.

Figures: `make bist` (row `bist_bench`, failures 0 over 47 cases, 2 listed coverage misses: the
deceptive read disturb at word 0 and word 15), `make reset-test` (row `bist_reset`, no unknown
output with TM = 0 and the controller unpowered, and after each TM rise with every flop unknown),
CI run of 1b6f64e. On transistors (bench `bist_power_up`, the controller as the flow routes it on
its switch, every flop pulled towards 1 in one copy and 0 in the other while VDDT ramps): TFAIL, TDONE, CEN_C and WEN_C held over TM's rise and 20 GCLK rises at tt, ss_hot and ff_hot (rows `bist_power_up`, `bist_power_up_tt`: 0 events), the first March element's writes on consecutive GCLK rises after TSTART at tt (row `bist_march_start`: 0 bits wrong), VDDT_OK 12.5 to 24.4 ns after VDDT reached 95% (row `vddt_ok_margin`), VDDT 73 to 96 mV under VDD at the March's clock edges, CI run of 1b6f64e.
Through OpenROAD (`make flow`, the kit's stock flow, slow 1.08 V 125 C and fast 1.32 V -40 C
Liberty with a 5% derate, GCLK at 10 ns): the controller alone, worst setup slack 4.06 ns, worst
hold slack 0.076 ns, 0 routing violations, 206 cells, CI run of 1b6f64e (bench flow).

## Area

| part | area | how |
|---|---|---|
| bitline column (16 cells, precharge, sense amp, write driver) | 539.8 um2 (9.89 x 54.58 um) | drawn, `signoff run signoff/column.toml` (column.area_um2) |
| 16 columns | 8,637 um2 | 16 x the drawn column |
| control | 2,203 um2 | estimate: kit cells' LEF footprints and hand devices |
| row decoder | 1,928 um2 | estimate: kit cells and hand devices |
| replica column | 1,035 um2 | estimate: hand devices |
| SLEEP controller | 362 um2 | estimate: kit cells, hand devices and MIM plates |
| VDDP switch | 873 um2 | estimate: one 360/0.25 um header |
| test mux and isolation | 559 um2 (38 kit cells) | estimate: kit cells' LEF footprints |
| VDDT switch | 571 um2 | estimate: two 10 um headers, 200 um2 of decoupling gates, the delay |
| all but the self-test controller | about 16,200 um2 | `python3 scripts/area_estimate.py --column-um2 539.8` |
| self-test controller | 2,782 um2 of cells (206) | the flow's placed cells, CI run of 1b6f64e (bench flow; die 13,350 um2 with the platform's power ring) |
| macro | about 18,949 um2 | `python3 scripts/area_estimate.py --column-um2 539.8 --bist-um2 2781.5`: before top-level wiring, on the netlists of this change |

A hand device counts (W + 0.62 um)(L + 0.96 um), doubled for wells, taps and local wiring; the
same rule gives 26.6 um2 for the cell, whose drawn pitch is 21.8 um2, so the estimate errs large.

![column layout](column_layout.png)

## Model

`model/plumram_model.sv` is a timed real-number SystemVerilog model of the core with the same
pins and a GCLK output:

- t_access = t_clk2wl + t_replica + t_sae2q, each stage measured on the blocks at the corner;
- a read of 0 is right only while VDD - slew_BL (t_replica - t_BL0) is under the sense threshold
  v_sa (slew_BL = I_cell / C_BL of a read-0 bitline);
- a 1 written over a 0 needs the assist (ADIS = 0); a weak cell takes it without;
- I_standby = I_periph + the sum over the 16 columns of I_col(number of zeros in the column),
  from `doc/standby_pattern.md`;
- a cell loses its data when VDD falls below its own retention voltage, drawn from the hold DRV
  mean and sigma at the temperature.
- after SLEEP falls the enable stays 0 for t_wake_ns and is then set only while CLK is low, as the
  latch with reset does; an access sooner than t_wake_ns after SLEEP falls gives X on Q (a read)
  or an unknown word (a write). Its own bench: `model/tb_model_wake.sv` (35 checks, run by
  `tests/test_model_wake.py`).

Parameters are read from a file (`load_params`), written by `model/model_access.py` from block
simulations at one corner. Records run on the model: `doc/model_runs.md` (`make model-runs`).

| corner | t_clk2wl | t_replica | t_sae2q | slew_BL (V/ns) | v_sa (V) | t_model / t_tran (ns) |
|---|---|---|---|---|---|---|
| tt | 1.175 | 0.560 | 0.331 | 3.04 | 0.581 | 2.066 / 2.120 |
| ss_hot | 1.848 | 0.919 | 0.546 | 1.53 | 0.531 | 3.313 / 3.402 |
| ss_cold | 1.837 | 0.747 | 0.551 | 2.39 | 0.532 | 3.135 / 3.235 |
| ff_hot | 0.887 | 0.508 | 0.231 | 3.03 | 0.650 | 1.625 / 1.658 |
| fs_hot | 1.519 | 0.794 | 0.418 | 1.82 | 0.498 | 2.731 / 2.801 |

Stage times in ns, from the bench model_access in the CI run of 0adc48c (the
read path as blocks with the extracted far columns; t_tran is the whole macro, extracted, in the
same run). The model reads right at every corner (the read-0 bitline at SAE 0.06 to 0.29 V
against v_sa).

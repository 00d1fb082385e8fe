plumram design review
=====================

The plan (``architecture.md`` in the project's shared folder) was reviewed twice before design work by
reviewers who had no part in it. The first round's findings R1 to R8 were fixed in the plan; the
second round's cases S1 to S3 arrived with the first transistor cut. The review of the first cut
(architecture, Revision 2) added R9 to R13 and the input-hold case H1; the review of Revision 3
(a power-gated, retention-biased SLEEP) added R14 to R18: R16 is built (the self-test controller
on its own rail), and R14, R15, R17 and R18 with the periphery's switched rail VDDP and the SLEEP
controller; the cells' lifted ground waits (``sleep_gating`` in ``signoff/pending``). Each row names the failing
case, its severity, the fix (or the reason for none) and the test or run that covers it. A row
whose part is not built yet says so, and that part stands in ``signoff/pending``. Row A1 came from
the design's own runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Write 1 over 0 at ss, -40 C, 1.08 V: a minimum-L N3 lifts Q to about 0.50 V, under N1's
       0.53 V threshold, and the flip stalls (fs at -40 C as bad).
     - high
     - N3 at longer L (the kit's reverse short-channel effect lowers its threshold); N1, N2 at
       minimum L; P1 long and weak; P2 not long. Fallback: WAZ under-driven by a kit MIM capacitor.
     - ``benches/write1.sp``, project row ``write_margin`` (30 samples, ss_cold and fs at -40 C);
       ``checkerboard`` at every corner. N3 at L = 1.0 um was not enough: N1 went to 0.5/0.35 um (its
       threshold lowered the same way) and the control's write window was lengthened. Mean - 3 sigma:
       fs at -40 C 184 mV (met), ss_cold about 97 mV (unmet, in ``signoff/pending``; the WAZ fallback
       is not built). Attempts: ``doc/failures.md``.
   * - R2
     - A replica of k cells on k times the bitline load fires SAE when a read-0 bitline has fallen
       only about 0.6 VDD; a -3 sigma cell then reads 1.
     - high
     - k cells with QZ tied to VDD on 2k times the load, detector copied from the sense amp's input
       stage, replica at the far end of the rows.
     - ``benches/read_margin.sp``, project row ``read_margin`` (30 samples, ss_hot and ss_cold):
       the read-0 bitline is within a few mV of ground when SAE rises, about 0.5 V under the sense
       threshold. The run also found the SAE pulse too short for the sense amp at ss_cold (fixed in
       the control).
   * - R3
     - CLK running in SLEEP toggles a clock-gate latch (about 1.9 uA) and self-test flops.
     - high
     - CLK gated by SLEEP at the control's first gate; the self-test clock taken from it.
     - ``benches/standby.sp`` prints the current with CLK stopped and at 100 MHz and takes the
       worse: 112.1 nA at tt, 18.78 uA at ff_hot with the self-test logic (CI run of ebbc609); ``benches/control_tt.sp`` counts no
       internal toggle in SLEEP with CLK running. The self-test logic is clocked through its own
       clock gate (TM) from GCLK and draws the same current with CLK stopped and running
       (``standby``, ``i_bist_*_na``).
   * - R4
     - SLEEP 0.2 ns after a write edge cuts WL and WA; release in CLK high starts a runt access.
     - high
     - Pin contract (CEN = WEN = 1 in SLEEP); the cycle one-shot runs to completion whatever CLK
       and SLEEP do; SLEEP forces idle only through cycle-done.
     - ``benches/sleep.sp`` (SLEEP at 0.2, 0.8, 2 and 4 ns after a write edge, CLK running and
       stopped, release in both phases, every cell checked), row ``sleep_retention``: 0 errors at
       all five corners; ``control_tt`` shows the write's WLEN and WA widths unchanged with SLEEP
       raised 0.2 ns after its edge.
   * - R5
     - The standby budget left out the input flops and the self-test logic (about 3.1 uA at ff_hot).
     - medium
     - Budget lines for both; the standby deck takes the synthesized self-test netlist once it exists.
     - ``standby_tt``, ``standby_ff`` with the synthesized self-test netlist (TM = 0) beside the
       four copies (``benches/standby.sp``): ``signoff sim signoff/plumram.toml standby --corner
       tt,ff_hot`` on the netlists of 7c33e15: 112.1 nA and 18.78 uA; the self-test logic alone
       24.1 nA and 3.88 uA, over its 20 nA / 3 uA budget line (``doc/failures.md``).
   * - R6
     - CI CPU time was counted for three benches of nine; a standby run at a short TMAX is 10^7 steps.
     - medium
     - write_read and sleep kept near 8 accesses with data preset by .ic; standby with its own TMAX
       while CLK is static; faults aimed at short tt rows.
     - ``.ci/run`` prints its own time and each bench's CPU time; the README records them. The
       macro decks needed reltol 1e-3 and KLU to get near the budget (``doc/failures.md``); with
       the extracted column the checkerboards take 19 to 35 CPU-minutes a corner each, and the
       budget stays open (R13).
   * - R7
     - WADIS sampled by the self-test but live at the core: changed after TSTART, every part fails.
     - medium
     - The core's ADIS comes through the test mux (screen bit latched at TSTART; 0 when TM = 0).
     - ``benches/weak_write.sp``, row ``weak_write`` (a nominal cell keeps its 0 with ADIS = 1: no
       bit flipped at tt); ``tb/bist_bench.sv`` (row ``bist_bench``) changes WADIS after TSTART
       both ways, with a good array and with a weak cell, and checks ADIS_C in every write.
   * - R8
     - Growth to 64 words with a 4:1 column mux disturbs half-selected cells.
     - medium
     - Part of the growth plan (precharge every bitline every cycle, WAZ gated by column).
     - None in the 16-word macro: the growth step carries it.
   * - S1
     - CLK gated directly by SLEEP: SLEEP falling with CLK high gives the flops a rising edge while
       CEN, WEN, A and D still change; SLEEP rising 0.2 ns after an edge cuts the clock pulse.
     - high
     - The clock enable changes only while CLK is low (an enable latch in the control), and its
       clocking is itself still in SLEEP so no node toggles with CLK running.
     - ``benches/sleep.sp`` steps SLEEP's edges across the CLK period, including SLEEP falling with
       CEN, WEN, address and data 0.3 ns after a CLK rise; ``benches/control_tt.sp`` (row
       ``control_tt``) steps SLEEP in both CLK phases with CLK running and counts runt pulses and
       internal toggles in SLEEP (none at tt). A sweep of SLEEP rising just before a CLK rise at tt
       (debug decks, not in CI) found a window of about 50 ps, 0.19 ns before the edge, in which the
       enable latch moves while CLK rises: no cycle starts and the flops' clock moves 9 mV, but GCLK
       shows a 0.39 V runt. GCLK feeds only the self-test logic, whose clock gate is held shut by
       TM = 0 in functional mode; in test mode the datasheet gives SLEEP a setup of 1 ns to the CLK
       rise (``doc/datasheet.md``), since tolerance of a partial edge cannot be shown in RTL.
   * - S2
     - The standby deck holds only the core, while the limit is the macro's: the self-test logic and
       any clock buffer toggling in SLEEP can take a passing core over the limit.
     - high
     - The standby deck holds the synthesized self-test netlist and test mux (TM = 0, CLK running and
       stopped); the self-test clock comes from the core's SLEEP-gated clock (GCLK).
     - ``benches/standby.sp`` (rows ``standby_tt``, ``standby_ff``): the self-test logic's
       CEN_C, WEN_C, ADIS_C, A_C and D_C drive the four copies, its clock is a copy's GCLK, and its
       own current is added to each copy's (R5's figures).
   * - S3
     - The self-test clock is gated only by TM: in SLEEP it steps on and compares a held Q.
     - high
     - The self-test controller is clocked from the core's SLEEP-gated CLK (GCLK), so both pause
       and resume together.
     - ``tb/bist_bench.sv`` (row ``bist_bench``): SLEEP raised during a read and during each March
       and screen element, with CLK running and stopped, and on a misread; the test pauses and
       resumes with the right TFAIL, TADDR and TDONE.
   * - H1
     - CEN, WEN, A and D launched 0.3 ns after the CLK rise by the user's logic on the same clock (as
       a kit flip-flop launches them): at ss_cold reads return wrong words and writes overwrite
       cells. The control's flop clock lags CLK by its gate and buffer (0.36 ns at ss_hot) while the
       pins reach the flops' D inputs directly; every macro deck changes its inputs 5 ns from the
       edge, so no row saw it.
     - high
     - Every synchronous pin reaches its flop or the CEN latch through a kit delay cell
       (dlygate4sd1) that outlasts the clock's insertion delay.
     - Every macro deck (write_read, read_access, both checkerboards, active_current, weak_write,
       sleep) launches its changing inputs through kit buffers at a delay after its CLK rise that
       lies, at each corner, between the core's hold and a kit flip-flop's fastest clock-to-Q
       there (``benches/gen_macro.py``: 0.10 ns at 1.32 V, 0.125 ns at 1.2 V, 0.145 ns at 1.08 V;
       the clock-to-Q from ``benches/flop_clk2q.sp``, the hold from ``benches/pin_timing.sp``), at
       every corner in CI (until commit f395b51 the decks launched them from 22 kit flip-flops on
       the bench's CLK net); ``benches/pin_timing.sp`` (``make pin-timing``, outside CI) measures
       setup and hold of CEN, WEN, A, D and SLEEP at the five corners for the pin contract
       (doc/blocks.md).
   * - R9
     - CLK stopped high in SLEEP with precharge held while idle: the enable latch never sees SLEEP,
       every bitline stays clamped at VDD and the array leaks about 18 uA at ff_hot (all-0 data).
     - high
     - Precharge held while awake and idle: PRE_N = NAND2(NOR4(GO, SAE, WE, WLEN), NOT SLEEP), so
       the SLEEP pin itself holds it off whenever no cycle runs; WLEN, RWLEN and WE are gated by
       PRE_N high, and PRE_N falls again only after SAE, WE and WLEN have fallen.
     - Project row ``sleep_precharge`` (sleep deck: PRE_N high through every SLEEP window, CLK
       running, stopped low and stopped high) at every corner; standby deck settles with CLK
       stopped high, then runs and stops low; ``control_tt`` checks the interlocks (PRE_N before WE
       and WLEN, after SAE, WE, WLEN, RWLEN; low in a CEN = 1 cycle; high in SLEEP).
   * - R10
     - SAE stops tracking the cell at skewed corners: RBL at 0.5 VDD to SAE is nearly all gate delay
       (0.98 ns at ss_hot), so at sf, -40 C, 1.08 V SAE comes about 0.15 ns early.
     - high
     - SAE = NAND2(RDET, NOT DLY(FIRED)) and an inv_4: two gates from RDET (0.235 ns at ss_hot,
       against 0.56 ns for the first cut's four). The replica's detector still adds about 0.33 ns
       (doc/failures.md).
     - ``read_margin`` (30 samples) at ss_hot and ss_cold in CI; at sf, -40 C, 1.08 V in the
       crossings (``make crossings``, doc/crossings.md).
   * - R11
     - The 0.35 VDD aim leaves nothing above the 150 mV read_margin floor once the sense amp's and
       replica's spreads and a 1% load error are counted.
     - medium
     - 6 replica cells on 3 bitline loads: nominal read-0 BL at SAE 175 mV (0.16 VDD) at ss_hot and
       80 mV at ss_cold, under the 0.3 VDD aim.
     - ``read_margin`` row: 299.7 mV mean - 3 sigma of 30 samples at ss_hot, the lower of its two
       corners, in the CI run of 85a2ae0 (433 mV at ss_cold in ``signoff sim signoff/plumram.toml
       read_margin --corner ss_cold``); 362.0 mV at sf, -40 C, 1.08 V in the crossings (1509d12,
       2026-12-26; 380.5 mV on 1c9f5a2, before Revision 3's second part). The
       replica's bitline wire equals the extracted bitline's within 5%
       (``tests/test_bench_copies.py``, on ``make extract``). Read access with the extracted column:
       1.64 to 3.38 ns over the five corners (target 4.0).
   * - R12
     - t_wake timed on bitlines that never drooped: after a real SLEEP a column of zeros floats near
       0 V.
     - medium
     - The precharge turns on with SLEEP's fall itself (not with a clock edge).
     - Sleep deck's wake cases: every BL and RBL pulled to 0 V by bench switches while asleep,
       SLEEP released 2, 1, 0.5 and 0.25 ns before a read's CLK rise; project row ``t_wake``
       (at most 1 ns, the pin contract's figure) at every corner.
   * - R13
     - The 64-access checkerboard is about 36 CPU-minutes at tt, one run over half an hour of wall
       time.
     - medium
     - Two decks of 32 accesses, each presetting the opposite pattern so every write flips (locked
       rows checkerboard, checkerboard_inverse, read_disturb, read_disturb_inverse).
     - ``benches/checkerboard.sp`` and ``benches/checkerboard_inverse.sp`` (typed out by
       ``benches/gen_macro.py``), at every corner in CI; their CPU times are printed by ``.ci/run``
       and the CI budget (250 CPU-minutes, 25 minutes a run, 45 minutes of wall time) stands in
       ``signoff/pending`` (``ci_time``): three recorded attempts and the analysis that puts it out
       of reach with the extracted column are in ``doc/failures.md`` ("CI over its budget").
   * - R14
     - Any SLEEP, tt and ff_hot: with PRE_N's driver, the write drivers and WAZ's last inverter on
       a gated rail, PRE_N falls as the rail decays and clamps every BL to VDD; output stages held
       high conduct backwards into the gated rail and keep it within a few hundred mV of VDD.
     - high
     - Boundary rule: the periphery on VDDP behind one header (``cells/vddp_switch.sp``); every
       last stage that drives a net the always-on side holds, or that reaches a VDD device, on VDD
       with its input clamped by HLD: PRE_N high, WE, SAE and GCLK low (``cells/control.sp``), WL
       and RWL low through a header and a hold nMOS, WAZ high through its own WL
       (``cells/row_decoder.sp``, ``cells/replica.sp``). The columns stay on VDD whole. The
       self-test's test mux on VDDP but for its clock gate, its TDONE, TFAIL and TADDR stages and
       CEN's and WEN's stages (settled for the first access after a wake), which stay on VDD with
       inputs from VDD and VDDT only (``scripts/bist_netlist.py --split-supply`` stops on a VDD
       stage fed from VDDP); its VDDP outputs to the core reach only the control's VDDP gates,
       CEN_C and WEN_C its two VDD delay cells.
     - ``benches/standby.sp`` with the switches as devices and VDDP and VDDT left free (each copy
       with its own test mux on its VDDP): VDDP 44.9 to 52.5 mV (tt) and 54.7 to 57.8 mV (ff_hot)
       settled in every window, PRE_N at VDD, every BL of the all-0 copy printed, and the largest
       of its 16 write drivers' pull-up currents, 23.4 pA (tt) and 8.81 nA (ff_hot) in every
       window; the clean-clone CI run of f8abc56; rows ``standby_tt`` and ``standby_ff`` met
       (73.6 nA, 12.83 uA; 72.3 nA and 12.66 uA on a9d4566, CEN's and WEN's paths then on VDDP).
   * - R15
     - Every wake, and power-up: GO, the WEN flop, the enable latch and the CEN latch come up as
       mismatch decides; GO = 1 writes a random word, EN = 1 with SLEEP falling in CLK high gives
       a GCLK edge with no core cycle.
     - high
     - PWR_OK (``cells/sleep_ctrl.sp``): low from the entry until VDDP has passed a level detector
       on the wake; GO's reset is rst_n AND PWR_OK; the enable and CEN latches are kit latches
       with reset (dlhrq_1) held by PWR_OK, so EN is set again only in a CLK-low phase; the holds
       stay on while PWR_OK = 0. Power-up runs as a wake behind a power-on reset that reads VDD's
       level (a thick-oxide nMOS detector and latch, a delay, a supply-fall store).
     - ``benches/wake_glitch.sp`` (``benches/gen_mode_change.py``): four wakes from the deepest
       state (VDDP, every BL and RBL at 0 V), GO, rd, EN and the CEN latch pushed to each bad state
       while VDDP ramps, SLEEP falling in both CLK phases; rows ``wake_glitch`` and
       ``wake_glitch_tt`` (0 edges at every corner) and ``wake_words`` (0 bits at every corner), the
       presets let go at 0.8 VDD on VDDP, 0.10 to 0.23 ns before PWR_OK's rise (``signoff sim``
       runs of the change that made PWR_OK one gate; 0.25 to 0.60 ns on b7fa25b's cells). Planted fault: GO's
       reset without PWR_OK (``tests/faults/go_reset_without_pwr_ok.patch``), aimed at
       ``wake_glitch_tt``: 4 edges and 128 bits at tt (missed at the earlier release, 0.7 VDD, in
       the CI run of 0adc48c; the same at tt on the one-gate PWR_OK). Power-up (row
       ``power_up_glitch``): 0 WL or WE edges at all five corners with the release at 0.8 VDD
       (``signoff sim`` runs of the change that made PWR_OK one gate; before it, one WE edge at
       ss_cold in the power-up with SLEEP = 1). The RC
       power-on delay before the level-reading reset gave 3, 2 and 3 at tt, ss_hot and fs_hot.
   * - R16
     - Every rise of TM: the self-test's 24 flops had RESET_B = TM while their rail follows TM, so
       reset was asserted only while unpowered and released as the rail ramped; flops that power
       up in an active state start a March without TSTART and write the array.
     - high
     - The controller (``rtl/plumram_bist_ctrl.sv``) on VDDT behind a header switched by TM
       (``cells/vddt_switch.sp``); its reset is VDDT_OK, TM and TM delayed past VDDT's slowest
       ramp, released inside over two GCLK rises; its clock gated and its outputs isolated
       while VDDT_OK = 0 (``rtl/plumram_testmux.sv``: the clock gate and the outputs to the pins
       on VDD, the isolation towards the core on VDDP).
     - ``benches/bist_power_up.sp`` (typed out by ``benches/gen_bist_power_up.py``): the
       controller as the flow routes it on its switch, every flop pulled towards 1 in one copy
       and 0 in the other while VDDT ramps; project rows ``bist_power_up`` (ss_hot, ff_hot) and
       ``bist_power_up_tt``: 0 events at tt, ss_hot and ff_hot in the CI run of 1b6f64e (the planted fault gives 2 at tt). With the test mux on VDDP (each copy on the core's VDDP header, on): 0 events, ``bist_march_start`` 0 bits and ``vddt_ok_margin`` 12.46 ns at tt (``signoff sim`` on a9d4566; ss_hot and ff_hot not rerun). ``vddt_ok_margin`` (VDDT_OK after VDDT at 95%): 12.5 to 24.4 ns (VDDT_OK 17.6 to 31.3 ns after TM, VDDT at 95% after 4.8 to 6.9 ns), same run.
       ``bist_march_start`` (tt): the first March element's writes through the isolation. The
       Icarus reset test (``tb/reset_test.sv``, row ``bist_reset``) starts the controller with
       every flop unknown at each TM rise. Planted fault: the controller reset by TM
       (``tests/faults/bist_reset_without_vddt_ok.patch``), caught by ``bist_power_up_tt``.
   * - R17
     - The user's flop raises SLEEP about 0.3 ns after a write's CLK rise: GO rises only 0.69 ns
       after CLK at ss_hot, so a controller that reads the one-shot idle at once turns the switch
       off inside the write.
     - high
     - Entry only after two slow-rise delay stages from SLEEP alone (SLEEP to the entry latch's
       input 1.40 ns at ss_hot, a work deck on plumram_core in this change) and then only once
       IDLE (GO, SAE, WE and WLEN low), latched (``cells/sleep_ctrl.sp``).
     - ``benches/sleep_entry.sp``: SLEEP 0.1, 0.2, 0.3, 0.5 and 0.8 ns after a write's and a read's
       CLK rise, CLK stopped high, stopped low and running, VDDP pulled to 0 V by a bench switch as
       soon as the header turns off; rows ``sleep_entry`` (ss_hot, ff_hot) and ``sleep_entry_tt`` (0 bits at tt, ss_hot and ff_hot, CI run of
       0adc48c, before the row was split). Planted fault: the entry latch set by SLEEP itself, the entry
       delay left out (``tests/faults/entry_delay_left_out.patch``), aimed at ``sleep_entry_tt``: 160
       bits wrong at tt (``signoff sim`` on a patched copy of 1509d12). R4's cases
       stay in the sleep deck (row ``sleep_retention``).
   * - R18
     - A header sized for a read's peak with the WL, RWL and WAZ stages on the gated rail is 200 to
       300 um, leaks over its line and passes 60 to 75 mA into the rail at ff_hot.
     - medium
     - Those stages on VDD (R14); the gated domain (control, predecoders and row NAND3s) is about
       1 pF, and the header 360/0.25 um, driven low two gates after SLEEP falls
       (``doc/failures.md``).
     - ``benches/read_access.sp`` with the header as a device: VDDP 20.9 mV below VDD at the far
       reads at ss_hot (the plan's line 20 mV), access 3.40 ns at ss_hot (row ``access_time``, stretch 3.5 ns);
       ``benches/sleep.sp``: VDD's peak current in the wakes 7.0 to 16.9 mA (16.9 mA at ff_hot) (aim 10 mA at ff_hot), one round
       trip's charge 3.4 to 6.7 pC, t_wake 1 ns (0.5 ns at ff_hot) (row ``t_wake``); CI run of 0adc48c.
   * - A1
     - Alternating writes and reads, address and every Q changing, pins through the test mux:
       0.413 mA at tt.
     - medium
     - Data flops clocked only in writes; AR unbuffered; reads end as SAE falls.
     - Row ``active_current``: 0.393 mA (``signoff sim``).
   * - A2
     - First access after a wake, a write, inputs moving at the hold: lost at ss_hot, ss_cold.
     - high
     - PWR_OK one gate; enable latch's gate term opens on the ramp; CEN, WEN paths on VDD.
     - Row ``wake_write``: 0 bits, five corners (CI run of 47a264d).

# plumram design failures

Each design failure met so far, with its cause and its fix (or why it stays open). Runs are
`signoff sim` runs of one bench at one corner (schematic, kit models, fixed seeds), in work
configurations of the blocks; a figure names its bench, corner and sample count. Rows still unmet
stand in `signoff/pending` with their figures.

## Cell and column periphery (cells/wacell.sp, precharge, sense_amp, write_driver, column)

### write1 at ss_cold, first-cut wacell (N1 0.8/0.13, P1 0.15/1.0, N2 0.8/0.13, P2 0.65/0.25, N3 0.8/1.0, P3 3.0/0.3)

- Run: `write1 --corner ss_cold --samples 30` (WL 2.0 ns, WA 1.4 ns, as the bench stood).
  overdrive_mv 40 to 115 over the 30 samples, sigma 21.2 mV: mean - 3 sigma far below the
  row's 100 mV (write_margin, design review R1). The folder was emptied by the next run
  before the mean was taken; the range and sigma are from the run's printed summary.
- Cause: the margin is set by time, not by the static ceiling. The same bench with WL 6.0 ns
  and WA 5.4 ns (work copy) gives 325 mV at nominal ss_cold. With qz held near |Vtp| of P3
  (about 0.55 V at ss, -40 C) and q's ceiling (about 0.6 V) only just over N1's threshold
  (0.53 V at minimum L), the regeneration starts from near its balance point and takes
  longer than the 1.4 ns assist window once WL is lowered by 70 mV.
- Sizings tried against it (write1 at nominal ss_cold, 2.0 ns WL; read_snm at fs_hot, 30 samples,
  mean - 3 sigma; first cut: 70 mV and 121 mV):
  - P3 3.0/1.0 (lower |Vth| by the longer L): write fails even at WL = VDD (overdrive -128 mV).
    Cause: a long P3 is too weak to pull qz down inside the assist window. Rejected.
  - P3 3.0/0.2: 90 mV; P3 4.0/0.25 with N1 0.5/0.25: 125 mV (less than N1 alone). Rejected.
  - P2 1.0/0.13: 65 mV (P2 is nearly off while qz sits near |Vtp|). Rejected.
  - N2 0.5/0.13: 120 mV, read bump 125 mV, SNM 71 mV. N1 0.5/0.25 with N2 0.5: 180 mV but SNM
    36 mV (fails the read_snm row). N1 0.5/0.25 with N2 0.65: 160 mV, SNM 64 mV (too close).
    Cause: a weaker N2 and a lower-Vth N1 both shrink the read-0 lobe. Rejected.
  - N1 0.5/0.25: 135 mV, SNM 85 mV. N1 0.5/0.35: 155 mV, SNM 78 mV. Fix taken: N1 0.5/0.35
    (the kit's reverse short-channel effect lowers N1's Vth; N2 stays 0.8/0.13 for the SNM).
- The longer-L N3 of the plan's first choice was already in the first cut (L = 1.0 um); a
  still longer N3 lowers its current in proportion and was not run.

### column_rw at ss_hot and ff_hot: write-0 lost (cause found, fixed by sizing)

- Runs: `column_rw --corner ss_hot` and `--corner ff_hot` (WL 4.0 ns, WA 3.0 ns). Words 0 and 7,
  written 0 over 1, kept 1 (errors = 4). At tt errors = 0.
- Probe (copies of the two runs' run.sp with q, qz, WL, WAZ, BL of word 7 saved): during the
  write-0 q fell only to 0.54 V (ss_hot) and 0.76 V (ff_hot) and sat there, qz stayed at 0 to 4
  mV, and nothing moved after WAZ rose. At tt q reached 0.42 V and qz recovered.
- Cause: static, not the WA-to-WL-end gap. qz = 0 holds P2 fully on, and q is the divider of N3
  (0.8/1.0) against P2 (0.65/0.25) with BL held at 86 mV (ss_hot) / 120 mV (ff_hot) by the
  1.0 um write driver; that level stayed above the trip of the N1/P1 inverter (N1 at L = 0.35 has
  a low Vth, lower still when hot; P1 0.15/1.0 is weak), so P1 never lifts qz. P3 is not what holds
  qz: a pMOS to FGND cannot pull qz below |Vtp|. A one-cell deck with the WL held 3 ns after WA
  ended failed the same way at ss_hot, ff_hot, fs_hot and sf at 125 C.
- Sizings tried (one-cell write-0 at 125 C; write1 nominal at ss_cold and fs -40 C; read SNM
  nominal at fs_hot; first cut 155 / 260 / 98 mV and write-0 failing):
  - P2 weaker (0.3/0.25, 0.15/0.25, 0.65/0.4, 0.65/0.5, 0.8/0.6, 1.0/1.0): write-0 passes, but
    write-1 falls to 105 ... 145 mV (P2 completes the flip). Rejected.
  - N3 1.2/1.0 alone: write-1 175 mV, SNM 62 mV. N3 and N2 both wider (1.2, 1.6): write-1 135,
    110 mV. Rejected.
  - Write driver pull-down 2.0 um alone: q 0.42 V (ss_hot), 0.67 V (ff_hot): still fails.
  - P1 shorter (0.15/0.7 ... 0.15/0.4): raises the N1/P1 trip; read SNM up 15 ... 20 mV, write-1
    unchanged in the old bench. Needed with a wider N3 for write-0 at ff_hot.
- The write1 bench then hid a cost: its 15 row cells (written 0) shared one bitline held by a
  kit buffer, and never flipped. With each on its own write driver they flip, and their q falling
  under the WL (N3's gate-drain capacitance) slows the row's WL; write-1 nominal at ss_cold then
  reads 155 mV for the first cut (whose row cells fail to write at the lowered WL) but 120 mV for
  N3 1.2 um with P1 L 0.4 um (165 mV in the old bench), 120 mV for N3 1.0 um with P1 L 0.4 um,
  105 mV for P1 L 0.3 um. The bench keeps the real drivers.
- Fix taken: N3 1.0/1.0, P1 0.15/0.4, write driver pull-down 3.0 um (2 fingers) per device.
  Write-0 passes at every hot corner nominally (the cell flips inside the assist window at
  ff_hot). write1 now also prints w0_errors, t_w0_ns and t_w0_recover_ns from the row cells.

### write_margin at ss_cold after the write-0 fix (open)

- Run: `write1 --corner ss_cold --samples 30` (build/signoff/cell.fin.w1.ss_cold), cell N3
  1.0/1.0, P1 0.15/0.4, row cells on real write drivers: overdrive_mv mean 116.7, sigma 18.5,
  mean - 3 sigma 61 mV against 100 (missed). fs at -40 C: 190.3, 23.3, 120 mV (met).
- Cause: write-1 here is limited by time (2.0 ns WL, 1.4 ns WA in the bench), and the real
  write-0 of the row's other cells slows the WL; P1's shorter L and N3's width, which write-0
  needs, do not buy it back.
- Sizings tried against it (nominal write1 at ss_cold / read SNM at fs_hot, mV): N2 0.6/0.13:
  145 / 86; N2 0.5/0.13: 165 / 65; N1 0.7/0.35: 135 / 103. None reaches about 156 nominal
  (needed with sigma 18.5) with read SNM left above about 80 nominal. Not run with mismatch.
- Longer write window (work copies of the bench, not a signoff row): WL 2.5 ns with WA 1.9 ns
  gives 165 mV nominal and, over the same 30 seeds, mean 170.7, sigma 29.8, mean - 3 sigma 81 mV
  (still missed); WL 3.0 ns with WA 2.4 ns gives 195 mV nominal (no mismatch run).
- Longer window in the product: cells/control.sp went from three to five WL-length stages (WA
  1.2 -> 2.1 ns, WLEN 2.0 -> 2.9 ns at tt; in the whole macro the row's WAZ is low 2.98 ns at
  ss_cold and 2.50 ns at fs, -40 C). benches/write1.sp now uses the shorter of the two (WL 3.5 ns,
  WAZ low about 2.45 ns). Run `write1 --corner ss_cold --samples 30`: mean 215 mV, sigma 39 mV,
  mean - 3 sigma about 97 mV (min 165, max 275); fs at -40 C: 248, 21, 184 mV (met).
- Still open after these three attempts (cell sizing, bench realism, the control's window): the
  spread is wide (a few samples at 255 to 275 mV raise sigma), and the row stays in
  signoff/pending with its figure. Next: a sixth WL-length stage, or the plan's fallback (WAZ
  under-driven during WA), with the read SNM at fs_hot (98 mV mean - 3 sigma) watched.
- Fourth attempt, a sixth WL-length stage (work copy of cells/control.sp from c8c02d3, not
  adopted): `control_tt` at fs_cold_lv (signoff/crossings.toml) and at ss_cold. The write's WA
  width grew from 2.29 ns (five stages, fs_cold_lv, doc/crossings.md) to 2.77 ns, and 3.29 ns at
  ss_cold, with the write ending 5.63 and 6.85 ns after CLK. The bench then failed new checks: WE
  (and at ss_cold WLEN, WA and GO) moving inside its SLEEP windows with CLK running, one PRE_N
  pulse short, and at ss_cold an extra WA and WE pulse and its ADIS write case. The bench's SLEEP
  cases are timed against the five-stage write; whether the longer write or only the bench's
  timing is at fault was not settled, so write1 was not rerun with the longer window and the row
  stays at its best figure (97 mV).

### Standby cost of N1 0.5/0.35 (cause found, open)

- One-cell deck, each device on its own supply or rail source (tt 27 C; BL equal to q, and
  opposite): holding 0, N1's off-current 81 pA (19 pA at 0.8/0.13), P3 off 21 pA, N2's gate 27
  to 34 pA, P2 off 7 pA; holding 1, N1's gate current when on 116 pA (42 pA at 0.8/0.13; larger
  gate area), N2 off 19 pA. So N1 at L = 0.35 um costs about 60 pA a cell in each state: its
  lower Vth (reverse short-channel effect) in the off state and its gate area in the on state.
- Final cell (N3 1.0/1.0, P1 0.15/0.4): per cell, BL at q's level / opposite: tt 135 / 411 pA
  holding 0, 140 / 414 pA holding 1; ff_hot 30.9 / 71.0 nA holding 0, 8.4 / 48.5 nA holding 1
  (the opposite-BL term is N3's, 276 pA at tt and 40 nA at ff_hot). 256 cells at BL level
  already give 35 nA at tt (budget 30) and 7.9 uA at ff_hot (budget 6).
- Lower-leakage sizings tried: N1 0.6/0.13 (66 / 65 pA at tt) gives write-1 55 mV nominal at
  ss_cold; N1 0.5/0.2 (83 / 90 pA) gives 100 mV (both with N3 1.2 um, P1 L 0.5, P2 L 0.35 um,
  old write1 bench). No sizing kept write_margin and cut the leakage. Open.

## Row decoder, replica column and sense margin (cells/row_decoder.sp, cells/replica.sp)

### row_decoder: WAZ driver too weak for 16 P3 gates
- Tried: WAZ = NAND2(WL, WA), nMOS stack 1.2 um, pMOS 1.5 / 0.3 um (first cut).
- Failed: decoder_tt at tt, "the measure twaz found nothing": the addressed row's far WAZ fell
  only to 0.57 V in a 0.45 ns WA pulse, never under 10% of VDD. The load is 16 P3 gates of
  3.0 x 0.3 um (about 200 fF with the wire) against a two-high stack of 1.2 um.
- Fix: WAZ = NAND2 (1.0 um) -> inverter (1.0 / 0.5 um) -> inverter (pMOS 4 um, nMOS 3 um): far
  WAZ under 10% about 0.4 ns after WA at tt. The bench now counts a measure that finds nothing
  as a wrong line instead of stopping.

### row_decoder: WL pMOS at minimum L for speed costs leakage
- Tried (scratch, one row driver with its loads): WL pMOS 3 um at L = 0.13 um: far WL 90% 0.45 ns
  after WLEN at tt, 0.67 ns at ss_hot, over the plan's 0.2 / 0.35 ns.
- 6 um at 0.13 um: 0.28 / 0.42 ns but 145 nA a row at ff_hot (2.3 uA for 16 rows, over the
  2 uA row-driver budget).
- Chosen: 10 um at L = 0.25 um (5x less off-current per um, half the current): 0.35 / 0.50 ns
  and about 100 nA a row at ff_hot. Still over the plan's WL budget (0.2 / 0.35 ns): recorded,
  the read chain has slack against 5 ns.

### replica: detector stand-in replaced by the sense amp's input stage
- The first cut's detector was a static inverter with its own sizes (cells/sense_amp.sp did not
  exist), so its threshold did not track the sense amp's (design review R2 asks for a copy).
- Fix: the detector is now xsh/xsp/xsn/xsf of cells/sense_amp.sp, same sizes, enabled by rwlb
  and RWL; the RWL driver copy follows the resized row driver; blunit uses cells/precharge.sp,
  the write driver (off) and the sense amp's input-pair gates instead of a 4 fF estimate.

### read_margin: initial operating point failed at ss_cold
- Failed: 5 of 30 mismatch samples at ss_cold (-40 C) stopped with "Transient op failed,
  timestep too small" (samples 12, 14, 24, 29, 30): nodes held only by fA leakage at -40 C.
- Fix: .option rshunt=1e12 in the deck (1 pA per volt, under 1e-6 of the read current); sample
  12 then ran (margin 522 mV). Both ss corners were rerun with it.

### replica timing is slower than the plan's budget (not a margin failure)
- WLEN to SAE is 1.31 ns at tt and about 2.17 ns at ss_hot against the plan's 0.6 / 1.1 ns.
  At tt: RWL 50% 0.20 ns after RWLEN, RBL 50% 0.54 ns later, detector + buf_1 0.26 ns, FIRED
  0.10 ns, nor2b + buf_4 to SAE 0.26 ns. The real BL is at about 6 mV when SAE rises, so the
  margin (about 520 mV) is far above the 150 mV row.
- Scratch runs at ss_hot, nominal: RBL load 4 or 3 bitline units instead of 2k = 6 gave WLEN to
  SAE 1.88 / 1.73 ns (against 2.17) and margins 513 / 502 mV: the logic after RDET, not the
  load ratio, sets most of the delay. Not changed here (R2 fixes 2k); left to the plan's owner.

### read_margin: the read-0 misreads at ss_cold (sense amp / SAE pulse, not the margin)
- Seen: at ss_cold all 30 samples have BL at about 4 mV and a threshold near 530 mV when SAE
  rises, but Q (held 1 from before) stays at 0.86 to 1.08 V: sample 1 shows SAE high only
  0.27 ns, the sense amp's x reaching its top 0.15 ns after SAE falls, y never pulled high, so
  the feedback keeps the old 1. The transmission gate closes before the input stage has moved x.
- Bench fix: margin_mv is printed only when Q ends low (a misread has no margin).
- Design fix: the SAE pulse of cells/control.sp widened (see "control: SAE pulse too short"
  below). After it, read_margin at ss_hot and ss_cold (30 samples each) reads correctly in every
  sample: margin mean - 3 sigma 509 mV (ss_hot) and 516 mV (ss_cold).

## Control (cells/control.sp) and its bench

1. **Delay chain outputs shorted to data inputs.** First run at tt: WLEN of the write at 10 ns never
   rose, GO stayed set for 10 ns, PRE_N stayed low 4.5 ns, D2/D6 sat at 0.36 V at the operating
   point. Cause: the chain's internal nets were named d1, d2, d3, d5, d6, which SPICE (case-blind)
   joins to the ports D1, D2, D3, D5, D6; the delay cells fought the bench's data buffers. Fix:
   internal nets renamed dl1 ... dl6; no internal net now shares a name with a port. After the
   fix (tt, 24 ns debug run): GO to WLEN 1.0 ns, write WLEN 2.0 ns, chain clears in 0.9 ns.

2. **Bench: standby run far too slow.** Run 2 (200 us, SLEEP) was still stepping after 10 CPU
   minutes. Cause: CLK was stopped by a kit AND2 after a pulse source that kept running, so the
   source put a breakpoint every 5 ns through the whole 200 us. Fix: CLK from two pulse bursts
   with a pulse count (run 2: 4 pulses, then 30 from 200 us) through a kit OR2 and buffer; no
   source edge while CLK is stopped. Run 1 TMAX 20 ps -> 50 ps (edges still step finely).

3. **Bench: draft check "no internal node swings over 5% of VDD in SLEEP".** It failed at tt with
   60 mV on GCLK_N and 56 mV on FCK_N (5.0 and 4.6% of VDD). Cause: Miller coupling from CLK
   through the gate capacitance of the first gates; no node makes a transition. The bench now
   counts transitions (50% crossings) of GCLK, the flops' clock, PRE_N, WLEN, RWLEN, WE, WA,
   SAE and the gate's own nets (must be zero) and prints the largest bump as sleep_bump_mv.

4. **Open: SLEEP edge just before a CLK rise (review case S1).** Debug sweep at tt (read cycle,
   CEN = 0, SLEEP rising): SLEEP 0.44, 0.34, 0.29, 0.24 ns before CLK: cycle blocked cleanly;
   0.19 ns before: EN falls 0.11 ns after CLK rises, GCLK runt to 0.39 V, flops' clock 9 mV, no
   cycle; 0.14 and 0.04 ns before: full cycle, EN changes at the next CLK low. Cause: the latch
   LE = NOR(CLK, SAME) opens on the SLEEP edge and is closed again by CLK while EN is moving;
   SLEEP is asynchronous, so a window of about 50 ps at tt remains. Not fixed: a delayed CLK
   into the AND gates would close it but toggles in SLEEP (R3). Needs a decision: a SLEEP setup
   and hold to CLK rise in the pin contract, or another gate.

5. **Bench: run-1 figures lost.** The tt run printed errors = 0 and the standby currents but no
   run-1 figure ("no such variable"): vectors made with let after the first tran belong to that
   plot and are gone once run 2 makes a new one. Fix: run-1 figures are printed before run 2 and
   the error count is carried over in a shell variable. Run 2 also stopped with "timestep too
   small" at its very end (200.3 us, on the bench supply); the end moved to 200.32 us.

6. **Open: no operating point at ss_cold.** At ss_cold (1.08 V, -40 C) gmin and source stepping
   fail (trouble at the bench's CLK OR2, xckg.net2) and the transient op did not finish in
   200 s; no ss_cold figure yet. Not yet diagnosed (a .nodeset on that node did not help).
   Then run 2 still failed to evaluate its checks ("v(clk) gt 0.5*vd" invalid): vd and vlo were
   run-1 vectors too. Fix: set again after the second tran (this last edit not yet rerun).

## Whole macro, its benches and the SAE pulse

### Whole macro and its benches (benches/gen_macro.py, cells/plumram_core.sp)

- **Decks could not find the column.** First write_read at tt stopped with "unknown subckt
  xcore.xcol0": `column` is a level above the listed leaf cells, so signoff does not supply it.
  Fix: every macro deck `.include`s cells/column.sp before cells/plumram_core.sp.
- **No DC operating point.** With 512 storage nodes set by .ic, ngspice's operating point of the
  3,800-device macro (dynamic, then true gmin stepping) had not converged after 15 minutes of CPU.
  Fix: the transient starts from the .ic states (`uic`); the two idle cycles at the start of every
  deck let the rest of the nodes settle before the first access.
- **Every figure void at tt.** The error counts compared each read with `vh = 0.5*v(vdd)[0]`, but
  v(vdd) was not saved, so every comparison was invalid (signoff voided the run; the deck's own
  `errors = 0` line was printed from the untouched start value). Fix: v(vdd) is saved.
- **weak_write's figure void.** The deck read the stored values of word 6's cells, but saved them
  only for decks with a cell check. Fix: a deck's own figures name the nodes they read
  (`probes`), and those are saved.
- **Macro benches too slow for CI.** write_read at tt took 769 s of CPU at reltol 1e-4 with the
  SPARSE solver (about 24 s per ns of 111 ns); checkerboard at five corners would have taken hours
  (design review R6). Measured on the same deck: KLU 676 s; reltol 1e-3 with KLU 264 s (TMAX 1 ns in
  place of 0.2 ns: 272 s; trapezoidal integration: 220 s). Every variant read the same words and
  left the same cell states. Fix: the macro decks run gear, reltol 1e-3 and KLU.

### control: SAE pulse too short for the sense amp at ss_cold

- Seen in benches/read_margin.sp at ss_cold (30 samples): BL at about 4 mV and the sense
  threshold near 530 mV when SAE rose, yet Q kept its old 1 in every sample: SAE was high only
  0.27 ns and the transmission gate closed before the input stage had moved the latch node.
- Cause: SAE = FIRED AND NOT DLY(FIRED) with one dlygate4sd3 (0.26 ns at tt).
- Fix: two dlygate4sd3 cells in the delay, in cells/control.sp and in the copy of that path in
  benches/read_margin.sp. The bitline is frozen once WL is off, so the wider pulse costs only a
  later end of the read cycle.

### control: read access over 5 ns at ss_hot

- Run: `read_access --corner ss_hot`: 5.07 ns against the 5 ns row (tt 3.11 ns).
- Cause (a work copy of the deck with internal nets saved): from the CLK rise, the flops' clock
  0.37 ns, GO 0.71 ns, PRE_N low 1.13 ns, then T1 (PRE_N's end), T2 (one dlygate4sd1 later) and
  WLEN 0.47 ns after T2: the read window waited for a second chain stage that only the write's
  WA spacing needs.
- Fix 1: the T1 -> T2 delay cell became a buf_1: 4.98 ns. Fix 2: the read window opens from T1
  (through a buf_1 that keeps WLEN >= 0.1 ns after PRE_N at the control's pins: 0.14 ns at tt);
  writes keep T2. Result: 4.84 ns at ss_hot. The first cut of fix 2 (no buf_1) gave 0.08 ns
  between PRE_N and WLEN at tt and failed control_tt's contract check; the buf_1 mended it.

### read_access at ss_hot: "timestep too small" at reltol 1e-3

- Run: `read_access --corner ss_hot` on the final control (five WL-length stages): ngspice stopped
  at 62.3 ns with "timestep too small", trouble at the flops' clock node (xcore.xctl.fck); no figure.
  The same deck on the control one change earlier ran to the end (4.84 ns), and every other macro
  deck ran at every corner at reltol 1e-3.
- Fix: the read_access deck alone runs at reltol 1e-4 (the kit note's remedy for SG13G2 MOS);
  it is seven cycles long, so the tighter tolerance costs a few CPU-minutes a corner.

## Review of the first cut (architecture, Revision 2)

### Input hold at ss_cold (design review H1)

- Seen by the review of the first cut, not by a row: with CEN, WEN, A and D launched 0.3 ns after
  the CLK rise (as the user's flip-flops on the same clock launch them), reads and writes at
  ss_cold returned wrong words and overwrote cells; launched 1.5 ns after the rise, the same
  sequence ran clean, and fs_hot ran clean at 0.3 ns.
- Cause: the control's flop clock lags CLK by its first gate and the inv_4 that drives 22 flops
  (0.36 ns at ss_hot), while the pins reached the flops' D inputs and the CEN latch directly. Every
  macro deck changed its inputs 5 ns from the edge, so no row could see it.
- Fix: each synchronous pin reaches its flop (or the CEN latch) through a kit delay cell
  (sg13g2_dlygate4sd1_1, 23 cells). The macro decks now launch every changing input from a kit
  flip-flop (sg13g2_dfrbp_1) on the bench's CLK net, so each input moves one clock-to-Q after the
  rise before the one that samples it; the Q loads became capacitors of the same value (a kit
  flop's D input and the wire), which keeps the deck size about where it was. Measured at tt
  (`signoff sim signoff/plumram.toml pin_timing --corner tt`): D hold 0.07 ns, setup -0.04 ns;
  the other corners are in doc/blocks.md (pin contract).

### One checkerboard run over half an hour (design review R13)

- Seen in the CI run of c5d83fc: the 64-access checkerboard was 164 of 356.5 ngspice CPU-minutes,
  35 to 44 minutes a corner, the longest jobs of CI.
- Cause: 64 accesses of the whole macro (about 3,600 PSP devices, about 30 CPU-s an access at tt)
  in one deck; a corner is one job on one core, so the deck set CI's floor.
- Fix: two decks of 32 accesses (benches/checkerboard.sp, benches/checkerboard_inverse.sp, typed
  out by benches/gen_macro.py), each presetting the opposite pattern by .ic so that every write
  flips; the locked rows are split the same way. Their times are in the README's CI figures.

### CI over its budget with the extracted column (design review R6, R13)

- Seen: CI on a clean clone of 85a2ae0 took 5,656 s and 600.4 ngspice CPU-minutes, the CI run of
  ec83fb8 4,301 s and 478.4 (checkerboard 6,488 s and checkerboard_inverse 6,703 s over five corners,
  sleep 4,843, write1 2,683, read_access 2,128, write_read 1,990); budget 250 CPU-minutes, no run
  over 25 minutes, 45 minutes of wall time. The same checkerboard deck at tt took 2,120 s in the
  first of those runs and 1,215 s run by hand beside up to eight other ngspice runs.
- Cause: a whole-macro deck is 4,386 PSP devices (the core 3,638: 16 columns of 123, the control
  1,234, the decoder 296, the replica 140; the 22 launch flip-flops 748) at about 36 ms an
  iteration, 92% of it in device evaluation (`rusage all` on the checkerboard at tt), and a cycle
  takes about 1,100 iterations (checkerboard at tt: 38,272 iterations, 7,617 timepoints, 35
  cycles). The locked rows' decks hold 668 cycles over their corners (checkerboards 350, sleep 215,
  write_read 55, read_access 35, active_current 13): about 400 CPU-minutes at that rate, before
  the block and mismatch benches. Neither the cycles (locked rows) nor the devices (the design and
  the launch flip-flops of H1) can go, so the budget is out of reach with the extracted column.
- Attempt 1 (R13, above): the checkerboard split into two decks, the Q-load flip-flops made
  capacitors.
- Attempt 2, the block and mismatch benches, kept: write1 runs the 0.64 V end of its search only
  when every halving wrote and keeps Q's ceiling from the last failing halving, 9 transients a
  sample in place of 11 (tt, 3 samples: the same figures, 107.7 s against 127.3 s; where the write
  still completes at VDD - 0.64 V (the 125 C crossings, ff -40 C 1.32 V) it now runs 10, not 3);
  control_tt runs with KLU and TMAX 0.1 ns in its cycle run (tt: timings within 4 ps, SLEEP
  currents within 1.2 nA, 515 s against 756 s). control_tt at reltol 1e-3 was twice as fast but
  moved its timings by 3 to 5% (CLK to the read's end 4.43 to 4.57 ns): not used.
- Attempt 3, the checkerboard's step control, measured at tt and not used: method=trap 999 s and
  reltol 2e-3 1,033 s against 1,215 s with gear and reltol 1e-3, all three 0 errors and 0 flips,
  every cell level within 2.3 mV (trap) and 10.3 mV (reltol 2e-3). Neither closes the budget
  (at best about 40 of the 228 CPU-minutes over), and the other corners, where gear was the kit's
  remedy for "timestep too small", were not run.
- Result: the CI run of 371092b (attempt 2 in) took 4,216 s and 437.3 CPU-minutes (write1 1,854 s
  against 2,683, control_tt 623 s against 771), the longest run 1,419 s (checkerboard at ff_hot);
  the run of d5e9f22 on the same decks 4,376 s and 450.5, its longest run 1,530 s (the same
  deck), over the 25-minute line. Stays pending (`ci_time`).
- With the model's command bench (model_access: the read path as blocks and one far-word read of
  the whole macro at each corner, 36 CPU-minutes), the self-test's bench and reset test and the
  flow, the CI run of ebbc609 took 4,254 s and 457.0 CPU-minutes, its longest run 1,397 s
  (checkerboard_inverse at ff_hot).

### control_tt with KLU: the enable latch metastable in the operating point

- Seen: with `.option klu` added to control_tt (for its operating point at sf, -40 C, 1.08 V), the
  bench still met its row at tt, but its operating point there had EN at 0.61 V (the dlhq's two
  internal nodes at 0.61 V, supply current 79 uA against 23 nA), and at ff, -40 C, 1.32 V EN
  changed twice 46 ps apart at the first CLK rise (FAIL the enable latch changed 6 times).
- Cause: EN, SAME = EN XOR SLEEP and LE = NOR(CLK, SAME) form a loop with a metastable point,
  which KLU's Newton run reached; the circuit resolves it at the first CLK rise. A nodeset on EN
  did not move it.
- Fix: the deck holds EN high in the operating point by .ic (its state with SLEEP low). At tt the
  operating point is the one without KLU (EN 1.2 V, 23 nA), the figures are those of the KLU run
  without the .ic (within 4 ps and 1.2 nA of the run without KLU), and the seven crossings ran to
  their ends (doc/crossings.md).

### The planted assist fault stopped applying

- Seen: the CI run of ec83fb8 failed: the [[fault]] assist_enable_polarity's patch did not apply
  ("1 out of 1 hunk FAILED"), so no fault was planted and the faults check failed.
- Cause: comment edits in cells/control.sp moved the patched line from 197 to 157; the
  patch's hunk header and context were the old ones.
- Fix: the patch made again from the current file (`patch --dry-run -p1` applies it).

## Read path and precharge of the second cut (design review R9 to R12)

Runs (schematic, nominal unless said): `signoff sim signoff/plumram.toml read_margin --corner
ss_hot --samples 0` and its deck re-run by hand with added measures of WL0, BL at 0.5 and 0.3 VDD,
RBL at 0.5 VDD, RDET and SAE (times from the bench's start, GO at 0.3 ns).

### SAE with the read-0 bitline near ground (R10, R11)

- Seen: with the precharge released at the cycle start the read WL opens about 0.7 ns sooner, but
  with the first cut's replica (3 cells on 6 bitline loads) and the new two-gate SAE path, SAE still
  came with the read-0 BL at 18 mV at ss_hot (WL0 1.37 ns, BL at 0.5 VDD 1.89, at 0.3 VDD 2.07, RBL
  at 0.5 VDD 2.22, RDET 2.67, SAE 2.92).
- Cause: from RBL at 0.5 VDD to SAE takes 0.57 ns at ss_hot whatever the replica (detector 0.33 to
  0.45 ns, the two gates 0.235 ns), while the read-0 BL falls about 1.1 VDD a ns; the replica had
  to cross earlier, so RBL must fall faster than a BL.
- Tried on the same deck: 4, 5 and 6 cells on 3 bitline loads gave the BL at SAE 121, 151 and
  175 mV; the same three with RDET taken straight from the detector (no buffer) gave 101, 130 and
  155 mV: the detector is then slower to drive the control's gates than the buffer (RDET to SAE
  0.31 ns against 0.235).
- Fix: 6 replica cells on 3 bitline loads (RBL 2 x faster than a read-0 BL), detector through a
  buf_2. The bitline load unit now has 14 cell positions, so RBL carries exactly 3 x 16. Nominal
  read-0 BL at SAE 175 mV (0.16 VDD) at ss_hot and 80 mV at ss_cold (aim: at or below about
  0.3 VDD); read access 3.17 ns at ss_hot (`signoff sim signoff/plumram.toml read_access --corner
  ss_hot`, target 3.2).

### read_margin's operating point at ss_cold

- Seen: after the control change the deck stopped at ss_cold: "Transient op failed, timestep too
  small", trouble with node xbgo.net1 (the GO buffer), and the threshold's DC sweep failed too.
- Tried: gmin 1e-11 and 1e-10, rshunt 1e10, .nodeset in place of the .ic on Q: all failed. Starting
  from the .ic states (uic) ran the transient, but the threshold then had to come from a BL ramp,
  which read 599 mV over 20 ns and 561 mV over 80 ns against the DC sweep's 532 mV (Q lags near
  the threshold): an optimistic margin, not used.
- Fix: `.option klu` (the solver the macro decks already use): operating point and DC sweep
  converge; ss_cold nominal margin 452 mV, threshold 532 mV.

### The read's bitline undershoot

- Seen: in read_access at ss_hot a read-0 bitline goes to -85 mV (-78 mV in the first cut's CI run),
  on every read-0 column at once.
- Where it comes from (read_access at ss_hot on the schematic column, re-run by hand with WLEN,
  SAE, PRE_N and the BL of column 4 saved, times from the first read's cycle, CLK at 25 ns): WLEN
  falls at 28.20 ns; the BL, floating near 0 V once the cell has discharged it, passes -80 mV at
  28.89 ns and reaches -84.6 mV at 29.22 ns; SAE falls at 29.25 ns; PRE_N restores the BL at
  32.79 ns. It follows the WL's fall, not SAE: the 1 um x 1 um N3 of the read cell gives its
  channel charge and its gate overlap to the floating bitline as its WL turns off.
- Does it disturb an unselected cell holding 1? Such a cell's N3 sees Vgs = +85 mV for the few ns
  until the precharge: its leakage from Q to the bitline grows by under a decade, still nA against
  P2's uA hold current. The read_disturb and read_disturb_inverse rows (every cell checked before
  and after 16 reads of the whole array, every read-0 column undershooting) count the cells that
  changed: 0 at all five corners, ff_hot among them, in the CI run of 85a2ae0 on the extracted
  column. It does not disturb; no mend was made.

### Macro decks on the extracted column

- Seen: with the column's layout key set, write_read stopped at tt: ".ic syntax error" on
  `v(xcore.xcol0.xcell0.q)` (`signoff sim signoff/plumram.toml write_read --corner tt`).
- Cause: the extraction is flat, so a cell's storage nets are `xcell0_q` and `xcell0_qz` inside
  each column; signoff renames such paths only in a deck's top-level instances, and the columns
  sit inside plumram_core.
- Fix: benches/gen_macro.py names the cells' nets as in the extraction; write_read then ran clean
  at tt on the extracted column in 414 s against 339 s on the schematic, under the same load.

### Bitlines clamped by a stopped CLK (R9): prevented by construction

- The first cut released the precharge only inside a read; Revision 2 holds it while awake and
  idle. PRE_N = NAND2(NOR4(GO, SAE, WE, WLEN), NOT SLEEP): the SLEEP pin itself holds the precharge
  off, after the enable latch, so CLK stopped high cannot keep it on. Checked by the sleep deck's
  CLK-stopped-high case (precharge_in_sleep = 0 at tt) and the standby deck's settling with CLK
  stopped high.

## Column layout (layout/column.py, signoff/column.toml)

Runs: `signoff run signoff/column.toml --only drc` and `--only lvs`, `signoff extract
signoff/column.toml column`, `signoff sim signoff/column.toml column_rw --corner ss_hot` (the
extracted column with its real neighbours' kit cells, also extracted).

### DRC at the two ends of the array

- Seen: NW.c, NW.d, NW.f, pSD.c, pSD.i, M2.c1, Cnt.g1 and Cnt.g2 at y = 0 and y = 35.2 only, and
  600 contacts off the 5 nm grid.
- Cause: a cell draws its shared rail-line features (S/D contacts, ties, vias on the vertical Metal2
  lines) across its own edge, but the NWell, the pSD of the pMOS column and the Metal2 lines stop at
  the edge, where the mirrored neighbour takes over; the first and last rail lines have no
  neighbour. Contact rows spread over a device's width fell between grid points.
- Fix: the top cell carries the well, the pSD and the Metal2 lines 0.3 to 0.6 um past both end
  lines; every rectangle is snapped to the 5 nm grid when it is drawn (device edges and gate
  lengths are multiples of 5 nm, so no size moves).

### DRC of the foot, first drawing

- Seen: Gat.d (poly 0 um from Activ) at every S/D between gates of different W; M2.b 0.12 um
  between Metal2 stubs that end on adjacent tracks at one x; M2.d on single-via Metal2 pads; V1.c
  on vias at the ends of S/D strips; Gat.b and M1.b 0.17 um between two gate pads' corners; one
  gate drawn twice (a common poly on the header's column, an index slip).
- Cause: the stepped active put the step flush with the narrower gate's poly end cap; the track
  pitch (0.41 um) left no room for two stub end caps; a 0.2 x 0.29 um pad is under 0.144 um2.
- Fix: the step sits 0.07 um or more from the narrower gate, with 0.23 um of the wider device's
  S/D (Act.c); tracks at 0.5 um; single-via Metal2 pads 0.74 um long; S/D vias just past the active
  on a Metal1 extension; the pMOS-only contact row moved 0.1 um; the common gates by their index.

### LVS: the column's schematic and the bench's loads

- Seen: "the schematic of column has no .subckt wacell"; with the leaf cells listed as cells with no
  layout, LVS passed but the row failed: "precharge, sense_amp, write_driver has no layout yet; met
  on the schematic" (column_rw instantiates them as the other 15 columns' loads).
- Cause: cells/column.sp holds the column alone, and xwbl (the estimated BL wire, a cparasitic) is an
  ideal element, which LVS refuses; kind analog judges a row on the schematic whenever a cell of the
  bench has no layout.
- Fix: the column's schematic for LVS is build/layout/column.lvs.sp (cells/column.sp less xwbl,
  written by `make layout`) with the four leaf cells' files; the bench's loads come in through
  [spice] include as plain subcircuits, simulated from their schematics.

### column_rw at ss_hot on the extracted column: read 0 misread twice

- Seen: errors = 2 (both reads of 0 returned 1; Q 1.08 V after words 7 and 0), bl_at_sae_mv 658
  (schematic: 635 mV and 0 errors). The input stage's output x began to rise only about 0.25 ns
  after SAE, and the latch node y reached 0.62 V as SAE fell; the feedback then took y back to 0.
- Cause: the drawn sense amplifier, not the bitline alone. The schematic column with 12 fF of BL
  wire and the same extracted kit cells reads right (bl_at_sae_mv 677, t_sae_q_ns 0.638). The first
  foot gave saeb 1.05 um2 of drain junction (twice the schematic's 0.51: the stepped S/D took the taller device's
  height over 0.7 um) and 4.4 fF of wiring, x 1.7 fF and y 3.4 fF, with SAE coupled 1.3 fF into saeb
  and 1.0 fF into y (the SAE gate stubs on Metal2 beside y's Metal2 column); BL had 14.0 fF of
  wiring (its trunk beside the VSS trunk for 15 um, down to the bottom of the write driver). The
  latch resolves at the end of the 0.5 ns SAE pulse even on the schematic, so little margin is left.
- Fix: the wider device's S/D goes on only 0.23 um beyond its gate; the end S/D columns (saeb, Q)
  are 0.38 um with their Metal2 outside the strips; x and y cross the channel on narrow Metal1, not
  Metal2; the VSS trunk moved to the right edge and the BL trunk ends at the write driver's first
  track. Now BL 12.3 fF, saeb 3.6 fF, y 2.6 fF, x 1.1 fF of wiring; column_rw passes at all five
  corners, t_sae_q_ns 0.646 at ss_hot (schematic with 8 fF: 0.568).
- Still thin: SAE is at a fixed time in column_rw and the latch settles after SAE falls at ss_hot;
  the replica and the control (Revision 2, replica_aim) set the real margin.

## Self-test logic (rtl/plumram_bist.sv) and its bench (tb/bist_bench.sv)

### The TM = 0 case all unknown

- Run: `bash tb/run_bist.sh`, first cut of the bench: 64 checks of the TM = 0 case wrong.
- Cause: the bench drove TM to 0 from time zero, so the flops' asynchronous reset (TM low) never
  saw a falling edge in simulation and held X.
- Fix: TM starts unknown and is then driven 0, as at a real power-up.

### Deceptive read disturb escapes March C-

- Run: `signoff sim signoff/plumram.toml bist --corner tt` with the model's read-disturb fault
  returning 0 and leaving the cell at 1: failures = 2 (read_disturb_w0_b0, _w15_b15).
- Cause: in March C- every read of 0 is followed by a write to that cell, or is the last read, so
  a read that returns the right value and flips the cell is never read again before it is
  rewritten. No word misreads; TFAIL rightly stays low. The escape is the algorithm's, not the
  logic's.
- Fix: the bench counts `failures` as the logic against its own reference (the row's "TFAIL
  rises exactly when some word misreads") and lists a fault that the algorithm lets through as a
  coverage miss (`coverage_misses`, printed, two cases). The model gained the read-destructive
  fault (kind 10: the read-0 returns 1 and flips the cell), which March C- catches at the first
  r0 of its second element (cases read_destructive_w0_b0, _w15_b15). Catching the deceptive
  kind would need a read after a read (a longer March), not chosen.

## Standby per stored pattern and the self-test in the standby deck (R5)

### standby_pattern: cells lost at the first step

- Run: `signoff sim signoff/plumram.toml standby_pattern --corner tt`, first cut with TSTEP 1 us
  and `uic`: the column with 8 zeros and D = 1 read 2.48 nA instead of about 3.09 nA.
- Cause: the first step (TSTEP/100, 10 ns) started from the .ic state and flipped all eight
  cells holding 1 in that column.
- Fix: TSTEP 1 ns (first step 10 ps) and a `lost_cells` figure; the 1 us deck gives
  lost_cells = 8, so the check sees the fault.

### standby_pattern: lost_cells printed 0 while cells were lost

- Cause: the threshold read a supply vector that `.save` had left out, so every `let` failed and
  the count kept its starting 0.
- Fix: the vector is saved, and the count starts as `0*vh`, so a missing threshold leaves no
  figure instead of a false 0.

### The standby deck's patterns missed the worst count of zeros

- Run: `make standby-pattern` (doc/standby_pattern.md): one column's SLEEP current peaks at 10
  zeros at tt (3.133 nA, against 3.106 nA at the checkerboard's 8) and at 15 at ff_hot
  (589.9 nA, against 583.2 nA at all 0's 16); the deck held 16, 0 and 8 and 8 zeros per column.
- Cause: the current is not monotonic in the count (the floating bitline's level moves with it).
- Fix: the deck's four patterns are now 16, 15, 10 and 8 zeros in every column; all 1 (the
  least at both corners) and the inverse checkerboard (the same count as the checkerboard) left.

### The self-test logic over its standby budget line

- Run: `signoff sim signoff/plumram.toml standby --corner tt` and `--corner ff_hot` with the
  synthesized netlist (cells/plumram_bist_syn.sp, 177 kit cells, 24 flops, TM = 0) beside the
  four copies: the self-test logic alone draws 24.1 nA at tt against its 20 nA line and 3.88 uA
  at ff_hot against 3 uA (architecture, Budgets); the macro's totals 111.5 nA and 18.63 uA hold
  the rows (200 nA, 20 uA), over the plan's 16 uA total at ff_hot.
- Cause: 24 kit flops at 73 nA each at ff_hot are 1.75 uA alone; the mux and counter logic is the rest.
- Open: fewer flops or a lower-leakage mapping; the rows hold, so nothing is eased or hidden.

## The self-test logic through OpenROAD (flow/)

### Hold cells on the functional pins

- Run: `bash flow/run.sh`, first SDC (every port referred to GCLK, minimum input delay 0), on a
  throw-away stand-in of the RTL: the flow added 29 sg13g2_dlygate4sd3_1, about 10 nA at typical
  by the kit's Liberty, against the logic's 20 nA standby line.
- Cause: the pins are launched and captured by flops on CLK, and GCLK lags CLK; referred to GCLK
  with no clock-to-Q allowed, the hold checks of the pass-through paths were too strict.
- Fix: a virtual CLK for the user's and the core's flops, GCLK with a source latency of
  0.07/0.18 ns (the control's nand2_1 and inv_2), and a kit flop's clock-to-Q (0.1 ns) as the
  minimum input delay. The committed RTL gets 9 hold cells.

### OpenSTA rejects -early and -late in one set_clock_latency

- Run: the flow's synthesis stopped with STA-0567. Fix: two commands.

### The routed self-test logic takes the macro over 20 uA at ff_hot (open)

- Run: `make bist-routed-standby` (benches/bist_leak.sp: the synthesized netlist beside the
  flow's routed one, TM = 0, inputs static): synthesized 24.0 nA at tt and 3.88 uA at ff_hot;
  routed 38.5 nA and 6.80 uA with the flow's port buffers, 38.1 nA and 6.20 uA without them
  (flow/config.mk now sets DONT_BUFFER_PORTS). The standby deck holds the synthesized netlist,
  as the plan has it (R5), and gives 18.78 uA at ff_hot; the worst core copy there (15 zeros in
  every column) draws about 14.90 uA, so with the routed logic the macro is at about 21.1 uA,
  over the 20 uA limit, and at about 126 nA at tt (limit 200).
- Cause: the flow's netlist has 263 cells against synthesis's 177: 27 hold delay cells on the
  pass-through paths (the pin contract's 0.15 ns hold at the core's pins), buffers that Liberty's
  fanout limit of 8 needs on TM and the element decode, and the clock tree. At ff_hot a kit cell
  leaks 15 to 75 nA, so every cell counts; the plan's 3 uA line for this logic held 40 cells.
- Open, in signoff/pending (`standby_routed`): under about 5 uA needs fewer cells (the
  controller's state in fewer flops, a hold contract at the core's pins from its measured
  0.07 to 0.10 ns in place of the coarse 0.15 ns, fewer fanout buffers), or the controller on
  a supply switched off while TM = 0 with only the test mux always on.
- Where it goes (one instance of each cell type at ff_hot, inputs low, a work deck): 27 hold
  delay cells (sg13g2_dlygate4sd3_1, about 46 nA each, 1.25 uA) on TSTART, WADIS, TM, A, D and
  WEN; 24 flops (about 68 nA each, 1.64 uA); 5 buf_4 and the clock tree's inv_8 (0.4 uA); the
  rest in gates of 1 to 30 nA.
- Attempt, not adopted: the SDC's hold at the core's pins taken per pin from the measured
  contract (D and WEN 0.10 ns, CEN 0, A and ADIS 0.15; `doc/blocks.md`) in place of 0.15 ns for
  all: 26 hold cells stayed (the flow's 0.05 ns hold uncertainty and 0.05 ns repair margin on top
  of a kit flop's 0.1 ns clock-to-Q), 6.16 uA at ff_hot. The margins were not cut to save cells.

## The model (model/plumram_model.sv) and its benches

### First cut: every read of 0 returned 1

- Run: `bash tb/run_bist.sh` on the model's first cut: 41 failures.
- Cause: the default read parameters (slew_BL 0.6 V/ns over 0.75 ns) left the read-0 bitline at
  0.75 V at SAE, above the 0.58 V threshold, so the model's own read-right equation failed every 0.
- Fix: defaults of the order the blocks give (1.5 V/ns); model_access and model_runs load the
  measured parameters (3.08 V/ns at tt) for every run that reports a figure.

### The column's standby curve not read

- Run: `python3 model/model_runs.py`: "unknown parameter i_col_z0_na".
- Cause: the parameter name, a padded vector, was compared with a formatted string, which never
  matched in Icarus.
- Fix: the count is read with $sscanf from the name.

### Retention sweep started before the last write ended

- Run: the model's retention mode at tt: word 15 read back its data after every bit was lost.
- Cause: the supply stepped down while the last write (which completes t_write after its edge)
  was still pending, and it rewrote word 15 afterwards.
- Fix: two idle cycles before the sweep.

## The self-test controller on its switched rail (architecture Revision 3, design review R16)

### The flow's checks: RST_N untimed, the test mux's STA with no technology

- Run: `bash flow/run.sh` on the split controller: "There is 1 input port missing
  set_input_delay: RST_N", and the flow stopped (check_setup).
- Cause: RST_N (VDDT_OK) is asynchronous and had only a false path; OpenSTA's check_setup still
  counts a port with no delay.
- Fix: `set_input_delay 0` on RST_N beside its false path (flow/constraint.sdc).
- Run: the test mux's pass-through in OpenROAD: "[ERROR ORD-2010] no technology has been read".
- Fix: the platform's tech and cell LEF read before the netlist (flow/run.sh).

### VDDT_OK before VDDT had ramped

- Run: benches/bist_power_up.sp cut to 100 ns at tt with the first VDDT_OK delay, four kit
  sg13g2_dlygate4sd3_1 in a chain: VDDT_OK at 1.7 ns after TM, VDDT at 95% after 4.3 ns;
  power_up_errors 4 (the copy preset towards 1 kept TFAIL and TDONE high).
- Cause: a kit delay cell is about 0.4 ns at tt; covering the slowest ramp with margin would take
  some 40 of them on the always-on rail.
- Fix: a starved pull-up (lv pMOS 0.15/3 um) charging a MOS capacitor (nMOS gate 3 x 2 um),
  squared by a buf_1: VDDT_OK 17 to 31 ns after TM over the five corners against a ramp of 3 to
  7.4 ns (cells/vddt_switch.sp; the first try, 0.15/2 um on 2 x 2 um, gave 8.0 ns at tt, under
  twice the ss_cold ramp).

### Power-up decks stopped with "timestep too small"

- Run: a ramp deck (TM rising, one controller, no clock, flops not preset) at ss_cold: stopped
  at 2.6 ns, during VDDT's ramp (reltol 1e-3, KLU, with and without KLU, gear and trap); at
  reltol 1e-4 it ran at ss_cold and stopped at tt at 17.7 ns, when VDDT_OK rose.
- Cause: every latch of the controller starts from 0 V on both sides with uic and ramps
  symmetrically, so Newton meets each at its metastable point; in silicon mismatch decides.
- Fix: the power-up deck presets every flip-flop's latches through bench switches while VDDT
  ramps (towards 1 in one copy, 0 in the other), as R16 asks anyway; it ran at all five corners.
- Run: benches/bist_power_up.sp with trtol = 20 at tt: timestep too small at 8.1 ns (node gclk).
- Fix: trtol left at its default on this deck.

### VDDT drooped 180 to 250 mV at the March's clock edges

- Run: `signoff sim signoff/plumram.toml bist_power_up --corner tt,ss_hot,ff_hot` with one
  10 um header and no decoupling: vddt_drop_mv 204, 177 and 253 (VDDT's lowest level over the
  March's first cycles against VDD).
- Cause: the controller's clock tree and flops draw their edge charge from VDDT's own capacitance
  through a header of about 0.6 kOhm.
- Tried: four 10 um devices (92 nA off at ff_hot): the run stopped at 6.3 ns ("timestep too
  small"), with ideal preset switches.
- Fix: two 10 um devices and two nMOS gate capacitors of 100 um2 on VDDT (off, so free, in
  SLEEP): 80, 73 and 96 mV. The deck's presets became kit devices and its reltol 1e-4 (below).

### Power-up deck at ss_cold: "timestep too small" at 36.4 ns

- Run: the 45 ns cut of benches/bist_power_up.sp at ss_cold (20 um header, decoupling, reltol
  1e-3 with KLU; without KLU; with maxord 2): stopped at 36.438 ns, two GCLK rises after VDDT_OK,
  where the controller's reset is released.
- Fix: reltol 1e-4 (the kit's remedy, kit-and-tools): ran at ss_cold (109 s against 85 s for the
  45 ns); the deck now runs at 1e-4 at every corner, about 500 s a corner for 266 ns.

## CI cost: the whole-macro decks' launch and trtol

Runs of this section: `signoff sim CONFIG BENCH --corner C --out build/cost/...` on the tree of
f395b51 with this change (extracted column), four of them at once beside other ngspice runs on
the 8 cores; CPU seconds from each run's `rusage totalcputime`. "Committed" is the deck of
f395b51 (kit flip-flops launching the inputs, trtol 7) run from a copy.

### pin_timing's source times rounded past 100 ns

- Seen: refining the A and WEN hold grid to 5 ps steps, benches/pin_timing.sp came out with
  115.1n for 115.14 ns.
- Cause: gen_pin_timing.py wrote PWL times to 4 significant digits: past 100 ns every CLK edge
  lost its 30 ps ramp (two points at one time) and the CEN and SLEEP hold cases of 0.05 ns ran at
  0.1 ns (165.1n, 255.1n) in the runs behind the pin contract of 43dd80d.
- Fix: times to the picosecond. The refined runs give the same CEN and SLEEP figures.

### trtol 20 stopped with "timestep too small"

- Seen: with trtol 20 (ngspice's default 7), write_read at ff_hot stopped at 88.3 ns (trouble with
  node sleep) and the checkerboard at tt at 179.0 ns (xcore.xctl.xfw.net5), both about 3.5 ns
  after a CLK rise, where a cycle ends; the committed write_read with trtol 20 stopped at ff_hot
  too (98.3 ns, node sleep), so the drivers are not the cause. With trtol 12, the inverse
  checkerboard stopped at ff_hot (198.5 ns, xcore.xctl.sleep_n) and the sleep deck at tt
  (149.5 ns, xcore.xctl.fck_n). Each deck still printed errors = 0 from measures that had failed;
  signoff marked its rows not measured.
- Cause: not found. The steps that the looser truncation bound accepts lead to a point from which
  Newton fails down to a step of 2.5e-22 s.
- Fix: trtol 12 only on the decks that ran through at all five corners with it: write_read (tt
  201 s, ss_hot 194, ss_cold 211, ff_hot 216, fs_hot 194), checkerboard (tt 712, ss_hot 735,
  ss_cold 753, ff_hot 790, fs_hot 644) and weak_write (tt 93, ss_hot 112, ss_cold 119, ff_hot 113,
  fs_hot 101), every one 0 errors, 0 cell_errors, 0 flips and 0 weak_flipped_bits. The inverse
  checkerboard and the sleep deck keep the default.

### The launch from sources through buffers: its cost and figures

- write_read at tt: committed 389 s against 312 s with the new drivers and trtol 20 (side by side),
  committed 270 s against 201 s with the new drivers and trtol 12 (side by side, -26%); all 0
  errors.
- checkerboard at tt, new drivers: 836 s at trtol 7 against 712 s at trtol 12 (side by side, -15%).
- sleep at tt: committed 688 s against 589 s with the new drivers (side by side, -14%); both 0
  errors, 0 cell_errors, 0 precharge_in_sleep, t_wake_ns 0.25.
- read_access at tt (reltol 1e-4, no trtol): committed 295 s, t_access_ns 2.1027; new drivers
  299 s, 2.0998 (-0.14%).
- active_current at tt: committed 316 s, i_avg_ma 0.37988; new drivers 257 s, 0.38007 (+0.05%).
- The decks as they stand, at the corners not listed above: checkerboard_inverse (trtol 7) tt
  826 s, ss_hot 785, ss_cold 848, ff_hot 866, fs_hot 742, each 0 errors, 0 flips, 0 cell_errors;
  sleep (trtol 7) ss_hot 594 s, ss_cold 609, ff_hot 667, fs_hot 548, each 0 errors, 0
  cell_errors, 0 precharge_in_sleep, t_wake_ns 0.5, 0.5, 0.25 and 0.5 as in the CI run of ebbc609.

### A launch of 0.1 ns at ss_cold

- Reported before this change (kit-and-tools): inputs launched 0.1 ns after the CLK rise misread
  43 bits at ss_cold. Not met here: write_read at ss_cold with tlaunch 0.08 ns (the window's low
  end, the pins' edges 92 to 101 ps after CLK at the pins against the core's 91 ps hold there)
  read every bit right (249 s, errors 0, cell_errors 0). The decks launch 0.145 ns at 1.08 V.

### trtol 12 on write_read hid the planted assist fault

- Run: `bash .ci/run` on a clean clone of d6251af: exit 2 in 3,584 s. The faults check failed:
  in the copy with tests/faults/assist_enable_polarity.patch, write_read at tt stopped with
  "timestep too small" at 99.1 ns (node sleep), so function_tt gave no value and the fault counted
  as not caught. Every row passed or was pending (write_margin); 360.7 ngspice CPU-minutes.
- Cause: the faulty circuit (unassisted writes of 1) meets the same Newton failure that trtol 12
  and 20 gave elsewhere; the deck's own corners all ran.
- Fix: write_read back to the default trtol; checkerboard and weak_write keep 12.

## The periphery on its switched rail VDDP (architecture Revision 3, second part)

Runs on the blocks as built in this change (cells/sleep_ctrl.sp, cells/vddp_switch.sp, and the
control, row decoder and replica split between VDDP and VDD), each a bench of `signoff sim
signoff/plumram.toml` or a work deck on plumram_core at the corner named.

### Reads gave another word's data

- Run: write_read at tt, 32 bits wrong, every cell right; a read after a write of another word
  gave that word.
- Cause: the CEN latch's change (store NOT CEN, reset by PWR_OK) reached the clock gate but not
  the latch itself: the flops' clock NAND3 read an undriven net, and the flops took their inputs
  late, after the next cycle's launch.
- Fix: the latch (kit dlhrq_1, D = NOT CEN, RESET_B = PWR_OK) in place; the same deck read every
  bit right.

### A header of 80 um: VDDP's drop and its ramp

- Run: a wake deck on plumram_core (SLEEP 0.3 ns after a write's CLK rise, VDDP and every BL
  pulled to 0 V by bench switches while asleep, SLEEP released 1 ns before a read's CLK rise).
  With an 80/0.25 um header VDDP fell to 1.009 V at ss_hot in the write's cycle (71 mV), and
  from SLEEP's fall VDDP took 1.46 ns to 95% at ss_hot: the read after the wake was lost at
  ss_hot and tt.
- Cause: the gated domain (the control's 22 delay cells and 24 flops and latches, the decoder's
  NAND3s whose outputs load the 16 WL inverters, the replica's) is about 1 pF, four times what the
  plan assumed; and the header's gate (about 0.7 pF at 280 um) took a NAND3 and an inv_8 0.4 ns.
- Fix: 280/0.25 um (drop 11 mV at ss_hot in the write); the header's gate pulled low by a 12 um
  nMOS two gates after SLEEP falls (a NOR2 of own devices); VDDP at 95% 0.46 to 0.54 ns after
  SLEEP falls at ss_hot, ss_cold and fs_hot. Then 360 um (next note).

### Access over 3.5 ns at ss_hot

- Run: read_access at ss_hot with the 280 um header: 3.58 ns (the stretch row's 3.5 ns; 3.37 ns
  before Revision 3), VDDP 26 mV down at the far reads.
- Cause: three small delays on the read's path: the WL inverters' shared header (60 um in series
  with each 10 um WL pMOS, and its copy in the replica), the SAE clamp as a kit nand3_1 (0.74 um
  nMOS) where a nand2_2 was, and VDDP's drop slowing the control.
- Fix: WL headers 120 um, the SAE NAND3 of own devices (2.2 um nMOS, as strong as the nand2_2),
  the VDDP header 360 um: read_access at ss_hot 3.40 ns, VDDP 20.9 mV down (the architecture's
  line is 20 mV).

### PWR_OK after the first CLK rise

- Run: the same wake deck. PWR_OK rose 1.07 to 1.58 ns after SLEEP fell at ss_hot (the read 1 ns
  after was lost), although VDDP was at 95% 0.4 ns sooner.
- Cause: the level detector (a 0.15/1.0 um nMOS against a 1 um pMOS) fell slowly as VDDP crept
  to its top, and a nor2_1 drove HLD's inv_8.
- Fix: the detector at 3.0 um pMOS against a 0.8/0.5 um nMOS (trip about 0.85 VDD), a nor2_2:
  PWR_OK 0.63 to 0.77 ns after SLEEP falls at ss_hot, ss_cold and fs_hot, 0.15 to 0.28 ns after
  VDDP's 95%, and the read after the wake right.

### Power-up with SLEEP = 0 wrote a word

- Run: wake_glitch's power-up case (VDD ramped from 0 V in 1 ns, SLEEP = 0, the control's flops
  and latches pushed towards GO = 1 and a write), tt and ss_hot: WL15 and WE rose.
- Cause: with SLEEP = 0 the header is on and VDDP follows VDD, so the level detector saw VDDP
  "up" as soon as there was any supply: PWR_OK never held the flops reset.
- Fix, in part: a power-on delay in sleep_ctrl (a starved pMOS charging a thick-oxide nMOS gate;
  PWR_OK 7.7 to 14.6 ns after a 1 ns ramp from 0 V over the five corners, a deck of sleep_ctrl
  alone) holds ENT set and the VDDP detector off, so a cold power-up runs as a wake.
- Not mended: it is an RC. The node discharges only to 0.004 to 0.32 V in a 1 us power-down (a
  pMOS from it to VSS, gate VDD), and within a 1 ns ramp PWR_OK still pulsed to 0.63 V (tt) and
  1.12 V (ss_cold) as the gates after it lag the supply; wake_glitch's power-ups (1.5 ns at 0 V)
  gave 3, 2 and 3 WL or WE edges at tt, ss_hot and fs_hot, none at ss_cold and ff_hot. A power-on
  reset that reads VDD's level is not built (`signoff/pending`, row power_up_glitch). Built
  since: "The power-on reset that reads VDD's level" below (0 edges at all five corners).

### wake_glitch at ss_hot: "timestep too small"

- Run: wake_glitch at ss_hot with TMAX 1 ns (reltol 1e-4): stopped at 12.2 ns, node
  xcore.xslp.s1d (sleep_ctrl's first delay cell, its input static); at reltol 1e-3 the deck had
  stopped at the same node (21.5 ns). sleep_ctrl alone on a 1 pF rail ran through at TMAX 1 ns.
- Fix: TMAX 0.2 ns as the whole-macro decks: ran through, 443 s of CPU against 444 to 484 s at the
  other corners with TMAX 1 ns.

### The sleep deck's deepest state came before the entry

- Run: sleep at ss_cold and fs_hot on 0f3efcd's cells: every row met (t_wake 1 ns), but the round
  trip's charge came to 35 to 37 pC, about 2.6 mA through the SLEEP window.
- Cause: the deck's bench switches pulled VDDP and the bitlines to 0 V 1 ns after SLEEP rose; the
  entry's delay is 1.2 to 1.4 ns at the slow corners, so the switches pulled IDLE down with VDDP
  before ENT set: the header stayed on into the switch, and the wake was not from the deepest
  state. wake_glitch's switches (3 ns after SLEEP) came before PSW was high at ss_hot (5.9 ns).
- Fix: the switches close 7 ns (sleep) and 6.5 ns (wake_glitch) after SLEEP rises.

### The standby deck at tt stopped and printed zeros

- Run: the clean-clone CI run of 9f47d9e: standby at tt stopped at 6.5 ns with "timestep too
  small" (node xdrv_sleep.net1, in the four copies' power-on delay) and still printed
  i_standby_na = 0, which the row would have taken as met. The whole-macro decks and
  bist_power_up counted their errors with measures that fail silently on a cut run in the same
  way.
- Fix: every whole-macro deck (benches/gen_macro.py), the standby deck and bist_power_up print
  their figures only when the transient reached its end, else "run_incomplete" and no figure (the
  row fails); the standby deck at reltol 1e-4 ran through at tt: 77.5 nA, 488 s of CPU against
  about 270 s at 1e-3.

### The checkerboard at trtol 12 stopped at four corners

- Run: the clean-clone CI run of 7e07aee, the first with the decks' end-of-run guard: checkerboard
  (trtol 12) stopped with "timestep too small" at tt, ss_hot, ss_cold and fs_hot (81 to 280 ns,
  node xcore.xslp.s1d, sleep_ctrl's first delay cell, its input static); no figure, the row
  failed. The CI run of 9f47d9e had printed 0 errors from the same cut runs (the guard's reason).
  checkerboard_inverse, at the default trtol, ran through at all five.
- Fix: the checkerboard at the default trtol (about 15% more CPU at tt, doc/failures.md "CI cost").

### The checkerboard at tt stopped at 7.2 ns at the default trtol too

- Run: the clean-clone CI run of 0adc48c: checkerboard at tt stopped at 7.18 ns with "timestep too
  small" (node xcore.xslp.s1d), in the power-on delay's window at the deck's start (PWR_OK at about
  8 ns at tt); the other four corners ran through, 0 errors. The standby deck at reltol 1e-3 had
  stopped there too (6.5 ns), and wake_glitch at ss_hot with TMAX 1 ns at 12.2 ns (its delay ends
  at 14.6 ns).
- Cause, as far as these runs show: the power-on node's slow ramp through the skewed detectors in
  the first 15 ns, in the first power-up of a 4,400-device deck started from 0 V.
- Fix: the whole-macro decks and the standby deck start with that node charged (.ic: the macro
  powered up long before the deck); power-up itself stays wake_glitch's case, which starts from
  0 V. Runs on the fixed decks: checkerboard at tt 0 errors, 0 flips, 0 cell_errors (1,124 s on a loaded machine; `signoff sim` on 97b6b0c); standby at tt 77.5274 nA, the same
  figure as without the .ic (549 s).

### CI cost of Revision 3's second part: reltol 1e-3 on the standby and model_access decks

- Runs (`signoff sim` at tt on fd6710d, a scratch edit of each deck's reltol, the machine shared
  with three other runs): standby at reltol 1e-3 ran through (280 s against 473 s at 1e-4, now that
  the deck starts with the power-on node charged), but the clocked windows came out 6.4 to 7.9%
  low (i_standby_na 72.78 against 77.53: the worst window at 1e-4 is a clocked one); the static
  windows agreed within 0.04%. model_access at reltol 1e-3: 158 s against 329 s, but t_clk2wl
  1.211 ns against 1.176 and t_tran 2.159 ns against 2.120 (error_pct 2.28 against 2.49).
- Cause: at 1e-3 the integrated charge of each clock edge and the WL path's timing are not
  converged; kit-and-tools' rule (a row that judges only logic values can run at 1e-3, a timing
  row at 1e-4) holds for current integrals as for timing.
- Not adopted: both decks stay at 1e-4; neither lever pays for the mode-change decks.

## The test mux on the periphery's rail VDDP (architecture Revision 3)

Runs of `signoff sim signoff/plumram.toml BENCH --corner C` on a9d4566 and 327176b.

### The sleep deck's test mux had a pin too few

- Run: sleep at tt on a9d4566: ngspice stopped at once, "Too few parameters for subcircuit type
  plumram_testmux (instance: xxmux)"; no figure, the rows failed.
- Cause: the deck's generator gave the mux 13 pins for the controller's side; it has 14 (CEN_T,
  WEN_T, ADIS_T, A_T0..3, D_T, TDONE_T, TFAIL_T, TADDR_T0..3).
- Fix: 14 (327176b), and a test that holds every deck's mux and self-test instance to its
  subcircuit's port count (tests/test_testmux_split.py). The rerun at tt: t_wake 1 ns, 0 bits
  wrong, 0 cells lost, precharge off in every SLEEP window.


### SAE wider at the crossings with the SAE NAND3 of Revision 3

- Run: `SIGNOFF=signoff python3 scripts/crossings.py -j 2 --benches "control_tt decoder_tt
  replica_tt"` on 1509d12 (the control of 0f3efcd), 2026-12-25 23:45 UTC: control_tt's SAE 1.072
  to 1.096 ns wide at fs and sf -40 C 1.08 V and the three 125 C crossings (bench bound 1 ns), 39
  to 79 ps wider than on 78d4157 at every crossing; fs -40 C, met before (0.993 ns), now misses.
- Cause, as far as these runs show: the NAND3 of own devices that replaced the kit nand2_2 in
  SAE's stage has 1.12 um pMOS per input against the nand2_2's 2.24 um, so SAE falls later after
  fdl_n. A work copy of the crossings' decks with fdl_n's pMOS (xsap2) at 2.24 um, ng = 2 (run 1
  only, `ngspice -b` on the copied run.sp, doc/crossings.md "Diagnosis"): 1.048 ns at sf -40 C
  1.08 V and 1.055 ns at ff 125 C 1.08 V, against 1.096 and 1.096; the rest of the growth is not
  isolated.
- Not fixed here (cells/control.sp is the control owner's): xsap2 at 2.24 um and a shorter SAE
  delay would be the circuit's mend; listed in `signoff/pending` (crossings).

## The power-on reset that reads VDD's level (design review R15's power-up)

Runs on cells/sleep_ctrl.sp as it was built in this change: a work deck of sleep_ctrl alone with
its header on a 1 pF VDDP rail (VDD ramps of 1 ns from 0 V, 30 ns up, then 1.5 ns and 1 us at
0 V; not committed), DC sweeps of the detector alone, and `signoff sim signoff/plumram.toml
wake_glitch` at the corner named.

### A detector over a diode left r at 0.25 V

- Run: the work deck at tt with the first detector (an nMOS, gate at VDD, over a diode-connected
  nMOS, against a weak pMOS that a latch turns off): r settled at 0.25 V, the diode's drop, and
  the gates on r drew 724 nA from VDD.
- Cause: the diode under the detector sets the lowest level it can pull r to.
- Fix: an nMOS from r to VSS gated by rb, then a detector with its source at VSS (below).

### A MIM on r gave back on the fall what it gave on the ramp

- Run: the work deck at tt, the 1.5 ns power-down: r (on a MIM from VDD, 0 V before) went to
  -0.82 V as VDD fell, reached only 0.29 V at the ramp's end, and PWR_OK rose 0.77 ns after the
  ramp's start.
- Cause: a coupling capacitor is symmetric: the fall drives r as far below 0 V as the ramp lifts
  it, and a node that was at VDD (rb, pok, POR_OK, PWR_OK) keeps 0.2 to 0.5 V through 1.5 ns at
  0 V, a valid 1 for logic on a 0.3 to 0.5 V supply. A clamp (a long nMOS with its gate at VSS)
  stopped r only at -0.34 V and took its capacitance from the MIM.
- Fix: a supply-fall store: s, charged from VDD through a pMOS diode onto a MIM, powers an
  inverter whose input is VDD; its output bo rises once VDD has fallen a threshold below s and
  empties rb, pok, POR_OK and PWR_OK, and lifts r from s, through the fall, the time at 0 V and
  the next ramp's first half. In the same deck PWR_OK stayed at or below 0.2 V through that
  ramp and rose 8.9 ns after it.

### Detectors of two thresholds across the corners

- Run: DC sweeps of VDD (0 to 1.32 V) of the detector and its pull-up alone at the five corners:
  with a diode in the detector's source or a pMOS diode ahead of its gate, r fell below VDD / 2
  from VDD = 0.2 V on at ff_hot and fs_hot (the two devices' leakage beats the pull-up's) and
  only above 1.08 V at ss_cold (two thresholds of 0.5 V at -40 C).
- Fix: one thick-oxide nMOS (sg13_hv_nmos 1.0/0.45 um), gate at VDD, against a 0.15/0.5 um pMOS:
  r crosses VDD / 2 at VDD = 0.69 (tt), 0.66 (ss_hot), 0.83 (ss_cold), 0.55 (ff_hot) and
  0.50 V (fs_hot), and stays near VDD below that at every corner.

### PWR_OK rose inside the ramp at ss_cold

- Run: wake_glitch at ss_cold on a first netlist of this change (PWR_OK through a buf_2): 0
  power-up edges, but t_pu0_pwr_ok_ns = 0.897 (PWR_OK past VDD / 2 inside the ramp after the
  1.5 ns power-down; 0.55 V in the work deck), then low until the delay had passed.
- Cause: at ss_cold s reaches only about 0.7 V (its diode at -40 C), so bo (0.6 V) hardly turns
  on nMOS of a 0.53 V threshold: pok kept 0.3 V into the ramp, and buf_2 followed it.
- Fix: PWR_OK = NOR (NOT pok, r), a pMOS gated by r in series with buf_2's output pMOS: PWR_OK
  stayed at 0.30 V (its level from before the power-down) and rose 6.0 ns after the ramp in the
  work deck. It costs the wake about 0.09 ns (t_pwr_ok_ns at ss_cold 0.829 to 0.917, at ss_hot
  0.829 to 0.912); the sleep deck at ss_hot on da9fa00 still gives t_wake_ns = 1 (the row's
  limit 1.0; 0.5 ns misread 6 bits, as before), errors 0, cell_errors 0 (555 s).

### The restart at ss_cold on a narrow margin

- Run: the work deck at ss_cold, the 1.5 ns power-down, with each of these leakage cuts alone:
  bo's nMOS on POR_OK or on rb as stacks of two (0.3 or 0.6 um), bo's pMOS 0.15/0.5 um, the
  lift of r from s as a stack: each made PWR_OK rise 1.5 to 2.2 ns after the ramp, with no
  delay (rb never fell, q never charged).
- Cause: as above, bo and r reach 0.6 to 0.75 V at ss_cold after 1.5 ns at 0 V, little above the
  nMOS threshold, and r's high lasts about 0.5 ns past the ramp; any load added to bo or r, or
  strength taken from them, loses the reset.
- Fix, in part: rb's pull-down as a stack of two 1 um nMOS (stronger than the 0.3 um one, a
  fifth of its leakage) and the MIM on r at 4.5 x 4.5 um: PWR_OK rose 7.2 ns after that ramp.
  Not mended: with 0.5 ns at 0 V in place of 1.5 ns, PWR_OK rose 1.5 ns after the ramp at
  ss_cold (no reset); 4 ns at 0 V gave 10.1 ns. The leakage cuts above were not adopted. On
  da9fa00 (below): 0.5 and 1.0 ns at 0 V gave PWR_OK 1.5 and 1.8 ns after the ramp at ss_cold
  (no reset), 1.5 ns 6.3 ns, 4 ns 6.8 ns; at tt and ss_hot 0.5 ns at 0 V reset (4.3, 8.1 ns).

### The reset's standby current over its target

- Run: the work deck with the reset's devices on a supply of their own (VDDR), SLEEP = 1, the
  reset set by .ic, 20 us: 0.78 nA at tt (1.26 nA at 3 us, still falling as s settles) and
  24.5 nA at ff_hot; the RC power-on delay before it, on the same deck: 0.35 nA and 25.2 nA.
  The aim was a few nA at ff_hot and well under 1 nA at tt: not met.
- Cause, from the devices' currents at ff_hot (ngspice `show`, 2 us into the same deck): rb's
  pull-up carries 10.1 nA (rb's stack of two 1.6 nA, bo's nMOS 2.2 nA, the rest gate current,
  most of it the delay's 0.15/4 um starved nMOS, whose thin-oxide gate sits at VDD), POR_OK's
  pull-up 8.1 nA (three minimum nMOS at 2.2 nA each, gated by q, r and bo), s's diode 4.3 nA
  (bo's pMOS and the lift of r, 2.2 nA each), the delay's pMOS 1.3 nA. Stacking or narrowing
  the nMOS lost the restart at ss_cold (above); a thick-oxide starved nMOS (sg13_hv_nmos
  0.3/0.45 and 0.3/1.0 um) in place of the thin-oxide one lost it too (PWR_OK 1.6 ns after the
  ramp at ss_cold, the work deck).
- The macro's standby deck at tt on 601274f: i_standby_na = 77.92, lost_cells 0 (`signoff sim`,
  467 s of CPU), against 77.53 nA with the RC (97b6b0c).
- Fix, in part (da9fa00, wake_glitch's power-ups 0 edges at all five corners, PWR_OK 3.5 to
  8.3 ns after the ramp; the standby deck at tt 77.37 nA, 435 s): the starved nMOS thick-oxide (sg13_hv_nmos 0.3/0.45 um, no gate
  current) with a 6 fF MIM from rb to VSS in place of the capacitance its thin-oxide gate gave
  rb (without it the restart at ss_cold failed): 0.23 nA at tt and 18.1 nA at ff_hot, 20 us into
  the same deck; the restart at ss_cold in the work deck 6.3 ns.
- Not mended: 18.1 nA at ff_hot against a few nA. Next: a larger s (or a diode of lower drop)
  so that bo and r reach well past the nMOS threshold at ss_cold, then stacks of two on POR_OK's
  three nMOS and on bo's.

### wake_glitch at reltol 1e-3 with the new reset

- Run: wake_glitch at tt on 601274f with the deck's reltol at 1e-3 (a scratch edit of
  benches/gen_mode_change.py, not committed): ran through, glitch_edges 0, power_up_edges 0,
  errors 0, t_pwr_ok_ns 0.587, 231 s of CPU (ngspice's rusage figure) against 535 s at 1e-4
  (t_pwr_ok_ns 0.579). The committed deck stays at 1e-4 (one run at one corner is not a case
  for the others).

## Revision 3's second part: the wake deck's presets and reltol

Runs of `signoff sim signoff/plumram.toml wake_glitch` on copies of b7fa25b (the merged periphery,
test mux and level-reading power-on reset), up to eleven runs sharing the 8 cores.

### The planted GO-reset fault went uncaught

- Run: the clean-clone CI run of 0adc48c: tests/faults/go_reset_without_pwr_ok.patch gave
  glitch_edges 0 at tt (the fault stood as a listed miss, `fault_go_reset`).
- Cause, as far as the runs show: the preset devices let go once VDDP passed 0.7 VDD, 0.31 to 0.61
  ns before PWR_OK's rise; with the fault in, a GO pushed to 1 that early left no edge past the
  holds in that run.
- Fix: the presets let go at 0.8 VDD (0.25 to 0.60 ns before PWR_OK's rise over the five corners,
  never after it). With the fault at tt: glitch_edges 4, errors 128 (once with the RC power-on
  delay, once with the level-reading reset); without it, 0 and 0 at all five corners. The fault
  is back in signoff's [[fault]] list, aimed at wake_glitch_tt.

### The power-up with SLEEP = 1 at ss_cold under the later release

- Run: wake_glitch at ss_cold with the presets released at 0.8 VDD: power_up_edges 1 (WE to 1.07 V
  at 155.4 ns, 1.4 ns after the second power-up's ramp, SLEEP = 1) at reltol 2e-4 and at 1e-4;
  with the release at 0.7 VDD and reltol 2e-4, 0. The other four corners: 0.
- Cause, not isolated: the power-up follows 1.5 ns at 0 V, the shortest time at 0 V after which the
  reset's supply-fall store restarts it at ss_cold (0.5 and 1.0 ns gave no reset, "Power-on reset"
  notes above); the presets pushing up to 0.8 VDD leave a state that the holds do not cover there.
- Not mended: the row power_up_glitch stays in `signoff/pending` with this figure.

### wake_glitch's reltol

- Runs: at reltol 1e-3 (its rows judge logic values only) wake_glitch ran through at tt, ss_cold,
  ff_hot and fs_hot (238 to 268 s) but stopped at ss_hot with "timestep too small" at
  xcore.xslp.s1d (52.1 ns), as it had with the RC delay. At 2e-4 it ran through at all five, every
  wake figure 0 (350 to 395 s); ss_cold 395 s at 2e-4 against 510 s at 1e-4 side by side.
- Fix: the deck at reltol 2e-4 (about 22% less CPU than at 1e-4).

### The checkerboard at trtol 12, again

- Run: checkerboard at trtol 12 on b7fa25b (level-reading reset) at five corners: stopped at ss_hot
  (202 ns) and ss_cold (51 ns) with "timestep too small" at xcore.xslp.s1d, as on the RC delay.
  The node is the first delay cell of the SLEEP entry, its input static in these decks; the cause
  is not found.
- Not adopted: the checkerboard stays at the default trtol.

### checkerboard_inverse at ss_cold stopped at 300.7 ns

- Run: the clean-clone CI run of be06563 (`bash .ci/run`, exit 2, 3,783 s): checkerboard_inverse at
  ss_cold stopped with "timestep too small" at 300.7 ns (node xcore.xslp.s1d), no figure, the
  spec check in ERROR; every other row met or pending, the six planted faults caught. The node is
  the core's first internal node (xslp is plumram_core's first instance, s1d its first net), and
  its input is static there, so the name says little about where the Newton step failed.
- Fix: rshunt 1e12 (1 pA a node at 1.2 V) on this deck, whose rows judge logic values only:
  `signoff sim` at all five corners on a copy of be06563, 0 errors and 0 flips at each (1,009 to
  1,114 s with ten runs on the 8 cores). Run beside it and cut short when rshunt ran through:
  reltol 5e-4.

## Active current with the address changing every cycle

Runs of `signoff sim signoff/plumram.toml active_current --corner tt` on copies of 178030b with the
active_current deck as it now stands (the whole macro with the self-test's test mux in the pins'
path; word 3 written 0xFFFF and 0x0000 in turn between reads of words 12 and 13), up to nine runs
sharing the 8 cores.

### Over 0.4 mA when the address and every Q change

- Run: the deck on 178030b's circuits: i_avg_ma 0.4125 (row `active_current`, at most 0.4), errors
  0, cell_errors 0 (0.4096 in its first form, with two warm-up pairs). The deck it replaced (word 5
  written and read back, the address held, plumram_core without the test mux) gave 0.3842 on the
  same circuits.
- Cause: the charge per cycle of the periphery on VDDP. A work copy of the deck (its first form)
  with each line on a supply of its own (ground-referenced sources: 0 V sources in series with the
  16 columns' VDD made KLU crawl, 0.14 ns in 220 s), averaged over the 8 measured cycles, uA:
  control on VDDP 194.1 (data flops 44.5, delay chain 50.8, A flops and their buffers 19.1, WLEN and
  RWLEN 19.4, WEN and GO flops 16.5, clock gate and latches 16.1, input hold delays 10.8, WE, WA,
  IDLE and PRE_N's first gates 9.9, SAE path 7.0), predecoders 7.0, row NAND3s 5.6, replica NAND3
  2.5, test mux 8.1; on VDD: control 35.7, row drivers 24.4, replica 21.6, test mux 1.2, the 16
  columns 110.9 (the rest of VDD's current). The data flops were clocked in every read, and each
  long chain stage (a kit sd3 delay cell and an and2) drew 53 fC a cycle (a deck of one stage at tt:
  36.9 fC in the delay cell).
- Attempts, each on a copy of the deck with the 16 columns as their pin loads (VDDP lines, uA):
  1. The data flops' clock gated to writes: WEN latched while CLK is low, as CEN is, and a second
     clock (fckd) for the 16 data flops: data flops 44.2 to 29.7, clock gate 16.1 to 16.4
     (-13.6 in all).
  2. AR straight from the address flops, their buf_2 left out: A flops 19.2 to 15.9 (-3.3).
  3. The chain's seven sd3 stages as own cells (one slow pMOS rise and one slow nMOS fall of
     narrow long devices, OUT = NOR of IN's complement and the slow node): 22 fC a stage a cycle
     against 57 (a deck of one stage, tt); chain 50.9 to 26.4 (-24.5; -41.7 with 1 and 2). Its L
     was set by the WA width in control_tt: at L 0.9/0.8 um the five WA stages gave 1.944 ns
     against the kit stages' 2.085 at tt; at 0.96/0.86 um, 2.085 at tt, 2.709 against 2.716 at
     ss_cold and 1.961 against 1.865 at ff_hot. Not adopted: the whole-macro decks stopped on it
     (below).
  4. A read ends as SAE falls: GO's reset also from AND(rd, fdl), fdl being FIRED's delayed copy
     that ends SAE, so the chain's later stages do not run in a read; the chain's end stays the
     write's end and the read's backstop. On 1 and 2: chain 51.0 to 45.0 (-5.7 in all); GO falls
     2.80 ns after CLK in a read against 4.49 (control_tt at tt).
- The first gated clock, a NAND4 of (EN, CEN latch, WEN latch, CLK) into an inv_4, came 0.286 ns
  after CLK against 0.232 for the shared clock (control_tt at tt): D's hold 0.13 ns at tt
  (pin_timing), against 0.07. The A, WEN and GO flops' clock on an inv_2 came 0.061 ns early:
  A's setup 0.05 ns (contract 0). Fix: the two latches ANDed while CLK is low into the same NAND3
  and inv_4 as before (fckd at 0.221 ns), and an inv_1 and a buf_1 for the six flops' clock
  (0.221 ns).
- control_tt at tt then failed one check: the write latch (wrl) moved in a SLEEP window with CLK
  running, because the bench moves WEN there (the pin contract holds it at 1 in SLEEP). The latch
  is open while the clock is gated, as the data flops' masters follow D; it is not among the nets
  whose toggles the bench counts. WEN's setup is now the write gate's, as CEN's: 0.3 ns at ss_hot
  and ss_cold (`make pin-timing`), the contract's WEN setup 0.3 ns in place of 0.2.
- Result, mends 1, 2 and 4 with the kit's chain stages (and the write latch of the next
  section): 0.3928 mA at tt (`signoff sim` on this change), errors 0, cell_errors 0; with the
  pins driven as a user's logic on CLK's fall (CLK through a buf_4, each pin from a buf_1, each Q
  into an inv_1 and 10 fF): 0.3966 mA (a copy of the deck). Mends 1 and 2 alone gave 0.3984 mA,
  and 0.4013 mA in that drive: over the limit. Mends 1, 2 and 3 gave 0.3742 mA (TMAX 0.1 ns).

### The first read after a wake at ss_cold did not run

- Run: wake_glitch at ss_cold on mends 1 and 2 (the write latch a dlhrq_1 reset by PWR_OK): the
  row wake_words 32 bits (the CI run of 9c5fa80 too): after the third wake (set A, SLEEP falling
  in the CLK-low phase 1 ns before the access) the read of word 15 gave no cycle, Q kept word 0,
  and the hold check of the next SLEEP counted the same 16 bits. 178030b: 0 bits.
- Cause: t_pwr_ok_ns 0.938 against 0.919 on 178030b: the latch's reset input loads PWR_OK. PWR_OK
  then rose 20 ps before CLK (40 ps on 178030b); the enable latch came out of reset 0.45 ns
  after CLK rose, and the CEN latch, still open, took the next cycle's CEN = 1 (at it 0.33 ns
  after CLK): no flops' clock. A probe run: PWR_OK 95.10 ns, CLK 95.12 ns, EN 95.55 ns, cen_d
  rising 95.45 ns.
- Fix: the write latch without a reset (dlhq_1, gated by GCLK_N as before): while PWR_OK holds
  EN at 0 the latch is open and the data flops' clock is held low. wake_glitch at ss_cold:
  wake_words 0, t_pwr_ok_ns 0.9193 (`signoff sim` on this change). A form with the latch on
  fck_n and the data clock a NAND2 of fck_i and the latch, off EN and the CEN latch too, also
  gave 0 bits (t_pwr_ok_ns 0.9195) but put the flops' clock 0.261 ns and the data clock
  0.314 ns after CLK (0.221 both; control_tt at tt), past D's hold contract: not taken.
- At ss_cold the wake is narrow on every form: PWR_OK 0.92 ns after SLEEP's fall against the
  access 1 ns after it, and whether the first access runs turns on tens of ps.

### The deck's length

- Runs side by side on the circuits with mends 1, 2 and 3, 8 runs on the 8 cores: two idle
  cycles at the start, 0.374376 mA in 598 s; one, 0.374401 mA in 551 s. With the closing idle
  cycle left out as well (the last read's Q read 4.5 ns after its CLK rise, the cells checked at the end): 0.374179 mA in
  476 s, beside the deck it replaced on 178030b's circuits, 454 s. The warm-up write and read stay:
  the 8 cycles from the first write (10 to 90 ns, no warm-up) averaged 0.3633 mA, from 20 ns
  0.3739 mA, against 0.3742 mA after it.

### The whole macro with the own chain stages stopped at the chain's end

- Runs: the active_current deck at tt with mends 1, 2 and 3, TMAX 0.2 ns: "timestep too small" at
  39.1 to 39.8 ns, the end of the read at 35 ns, in every variant of the stage tried (as drawn;
  drain and source areas given; the NOR's pMOS swapped; a kit nor2_1 as its output; every minimum
  device at 0.3 um), with rshunt 1e12, gmin 1e-11, itl4 100; method=trap stopped at 79.4 ns. The
  stages alone on the periphery deck ran through. The last accepted step (0.18 ns) carried the
  last stage's output (tw, the WLEN end) from 0.01 to 0.61 V; the stage's slow nodes hold about
  1 fC, below ngspice's charge tolerance (1e-14 C), so its truncation error barely limits the
  step. The node named (xcore.xslp.s1d) is plumram_core's first: with sleep_ctrl's instance moved
  last it named vddp. TMAX 0.1 ns in that deck ran through (0.15 ns stopped at 39.3 ns); reltol
  5e-4 ran (592 s against 435 s), chgtol 1e-16 ran at about twice the time.
- The clean-clone CI run of 9c5fa80 (the stages as above, TMAX 0.1 ns in active_current alone)
  then stopped with "timestep too small" in checkerboard, checkerboard_inverse (rshunt 1e12),
  write_read, sleep, weak_write and sleep_entry, 20 of those six benches' 23 runs (checkerboard,
  checkerboard_inverse, write_read and sleep at tt 4.24 to 4.25 ns after a CLK rise: the chain's
  end, as in the active_current deck).
- Two more forms of the stage, at TMAX 0.2 ns: the kit delay cell's four inverters at narrow
  widths (L 0.58 um) into an own AND2, 24.8 fC a stage a cycle, ran active_current through with
  rshunt 1e12 and stopped without it, active_current at 29.15 ns (as tw rose) and checkerboard at
  229.2 ns (tt); the same four inverters at 0.42/0.3 um and L 0.7 um into a kit and2_1 ran
  active_current through at 0.3929 mA (tt), 5.4 uA under the kit stages: a gain too small to
  carry a form that the other decks had not run.
- Fix: the kit's sd3 and and2 stages kept (the chain as before: WA 2.086 ns at tt against
  2.085, so write1's window and the write margin that rests on it are unchanged), and the
  active_current deck back at TMAX 0.2 ns as the other macro decks; mends 1, 2 and 4 carry the
  row. On mends 1 and 2 the six decks that had stopped ran through, one `signoff sim`
  run each at tt (sleep_entry at ss_hot): checkerboard 0 bits and read_disturb 0 cells,
  checkerboard_inverse 0 and 0, function 0 bits, sleep_retention 0 bits, sleep_precharge 0
  windows, t_wake 1 ns, weak_write 0 bits, sleep_entry_tt 0 bits.

### weak_write at trtol 12

- Run: the clean-clone CI run of 1ad20c9: weak_write at tt stopped with "timestep too small" at
  28.97 ns, the WLEN end of the unassisted write (28.98 ns in the CI run of 9c5fa80); every other
  whole-macro deck ran.
- Cause: trtol 12, twelve times the default truncation-error allowance, over the edge of the
  chain's end and WLEN's fall (the checkerboard and write_read decks left trtol 12 after stops of
  the same kind).
- Fix: the default trtol: 0 errors, 0 flipped bits on a copy of that run's deck (229 s with the CI
  run sharing the machine); TMAX 0.1 ns at trtol 12 also ran (217 s); rshunt 1e12 at trtol 12
  stopped at the same time.

## The first access after a wake, a write at t_wake

### The write lost at ss_hot and ss_cold

- Run: benches/wake_write.sp (a write 1 ns after SLEEP's fall at the source, 0.94 to 0.97 ns at
  the pins, from the deepest state; every input moving 0.09 to 0.11 ns after each CLK rise at the
  pins; then reads of words 5 and 7), `signoff sim` runs on the circuits of 3489434 at the five
  corners: word 7 read 0x0F0F, its old word, in place of 0x1234 at ss_hot and ss_cold (9 read
  bits and 9 cells wrong at each); 0 at tt, ff_hot and fs_hot.
- Probe at ss_cold (a copy of the deck's first form, the same wake 10 ns later in the run, with
  the control's and the SLEEP controller's nets saved; times from the write's CLK rise at the
  pins; the attempts below were probed on the same copy): SLEEP -0.945 ns, PSW -0.763, VDDP at 50%
  -0.665 and at 95% -0.492, the level detector's VLO -0.564, ENT -0.524, POK -0.307, PWR_OK
  -0.022, EN +0.269, the CEN latch +0.238, the flops' clock +0.656 and the data flops' +0.730,
  while the next access's D reached its flop at +0.433 and A at +0.511: both clocks took the
  next access's inputs (WEN = 1: the cycle ran as a read).
- Cause, in three parts: the detector's output path (POK, a NOR2 loaded by HLD's inv_8, then an
  inverter and PWR_OK's stage with a 1 um series pMOS) took 0.54 ns after VLO; the enable
  latch's gate term, NOR (CLK, XOR (EN, SLEEP)), opened only 0.45 ns after VDDP's 50% (the XOR2
  rose with VDDP and fell slowly), so EN came after the CLK rise whatever PWR_OK did; and CEN
  and WEN reach their latches through the test mux and a delay cell on VDDP, which settled 0.5
  ns after VDDP's 50% (cen_d at -0.06 ns), so the CEN latch took CEN = 0 only after the CLK
  rise, and took it through a gate that stayed open while EN was 0.
- Attempt 1: POK an a21oi_2 of VLO and ENT AND SLEEP (SLEEP's fall takes ENT out at once) on a
  small load, PWR_OK's series pMOS 2.24 um, HLD through an inv_2 and the inv_8 from POK's
  inverse. PWR_OK -0.247 ns at ss_cold (-0.213 at ss_hot), EN +0.015, the CEN latch +0.202,
  the flops' clock +0.568: 18 bits at ss_cold, 16 at ss_hot (a copy of the deck on this form).
- Attempt 2: PWR_OK one gate of own devices, NOT (VLO OR (ENT AND SLEEP) OR R), HLD three
  inverters after it. PWR_OK -0.382 ns at ss_cold (-0.339 at ss_hot), but EN +0.016 and the
  CEN latch +0.207: 18 and 16 bits. A copy writing the waveforms showed the XOR2 and the input
  path above (LE open at -0.22 ns, cen_d settled at -0.06 ns).
- Attempt 3: attempt 2's PWR_OK, the enable latch a kit dllrq_1 gated by CLK itself, and CEN's
  and WEN's whole path on VDD (below). Probe at ss_cold: EN -0.166 ns, the CEN latch -0.184, the
  flops' clock +0.352: 0 bits at all five corners (`signoff sim` of wake_write). But control_tt
  at tt: errors 1, the control's current in SLEEP with CLK running 1,227 nA against the bench's
  40 nA share (23.8 nA with CLK stopped): the latch's own gate inverters follow CLK. Not adopted.
- Attempt 4: the gate term as a kit XNOR2 of EN and SLEEP into a NOR2B with CLK. The XNOR2's
  output rises through two pMOS in series and the NOR2B's inverter came up 1 before it: LE open
  at -0.2 ns, EN +0.040 at ss_cold and +0.047 at ss_hot, the flops' clock +0.414 (0 bits, 36 ps
  before the next D). Not adopted.
- Fix (attempt 5): attempt 2's PWR_OK; LE = NOT CLK AND (EN = SLEEP) as one gate of own devices,
  whose pull-up (EN and SLEEP at 0) conducts from the inputs alone, so LE rises with VDDP's ramp
  (and in SLEEP, as before, no node between CLK and VDDP follows CLK); and CEN's and WEN's whole
  path on VDD: their test-mux stages with the isolation before them (scripts/bist_netlist.py's
  settled pins) and their delay cells in the control, so both are settled before VDDP ramps.
  Probe at ss_cold: PWR_OK -0.390 ns, EN -0.059, the CEN latch -0.175, the flops' clock +0.364
  and the data flops' +0.362, the next D at +0.444 and A at +0.519 (ss_hot: PWR_OK -0.345, EN
  -0.029, the flops' clock +0.375). `signoff sim` of wake_write on this form: 0 bits at all five corners
  (t_wake at the pins 0.94 to 0.97 ns). control_tt at tt: errors 0, the control's current in SLEEP with
  CLK running 32.1 nA (the share 40 nA), 23.9 nA with CLK stopped, sleep_bump_mv 108.9 (the largest
  bump on a gated net, a record, not a check).
- Cost: seven kit cells more on VDD through SLEEP (two mux2_1, two or2_1, one inv_1 and the two
  delay cells); HLD falls later after PWR_OK (three inverters), +0.016 ns at ss_cold and
  +0.087 ns at ss_hot after the CLK rise against -0.011 before, which shortens the precharge
  before the first access; the sleep deck's wakes still read right from 1 ns at ss_hot and
  ss_cold (`signoff sim` of sleep on the fix: t_wake_ns 1, errors 0, cell_errors 0 at both).
  sleep_entry at tt: 0 bits.

### The power-up WE edge at ss_cold gone with the one-gate PWR_OK

- Run: wake_glitch at the five corners on the fix above (`signoff sim`): power_up_edges 0 at every
  corner, ss_cold included (1 WE edge there in the CI run of be06563 and since); glitch_edges 0,
  errors 0; t_pwr_ok_ns 0.291 (ff_hot) to 0.579 (ss_hot); the presets let go 0.096 (ff_hot) to
  0.232 ns (ss_hot) before PWR_OK's rise, against 0.25 to 0.60 before. The same at attempt 3.
- Cause, not probed: in the power-up with SLEEP = 1, PWR_OK's pull-up now passes through SLEEP's
  own pMOS, off throughout, and HLD follows PWR_OK through three inverters, where HLD was the
  inverse of a NOR2 of the detector and ENT. The row power_up_glitch left `signoff/pending`.
- The planted GO-reset fault (tests/faults/go_reset_without_pwr_ok.patch) on a copy of the fix,
  wake_glitch at tt: 4 edges and 128 bits, as before: still caught with the presets let go
  0.139 ns before PWR_OK's rise at tt.

### The planted assist fault's write_read stopped at 3.12 ns

- Run: the clean-clone CI run of f8abc56: SIGNOFF FAIL on faults, 5 of 6: the copy with
  tests/faults/assist_enable_polarity.patch ran write_read at tt into "timestep too small" at
  3.12 ns (trouble at xcore.xslp.s1d, the entry delay's first cell, with SLEEP static at 0), so
  function_tt gave no value and the fault was not caught. The unpatched write_read ran at all five
  corners (function 0 bits) and every other row and fault ran as in the `signoff sim` runs.
- Cause, not isolated: it comes in the settling from the .ic state, before the first CLK rise. The
  one-gate PWR_OK and the control's LE gate each add stack nodes that float while both their
  devices are off (ng1 in the SLEEP controller, ln2 in the control); rshunt gives every node a
  path. A copy of that run's deck (`ngspice -b`, the CI's cells and .spiceinit) stopped at the
  same time.
- Fix: rshunt 1e12 on write_read (1 pA a node at 1.2 V; its rows judge logic values only, as on
  checkerboard_inverse): the same copy ran through, errors 32 and cell_errors 32 (caught; 297 s).
  TMAX 0.1 ns also ran through (32 and 32, 333 s). The
  unpatched deck with rshunt (`signoff sim`, five corners): errors 0, cell_errors 0 at each; the
  planted narrow-WL fault's copy with it: errors 24 at tt (caught, as in that CI run).

### The CI cost of the wake_write deck, paid by read_access

- Run: wake_write (41 ns of the whole macro) took 127 to 160 s of ngspice a corner in the
  `signoff sim` runs of its first commit, about 12 CPU-minutes over the five corners: CI's total
  grows by that unless another deck gives it back.
- Lever: read_access ran two idle cycles, reads of words 0, 15, 0 and 15 and an idle cycle, and
  took the slowest bit of the two reads of word 15. One idle cycle, a read of word 0 and one of
  word 15 give the same case (every Q bit moving, the far word): on the circuits of 3489434 at
  ss_cold (`signoff sim`, two runs minutes apart, each beside about seven other ngspice runs on the
  eight cores), 378.3 s against 196.2 s of ngspice, t_access_ns 3.20472 against 3.20339 (the second read of 15 was 1.3 ps slower than
  the first), errors 0 in both. About 180 s a corner, 15 CPU-minutes over five.
- What it changes: vddp_drop_mv (VDDP's lowest point under VDD, R18's record, not a row) is taken
  over the two reads, 6.793 mV against 7.629 mV over the four reads of the old deck in those runs:
  a figure of this deck is not comparable with one before it.
- Not used: one idle cycle less at the start of write_read and of the checkerboard (write_read at
  tt 286.7 s against 275.6 s, the checkerboard at ss_cold 1007.9 s against 1015.3 s: no gain
  beyond the runs' spread), and a third read (15, 0, 15: 265.0 s, t_access_ns 3.20241).

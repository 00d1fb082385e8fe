# plumram crossings

Each block's shortest bench, run once outside CI at the corner crossings that the locked corners
leave out (`signoff/pending`: crossings). Schematic netlists with estimated wire loads; no layout.

## Command

`make crossings` runs every bench at every crossing; `make crossings BENCHES="control_tt replica_tt"
CORNERS="sf_cold_lv"` runs a subset and replaces only those rows below. It calls
`scripts/crossings.py`, which runs `signoff sim -j 1 signoff/crossings.toml BENCH --corner CROSSING`
for each pair, at most three at once (`-j`, 1 to 3; the Makefile passes 3; one ngspice thread
each, one folder each under `build/crossings/`, signoff's fixed seeds), longest first.
`signoff/crossings.toml` includes nothing locked: its corners are the crossings and its rows repeat the limits of the macro's rows.
A run is met only when signoff exits 0 and every row it printed is met; a miss, an ngspice error or
a run that printed no row verdict is recorded as such, and the target exits 1 after writing all
results.

## Crossings

Passives as in the locked file: ss at wcs, ff at bcs, the others typical.

| name | process | VDD | temp | res, cap, hbt |
|---|---|---|---|---|
| fs_cold_lv | fs | 1.08 V | -40 C | typ |
| sf_cold_lv | sf | 1.08 V | -40 C | typ |
| ff_hot_lv | ff | 1.08 V | 125 C | bcs |
| ff_cold_hv | ff | 1.32 V | -40 C | bcs |
| ss_hot_hv | ss | 1.32 V | 125 C | wcs |
| tt_cold | tt | 1.2 V | -40 C | typ |
| tt_hot | tt | 1.2 V | 125 C | typ |

## Benches and limits

| block | bench | row here (macro row it repeats) | why this bench |
|---|---|---|---|
| cell | read_snm | snm_mv >= 60 mV, mean - 3 sigma of 30 samples (read_snm) | shortest cell bench (about 0.3 CPU-s a sample) |
| cell | hold_drv | drv_v <= 0.6 V, mean + 3 sigma of 30 samples (hold_drv) | cheap (about 2 CPU-s a sample); the locked row runs tt only |
| cell | write1 | overdrive_mv >= 100 mV, nominal sample only (write_margin) | about 60 CPU-s a sample: 30 samples at seven crossings would be about 3.5 CPU-hours, so the nominal cell only; this judges less than the row's mean - 3 sigma |
| column | column_rw | errors = 0 (column_tt) | the column's only bench |
| row decoder | decoder_tt | errors = 0 (decoder_tt) | the decoder's only bench |
| control | control_tt | errors = 0 (control_tt) | the control's only bench; the longest here |
| replica | replica_tt | no macro row: t_rdet_ps and t_rdet2_ps printed (RDET rises in the read-0 and the read-1 cycle), bl_read0_frac <= 0.5, bl_read1_frac >= 0.5 (BL on the right side of the VDD/2 sense threshold at RDET) | the replica's only bench |
| sense amp with replica | read_margin | margin_mv >= 150 mV: mean - 3 sigma of 30 samples at sf_cold_lv, the nominal sample elsewhere (read_margin) | architecture Revision 2 asks for mismatch at sf, -40 C, 1.08 V |
| self-test controller on VDDT | bist_power_up | power_up_errors = 0 (rows bist_power_up, bist_power_up_tt), march_errors = 0 (bist_march_start, locked at tt only), vddt_ok_margin_ns >= 0 (vddt_ok_margin) | the controller's only transistor bench (architecture Revision 3, first part); about 500 CPU-s a corner |

Not run here: the whole-macro decks (write_read, checkerboard, read_access, sleep, standby,
active_current, weak_write, wake_glitch, sleep_entry).

What the block benches hold at Revision 3's new ports: control_tt ties PWR_OK and VDDP to the
control's supply and HLD to VSS; decoder_tt, replica_tt and read_margin tie VDDP to VDD and HLD to
VSS. They judge the blocks awake on a powered VDDP. The HLD clamps, the PWR_OK resets and VDDP
switched off are not exercised by any run here; wake_glitch and sleep_entry (whole macro, locked
corners only) are the decks that do.

## Runs recorded here

- `make crossings`, 2026-12-24 17:36 to 18:45 UTC, exit 1: 50 of 56 runs met; the six misses
  are all control_tt. HEAD moved from 199327b to 43dd80d during the run, and cells and benches
  had uncommitted edits: each section below names its own netlist state. read_margin at
  sf_cold_lv (the mismatch run) ran on 199327b with the control edited (the replica before
  43dd80d); replica_tt, read_margin elsewhere and every cell, column and decoder run ran on
  43dd80d.
- `make crossings BENCHES=control_tt`, from 19:14 UTC on 196de41 (cells/control.sp and
  benches/control_tt.sp committed and unedited): its rows replace the first run's. The first
  run's control_tt figures compared (SAE width, WLEN end, leakage, errors) were the same to the
  digit at every crossing, and sf_cold_lv and ff_cold_hv failed the same way.
- `make crossings BENCHES="read_margin replica_tt"`, 2026-12-24 20:00 UTC on 1c9f5a2 (the replica
  of 6 cells on 3 bitline loads with the 12 fF wire, the control of 43dd80d), exit 0: 14 of 14
  met; its rows replace the earlier ones for these two benches, including the mismatch run at
  sf_cold_lv (380.5 mV mean - 3 sigma of 30 samples).
- `make crossings BENCHES=control_tt`, 2026-12-24 23:40 UTC on 78d4157 (benches/control_tt.sp with
  KLU, TMAX 0.1 ns in run 1 and the enable latch's EN held high in the operating point): its rows
  replace the earlier control_tt rows. sf_cold_lv now runs (it had no operating point without KLU)
  and ff_cold_hv now ends in 750 s (it had timed out at 30 minutes in run 2).
- Revision 3 (second part) rerun, on 1509d12 (cells and benches clean; cells/control.sp,
  row_decoder.sp, replica.sp and the three benches as committed in 0f3efcd), at most two ngspice
  runs at once (`SIGNOFF=signoff python3 scripts/crossings.py -j 2 --benches "control_tt
  decoder_tt replica_tt"`, 2026-12-25 23:45 to 2026-12-26 00:26 UTC, exit 1: 15 of 21 met, the six
  misses all control_tt); then `--benches bist_power_up` at the seven crossings, its first run
  there (00:26 to 01:01 UTC, exit 0: 7 of 7 met); then `-j 1 --benches read_margin` at the six
  nominal crossings (01:01 to 01:02 UTC, exit 0: 6 of 6 met) and at sf_cold_lv with mismatch
  (01:04 to 01:11 UTC, exit 0: met, 362.0 mV mean - 3 sigma of 30 samples, against
  380.5 mV on 1c9f5a2). Their rows replace the earlier ones for these benches.
- Still from before Revision 3's second part (not rerun): read_snm, hold_drv, write1 and
  column_rw (the cell and column, unchanged by it; 43dd80d and before, as their sections say).

## Misses

All in control_tt, on 1509d12 (the control of 0f3efcd, Revision 3's second part), 2026-12-25
23:45 to 2026-12-26 00:15 UTC; every other bench run here met its rows at every crossing. The
figures in brackets are the run on 78d4157 (Revision 2's control, 2026-12-24 23:40 UTC).

| crossing | what control_tt printed | errors |
|---|---|---|
| fs_cold_lv | FAIL SAE width 1.072 ns (0.993, met) against the bench's 0.2 to 1 ns; FAIL WLEN not ended right after SAE: t_sae_wl_off_ns = 0.311 (0.304) against 0.3 ns | 2 (1) |
| sf_cold_lv | FAIL SAE width 1.096 ns (1.026); FAIL WLEN end 0.328 ns (0.318) | 2 (2) |
| ff_hot_lv | FAIL SAE width 1.096 ns (1.037); FAIL control leakage in SLEEP 3,809 nA (3,748) against the bench's 40 nA | 2 (2) |
| ss_hot_hv | FAIL SAE width 1.085 ns (1.019); FAIL leakage 172 nA (169) | 2 (2) |
| tt_hot | FAIL SAE width 1.089 ns (1.025); FAIL leakage 849 nA (834) | 2 (2) |
| ff_cold_hv | FAIL leakage 63.7 nA (62.3); SAE 0.651 ns wide (0.612), WLEN end 0.164 ns | 1 (1) |
| tt_cold | met: SAE 0.877 ns wide (0.818), WLEN end 0.244 ns, leakage 7.4 nA | 0 (0) |

Causes, and what would mend each (none mended here: each is in cells/control.sp, which this work
does not change, or is a bound of the bench, which it does not ease):

- SAE width. SAE falls two sd3 delay cells after FIRED (doc/blocks.md, cycle step 5); the delay
  cells are slowest at 125 C and at sf and fs -40 C 1.08 V. Revision 3 made it 39 to 79 ps wider
  at every crossing, so fs_cold_lv now misses too. Its SAE stage is now a NAND3 of own devices
  whose pMOS are 1.12 um each, where the kit nand2_2 it replaced had 2.24 um (ng = 2) per input,
  and whose nMOS are 2.2 um (ng = 2) where the nand2_2 had 1.44 um: SAE follows RDET 4 to 9 ps
  sooner (t_rdet_sae_ns) and falls later. (SAE also rises 15 to 34 ps earlier after the CLK, most
  of it from a cycle start 9 to 22 ps faster, t_clk_wlen_ns.) The work copy below gives fdl_n's pMOS (xsap2) the
  nand2_2's 2.24 um: 1.048 ns at sf_cold_lv and 1.055 ns at ff_hot_lv, still over 1 ns. A
  circuit mend for the control's owner: xsap2 at 2.24 um (ng = 2) and a shorter SAE delay (one
  sd3 and one sd1 in place of two sd3, not simulated here), checked against read_margin and the
  sense amp's resolve time at ss_cold;
  or the specification's owner states that 1 ns is a tt bound and the bench bounds it per
  corner with the reason. No bit is read in this bench, and no reason stands beside its 1 ns
  bound; the read cycle still ends in time (t_clk_done_read_ns 3.0 to 5.3 ns, 9 ns allowed).
- WLEN end. WLEN falls 0.311 and 0.328 ns after SAE rises at fs and sf -40 C 1.08 V (bound 0.3):
  7 to 10 ps more than on Revision 2, as SAE follows RDET sooner (the NAND3's wider nMOS) while
  WLEN ends through the same FIRED path.
  A circuit mend would be one gate less from FIRED to WLEN, or the bound set from the BL
  discharge it protects; for the control's owner.
- Leakage. The bench's run 2 holds SLEEP high with VDDP tied to the control's supply and HLD at
  VSS, so i_leak_na is the whole control on a powered VDDP. In Revision 3 sleep_ctrl switches
  VDDP off and raises HLD after SLEEP, and the macro's standby (the locked standby deck, whole
  macro) judges that state: the always-on periphery drew 21.0 nA at tt and 2.98 uA at ff_hot in
  the CI run of 0adc48c (`signoff/pending`: standby_aim). The 40 nA is Revision 2's tt 27 C
  budget share (the comment above the check), applied at every corner. Not a block failure
  against the specification's limits; the bench's run 2 no longer describes the macro's standby
  state. Mending it (run 2 with VDDP off and HLD high) changes the bench of the locked row
  control_tt and is left to its owner.

Figures met but close or worth a look (from the sections below):

- replica_tt: RDET rises 9 to 14 ps later than on 1c9f5a2 (its copy of the rows' WL header now in
  series); the read-0 bitline at RDET is 0.35 to 0.40 VDD at -40 C and 0.46 to 0.47 VDD at 125 C
  (row here: at most 0.5).
- read_margin (1509d12): 219.6 mV at ff_hot_lv (229.3 on 1c9f5a2) and 254.5 mV at tt_hot
  (265.6), the least of the nominal crossings (limit 150); every crossing's nominal sample lost
  7.7 to 13.5 mV against 1c9f5a2, and the mismatch run at sf_cold_lv 18.5 mV (362.0 mV mean - 3 sigma).
- bist_power_up: VDDT_OK rises 7.8 ns after VDDT reaches 95% at ff_cold_hv and 8.7 ns at tt_cold,
  the least (the CI run of 1b6f64e at tt, ss_hot and ff_hot: 12.5 to 24.4 ns); VDDT 69 to 90 mV under VDD at the
  March's edges.
- read_snm: 95.2 mV at ff_hot_lv (mean - 3 sigma; limit 60; 43dd80d).
- write1: the nominal overdrive is 245 mV at fs_cold_lv; at the 125 C crossings and ff_cold_hv
  it is 640 mV, the end of the bench's search (the write completes at VDD - 0.64 V; 43dd80d).

## Diagnosis (work copy, not a row)

control_tt at sf_cold_lv before KLU: the rerun's `run.sp` copied to `build/crossings/diag/sf_klu/`,
its `.option` line given `klu`, run by `ngspice -b run.sp` (19:44 UTC, 196de41): the operating
point converged and the bench ran to its end. KLU then went into benches/control_tt.sp. At tt it
found the enable latch's loop (EN, SAME, LE) at its metastable point (EN 0.61 V in the operating
point; a nodeset did not move it), which at ff_cold_hv made EN glitch at the first CLK rise (two
changes 46 ps apart, en_clk_max_mv = 1,320) in a run stopped before its end; the deck now holds
EN high in the operating point by .ic, and the rows above are from that deck.

SAE's pull-up in Revision 3 (2026-12-26, 1509d12): the control_tt runs' `run.sp` and `cells.spice`
at sf_cold_lv and ff_hot_lv copied to `build/crossings/diag/sae_p2u24_CROSSING/`, fdl_n's pMOS in
the SAE NAND3 (xsap2) changed from 1.12 um (ng = 1) to 2.24 um (ng = 2), the nand2_2's, and the
deck cut after run 1 (the cycle run; no standby run), run by `ngspice -b run.sp` with the
`.spiceinit` that signoff wrote for the crossings runs (one run at a time). SAE width 1.048 ns at
sf_cold_lv (1.096 with 1.12 um, 1.026 on Revision 2's nand2_2) and 1.055 ns at ff_hot_lv (1.096
and 1.037); SAE rose 2 ps later after the CLK, and WLEN still ended 0.326 ns after it at
sf_cold_lv. So the narrower pull-up
is about 48 ps of the 70 ps growth at sf_cold_lv and 41 of 59 at ff_hot_lv; the rest is
elsewhere (no run here isolates it).

## Run times

ngspice CPU seconds of one crossing (the runs' `rusage`), from the sections below. Revision 3's
netlists (1509d12, two runs at once beside other work on the 8 cores): control_tt 433 to 523 s;
decoder_tt 208 to 238 s; replica_tt 9 to 13 s; bist_power_up 465 to 595 s; read_margin 12 to
15 s a nominal crossing and 399 s for the 30 samples and the nominal one at sf_cold_lv. Earlier netlists: control_tt 610 to 750 s with KLU on 78d4157
(797 to 912 s before it); decoder_tt 261 to 348 s; 1,567 s for read_margin's 30 samples at
sf_cold_lv (1c9f5a2); column_rw 76 to 91 s; write1 11 to 41 s; hold_drv 38 to 43 s and read_snm
6 to 8 s for 30 samples. The whole first run took 69 minutes of wall time on 3 cores; the
Revision 3 rerun of control_tt, decoder_tt and replica_tt took 41 minutes on 2, and
bist_power_up 34 minutes on 2.

<!-- crossings: results, written by scripts/crossings.py -->

## Results

Written by `make crossings`; each row's command, output and netlist state are in its section below.

| crossing | block | bench | result | rows | CPU s | wall s | run |
|---|---|---|---|---|---|---|---|
| fs_cold_lv | cell | read_snm | met | cell_read_snm: met on the schematic: 117.5346 mV (at least 60) at fs_cold_lv, 3sigma of 30 samples; 2 values from 117.53 to 162.61 | 8 | 14 | 2026-12-24 18:38 UTC |
| fs_cold_lv | cell | hold_drv | met | cell_hold_drv: met on the schematic: 0.2187116 V (at most 0.6) at fs_cold_lv, 3sigma of 30 samples; 2 values from 0.16033 to 0.21871 | 38 | 47 | 2026-12-24 18:34 UTC |
| fs_cold_lv | cell | write1 | met | cell_write1: met on the schematic: 245 mV (at least 100) at fs_cold_lv | 41 | 42 | 2026-12-24 18:33 UTC |
| fs_cold_lv | column | column_rw | met | column: met on the schematic: 0 bits (at most 0) at fs_cold_lv | 80 | 81 | 2026-12-24 18:27 UTC |
| fs_cold_lv | row decoder | decoder_tt | met | decoder: met on the schematic: 0 lines (at most 0) at fs_cold_lv | 212 | 213 | 2026-12-26 00:10 UTC |
| fs_cold_lv | control | control_tt | MISSED (exit 1) | control: missed on the schematic: 2 checks (at most 0) at fs_cold_lv | 464 | 464 | 2026-12-25 23:45 UTC |
| fs_cold_lv | replica | replica_tt | met | replica_rdet0: met on the schematic: 724.735 ps (at least 0) at fs_cold_lv<br>replica_rdet1: met on the schematic: 719.655 ps (at least 0) at fs_cold_lv<br>replica_bl0: met on the schematic: 0.353411 (at most 0.5) at fs_cold_lv<br>replica_bl1: met on the schematic: 1.02244 (at least 0.5) at fs_cold_lv | 10 | 10 | 2026-12-26 00:25 UTC |
| fs_cold_lv | sense amp with replica | read_margin | met | sense_margin: met on the schematic: 387.801 mV (at least 150) at fs_cold_lv | 14 | 15 | 2026-12-26 01:01 UTC |
| fs_cold_lv | self-test controller on VDDT | bist_power_up | met | bist_power_up: met on the schematic: 0 events (at most 0) at fs_cold_lv<br>bist_march_start: met on the schematic: 0 bits (at most 0) at fs_cold_lv<br>vddt_ok_margin: met on the schematic: 10.8902 ns (at least 0) at fs_cold_lv | 566 | 567 | 2026-12-26 00:26 UTC |
| sf_cold_lv | cell | read_snm | met | cell_read_snm: met on the schematic: 144.6783 mV (at least 60) at sf_cold_lv, 3sigma of 30 samples; 2 values from 144.68 to 193.2 | 7 | 14 | 2026-12-24 18:38 UTC |
| sf_cold_lv | cell | hold_drv | met | cell_hold_drv: met on the schematic: 0.1588657 V (at most 0.6) at sf_cold_lv, 3sigma of 30 samples; 2 values from 0.0983 to 0.15887 | 40 | 48 | 2026-12-24 18:34 UTC |
| sf_cold_lv | cell | write1 | met | cell_write1: met on the schematic: 415 mV (at least 100) at sf_cold_lv | 40 | 41 | 2026-12-24 18:33 UTC |
| sf_cold_lv | column | column_rw | met | column: met on the schematic: 0 bits (at most 0) at sf_cold_lv | 82 | 83 | 2026-12-24 18:29 UTC |
| sf_cold_lv | row decoder | decoder_tt | met | decoder: met on the schematic: 0 lines (at most 0) at sf_cold_lv | 238 | 238 | 2026-12-26 00:13 UTC |
| sf_cold_lv | control | control_tt | MISSED (exit 1) | control: missed on the schematic: 2 checks (at most 0) at sf_cold_lv | 451 | 452 | 2026-12-25 23:45 UTC |
| sf_cold_lv | replica | replica_tt | met | replica_rdet0: met on the schematic: 722.721 ps (at least 0) at sf_cold_lv<br>replica_rdet1: met on the schematic: 721.757 ps (at least 0) at sf_cold_lv<br>replica_bl0: met on the schematic: 0.397554 (at most 0.5) at sf_cold_lv<br>replica_bl1: met on the schematic: 1.03494 (at least 0.5) at sf_cold_lv | 10 | 11 | 2026-12-26 00:25 UTC |
| sf_cold_lv | sense amp with replica | read_margin | met | sense_margin_mc: met on the schematic: 362.0025 mV (at least 150) at sf_cold_lv, 3sigma of 30 samples; 2 values from 362 to 428.37<br>sense_margin: met on the schematic: 393.315 mV (at least 150) at sf_cold_lv | 399 | 400 | 2026-12-26 01:04 UTC |
| sf_cold_lv | self-test controller on VDDT | bist_power_up | met | bist_power_up: met on the schematic: 0 events (at most 0) at sf_cold_lv<br>bist_march_start: met on the schematic: 0 bits (at most 0) at sf_cold_lv<br>vddt_ok_margin: met on the schematic: 9.38763 ns (at least 0) at sf_cold_lv | 595 | 596 | 2026-12-26 00:26 UTC |
| ff_hot_lv | cell | read_snm | met | cell_read_snm: met on the schematic: 95.20527 mV (at least 60) at ff_hot_lv, 3sigma of 30 samples; 2 values from 95.205 to 135.87 | 8 | 14 | 2026-12-24 18:38 UTC |
| ff_hot_lv | cell | hold_drv | met | cell_hold_drv: met on the schematic: 0.2384723 V (at most 0.6) at ff_hot_lv, 3sigma of 30 samples; 2 values from 0.17916 to 0.23847 | 41 | 49 | 2026-12-24 18:34 UTC |
| ff_hot_lv | cell | write1 | met | cell_write1: met on the schematic: 640 mV (at least 100) at ff_hot_lv | 11 | 12 | 2026-12-24 18:33 UTC |
| ff_hot_lv | column | column_rw | met | column: met on the schematic: 0 bits (at most 0) at ff_hot_lv | 78 | 79 | 2026-12-24 18:30 UTC |
| ff_hot_lv | row decoder | decoder_tt | met | decoder: met on the schematic: 0 lines (at most 0) at ff_hot_lv | 208 | 209 | 2026-12-26 00:15 UTC |
| ff_hot_lv | control | control_tt | MISSED (exit 1) | control: missed on the schematic: 2 checks (at most 0) at ff_hot_lv | 433 | 434 | 2026-12-25 23:53 UTC |
| ff_hot_lv | replica | replica_tt | met | replica_rdet0: met on the schematic: 771.972 ps (at least 0) at ff_hot_lv<br>replica_rdet1: met on the schematic: 771.38 ps (at least 0) at ff_hot_lv<br>replica_bl0: met on the schematic: 0.455461 (at most 0.5) at ff_hot_lv<br>replica_bl1: met on the schematic: 1.02526 (at least 0.5) at ff_hot_lv | 11 | 11 | 2026-12-26 00:25 UTC |
| ff_hot_lv | sense amp with replica | read_margin | met | sense_margin: met on the schematic: 219.607 mV (at least 150) at ff_hot_lv | 12 | 13 | 2026-12-26 01:01 UTC |
| ff_hot_lv | self-test controller on VDDT | bist_power_up | met | bist_power_up: met on the schematic: 0 events (at most 0) at ff_hot_lv<br>bist_march_start: met on the schematic: 0 bits (at most 0) at ff_hot_lv<br>vddt_ok_margin: met on the schematic: 20.309 ns (at least 0) at ff_hot_lv | 465 | 466 | 2026-12-26 00:36 UTC |
| ff_cold_hv | cell | read_snm | met | cell_read_snm: met on the schematic: 142.2611 mV (at least 60) at ff_cold_hv, 3sigma of 30 samples; 2 values from 142.26 to 186.7 | 6 | 12 | 2026-12-24 18:38 UTC |
| ff_cold_hv | cell | hold_drv | met | cell_hold_drv: met on the schematic: 0.1497584 V (at most 0.6) at ff_cold_hv, 3sigma of 30 samples; 2 values from 0.09274 to 0.14976 | 40 | 48 | 2026-12-24 18:35 UTC |
| ff_cold_hv | cell | write1 | met | cell_write1: met on the schematic: 640 mV (at least 100) at ff_cold_hv | 11 | 12 | 2026-12-24 18:34 UTC |
| ff_cold_hv | column | column_rw | met | column: met on the schematic: 0 bits (at most 0) at ff_cold_hv | 91 | 92 | 2026-12-24 18:30 UTC |
| ff_cold_hv | row decoder | decoder_tt | met | decoder: met on the schematic: 0 lines (at most 0) at ff_cold_hv | 235 | 236 | 2026-12-26 00:17 UTC |
| ff_cold_hv | control | control_tt | MISSED (exit 1) | control: missed on the schematic: 1 checks (at most 0) at ff_cold_hv | 523 | 524 | 2026-12-25 23:53 UTC |
| ff_cold_hv | replica | replica_tt | met | replica_rdet0: met on the schematic: 432.722 ps (at least 0) at ff_cold_hv<br>replica_rdet1: met on the schematic: 432.888 ps (at least 0) at ff_cold_hv<br>replica_bl0: met on the schematic: 0.430079 (at most 0.5) at ff_cold_hv<br>replica_bl1: met on the schematic: 1.04067 (at least 0.5) at ff_cold_hv | 10 | 11 | 2026-12-26 00:26 UTC |
| ff_cold_hv | sense amp with replica | read_margin | met | sense_margin: met on the schematic: 387.234 mV (at least 150) at ff_cold_hv | 15 | 15 | 2026-12-26 01:01 UTC |
| ff_cold_hv | self-test controller on VDDT | bist_power_up | met | bist_power_up: met on the schematic: 0 events (at most 0) at ff_cold_hv<br>bist_march_start: met on the schematic: 0 bits (at most 0) at ff_cold_hv<br>vddt_ok_margin: met on the schematic: 7.82682 ns (at least 0) at ff_cold_hv | 538 | 539 | 2026-12-26 00:36 UTC |
| ss_hot_hv | cell | read_snm | met | cell_read_snm: met on the schematic: 178.6925 mV (at least 60) at ss_hot_hv, 3sigma of 30 samples; 2 values from 178.69 to 220.92 | 6 | 12 | 2026-12-24 18:38 UTC |
| ss_hot_hv | cell | hold_drv | met | cell_hold_drv: met on the schematic: 0.2569458 V (at most 0.6) at ss_hot_hv, 3sigma of 30 samples; 2 values from 0.20681 to 0.25695 | 39 | 47 | 2026-12-24 18:35 UTC |
| ss_hot_hv | cell | write1 | met | cell_write1: met on the schematic: 640 mV (at least 100) at ss_hot_hv | 11 | 12 | 2026-12-24 18:34 UTC |
| ss_hot_hv | column | column_rw | met | column: met on the schematic: 0 bits (at most 0) at ss_hot_hv | 86 | 87 | 2026-12-24 18:31 UTC |
| ss_hot_hv | row decoder | decoder_tt | met | decoder: met on the schematic: 0 lines (at most 0) at ss_hot_hv | 212 | 213 | 2026-12-26 00:19 UTC |
| ss_hot_hv | control | control_tt | MISSED (exit 1) | control: missed on the schematic: 2 checks (at most 0) at ss_hot_hv | 468 | 469 | 2026-12-26 00:00 UTC |
| ss_hot_hv | replica | replica_tt | met | replica_rdet0: met on the schematic: 744.123 ps (at least 0) at ss_hot_hv<br>replica_rdet1: met on the schematic: 741.3 ps (at least 0) at ss_hot_hv<br>replica_bl0: met on the schematic: 0.468473 (at most 0.5) at ss_hot_hv<br>replica_bl1: met on the schematic: 1.02198 (at least 0.5) at ss_hot_hv | 9 | 10 | 2026-12-26 00:26 UTC |
| ss_hot_hv | sense amp with replica | read_margin | met | sense_margin: met on the schematic: 293.217 mV (at least 150) at ss_hot_hv | 14 | 15 | 2026-12-26 01:01 UTC |
| ss_hot_hv | self-test controller on VDDT | bist_power_up | met | bist_power_up: met on the schematic: 0 events (at most 0) at ss_hot_hv<br>bist_march_start: met on the schematic: 0 bits (at most 0) at ss_hot_hv<br>vddt_ok_margin: met on the schematic: 17.8207 ns (at least 0) at ss_hot_hv | 535 | 536 | 2026-12-26 00:44 UTC |
| tt_cold | cell | read_snm | met | cell_read_snm: met on the schematic: 151.2879 mV (at least 60) at tt_cold, 3sigma of 30 samples; 2 values from 151.29 to 197.26 | 6 | 12 | 2026-12-24 18:38 UTC |
| tt_cold | cell | hold_drv | met | cell_hold_drv: met on the schematic: 0.168243 V (at most 0.6) at tt_cold, 3sigma of 30 samples; 2 values from 0.11513 to 0.16824 | 43 | 52 | 2026-12-24 18:35 UTC |
| tt_cold | cell | write1 | met | cell_write1: met on the schematic: 440 mV (at least 100) at tt_cold | 39 | 40 | 2026-12-24 18:34 UTC |
| tt_cold | column | column_rw | met | column: met on the schematic: 0 bits (at most 0) at tt_cold | 85 | 86 | 2026-12-24 18:32 UTC |
| tt_cold | row decoder | decoder_tt | met | decoder: met on the schematic: 0 lines (at most 0) at tt_cold | 226 | 226 | 2026-12-26 00:21 UTC |
| tt_cold | control | control_tt | met | control: met on the schematic: 0 checks (at most 0) at tt_cold | 500 | 500 | 2026-12-26 00:02 UTC |
| tt_cold | replica | replica_tt | met | replica_rdet0: met on the schematic: 583.677 ps (at least 0) at tt_cold<br>replica_rdet1: met on the schematic: 582.754 ps (at least 0) at tt_cold<br>replica_bl0: met on the schematic: 0.394865 (at most 0.5) at tt_cold<br>replica_bl1: met on the schematic: 1.03644 (at least 0.5) at tt_cold | 10 | 11 | 2026-12-26 00:26 UTC |
| tt_cold | sense amp with replica | read_margin | met | sense_margin: met on the schematic: 408.783 mV (at least 150) at tt_cold | 15 | 16 | 2026-12-26 01:02 UTC |
| tt_cold | self-test controller on VDDT | bist_power_up | met | bist_power_up: met on the schematic: 0 events (at most 0) at tt_cold<br>bist_march_start: met on the schematic: 0 bits (at most 0) at tt_cold<br>vddt_ok_margin: met on the schematic: 8.66705 ns (at least 0) at tt_cold | 559 | 560 | 2026-12-26 00:45 UTC |
| tt_hot | cell | read_snm | met | cell_read_snm: met on the schematic: 135.4869 mV (at least 60) at tt_hot, 3sigma of 30 samples; 2 values from 135.49 to 176.77 | 7 | 14 | 2026-12-24 18:38 UTC |
| tt_hot | cell | hold_drv | met | cell_hold_drv: met on the schematic: 0.2484169 V (at most 0.6) at tt_hot, 3sigma of 30 samples; 2 values from 0.19554 to 0.24842 | 43 | 52 | 2026-12-24 18:35 UTC |
| tt_hot | cell | write1 | met | cell_write1: met on the schematic: 640 mV (at least 100) at tt_hot | 11 | 12 | 2026-12-24 18:34 UTC |
| tt_hot | column | column_rw | met | column: met on the schematic: 0 bits (at most 0) at tt_hot | 76 | 77 | 2026-12-24 18:32 UTC |
| tt_hot | row decoder | decoder_tt | met | decoder: met on the schematic: 0 lines (at most 0) at tt_hot | 212 | 213 | 2026-12-26 00:22 UTC |
| tt_hot | control | control_tt | MISSED (exit 1) | control: missed on the schematic: 2 checks (at most 0) at tt_hot | 457 | 458 | 2026-12-26 00:08 UTC |
| tt_hot | replica | replica_tt | met | replica_rdet0: met on the schematic: 758.127 ps (at least 0) at tt_hot<br>replica_rdet1: met on the schematic: 756.397 ps (at least 0) at tt_hot<br>replica_bl0: met on the schematic: 0.461642 (at most 0.5) at tt_hot<br>replica_bl1: met on the schematic: 1.02684 (at least 0.5) at tt_hot | 13 | 13 | 2026-12-26 00:26 UTC |
| tt_hot | sense amp with replica | read_margin | met | sense_margin: met on the schematic: 254.528 mV (at least 150) at tt_hot | 12 | 13 | 2026-12-26 01:02 UTC |
| tt_hot | self-test controller on VDDT | bist_power_up | met | bist_power_up: met on the schematic: 0 events (at most 0) at tt_hot<br>bist_march_start: met on the schematic: 0 bits (at most 0) at tt_hot<br>vddt_ok_margin: met on the schematic: 19.1083 ns (at least 0) at tt_hot | 489 | 490 | 2026-12-26 00:52 UTC |

## What each run printed

<!-- run {"bench": "read_snm", "corner": "fs_cold_lv", "result": "met", "cpu_s": 8, "wall_s": 14, "runs": 30, "runs_without_time": 0, "date": "2026-12-24 18:38 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_read_snm: met on the schematic: 117.5346 mV (at least 60) at fs_cold_lv, 3sigma of 30 samples; 2 values from 117.53 to 162.61"]} -->
### read_snm at fs_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml read_snm --corner fs_cold_lv --out build/crossings/read_snm/fs_cold_lv`, 2026-12-24 18:38 UTC, exit 0, 14 s wall, 8 ngspice CPU-s over 30 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
read_snm fs_cold_lv mismatch: snm_mv=115.79..151.38(sigma 7.51), snm_read1_mv=451.73..488.32(sigma 8.21)
row cell_read_snm, met on the schematic: 117.5346 mV (at least 60) at fs_cold_lv, 3sigma of 30 samples; 2 values from 117.53 to 162.61
Not a sign-off. Schematic of wacell; runs in build/crossings/read_snm/fs_cold_lv/spec
```

<!-- end run -->

<!-- run {"bench": "read_snm", "corner": "sf_cold_lv", "result": "met", "cpu_s": 7, "wall_s": 14, "runs": 30, "runs_without_time": 0, "date": "2026-12-24 18:38 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_read_snm: met on the schematic: 144.6783 mV (at least 60) at sf_cold_lv, 3sigma of 30 samples; 2 values from 144.68 to 193.2"]} -->
### read_snm at sf_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml read_snm --corner sf_cold_lv --out build/crossings/read_snm/sf_cold_lv`, 2026-12-24 18:38 UTC, exit 0, 14 s wall, 7 ngspice CPU-s over 30 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
read_snm sf_cold_lv mismatch: snm_mv=142.85..180.5(sigma 8.09), snm_read1_mv=487.17..521.44(sigma 7.33)
row cell_read_snm, met on the schematic: 144.6783 mV (at least 60) at sf_cold_lv, 3sigma of 30 samples; 2 values from 144.68 to 193.2
Not a sign-off. Schematic of wacell; runs in build/crossings/read_snm/sf_cold_lv/spec
```

<!-- end run -->

<!-- run {"bench": "read_snm", "corner": "ff_hot_lv", "result": "met", "cpu_s": 8, "wall_s": 14, "runs": 30, "runs_without_time": 0, "date": "2026-12-24 18:38 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_read_snm: met on the schematic: 95.20527 mV (at least 60) at ff_hot_lv, 3sigma of 30 samples; 2 values from 95.205 to 135.87"]} -->
### read_snm at ff_hot_lv: met

`signoff sim -j 1 signoff/crossings.toml read_snm --corner ff_hot_lv --out build/crossings/read_snm/ff_hot_lv`, 2026-12-24 18:38 UTC, exit 0, 14 s wall, 8 ngspice CPU-s over 30 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
read_snm ff_hot_lv mismatch: snm_mv=95.511..126.84(sigma 6.78), snm_read1_mv=392.51..430.2(sigma 7.97)
row cell_read_snm, met on the schematic: 95.20527 mV (at least 60) at ff_hot_lv, 3sigma of 30 samples; 2 values from 95.205 to 135.87
Not a sign-off. Schematic of wacell; runs in build/crossings/read_snm/ff_hot_lv/spec
```

<!-- end run -->

<!-- run {"bench": "read_snm", "corner": "ff_cold_hv", "result": "met", "cpu_s": 6, "wall_s": 12, "runs": 30, "runs_without_time": 0, "date": "2026-12-24 18:38 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_read_snm: met on the schematic: 142.2611 mV (at least 60) at ff_cold_hv, 3sigma of 30 samples; 2 values from 142.26 to 186.7"]} -->
### read_snm at ff_cold_hv: met

`signoff sim -j 1 signoff/crossings.toml read_snm --corner ff_cold_hv --out build/crossings/read_snm/ff_cold_hv`, 2026-12-24 18:38 UTC, exit 0, 12 s wall, 6 ngspice CPU-s over 30 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
read_snm ff_cold_hv mismatch: snm_mv=141.34..176.23(sigma 7.41), snm_read1_mv=519.48..558.74(sigma 8.29)
row cell_read_snm, met on the schematic: 142.2611 mV (at least 60) at ff_cold_hv, 3sigma of 30 samples; 2 values from 142.26 to 186.7
Not a sign-off. Schematic of wacell; runs in build/crossings/read_snm/ff_cold_hv/spec
```

<!-- end run -->

<!-- run {"bench": "read_snm", "corner": "ss_hot_hv", "result": "met", "cpu_s": 6, "wall_s": 12, "runs": 30, "runs_without_time": 0, "date": "2026-12-24 18:38 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_read_snm: met on the schematic: 178.6925 mV (at least 60) at ss_hot_hv, 3sigma of 30 samples; 2 values from 178.69 to 220.92"]} -->
### read_snm at ss_hot_hv: met

`signoff sim -j 1 signoff/crossings.toml read_snm --corner ss_hot_hv --out build/crossings/read_snm/ss_hot_hv`, 2026-12-24 18:38 UTC, exit 0, 12 s wall, 6 ngspice CPU-s over 30 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
read_snm ss_hot_hv mismatch: snm_mv=178.94..210.72(sigma 7.04), snm_read1_mv=509.26..547.96(sigma 8.17)
row cell_read_snm, met on the schematic: 178.6925 mV (at least 60) at ss_hot_hv, 3sigma of 30 samples; 2 values from 178.69 to 220.92
Not a sign-off. Schematic of wacell; runs in build/crossings/read_snm/ss_hot_hv/spec
```

<!-- end run -->

<!-- run {"bench": "read_snm", "corner": "tt_cold", "result": "met", "cpu_s": 6, "wall_s": 12, "runs": 30, "runs_without_time": 0, "date": "2026-12-24 18:38 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_read_snm: met on the schematic: 151.2879 mV (at least 60) at tt_cold, 3sigma of 30 samples; 2 values from 151.29 to 197.26"]} -->
### read_snm at tt_cold: met

`signoff sim -j 1 signoff/crossings.toml read_snm --corner tt_cold --out build/crossings/read_snm/tt_cold`, 2026-12-24 18:38 UTC, exit 0, 12 s wall, 6 ngspice CPU-s over 30 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
read_snm tt_cold mismatch: snm_mv=149.5..185.71(sigma 7.66), snm_read1_mv=509.18..546.07(sigma 7.99)
row cell_read_snm, met on the schematic: 151.2879 mV (at least 60) at tt_cold, 3sigma of 30 samples; 2 values from 151.29 to 197.26
Not a sign-off. Schematic of wacell; runs in build/crossings/read_snm/tt_cold/spec
```

<!-- end run -->

<!-- run {"bench": "read_snm", "corner": "tt_hot", "result": "met", "cpu_s": 7, "wall_s": 14, "runs": 30, "runs_without_time": 0, "date": "2026-12-24 18:38 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_read_snm: met on the schematic: 135.4869 mV (at least 60) at tt_hot, 3sigma of 30 samples; 2 values from 135.49 to 176.77"]} -->
### read_snm at tt_hot: met

`signoff sim -j 1 signoff/crossings.toml read_snm --corner tt_hot --out build/crossings/read_snm/tt_hot`, 2026-12-24 18:38 UTC, exit 0, 14 s wall, 7 ngspice CPU-s over 30 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
read_snm tt_hot mismatch: snm_mv=135.71..167.18(sigma 6.88), snm_read1_mv=449.44..487.64(sigma 8.07)
row cell_read_snm, met on the schematic: 135.4869 mV (at least 60) at tt_hot, 3sigma of 30 samples; 2 values from 135.49 to 176.77
Not a sign-off. Schematic of wacell; runs in build/crossings/read_snm/tt_hot/spec
```

<!-- end run -->

<!-- run {"bench": "hold_drv", "corner": "fs_cold_lv", "result": "met", "cpu_s": 38, "wall_s": 47, "runs": 30, "runs_without_time": 0, "date": "2026-12-24 18:34 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_hold_drv: met on the schematic: 0.2187116 V (at most 0.6) at fs_cold_lv, 3sigma of 30 samples; 2 values from 0.16033 to 0.21871"]} -->
### hold_drv at fs_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml hold_drv --corner fs_cold_lv --out build/crossings/hold_drv/fs_cold_lv`, 2026-12-24 18:34 UTC, exit 0, 47 s wall, 38 ngspice CPU-s over 30 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
hold_drv fs_cold_lv mismatch: drv_v=0.1724..0.20794(sigma 0.00973)
row cell_hold_drv, met on the schematic: 0.2187116 V (at most 0.6) at fs_cold_lv, 3sigma of 30 samples; 2 values from 0.16033 to 0.21871
Not a sign-off. Schematic of wacell; runs in build/crossings/hold_drv/fs_cold_lv/spec
```

<!-- end run -->

<!-- run {"bench": "hold_drv", "corner": "sf_cold_lv", "result": "met", "cpu_s": 40, "wall_s": 48, "runs": 30, "runs_without_time": 0, "date": "2026-12-24 18:34 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_hold_drv: met on the schematic: 0.1588657 V (at most 0.6) at sf_cold_lv, 3sigma of 30 samples; 2 values from 0.0983 to 0.15887"]} -->
### hold_drv at sf_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml hold_drv --corner sf_cold_lv --out build/crossings/hold_drv/sf_cold_lv`, 2026-12-24 18:34 UTC, exit 0, 48 s wall, 40 ngspice CPU-s over 30 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
hold_drv sf_cold_lv mismatch: drv_v=0.11046..0.15626(sigma 0.0101)
row cell_hold_drv, met on the schematic: 0.1588657 V (at most 0.6) at sf_cold_lv, 3sigma of 30 samples; 2 values from 0.0983 to 0.15887
Not a sign-off. Schematic of wacell; runs in build/crossings/hold_drv/sf_cold_lv/spec
```

<!-- end run -->

<!-- run {"bench": "hold_drv", "corner": "ff_hot_lv", "result": "met", "cpu_s": 41, "wall_s": 49, "runs": 30, "runs_without_time": 0, "date": "2026-12-24 18:34 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_hold_drv: met on the schematic: 0.2384723 V (at most 0.6) at ff_hot_lv, 3sigma of 30 samples; 2 values from 0.17916 to 0.23847"]} -->
### hold_drv at ff_hot_lv: met

`signoff sim -j 1 signoff/crossings.toml hold_drv --corner ff_hot_lv --out build/crossings/hold_drv/ff_hot_lv`, 2026-12-24 18:34 UTC, exit 0, 49 s wall, 41 ngspice CPU-s over 30 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
hold_drv ff_hot_lv mismatch: drv_v=0.19423..0.23525(sigma 0.00989)
row cell_hold_drv, met on the schematic: 0.2384723 V (at most 0.6) at ff_hot_lv, 3sigma of 30 samples; 2 values from 0.17916 to 0.23847
Not a sign-off. Schematic of wacell; runs in build/crossings/hold_drv/ff_hot_lv/spec
```

<!-- end run -->

<!-- run {"bench": "hold_drv", "corner": "ff_cold_hv", "result": "met", "cpu_s": 40, "wall_s": 48, "runs": 30, "runs_without_time": 0, "date": "2026-12-24 18:35 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_hold_drv: met on the schematic: 0.1497584 V (at most 0.6) at ff_cold_hv, 3sigma of 30 samples; 2 values from 0.09274 to 0.14976"]} -->
### hold_drv at ff_cold_hv: met

`signoff sim -j 1 signoff/crossings.toml hold_drv --corner ff_cold_hv --out build/crossings/hold_drv/ff_cold_hv`, 2026-12-24 18:35 UTC, exit 0, 48 s wall, 40 ngspice CPU-s over 30 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
hold_drv ff_cold_hv mismatch: drv_v=0.10459..0.14624(sigma 0.0095)
row cell_hold_drv, met on the schematic: 0.1497584 V (at most 0.6) at ff_cold_hv, 3sigma of 30 samples; 2 values from 0.09274 to 0.14976
Not a sign-off. Schematic of wacell; runs in build/crossings/hold_drv/ff_cold_hv/spec
```

<!-- end run -->

<!-- run {"bench": "hold_drv", "corner": "ss_hot_hv", "result": "met", "cpu_s": 39, "wall_s": 47, "runs": 30, "runs_without_time": 0, "date": "2026-12-24 18:35 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_hold_drv: met on the schematic: 0.2569458 V (at most 0.6) at ss_hot_hv, 3sigma of 30 samples; 2 values from 0.20681 to 0.25695"]} -->
### hold_drv at ss_hot_hv: met

`signoff sim -j 1 signoff/crossings.toml hold_drv --corner ss_hot_hv --out build/crossings/hold_drv/ss_hot_hv`, 2026-12-24 18:35 UTC, exit 0, 47 s wall, 39 ngspice CPU-s over 30 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
hold_drv ss_hot_hv mismatch: drv_v=0.21987..0.25304(sigma 0.00836)
row cell_hold_drv, met on the schematic: 0.2569458 V (at most 0.6) at ss_hot_hv, 3sigma of 30 samples; 2 values from 0.20681 to 0.25695
Not a sign-off. Schematic of wacell; runs in build/crossings/hold_drv/ss_hot_hv/spec
```

<!-- end run -->

<!-- run {"bench": "hold_drv", "corner": "tt_cold", "result": "met", "cpu_s": 43, "wall_s": 52, "runs": 30, "runs_without_time": 0, "date": "2026-12-24 18:35 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_hold_drv: met on the schematic: 0.168243 V (at most 0.6) at tt_cold, 3sigma of 30 samples; 2 values from 0.11513 to 0.16824"]} -->
### hold_drv at tt_cold: met

`signoff sim -j 1 signoff/crossings.toml hold_drv --corner tt_cold --out build/crossings/hold_drv/tt_cold`, 2026-12-24 18:35 UTC, exit 0, 52 s wall, 43 ngspice CPU-s over 30 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
hold_drv tt_cold mismatch: drv_v=0.12686..0.16285(sigma 0.00885)
row cell_hold_drv, met on the schematic: 0.168243 V (at most 0.6) at tt_cold, 3sigma of 30 samples; 2 values from 0.11513 to 0.16824
Not a sign-off. Schematic of wacell; runs in build/crossings/hold_drv/tt_cold/spec
```

<!-- end run -->

<!-- run {"bench": "hold_drv", "corner": "tt_hot", "result": "met", "cpu_s": 43, "wall_s": 52, "runs": 30, "runs_without_time": 0, "date": "2026-12-24 18:35 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_hold_drv: met on the schematic: 0.2484169 V (at most 0.6) at tt_hot, 3sigma of 30 samples; 2 values from 0.19554 to 0.24842"]} -->
### hold_drv at tt_hot: met

`signoff sim -j 1 signoff/crossings.toml hold_drv --corner tt_hot --out build/crossings/hold_drv/tt_hot`, 2026-12-24 18:35 UTC, exit 0, 52 s wall, 43 ngspice CPU-s over 30 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
hold_drv tt_hot mismatch: drv_v=0.20935..0.24402(sigma 0.00881)
row cell_hold_drv, met on the schematic: 0.2484169 V (at most 0.6) at tt_hot, 3sigma of 30 samples; 2 values from 0.19554 to 0.24842
Not a sign-off. Schematic of wacell; runs in build/crossings/hold_drv/tt_hot/spec
```

<!-- end run -->

<!-- run {"bench": "write1", "corner": "fs_cold_lv", "result": "met", "cpu_s": 41, "wall_s": 42, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:33 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_write1: met on the schematic: 245 mV (at least 100) at fs_cold_lv"]} -->
### write1 at fs_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml write1 --corner fs_cold_lv --out build/crossings/write1/fs_cold_lv`, 2026-12-24 18:33 UTC, exit 0, 42 s wall, 41 ngspice CPU-s over 1 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
write1 fs_cold_lv: tqz1=2.2599e-09, tqz2=2.2599e-09, tqz3=2.2599e-09, tqz4=2.2599e-09, tqz5=2.2599e-09, tqz6=2.2599e-09, tqz7=2.2599e-09, tqz8=2.2599e-09, tqz9=2.2599e-09, tqz10=2.2599e-09, tqz11=2.2599e-09, tqz12=2.2599e-09, tqz13=2.2599e-09, tqz14=2.2599e-09, tqz15=2.2599e-09, w0_errors=0, twl0=1.2256e-09, twazr0=3.9638e-09, t_w0_ns=1.0343, t_w0_recover_ns=-1.7038, twl=1.2256e-09, tq9=2.2371e-09, twaz=1.5506e-09, twazr=3.9638e-09, twlf=4.7806e-09, t_flip_ns=1.0115, t_wa_after_wl_ns=0.32503, t_wa_before_wlend_ns=0.81686, qmax=0.42661, q_ceiling_mv=426.61 and 3 more
row cell_write1, met on the schematic: 245 mV (at least 100) at fs_cold_lv
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_inv_4, sg13g2_nand2_2, sg13g2_and2_2, write_driver and 1 more; runs in build/crossings/write1/fs_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
w0_errors = 0
t_w0_ns = 1.03434
t_w0_recover_ns = -1.70384
t_flip_ns = 1.01154
t_wa_after_wl_ns = 0.325032
t_wa_before_wlend_ns = 0.816856
q_ceiling_mv = 426.612
overdrive_mv = 245
read0_bump_mv = 112.339
```

<!-- end run -->

<!-- run {"bench": "write1", "corner": "sf_cold_lv", "result": "met", "cpu_s": 40, "wall_s": 41, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:33 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_write1: met on the schematic: 415 mV (at least 100) at sf_cold_lv"]} -->
### write1 at sf_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml write1 --corner sf_cold_lv --out build/crossings/write1/sf_cold_lv`, 2026-12-24 18:33 UTC, exit 0, 41 s wall, 40 ngspice CPU-s over 1 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
write1 sf_cold_lv: tqz1=2.2195e-09, tqz2=2.2195e-09, tqz3=2.2195e-09, tqz4=2.2195e-09, tqz5=2.2195e-09, tqz6=2.2195e-09, tqz7=2.2195e-09, tqz8=2.2195e-09, tqz9=2.2195e-09, tqz10=2.2195e-09, tqz11=2.2195e-09, tqz12=2.2195e-09, tqz13=2.2195e-09, tqz14=2.2195e-09, tqz15=2.2195e-09, w0_errors=0, twl0=1.2002e-09, twazr0=3.9321e-09, t_w0_ns=1.0192, t_w0_recover_ns=-1.7127, twl=1.2002e-09, tq9=2.3337e-09, twaz=1.6008e-09, twazr=3.9321e-09, twlf=4.7998e-09, t_flip_ns=1.1335, t_wa_after_wl_ns=0.40062, t_wa_before_wlend_ns=0.86771, qmax=0.51801, q_ceiling_mv=518.01 and 3 more
row cell_write1, met on the schematic: 415 mV (at least 100) at sf_cold_lv
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_inv_4, sg13g2_nand2_2, sg13g2_and2_2, write_driver and 1 more; runs in build/crossings/write1/sf_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
w0_errors = 0
t_w0_ns = 1.01924
t_w0_recover_ns = -1.71265
t_flip_ns = 1.13349
t_wa_after_wl_ns = 0.400616
t_wa_before_wlend_ns = 0.867713
q_ceiling_mv = 518.006
overdrive_mv = 415
read0_bump_mv = 108.34
```

<!-- end run -->

<!-- run {"bench": "write1", "corner": "ff_hot_lv", "result": "met", "cpu_s": 11, "wall_s": 12, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:33 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_write1: met on the schematic: 640 mV (at least 100) at ff_hot_lv"]} -->
### write1 at ff_hot_lv: met

`signoff sim -j 1 signoff/crossings.toml write1 --corner ff_hot_lv --out build/crossings/write1/ff_hot_lv`, 2026-12-24 18:33 UTC, exit 0, 12 s wall, 11 ngspice CPU-s over 1 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
write1 ff_hot_lv: tqz1=3.8066e-09, tqz2=3.8066e-09, tqz3=3.8066e-09, tqz4=3.8066e-09, tqz5=3.8066e-09, tqz6=3.8066e-09, tqz7=3.8066e-09, tqz8=3.8066e-09, tqz9=3.8066e-09, tqz10=3.8066e-09, tqz11=3.8066e-09, tqz12=3.8066e-09, tqz13=3.8066e-09, tqz14=3.8066e-09, tqz15=3.8066e-09, w0_errors=0, twl0=1.1908e-09, twazr0=3.9043e-09, t_w0_ns=2.6158, t_w0_recover_ns=-0.09772, twl=1.1908e-09, tq9=2.1135e-09, twaz=1.5349e-09, twazr=3.9043e-09, twlf=4.7434e-09, t_flip_ns=0.92271, t_wa_after_wl_ns=0.34415, t_wa_before_wlend_ns=0.8391, overdrive_above_mv=640, overdrive_mv=640 and 2 more
row cell_write1, met on the schematic: 640 mV (at least 100) at ff_hot_lv
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_inv_4, sg13g2_nand2_2, sg13g2_and2_2, write_driver and 1 more; runs in build/crossings/write1/ff_hot_lv/spec
```

Figures and FAIL lines of its run.log:

```
w0_errors = 0
t_w0_ns = 2.61582
t_w0_recover_ns = -0.09772
t_flip_ns = 0.922707
t_wa_after_wl_ns = 0.344147
t_wa_before_wlend_ns = 0.839099
overdrive_above_mv = 640
overdrive_mv = 640
read0_bump_mv = 94.8794
```

<!-- end run -->

<!-- run {"bench": "write1", "corner": "ff_cold_hv", "result": "met", "cpu_s": 11, "wall_s": 12, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:34 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_write1: met on the schematic: 640 mV (at least 100) at ff_cold_hv"]} -->
### write1 at ff_cold_hv: met

`signoff sim -j 1 signoff/crossings.toml write1 --corner ff_cold_hv --out build/crossings/write1/ff_cold_hv`, 2026-12-24 18:34 UTC, exit 0, 12 s wall, 11 ngspice CPU-s over 1 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
write1 ff_cold_hv: tqz1=1.8042e-09, tqz2=1.8042e-09, tqz3=1.8042e-09, tqz4=1.8042e-09, tqz5=1.8042e-09, tqz6=1.8042e-09, tqz7=1.8042e-09, tqz8=1.8042e-09, tqz9=1.8042e-09, tqz10=1.8042e-09, tqz11=1.8042e-09, tqz12=1.8042e-09, tqz13=1.8042e-09, tqz14=1.8042e-09, tqz15=1.8042e-09, w0_errors=0, twl0=1.132e-09, twazr0=3.8455e-09, t_w0_ns=0.67217, t_w0_recover_ns=-2.0413, twl=1.132e-09, tq9=1.7925e-09, twaz=1.4354e-09, twazr=3.8455e-09, twlf=4.6685e-09, t_flip_ns=0.6605, t_wa_after_wl_ns=0.30344, t_wa_before_wlend_ns=0.82306, overdrive_above_mv=640, overdrive_mv=640 and 2 more
row cell_write1, met on the schematic: 640 mV (at least 100) at ff_cold_hv
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_inv_4, sg13g2_nand2_2, sg13g2_and2_2, write_driver and 1 more; runs in build/crossings/write1/ff_cold_hv/spec
```

Figures and FAIL lines of its run.log:

```
w0_errors = 0
t_w0_ns = 0.672168
t_w0_recover_ns = -2.04133
t_flip_ns = 0.660502
t_wa_after_wl_ns = 0.303442
t_wa_before_wlend_ns = 0.823056
overdrive_above_mv = 640
overdrive_mv = 640
read0_bump_mv = 140
```

<!-- end run -->

<!-- run {"bench": "write1", "corner": "ss_hot_hv", "result": "met", "cpu_s": 11, "wall_s": 12, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:34 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_write1: met on the schematic: 640 mV (at least 100) at ss_hot_hv"]} -->
### write1 at ss_hot_hv: met

`signoff sim -j 1 signoff/crossings.toml write1 --corner ss_hot_hv --out build/crossings/write1/ss_hot_hv`, 2026-12-24 18:34 UTC, exit 0, 12 s wall, 11 ngspice CPU-s over 1 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
write1 ss_hot_hv: tqz1=2.8318e-09, tqz2=2.8318e-09, tqz3=2.8318e-09, tqz4=2.8318e-09, tqz5=2.8318e-09, tqz6=2.8318e-09, tqz7=2.8318e-09, tqz8=2.8318e-09, tqz9=2.8318e-09, tqz10=2.8318e-09, tqz11=2.8318e-09, tqz12=2.8318e-09, tqz13=2.8318e-09, tqz14=2.8318e-09, tqz15=2.8318e-09, w0_errors=0, twl0=1.1992e-09, twazr0=3.9223e-09, t_w0_ns=1.6326, t_w0_recover_ns=-1.0905, twl=1.1992e-09, tq9=2.1225e-09, twaz=1.529e-09, twazr=3.9223e-09, twlf=4.7577e-09, t_flip_ns=0.9233, t_wa_after_wl_ns=0.32984, t_wa_before_wlend_ns=0.8354, overdrive_above_mv=640, overdrive_mv=640 and 2 more
row cell_write1, met on the schematic: 640 mV (at least 100) at ss_hot_hv
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_inv_4, sg13g2_nand2_2, sg13g2_and2_2, write_driver and 1 more; runs in build/crossings/write1/ss_hot_hv/spec
```

Figures and FAIL lines of its run.log:

```
w0_errors = 0
t_w0_ns = 1.63265
t_w0_recover_ns = -1.09049
t_flip_ns = 0.923304
t_wa_after_wl_ns = 0.329838
t_wa_before_wlend_ns = 0.835403
overdrive_above_mv = 640
overdrive_mv = 640
read0_bump_mv = 94.7963
```

<!-- end run -->

<!-- run {"bench": "write1", "corner": "tt_cold", "result": "met", "cpu_s": 39, "wall_s": 40, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:34 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_write1: met on the schematic: 440 mV (at least 100) at tt_cold"]} -->
### write1 at tt_cold: met

`signoff sim -j 1 signoff/crossings.toml write1 --corner tt_cold --out build/crossings/write1/tt_cold`, 2026-12-24 18:34 UTC, exit 0, 40 s wall, 39 ngspice CPU-s over 1 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
write1 tt_cold: tqz1=2.0117e-09, tqz2=2.0117e-09, tqz3=2.0117e-09, tqz4=2.0117e-09, tqz5=2.0117e-09, tqz6=2.0117e-09, tqz7=2.0117e-09, tqz8=2.0117e-09, tqz9=2.0117e-09, tqz10=2.0117e-09, tqz11=2.0117e-09, tqz12=2.0117e-09, tqz13=2.0117e-09, tqz14=2.0117e-09, tqz15=2.0117e-09, w0_errors=0, twl0=1.1748e-09, twazr0=3.902e-09, t_w0_ns=0.83685, t_w0_recover_ns=-1.8903, twl=1.1748e-09, tq9=2.036e-09, twaz=1.5041e-09, twazr=3.902e-09, twlf=4.7327e-09, t_flip_ns=0.86115, t_wa_after_wl_ns=0.32931, t_wa_before_wlend_ns=0.83075, qmax=0.4546, q_ceiling_mv=454.6 and 3 more
row cell_write1, met on the schematic: 440 mV (at least 100) at tt_cold
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_inv_4, sg13g2_nand2_2, sg13g2_and2_2, write_driver and 1 more; runs in build/crossings/write1/tt_cold/spec
```

Figures and FAIL lines of its run.log:

```
w0_errors = 0
t_w0_ns = 0.836852
t_w0_recover_ns = -1.89031
t_flip_ns = 0.861145
t_wa_after_wl_ns = 0.329307
t_wa_before_wlend_ns = 0.830746
q_ceiling_mv = 454.599
overdrive_mv = 440
read0_bump_mv = 118.498
```

<!-- end run -->

<!-- run {"bench": "write1", "corner": "tt_hot", "result": "met", "cpu_s": 11, "wall_s": 12, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:34 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["cell_write1: met on the schematic: 640 mV (at least 100) at tt_hot"]} -->
### write1 at tt_hot: met

`signoff sim -j 1 signoff/crossings.toml write1 --corner tt_hot --out build/crossings/write1/tt_hot`, 2026-12-24 18:34 UTC, exit 0, 12 s wall, 11 ngspice CPU-s over 1 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
write1 tt_hot: tqz1=3.8042e-09, tqz2=3.8042e-09, tqz3=3.8042e-09, tqz4=3.8042e-09, tqz5=3.8042e-09, tqz6=3.8042e-09, tqz7=3.8042e-09, tqz8=3.8042e-09, tqz9=3.8042e-09, tqz10=3.8042e-09, tqz11=3.8042e-09, tqz12=3.8042e-09, tqz13=3.8042e-09, tqz14=3.8042e-09, tqz15=3.8042e-09, w0_errors=0, twl0=1.1959e-09, twazr0=3.915e-09, t_w0_ns=2.6083, t_w0_recover_ns=-0.11073, twl=1.1959e-09, tq9=2.1149e-09, twaz=1.5281e-09, twazr=3.915e-09, twlf=4.7477e-09, t_flip_ns=0.91902, t_wa_after_wl_ns=0.33223, t_wa_before_wlend_ns=0.83271, overdrive_above_mv=640, overdrive_mv=640 and 2 more
row cell_write1, met on the schematic: 640 mV (at least 100) at tt_hot
Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_inv_4, sg13g2_nand2_2, sg13g2_and2_2, write_driver and 1 more; runs in build/crossings/write1/tt_hot/spec
```

Figures and FAIL lines of its run.log:

```
w0_errors = 0
t_w0_ns = 2.60834
t_w0_recover_ns = -0.110733
t_flip_ns = 0.919016
t_wa_after_wl_ns = 0.332226
t_wa_before_wlend_ns = 0.832715
overdrive_above_mv = 640
overdrive_mv = 640
read0_bump_mv = 93.3468
```

<!-- end run -->

<!-- run {"bench": "column_rw", "corner": "fs_cold_lv", "result": "met", "cpu_s": 80, "wall_s": 81, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:27 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp", "rows": ["column: met on the schematic: 0 bits (at most 0) at fs_cold_lv"]} -->
### column_rw at fs_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml column_rw --corner fs_cold_lv --out build/crossings/column_rw/fs_cold_lv`, 2026-12-24 18:27 UTC, exit 0, 81 s wall, 80 ngspice CPU-s over 1 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp.

```
column_rw fs_cold_lv: qa=1.08, qb=9.1727e-07, qc=1.08, qd=8.4937e-07, q_read_errors=0, errors=0, tsqr=2.0866e-10, tsqf=3.2291e-10, t_sae_q_ns=0.32291, bl0=0.13499, bl1=1.1317, bl_at_sae_mv=134.99, bl1_at_sae_mv=1131.7, twl=9.6139e-10, twaz=1.1423e-09, twazr=2.6134e-09, twlf=2.9463e-09, t_wa_after_wl_ns=0.18089, t_wa_before_wlend_ns=0.33287
row column, met on the schematic: 0 bits (at most 0) at fs_cold_lv
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_8, sg13g2_nand2_1, sg13g2_inv_4 and 7 more; runs in build/crossings/column_rw/fs_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
q_read_errors = 0
errors = 0
t_sae_q_ns = 0.322906
bl_at_sae_mv = 134.993
bl1_at_sae_mv = 1131.68
t_wa_after_wl_ns = 0.180891
t_wa_before_wlend_ns = 0.332874
```

<!-- end run -->

<!-- run {"bench": "column_rw", "corner": "sf_cold_lv", "result": "met", "cpu_s": 82, "wall_s": 83, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:29 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py", "rows": ["column: met on the schematic: 0 bits (at most 0) at sf_cold_lv"]} -->
### column_rw at sf_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml column_rw --corner sf_cold_lv --out build/crossings/column_rw/sf_cold_lv`, 2026-12-24 18:29 UTC, exit 0, 83 s wall, 82 ngspice CPU-s over 1 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py.

```
column_rw sf_cold_lv: qa=1.08, qb=9.5018e-07, qc=1.08, qd=8.8059e-07, q_read_errors=0, errors=0, tsqr=2.1393e-10, tsqf=3.2144e-10, t_sae_q_ns=0.32144, bl0=0.15785, bl1=1.1325, bl_at_sae_mv=157.85, bl1_at_sae_mv=1132.5, twl=9.5113e-10, twaz=1.2424e-09, twazr=2.533e-09, twlf=2.9495e-09, t_wa_after_wl_ns=0.29125, t_wa_before_wlend_ns=0.41643
row column, met on the schematic: 0 bits (at most 0) at sf_cold_lv
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_8, sg13g2_nand2_1, sg13g2_inv_4 and 7 more; runs in build/crossings/column_rw/sf_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
q_read_errors = 0
errors = 0
t_sae_q_ns = 0.321444
bl_at_sae_mv = 157.852
bl1_at_sae_mv = 1132.49
t_wa_after_wl_ns = 0.29125
t_wa_before_wlend_ns = 0.416434
```

<!-- end run -->

<!-- run {"bench": "column_rw", "corner": "ff_hot_lv", "result": "met", "cpu_s": 78, "wall_s": 79, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:30 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py", "rows": ["column: met on the schematic: 0 bits (at most 0) at ff_hot_lv"]} -->
### column_rw at ff_hot_lv: met

`signoff sim -j 1 signoff/crossings.toml column_rw --corner ff_hot_lv --out build/crossings/column_rw/ff_hot_lv`, 2026-12-24 18:30 UTC, exit 0, 79 s wall, 78 ngspice CPU-s over 1 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py.

```
column_rw ff_hot_lv: qa=1.08, qb=2.5543e-05, qc=1.08, qd=2.5425e-05, q_read_errors=0, errors=0, tsqr=1.6953e-10, tsqf=2.7286e-10, t_sae_q_ns=0.27286, bl0=0.28063, bl1=1.1196, bl_at_sae_mv=280.63, bl1_at_sae_mv=1119.6, twl=9.2328e-10, twaz=1.1903e-09, twazr=2.4871e-09, twlf=2.8876e-09, t_wa_after_wl_ns=0.26697, t_wa_before_wlend_ns=0.40045
row column, met on the schematic: 0 bits (at most 0) at ff_hot_lv
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_8, sg13g2_nand2_1, sg13g2_inv_4 and 7 more; runs in build/crossings/column_rw/ff_hot_lv/spec
```

Figures and FAIL lines of its run.log:

```
q_read_errors = 0
errors = 0
t_sae_q_ns = 0.272863
bl_at_sae_mv = 280.626
bl1_at_sae_mv = 1119.59
t_wa_after_wl_ns = 0.266974
t_wa_before_wlend_ns = 0.400451
```

<!-- end run -->

<!-- run {"bench": "column_rw", "corner": "ff_cold_hv", "result": "met", "cpu_s": 91, "wall_s": 92, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:30 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py", "rows": ["column: met on the schematic: 0 bits (at most 0) at ff_cold_hv"]} -->
### column_rw at ff_cold_hv: met

`signoff sim -j 1 signoff/crossings.toml column_rw --corner ff_cold_hv --out build/crossings/column_rw/ff_cold_hv`, 2026-12-24 18:30 UTC, exit 0, 92 s wall, 91 ngspice CPU-s over 1 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py.

```
column_rw ff_cold_hv: qa=1.32, qb=7.1418e-07, qc=1.32, qd=6.6762e-07, q_read_errors=0, errors=0, tsqr=1.0828e-10, tsqf=1.6041e-10, t_sae_q_ns=0.16041, bl0=0.019432, bl1=1.3883, bl_at_sae_mv=19.432, bl1_at_sae_mv=1388.3, twl=8.1381e-10, twaz=1.0271e-09, twazr=2.3963e-09, twlf=2.7997e-09, t_wa_after_wl_ns=0.21328, t_wa_before_wlend_ns=0.40336
row column, met on the schematic: 0 bits (at most 0) at ff_cold_hv
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_8, sg13g2_nand2_1, sg13g2_inv_4 and 7 more; runs in build/crossings/column_rw/ff_cold_hv/spec
```

Figures and FAIL lines of its run.log:

```
q_read_errors = 0
errors = 0
t_sae_q_ns = 0.16041
bl_at_sae_mv = 19.4316
bl1_at_sae_mv = 1388.35
t_wa_after_wl_ns = 0.213283
t_wa_before_wlend_ns = 0.40336
```

<!-- end run -->

<!-- run {"bench": "column_rw", "corner": "ss_hot_hv", "result": "met", "cpu_s": 86, "wall_s": 87, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:31 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["column: met on the schematic: 0 bits (at most 0) at ss_hot_hv"]} -->
### column_rw at ss_hot_hv: met

`signoff sim -j 1 signoff/crossings.toml column_rw --corner ss_hot_hv --out build/crossings/column_rw/ss_hot_hv`, 2026-12-24 18:31 UTC, exit 0, 87 s wall, 86 ngspice CPU-s over 1 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
column_rw ss_hot_hv: qa=1.32, qb=2.0232e-06, qc=1.32, qd=1.9308e-06, q_read_errors=0, errors=0, tsqr=1.8737e-10, tsqf=2.9177e-10, t_sae_q_ns=0.29177, bl0=0.34776, bl1=1.3759, bl_at_sae_mv=347.76, bl1_at_sae_mv=1375.9, twl=9.198e-10, twaz=1.163e-09, twazr=2.5275e-09, twlf=2.9057e-09, t_wa_after_wl_ns=0.24325, t_wa_before_wlend_ns=0.37821
row column, met on the schematic: 0 bits (at most 0) at ss_hot_hv
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_8, sg13g2_nand2_1, sg13g2_inv_4 and 7 more; runs in build/crossings/column_rw/ss_hot_hv/spec
```

Figures and FAIL lines of its run.log:

```
q_read_errors = 0
errors = 0
t_sae_q_ns = 0.291767
bl_at_sae_mv = 347.763
bl1_at_sae_mv = 1375.91
t_wa_after_wl_ns = 0.243247
t_wa_before_wlend_ns = 0.378207
```

<!-- end run -->

<!-- run {"bench": "column_rw", "corner": "tt_cold", "result": "met", "cpu_s": 85, "wall_s": 86, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:32 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["column: met on the schematic: 0 bits (at most 0) at tt_cold"]} -->
### column_rw at tt_cold: met

`signoff sim -j 1 signoff/crossings.toml column_rw --corner tt_cold --out build/crossings/column_rw/tt_cold`, 2026-12-24 18:32 UTC, exit 0, 86 s wall, 85 ngspice CPU-s over 1 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
column_rw tt_cold: qa=1.2, qb=7.567e-07, qc=1.2, qd=7.0147e-07, q_read_errors=0, errors=0, tsqr=1.6199e-10, tsqf=2.4605e-10, t_sae_q_ns=0.24605, bl0=0.054885, bl1=1.2583, bl_at_sae_mv=54.886, bl1_at_sae_mv=1258.3, twl=8.8498e-10, twaz=1.1052e-09, twazr=2.4983e-09, twlf=2.8789e-09, t_wa_after_wl_ns=0.22027, t_wa_before_wlend_ns=0.38056
row column, met on the schematic: 0 bits (at most 0) at tt_cold
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_8, sg13g2_nand2_1, sg13g2_inv_4 and 7 more; runs in build/crossings/column_rw/tt_cold/spec
```

Figures and FAIL lines of its run.log:

```
q_read_errors = 0
errors = 0
t_sae_q_ns = 0.246053
bl_at_sae_mv = 54.8855
bl1_at_sae_mv = 1258.31
t_wa_after_wl_ns = 0.22027
t_wa_before_wlend_ns = 0.380561
```

<!-- end run -->

<!-- run {"bench": "column_rw", "corner": "tt_hot", "result": "met", "cpu_s": 76, "wall_s": 77, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:32 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp", "rows": ["column: met on the schematic: 0 bits (at most 0) at tt_hot"]} -->
### column_rw at tt_hot: met

`signoff sim -j 1 signoff/crossings.toml column_rw --corner tt_hot --out build/crossings/column_rw/tt_hot`, 2026-12-24 18:32 UTC, exit 0, 77 s wall, 76 ngspice CPU-s over 1 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp; ?? benches/gen_pin_timing.py; ?? benches/pin_timing.sp.

```
column_rw tt_hot: qa=1.2, qb=5.9532e-06, qc=1.2, qd=5.8461e-06, q_read_errors=0, errors=0, tsqr=1.762e-10, tsqf=2.827e-10, t_sae_q_ns=0.2827, bl0=0.31325, bl1=1.2512, bl_at_sae_mv=313.25, bl1_at_sae_mv=1251.2, twl=9.198e-10, twaz=1.169e-09, twazr=2.5127e-09, twlf=2.8955e-09, t_wa_after_wl_ns=0.24919, t_wa_before_wlend_ns=0.38277
row column, met on the schematic: 0 bits (at most 0) at tt_hot
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_8, sg13g2_nand2_1, sg13g2_inv_4 and 7 more; runs in build/crossings/column_rw/tt_hot/spec
```

Figures and FAIL lines of its run.log:

```
q_read_errors = 0
errors = 0
t_sae_q_ns = 0.282702
bl_at_sae_mv = 313.251
bl1_at_sae_mv = 1251.16
t_wa_after_wl_ns = 0.249193
t_wa_before_wlend_ns = 0.382765
```

<!-- end run -->

<!-- run {"bench": "decoder_tt", "corner": "fs_cold_lv", "result": "met", "cpu_s": 212, "wall_s": 213, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:10 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["decoder: met on the schematic: 0 lines (at most 0) at fs_cold_lv"]} -->
### decoder_tt at fs_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml decoder_tt --corner fs_cold_lv --out build/crossings/decoder_tt/fs_cold_lv`, 2026-12-26 00:10 UTC, exit 0, 213 s wall, 212 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
decoder_tt fs_cold_lv: wmax=0.00075967..1.1096, zmin=-0.0080053..1.08, te=1.2103e-09..1.2521e-07, tw9=1.7369e-09..1.2574e-07, tw1=1.3764e-09..1.2537e-07, ta=1.3629e-09..1.2136e-07, tz=1.924e-09..1.2193e-07, twlf=7.0331e-10, twazr=5.6135e-10, errors=0, lines_checked=1024, t_wl_ps=527.7, t_wl_rise_ps=361.23, t_waz_ps=567.4, t_wl_fall_ps=703.32, t_waz_rise_ps=561.35, iidle=-2.9799e-09, i_idle_na=2.9799
row decoder, met on the schematic: 0 lines (at most 0) at fs_cold_lv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, row_decoder; runs in build/crossings/decoder_tt/fs_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
errors = 0
lines_checked = 1024
t_wl_ps = 527.7
t_wl_rise_ps = 361.23
t_waz_ps = 567.4
t_wl_fall_ps = 703.315
t_waz_rise_ps = 561.35
i_idle_na = 2.97988
```

<!-- end run -->

<!-- run {"bench": "decoder_tt", "corner": "sf_cold_lv", "result": "met", "cpu_s": 238, "wall_s": 238, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:13 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["decoder: met on the schematic: 0 lines (at most 0) at sf_cold_lv"]} -->
### decoder_tt at sf_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml decoder_tt --corner sf_cold_lv --out build/crossings/decoder_tt/sf_cold_lv`, 2026-12-26 00:13 UTC, exit 0, 238 s wall, 238 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
decoder_tt sf_cold_lv: wmax=0.00052303..1.1141, zmin=-0.0071337..1.08, te=1.198e-09..1.252e-07, tw9=1.6747e-09..1.2567e-07, tw1=1.3672e-09..1.2537e-07, ta=1.3606e-09..1.2136e-07, tz=1.9402e-09..1.2195e-07, twlf=7.4574e-10, twazr=5.1007e-10, errors=0, lines_checked=1024, t_wl_ps=477.6, t_wl_rise_ps=308.1, t_waz_ps=586.1, t_wl_fall_ps=745.74, t_waz_rise_ps=510.07, iidle=-5.0006e-09, i_idle_na=5.0005
row decoder, met on the schematic: 0 lines (at most 0) at sf_cold_lv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, row_decoder; runs in build/crossings/decoder_tt/sf_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
errors = 0
lines_checked = 1024
t_wl_ps = 477.6
t_wl_rise_ps = 308.1
t_waz_ps = 586.1
t_wl_fall_ps = 745.739
t_waz_rise_ps = 510.073
i_idle_na = 5.00055
```

<!-- end run -->

<!-- run {"bench": "decoder_tt", "corner": "ff_hot_lv", "result": "met", "cpu_s": 208, "wall_s": 209, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:15 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["decoder: met on the schematic: 0 lines (at most 0) at ff_hot_lv"]} -->
### decoder_tt at ff_hot_lv: met

`signoff sim -j 1 signoff/crossings.toml decoder_tt --corner ff_hot_lv --out build/crossings/decoder_tt/ff_hot_lv`, 2026-12-26 00:15 UTC, exit 0, 209 s wall, 208 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
decoder_tt ff_hot_lv: wmax=0.00062338..1.1048, zmin=-0.0049622..1.08, te=1.1716e-09..1.2517e-07, tw9=1.6951e-09..1.257e-07, tw1=1.3103e-09..1.2531e-07, ta=1.3368e-09..1.2134e-07, tz=1.8314e-09..1.2184e-07, twlf=7.0933e-10, twazr=4.6811e-10, errors=0, lines_checked=1024, t_wl_ps=528.69, t_wl_rise_ps=387.76, t_waz_ps=502.59, t_wl_fall_ps=709.33, t_waz_rise_ps=468.11, iidle=-1.0919e-06, i_idle_na=1091.9
row decoder, met on the schematic: 0 lines (at most 0) at ff_hot_lv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, row_decoder; runs in build/crossings/decoder_tt/ff_hot_lv/spec
```

Figures and FAIL lines of its run.log:

```
errors = 0
lines_checked = 1024
t_wl_ps = 528.69
t_wl_rise_ps = 387.76
t_waz_ps = 502.59
t_wl_fall_ps = 709.327
t_waz_rise_ps = 468.106
i_idle_na = 1091.88
```

<!-- end run -->

<!-- run {"bench": "decoder_tt", "corner": "ff_cold_hv", "result": "met", "cpu_s": 235, "wall_s": 236, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:17 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["decoder: met on the schematic: 0 lines (at most 0) at ff_cold_hv"]} -->
### decoder_tt at ff_cold_hv: met

`signoff sim -j 1 signoff/crossings.toml decoder_tt --corner ff_cold_hv --out build/crossings/decoder_tt/ff_cold_hv`, 2026-12-26 00:17 UTC, exit 0, 236 s wall, 235 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
decoder_tt ff_cold_hv: wmax=0.0008403..1.353, zmin=-0.007323..1.32, te=1.1264e-09..1.2513e-07, tw9=1.4576e-09..1.2546e-07, tw1=1.2129e-09..1.2521e-07, ta=1.3029e-09..1.213e-07, tz=1.5542e-09..1.2156e-07, twlf=4.4428e-10, twazr=3.1176e-10, errors=0, lines_checked=1024, t_wl_ps=332.4, t_wl_rise_ps=245.7, t_waz_ps=254.8, t_wl_fall_ps=444.28, t_waz_rise_ps=311.76, iidle=-2.3587e-08, i_idle_na=23.587
row decoder, met on the schematic: 0 lines (at most 0) at ff_cold_hv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, row_decoder; runs in build/crossings/decoder_tt/ff_cold_hv/spec
```

Figures and FAIL lines of its run.log:

```
errors = 0
lines_checked = 1024
t_wl_ps = 332.4
t_wl_rise_ps = 245.7
t_waz_ps = 254.8
t_wl_fall_ps = 444.277
t_waz_rise_ps = 311.764
i_idle_na = 23.5865
```

<!-- end run -->

<!-- run {"bench": "decoder_tt", "corner": "ss_hot_hv", "result": "met", "cpu_s": 212, "wall_s": 213, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:19 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["decoder: met on the schematic: 0 lines (at most 0) at ss_hot_hv"]} -->
### decoder_tt at ss_hot_hv: met

`signoff sim -j 1 signoff/crossings.toml decoder_tt --corner ss_hot_hv --out build/crossings/decoder_tt/ss_hot_hv`, 2026-12-26 00:19 UTC, exit 0, 213 s wall, 212 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
decoder_tt ss_hot_hv: wmax=0.00066401..1.3501, zmin=-0.0062785..1.32, te=1.1858e-09..1.2518e-07, tw9=1.6705e-09..1.2567e-07, tw1=1.3163e-09..1.2532e-07, ta=1.3475e-09..1.2135e-07, tz=1.8177e-09..1.2183e-07, twlf=7.0434e-10, twazr=5.086e-10, errors=0, lines_checked=1024, t_wl_ps=489, t_wl_rise_ps=356.93, t_waz_ps=478.7, t_wl_fall_ps=704.34, t_waz_rise_ps=508.6, iidle=-7.8306e-08, i_idle_na=78.306
row decoder, met on the schematic: 0 lines (at most 0) at ss_hot_hv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, row_decoder; runs in build/crossings/decoder_tt/ss_hot_hv/spec
```

Figures and FAIL lines of its run.log:

```
errors = 0
lines_checked = 1024
t_wl_ps = 489
t_wl_rise_ps = 356.933
t_waz_ps = 478.7
t_wl_fall_ps = 704.344
t_waz_rise_ps = 508.598
i_idle_na = 78.3062
```

<!-- end run -->

<!-- run {"bench": "decoder_tt", "corner": "tt_cold", "result": "met", "cpu_s": 226, "wall_s": 226, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:21 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["decoder: met on the schematic: 0 lines (at most 0) at tt_cold"]} -->
### decoder_tt at tt_cold: met

`signoff sim -j 1 signoff/crossings.toml decoder_tt --corner tt_cold --out build/crossings/decoder_tt/tt_cold`, 2026-12-26 00:21 UTC, exit 0, 226 s wall, 226 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
decoder_tt tt_cold: wmax=0.0007256..1.2333, zmin=-0.0079394..1.2, te=1.1686e-09..1.2517e-07, tw9=1.5844e-09..1.2558e-07, tw1=1.2966e-09..1.253e-07, ta=1.3345e-09..1.2133e-07, tz=1.744e-09..1.2175e-07, twlf=5.8624e-10, twazr=4.3432e-10, errors=0, lines_checked=1024, t_wl_ps=417.13, t_wl_rise_ps=288.87, t_waz_ps=415.5, t_wl_fall_ps=586.24, t_waz_rise_ps=434.32, iidle=-5.0307e-09, i_idle_na=5.0307
row decoder, met on the schematic: 0 lines (at most 0) at tt_cold
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, row_decoder; runs in build/crossings/decoder_tt/tt_cold/spec
```

Figures and FAIL lines of its run.log:

```
errors = 0
lines_checked = 1024
t_wl_ps = 417.13
t_wl_rise_ps = 288.87
t_waz_ps = 415.5
t_wl_fall_ps = 586.24
t_waz_rise_ps = 434.324
i_idle_na = 5.03073
```

<!-- end run -->

<!-- run {"bench": "decoder_tt", "corner": "tt_hot", "result": "met", "cpu_s": 212, "wall_s": 213, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:22 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["decoder: met on the schematic: 0 lines (at most 0) at tt_hot"]} -->
### decoder_tt at tt_hot: met

`signoff sim -j 1 signoff/crossings.toml decoder_tt --corner tt_hot --out build/crossings/decoder_tt/tt_hot`, 2026-12-26 00:22 UTC, exit 0, 213 s wall, 212 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
decoder_tt tt_hot: wmax=0.00067696..1.2274, zmin=-0.0058418..1.2, te=1.1785e-09..1.2518e-07, tw9=1.6849e-09..1.2569e-07, tw1=1.3121e-09..1.2531e-07, ta=1.3409e-09..1.2134e-07, tz=1.8198e-09..1.2183e-07, twlf=6.9349e-10, twazr=4.9128e-10, errors=0, lines_checked=1024, t_wl_ps=511.37, t_wl_rise_ps=375.9, t_waz_ps=487.62, t_wl_fall_ps=693.49, t_waz_rise_ps=491.28, iidle=-2.9031e-07, i_idle_na=290.31
row decoder, met on the schematic: 0 lines (at most 0) at tt_hot
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, row_decoder; runs in build/crossings/decoder_tt/tt_hot/spec
```

Figures and FAIL lines of its run.log:

```
errors = 0
lines_checked = 1024
t_wl_ps = 511.37
t_wl_rise_ps = 375.9
t_waz_ps = 487.62
t_wl_fall_ps = 693.494
t_waz_rise_ps = 491.284
i_idle_na = 290.313
```

<!-- end run -->

<!-- run {"bench": "control_tt", "corner": "fs_cold_lv", "result": "MISSED (exit 1)", "cpu_s": 464, "wall_s": 464, "runs": 1, "runs_without_time": 0, "date": "2026-12-25 23:45 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["control: missed on the schematic: 2 checks (at most 0) at fs_cold_lv"]} -->
### control_tt at fs_cold_lv: MISSED (exit 1)

`signoff sim -j 1 signoff/crossings.toml control_tt --corner fs_cold_lv --out build/crossings/control_tt/fs_cold_lv`, 2026-12-25 23:45 UTC, exit 1, 464 s wall, 464 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
control_tt fs_cold_lv: tck1=1.02e-08, gck1=1.0446e-08, fck1=1.0495e-08, we_r1=1.1456e-08, we_f1=1.5791e-08, wl_r1=1.1916e-08, wl_f1=1.5092e-08, wa_r1=1.2208e-08, wa_f1=1.4496e-08, go_f1=1.5456e-08, w1_sae=0.0061726, w1_rwl=2.6727e-06, pre_r1=1.1105e-08, pre_f1=1.6237e-08, tck2=2.0199e-08, pre_f2=2.5987e-08, pre_r2=2.1102e-08, wl_r2=2.1424e-08, wl_f2=2.2561e-08, rwl_r2=2.138e-08, rwl_f2=2.3328e-08, rdet_r2=2.2063e-08, sae_r2=2.2249e-08, sae_f2=2.3322e-08, go_f2=2.5442e-08, r2_we=0.0057163, r2_wa=0.00048959, a3_wa=0.00075977, a3_wl=1.1096, a3_we=1.1083 and 81 more
row control, missed on the schematic: 2 checks (at most 0) at fs_cold_lv
Not a sign-off. Schematic of sg13g2_or2_1, sg13g2_buf_4, sg13g2_buf_2, sg13g2_buf_1, control and 7 more; runs in build/crossings/control_tt/fs_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
FAIL SAE width
FAIL WLEN not ended right after SAE, or RWLEN ended before SAE
t_clk_gclk_ns = 0.24655
t_clk_fck_ns = 0.29551
t_clk_pre_ns = 0.90284
t_sae_pre_end_ns = 2.66582
t_pre_we_write_ns = 0.3514
t_we_pre_end_ns = 0.44603
t_pre_wl_gap_ns = 0.32186
t_clk_wlen_ns = 1.2247
t_rwl_wl_skew_ns = -0.04371
t_rwl_rdet_ns = 0.68273
t_rdet_sae_ns = 0.18616
t_clk_sae_ns = 2.04988
t_sae_width_ns = 1.07225
t_sae_wl_off_ns = 0.31134
t_clk_done_read_ns = 5.2424
t_clk_we_ns = 1.25617
t_clk_wlen_write_ns = 1.71592
t_wl_write_ns = 3.17619
t_wa_width_ns = 2.28765
t_wa_lead_ns = 0.29252
t_wa_tail_ns = 0.59602
t_we_lead_ns = 0.45975
t_we_lag_ns = 0.69928
t_clk_done_write_ns = 5.25638
t_wl_write_sleep_ns = 3.17288
t_wa_width_sleep_ns = 2.29281
t_gclk_min_ns = 4.94808
t_fck_min_ns = 4.92967
en_clk_max_mv = 1.19793
sleep_bump_mv = 51.8825
q_seq_pc = 13.633
n_gclk = 9
n_fck = 7
n_runt = 0
n_toggle_sleep = 0
i_leak_stopped_na = 5.27753
i_leak_na = 3.57564
n_toggle_standby = 0
errors = 2
```

<!-- end run -->

<!-- run {"bench": "control_tt", "corner": "sf_cold_lv", "result": "MISSED (exit 1)", "cpu_s": 451, "wall_s": 452, "runs": 1, "runs_without_time": 0, "date": "2026-12-25 23:45 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["control: missed on the schematic: 2 checks (at most 0) at sf_cold_lv"]} -->
### control_tt at sf_cold_lv: MISSED (exit 1)

`signoff sim -j 1 signoff/crossings.toml control_tt --corner sf_cold_lv --out build/crossings/control_tt/sf_cold_lv`, 2026-12-25 23:45 UTC, exit 1, 452 s wall, 451 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
control_tt sf_cold_lv: tck1=1.0207e-08, gck1=1.0444e-08, fck1=1.0516e-08, we_r1=1.146e-08, we_f1=1.5878e-08, wl_r1=1.1938e-08, wl_f1=1.5186e-08, wa_r1=1.2247e-08, wa_f1=1.4572e-08, go_f1=1.5545e-08, w1_sae=0.0076045, w1_rwl=1.8428e-06, pre_r1=1.1108e-08, pre_f1=1.6306e-08, tck2=2.0207e-08, pre_f2=2.604e-08, pre_r2=2.1102e-08, wl_r2=2.1421e-08, wl_f2=2.2568e-08, rwl_r2=2.1376e-08, rwl_f2=2.3348e-08, rdet_r2=2.2065e-08, sae_r2=2.224e-08, sae_f2=2.3336e-08, go_f2=2.5523e-08, r2_we=0.0071987, r2_wa=0.00042834, a3_wa=0.00090375, a3_wl=1.1089, a3_we=1.1104 and 81 more
row control, missed on the schematic: 2 checks (at most 0) at sf_cold_lv
Not a sign-off. Schematic of sg13g2_or2_1, sg13g2_buf_4, sg13g2_buf_2, sg13g2_buf_1, control and 7 more; runs in build/crossings/control_tt/sf_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
FAIL SAE width
FAIL WLEN not ended right after SAE, or RWLEN ended before SAE
t_clk_gclk_ns = 0.23682
t_clk_fck_ns = 0.30873
t_clk_pre_ns = 0.89545
t_sae_pre_end_ns = 2.70398
t_pre_we_write_ns = 0.35239
t_we_pre_end_ns = 0.42774
t_pre_wl_gap_ns = 0.31865
t_clk_wlen_ns = 1.2141
t_rwl_wl_skew_ns = -0.04503
t_rwl_rdet_ns = 0.6887
t_rdet_sae_ns = 0.17541
t_clk_sae_ns = 2.03318
t_sae_width_ns = 1.09585
t_sae_wl_off_ns = 0.3283
t_clk_done_read_ns = 5.31571
t_clk_we_ns = 1.25311
t_clk_wlen_write_ns = 1.73097
t_wl_write_ns = 3.24811
t_wa_width_ns = 2.3247
t_wa_lead_ns = 0.30882
t_wa_tail_ns = 0.61459
t_we_lead_ns = 0.47786
t_we_lag_ns = 0.6918
t_clk_done_write_ns = 5.33725
t_wl_write_sleep_ns = 3.23824
t_wa_width_sleep_ns = 2.31772
t_gclk_min_ns = 4.92616
t_fck_min_ns = 4.88056
en_clk_max_mv = 1.26666
sleep_bump_mv = 48.7578
q_seq_pc = 13.8581
n_gclk = 9
n_fck = 7
n_runt = 0
n_toggle_sleep = 0
i_leak_stopped_na = 5.08631
i_leak_na = 15.0651
n_toggle_standby = 0
errors = 2
```

<!-- end run -->

<!-- run {"bench": "control_tt", "corner": "ff_hot_lv", "result": "MISSED (exit 1)", "cpu_s": 433, "wall_s": 434, "runs": 1, "runs_without_time": 0, "date": "2026-12-25 23:53 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["control: missed on the schematic: 2 checks (at most 0) at ff_hot_lv"]} -->
### control_tt at ff_hot_lv: MISSED (exit 1)

`signoff sim -j 1 signoff/crossings.toml control_tt --corner ff_hot_lv --out build/crossings/control_tt/ff_hot_lv`, 2026-12-25 23:53 UTC, exit 1, 434 s wall, 433 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
control_tt ff_hot_lv: tck1=1.0171e-08, gck1=1.036e-08, fck1=1.042e-08, we_r1=1.1169e-08, we_f1=1.5456e-08, wl_r1=1.1658e-08, wl_f1=1.491e-08, wa_r1=1.1903e-08, wa_f1=1.4309e-08, go_f1=1.5186e-08, w1_sae=0.0096614, w1_rwl=2.1113e-05, pre_r1=1.0888e-08, pre_f1=1.579e-08, tck2=2.0171e-08, pre_f2=2.5603e-08, pre_r2=2.0888e-08, wl_r2=2.1143e-08, wl_f2=2.2162e-08, rwl_r2=2.1106e-08, rwl_f2=2.3007e-08, rdet_r2=2.1763e-08, sae_r2=2.1907e-08, sae_f2=2.3003e-08, go_f2=2.5184e-08, r2_we=0.0092611, r2_wa=0.0005041, a3_wa=0.00097708, a3_wl=1.098, a3_we=1.1009 and 81 more
row control, missed on the schematic: 2 checks (at most 0) at ff_hot_lv
Not a sign-off. Schematic of sg13g2_or2_1, sg13g2_buf_4, sg13g2_buf_2, sg13g2_buf_1, control and 7 more; runs in build/crossings/control_tt/ff_hot_lv/spec
```

Figures and FAIL lines of its run.log:

```
FAIL SAE width
t_clk_gclk_ns = 0.18935
t_clk_fck_ns = 0.24955
t_clk_pre_ns = 0.71782
t_sae_pre_end_ns = 2.59916
t_pre_we_write_ns = 0.28155
t_we_pre_end_ns = 0.33463
t_pre_wl_gap_ns = 0.25475
t_clk_wlen_ns = 0.97257
t_rwl_wl_skew_ns = -0.0376
t_rwl_rdet_ns = 0.65732
t_rdet_sae_ns = 0.14449
t_clk_sae_ns = 1.73678
t_sae_width_ns = 1.09602
t_sae_wl_off_ns = 0.25489
t_clk_done_read_ns = 5.01291
t_clk_we_ns = 0.99848
t_clk_wlen_write_ns = 1.48745
t_wl_write_ns = 3.25165
t_wa_width_ns = 2.40617
t_wa_lead_ns = 0.24488
t_wa_tail_ns = 0.6006
t_we_lead_ns = 0.48897
t_we_lag_ns = 0.54612
t_clk_done_write_ns = 5.01508
t_wl_write_sleep_ns = 3.25139
t_wa_width_sleep_ns = 2.40697
t_gclk_min_ns = 4.94408
t_fck_min_ns = 4.90997
en_clk_max_mv = 1.83097
sleep_bump_mv = 49.1702
q_seq_pc = 14.9398
n_gclk = 9
n_fck = 7
n_runt = 0
n_toggle_sleep = 0
FAIL control leakage in SLEEP above the 40 nA share of its group
i_leak_stopped_na = 3765.58
i_leak_na = 3808.68
n_toggle_standby = 0
errors = 2
```

<!-- end run -->

<!-- run {"bench": "control_tt", "corner": "ff_cold_hv", "result": "MISSED (exit 1)", "cpu_s": 523, "wall_s": 524, "runs": 1, "runs_without_time": 0, "date": "2026-12-25 23:53 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["control: missed on the schematic: 1 checks (at most 0) at ff_cold_hv"]} -->
### control_tt at ff_cold_hv: MISSED (exit 1)

`signoff sim -j 1 signoff/crossings.toml control_tt --corner ff_cold_hv --out build/crossings/control_tt/ff_cold_hv`, 2026-12-25 23:53 UTC, exit 1, 524 s wall, 523 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
control_tt ff_cold_hv: tck1=1.0125e-08, gck1=1.0249e-08, fck1=1.0285e-08, we_r1=1.0778e-08, we_f1=1.335e-08, wl_r1=1.1062e-08, wl_f1=1.2989e-08, wa_r1=1.1219e-08, wa_f1=1.2632e-08, go_f1=1.3172e-08, w1_sae=0.011303, w1_rwl=3.5831e-06, pre_r1=1.0595e-08, pre_f1=1.3572e-08, tck2=2.0125e-08, pre_f2=2.3443e-08, pre_r2=2.0594e-08, wl_r2=2.076e-08, wl_f2=2.1392e-08, rwl_r2=2.0735e-08, rwl_f2=2.188e-08, rdet_r2=2.1132e-08, sae_r2=2.1228e-08, sae_f2=2.1879e-08, go_f2=2.3166e-08, r2_we=0.010409, r2_wa=0.00062915, a3_wa=0.0012361, a3_wl=1.348, a3_we=1.3502 and 81 more
row control, missed on the schematic: 1 checks (at most 0) at ff_cold_hv
Not a sign-off. Schematic of sg13g2_or2_1, sg13g2_buf_4, sg13g2_buf_2, sg13g2_buf_1, control and 7 more; runs in build/crossings/control_tt/ff_cold_hv/spec
```

Figures and FAIL lines of its run.log:

```
t_clk_gclk_ns = 0.12443
t_clk_fck_ns = 0.16016
t_clk_pre_ns = 0.46924
t_sae_pre_end_ns = 1.5639
t_pre_we_write_ns = 0.18303
t_we_pre_end_ns = 0.22201
t_pre_wl_gap_ns = 0.16569
t_clk_wlen_ns = 0.63493
t_rwl_wl_skew_ns = -0.0245
t_rwl_rdet_ns = 0.39686
t_rdet_sae_ns = 0.09544
t_clk_sae_ns = 1.10273
t_sae_width_ns = 0.65114
t_sae_wl_off_ns = 0.16414
t_clk_done_read_ns = 3.04123
t_clk_we_ns = 0.65359
t_clk_wlen_write_ns = 0.93701
t_wl_write_ns = 1.92729
t_wa_width_ns = 1.41304
t_wa_lead_ns = 0.15686
t_wa_tail_ns = 0.35739
t_we_lead_ns = 0.28342
t_we_lag_ns = 0.36039
t_clk_done_write_ns = 3.04685
t_wl_write_sleep_ns = 1.92577
t_wa_width_sleep_ns = 1.41511
t_gclk_min_ns = 4.96583
t_fck_min_ns = 4.94766
en_clk_max_mv = 2.06855
sleep_bump_mv = 67.3854
q_seq_pc = 17.5144
n_gclk = 9
n_fck = 7
n_runt = 0
n_toggle_sleep = 0
FAIL control leakage in SLEEP above the 40 nA share of its group
i_leak_stopped_na = 43.9096
i_leak_na = 63.7116
n_toggle_standby = 0
errors = 1
```

<!-- end run -->

<!-- run {"bench": "control_tt", "corner": "ss_hot_hv", "result": "MISSED (exit 1)", "cpu_s": 468, "wall_s": 469, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:00 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["control: missed on the schematic: 2 checks (at most 0) at ss_hot_hv"]} -->
### control_tt at ss_hot_hv: MISSED (exit 1)

`signoff sim -j 1 signoff/crossings.toml control_tt --corner ss_hot_hv --out build/crossings/control_tt/ss_hot_hv`, 2026-12-26 00:00 UTC, exit 1, 469 s wall, 468 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
control_tt ss_hot_hv: tck1=1.0178e-08, gck1=1.038e-08, fck1=1.0418e-08, we_r1=1.1198e-08, we_f1=1.5441e-08, wl_r1=1.1667e-08, wl_f1=1.4863e-08, wa_r1=1.1896e-08, wa_f1=1.4276e-08, go_f1=1.5155e-08, w1_sae=0.0094677, w1_rwl=3.2043e-06, pre_r1=1.0912e-08, pre_f1=1.5797e-08, tck2=2.0178e-08, pre_f2=2.5591e-08, pre_r2=2.0911e-08, wl_r2=2.1175e-08, wl_f2=2.221e-08, rwl_r2=2.1137e-08, rwl_f2=2.3038e-08, rdet_r2=2.1798e-08, sae_r2=2.1948e-08, sae_f2=2.3033e-08, go_f2=2.5148e-08, r2_we=0.0086112, r2_wa=0.00054617, a3_wa=0.000988, a3_wl=1.345, a3_we=1.3466 and 81 more
row control, missed on the schematic: 2 checks (at most 0) at ss_hot_hv
Not a sign-off. Schematic of sg13g2_or2_1, sg13g2_buf_4, sg13g2_buf_2, sg13g2_buf_1, control and 7 more; runs in build/crossings/control_tt/ss_hot_hv/spec
```

Figures and FAIL lines of its run.log:

```
FAIL SAE width
t_clk_gclk_ns = 0.20165
t_clk_fck_ns = 0.24012
t_clk_pre_ns = 0.73273
t_sae_pre_end_ns = 2.55751
t_pre_we_write_ns = 0.28608
t_we_pre_end_ns = 0.35532
t_pre_wl_gap_ns = 0.26466
t_clk_wlen_ns = 0.99739
t_rwl_wl_skew_ns = -0.03843
t_rwl_rdet_ns = 0.66119
t_rdet_sae_ns = 0.15002
t_clk_sae_ns = 1.77017
t_sae_width_ns = 1.08484
t_sae_wl_off_ns = 0.2614
t_clk_done_read_ns = 4.9701
t_clk_we_ns = 1.01974
t_clk_wlen_write_ns = 1.48902
t_wl_write_ns = 3.19603
t_wa_width_ns = 2.38043
t_wa_lead_ns = 0.22848
t_wa_tail_ns = 0.58712
t_we_lead_ns = 0.46928
t_we_lag_ns = 0.57824
t_clk_done_write_ns = 4.97704
t_wl_write_sleep_ns = 3.19656
t_wa_width_sleep_ns = 2.37748
t_gclk_min_ns = 4.94784
t_fck_min_ns = 4.93268
en_clk_max_mv = 1.67421
sleep_bump_mv = 65.3601
q_seq_pc = 17.0475
n_gclk = 9
n_fck = 7
n_runt = 0
n_toggle_sleep = 0
FAIL control leakage in SLEEP above the 40 nA share of its group
i_leak_stopped_na = 147.337
i_leak_na = 172.076
n_toggle_standby = 0
errors = 2
```

<!-- end run -->

<!-- run {"bench": "control_tt", "corner": "tt_cold", "result": "met", "cpu_s": 500, "wall_s": 500, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:02 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["control: met on the schematic: 0 checks (at most 0) at tt_cold"]} -->
### control_tt at tt_cold: met

`signoff sim -j 1 signoff/crossings.toml control_tt --corner tt_cold --out build/crossings/control_tt/tt_cold`, 2026-12-26 00:02 UTC, exit 0, 500 s wall, 500 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
control_tt tt_cold: tck1=1.0166e-08, gck1=1.0351e-08, fck1=1.0395e-08, we_r1=1.113e-08, we_f1=1.4634e-08, wl_r1=1.1505e-08, wl_f1=1.4097e-08, wa_r1=1.1734e-08, wa_f1=1.3613e-08, go_f1=1.4373e-08, w1_sae=0.0080882, w1_rwl=2.8332e-06, pre_r1=1.0859e-08, pre_f1=1.4969e-08, tck2=2.0166e-08, pre_f2=2.4776e-08, pre_r2=2.0856e-08, wl_r2=2.1102e-08, wl_f2=2.1999e-08, rwl_r2=2.1068e-08, rwl_f2=2.2637e-08, rdet_r2=2.1616e-08, sae_r2=2.1756e-08, sae_f2=2.2633e-08, go_f2=2.4364e-08, r2_we=0.0075079, r2_wa=0.0005427, a3_wa=0.0009103, a3_wl=1.2294, a3_we=1.23 and 81 more
row control, met on the schematic: 0 checks (at most 0) at tt_cold
Not a sign-off. Schematic of sg13g2_or2_1, sg13g2_buf_4, sg13g2_buf_2, sg13g2_buf_1, control and 7 more; runs in build/crossings/control_tt/tt_cold/spec
```

Figures and FAIL lines of its run.log:

```
t_clk_gclk_ns = 0.18529
t_clk_fck_ns = 0.2293
t_clk_pre_ns = 0.69089
t_sae_pre_end_ns = 2.14332
t_pre_we_write_ns = 0.27124
t_we_pre_end_ns = 0.3355
t_pre_wl_gap_ns = 0.24575
t_clk_wlen_ns = 0.93664
t_rwl_wl_skew_ns = -0.03459
t_rwl_rdet_ns = 0.54808
t_rdet_sae_ns = 0.13993
t_clk_sae_ns = 1.59006
t_sae_width_ns = 0.87716
t_sae_wl_off_ns = 0.24372
t_clk_done_read_ns = 4.19857
t_clk_we_ns = 0.9646
t_clk_wlen_write_ns = 1.33909
t_wl_write_ns = 2.59247
t_wa_width_ns = 1.87892
t_wa_lead_ns = 0.22926
t_wa_tail_ns = 0.48429
t_we_lead_ns = 0.37449
t_we_lag_ns = 0.53664
t_clk_done_write_ns = 4.20742
t_wl_write_sleep_ns = 2.58922
t_wa_width_sleep_ns = 1.88199
t_gclk_min_ns = 4.95552
t_fck_min_ns = 4.93457
en_clk_max_mv = 1.43664
sleep_bump_mv = 59.6734
q_seq_pc = 15.316
n_gclk = 9
n_fck = 7
n_runt = 0
n_toggle_sleep = 0
i_leak_stopped_na = 6.8616
i_leak_na = 7.38457
n_toggle_standby = 0
errors = 0
```

<!-- end run -->

<!-- run {"bench": "control_tt", "corner": "tt_hot", "result": "MISSED (exit 1)", "cpu_s": 457, "wall_s": 458, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:08 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["control: missed on the schematic: 2 checks (at most 0) at tt_hot"]} -->
### control_tt at tt_hot: MISSED (exit 1)

`signoff sim -j 1 signoff/crossings.toml control_tt --corner tt_hot --out build/crossings/control_tt/tt_hot`, 2026-12-26 00:08 UTC, exit 1, 458 s wall, 457 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
control_tt tt_hot: tck1=1.0173e-08, gck1=1.0368e-08, fck1=1.0416e-08, we_r1=1.1181e-08, we_f1=1.5441e-08, wl_r1=1.1659e-08, wl_f1=1.4879e-08, wa_r1=1.1898e-08, wa_f1=1.4287e-08, go_f1=1.5164e-08, w1_sae=0.0094611, w1_rwl=6.0345e-06, pre_r1=1.0898e-08, pre_f1=1.5787e-08, tck2=2.0172e-08, pre_f2=2.559e-08, pre_r2=2.0897e-08, wl_r2=2.1156e-08, wl_f2=2.2182e-08, rwl_r2=2.1118e-08, rwl_f2=2.3017e-08, rdet_r2=2.1777e-08, sae_r2=2.1925e-08, sae_f2=2.3014e-08, go_f2=2.5157e-08, r2_we=0.0088452, r2_wa=0.00052531, a3_wa=0.00095663, a3_wl=1.2221, a3_we=1.2235 and 81 more
row control, missed on the schematic: 2 checks (at most 0) at tt_hot
Not a sign-off. Schematic of sg13g2_or2_1, sg13g2_buf_4, sg13g2_buf_2, sg13g2_buf_1, control and 7 more; runs in build/crossings/control_tt/tt_hot/spec
```

Figures and FAIL lines of its run.log:

```
FAIL SAE width
t_clk_gclk_ns = 0.19551
t_clk_fck_ns = 0.24336
t_clk_pre_ns = 0.72437
t_sae_pre_end_ns = 2.57628
t_pre_we_write_ns = 0.28361
t_we_pre_end_ns = 0.3458
t_pre_wl_gap_ns = 0.25922
t_clk_wlen_ns = 0.98359
t_rwl_wl_skew_ns = -0.03753
t_rwl_rdet_ns = 0.65895
t_rdet_sae_ns = 0.14758
t_clk_sae_ns = 1.75259
t_sae_width_ns = 1.08871
t_sae_wl_off_ns = 0.25652
t_clk_done_read_ns = 4.98489
t_clk_we_ns = 1.00826
t_clk_wlen_write_ns = 1.48581
t_wl_write_ns = 3.22052
t_wa_width_ns = 2.38957
t_wa_lead_ns = 0.23883
t_wa_tail_ns = 0.59212
t_we_lead_ns = 0.47755
t_we_lag_ns = 0.56224
t_clk_done_write_ns = 4.99093
t_wl_write_sleep_ns = 3.22114
t_wa_width_sleep_ns = 2.39119
t_gclk_min_ns = 4.9495
t_fck_min_ns = 4.92635
en_clk_max_mv = 1.74438
sleep_bump_mv = 58.1415
q_seq_pc = 15.7733
n_gclk = 9
n_fck = 7
n_runt = 0
n_toggle_sleep = 0
FAIL control leakage in SLEEP above the 40 nA share of its group
i_leak_stopped_na = 810.487
i_leak_na = 849.48
n_toggle_standby = 0
errors = 2
```

<!-- end run -->

<!-- run {"bench": "replica_tt", "corner": "fs_cold_lv", "result": "met", "cpu_s": 10, "wall_s": 10, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:25 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["replica_rdet0: met on the schematic: 724.735 ps (at least 0) at fs_cold_lv", "replica_rdet1: met on the schematic: 719.655 ps (at least 0) at fs_cold_lv", "replica_bl0: met on the schematic: 0.353411 (at most 0.5) at fs_cold_lv", "replica_bl1: met on the schematic: 1.02244 (at least 0.5) at fs_cold_lv"]} -->
### replica_tt at fs_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml replica_tt --corner fs_cold_lv --out build/crossings/replica_tt/fs_cold_lv`, 2026-12-26 00:25 UTC, exit 0, 10 s wall, 10 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
replica_tt fs_cold_lv: trdet=7.2473e-10, trdet2=7.1966e-10, tr0=1.9927e-09, tr1=6.9876e-09, bl0=0.38168, rbl0=0.071534, bl1=1.1042, q0max=0.10014, q1min=1.0701, t_rdet_ps=724.74, t_rdet2_ps=719.65, bl_read0_mv=381.68, bl_read0_frac=0.35341, rbl_at_rdet_mv=71.534, bl_read1_mv=1104.2, bl_read1_frac=1.0224, q0_max_mv=100.14, q1_min_mv=1070.1
row replica_rdet0, met on the schematic: 724.735 ps (at least 0) at fs_cold_lv
row replica_rdet1, met on the schematic: 719.655 ps (at least 0) at fs_cold_lv
row replica_bl0, met on the schematic: 0.353411 (at most 0.5) at fs_cold_lv
row replica_bl1, met on the schematic: 1.02244 (at least 0.5) at fs_cold_lv
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_2, replica, sg13g2_nand2_1 and 5 more; runs in build/crossings/replica_tt/fs_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
t_rdet_ps = 724.735
t_rdet2_ps = 719.655
bl_read0_mv = 381.684
bl_read0_frac = 0.353411
rbl_at_rdet_mv = 71.5339
bl_read1_mv = 1104.23
bl_read1_frac = 1.02244
q0_max_mv = 100.142
q1_min_mv = 1070.1
```

<!-- end run -->

<!-- run {"bench": "replica_tt", "corner": "sf_cold_lv", "result": "met", "cpu_s": 10, "wall_s": 11, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:25 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["replica_rdet0: met on the schematic: 722.721 ps (at least 0) at sf_cold_lv", "replica_rdet1: met on the schematic: 721.757 ps (at least 0) at sf_cold_lv", "replica_bl0: met on the schematic: 0.397554 (at most 0.5) at sf_cold_lv", "replica_bl1: met on the schematic: 1.03494 (at least 0.5) at sf_cold_lv"]} -->
### replica_tt at sf_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml replica_tt --corner sf_cold_lv --out build/crossings/replica_tt/sf_cold_lv`, 2026-12-26 00:25 UTC, exit 0, 11 s wall, 10 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
replica_tt sf_cold_lv: trdet=7.2272e-10, trdet2=7.2176e-10, tr0=1.9871e-09, tr1=6.9863e-09, bl0=0.42936, rbl0=0.091031, bl1=1.1177, q0max=0.10072, q1min=1.074, t_rdet_ps=722.72, t_rdet2_ps=721.76, bl_read0_mv=429.36, bl_read0_frac=0.39755, rbl_at_rdet_mv=91.031, bl_read1_mv=1117.7, bl_read1_frac=1.0349, q0_max_mv=100.72, q1_min_mv=1074
row replica_rdet0, met on the schematic: 722.721 ps (at least 0) at sf_cold_lv
row replica_rdet1, met on the schematic: 721.757 ps (at least 0) at sf_cold_lv
row replica_bl0, met on the schematic: 0.397554 (at most 0.5) at sf_cold_lv
row replica_bl1, met on the schematic: 1.03494 (at least 0.5) at sf_cold_lv
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_2, replica, sg13g2_nand2_1 and 5 more; runs in build/crossings/replica_tt/sf_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
t_rdet_ps = 722.721
t_rdet2_ps = 721.757
bl_read0_mv = 429.358
bl_read0_frac = 0.397554
rbl_at_rdet_mv = 91.031
bl_read1_mv = 1117.74
bl_read1_frac = 1.03494
q0_max_mv = 100.724
q1_min_mv = 1074.01
```

<!-- end run -->

<!-- run {"bench": "replica_tt", "corner": "ff_hot_lv", "result": "met", "cpu_s": 11, "wall_s": 11, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:25 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["replica_rdet0: met on the schematic: 771.972 ps (at least 0) at ff_hot_lv", "replica_rdet1: met on the schematic: 771.38 ps (at least 0) at ff_hot_lv", "replica_bl0: met on the schematic: 0.455461 (at most 0.5) at ff_hot_lv", "replica_bl1: met on the schematic: 1.02526 (at least 0.5) at ff_hot_lv"]} -->
### replica_tt at ff_hot_lv: met

`signoff sim -j 1 signoff/crossings.toml replica_tt --corner ff_hot_lv --out build/crossings/replica_tt/ff_hot_lv`, 2026-12-26 00:25 UTC, exit 0, 11 s wall, 11 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
replica_tt ff_hot_lv: trdet=7.7197e-10, trdet2=7.7138e-10, tr0=2.0218e-09, tr1=7.0212e-09, bl0=0.4919, rbl0=0.19791, bl1=1.1073, q0max=0.080503, q1min=1.072, t_rdet_ps=771.97, t_rdet2_ps=771.38, bl_read0_mv=491.9, bl_read0_frac=0.45546, rbl_at_rdet_mv=197.91, bl_read1_mv=1107.3, bl_read1_frac=1.0253, q0_max_mv=80.503, q1_min_mv=1072
row replica_rdet0, met on the schematic: 771.972 ps (at least 0) at ff_hot_lv
row replica_rdet1, met on the schematic: 771.38 ps (at least 0) at ff_hot_lv
row replica_bl0, met on the schematic: 0.455461 (at most 0.5) at ff_hot_lv
row replica_bl1, met on the schematic: 1.02526 (at least 0.5) at ff_hot_lv
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_2, replica, sg13g2_nand2_1 and 5 more; runs in build/crossings/replica_tt/ff_hot_lv/spec
```

Figures and FAIL lines of its run.log:

```
t_rdet_ps = 771.972
t_rdet2_ps = 771.38
bl_read0_mv = 491.898
bl_read0_frac = 0.455461
rbl_at_rdet_mv = 197.911
bl_read1_mv = 1107.28
bl_read1_frac = 1.02526
q0_max_mv = 80.5031
q1_min_mv = 1071.99
```

<!-- end run -->

<!-- run {"bench": "replica_tt", "corner": "ff_cold_hv", "result": "met", "cpu_s": 10, "wall_s": 11, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:26 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["replica_rdet0: met on the schematic: 432.722 ps (at least 0) at ff_cold_hv", "replica_rdet1: met on the schematic: 432.888 ps (at least 0) at ff_cold_hv", "replica_bl0: met on the schematic: 0.430079 (at most 0.5) at ff_cold_hv", "replica_bl1: met on the schematic: 1.04067 (at least 0.5) at ff_cold_hv"]} -->
### replica_tt at ff_cold_hv: met

`signoff sim -j 1 signoff/crossings.toml replica_tt --corner ff_cold_hv --out build/crossings/replica_tt/ff_cold_hv`, 2026-12-26 00:26 UTC, exit 0, 11 s wall, 10 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
replica_tt ff_cold_hv: trdet=4.3272e-10, trdet2=4.3289e-10, tr0=1.6609e-09, tr1=6.6611e-09, bl0=0.5677, rbl0=0.17324, bl1=1.3737, q0max=0.12189, q1min=1.3101, t_rdet_ps=432.72, t_rdet2_ps=432.89, bl_read0_mv=567.71, bl_read0_frac=0.43008, rbl_at_rdet_mv=173.24, bl_read1_mv=1373.7, bl_read1_frac=1.0407, q0_max_mv=121.89, q1_min_mv=1310.1
row replica_rdet0, met on the schematic: 432.722 ps (at least 0) at ff_cold_hv
row replica_rdet1, met on the schematic: 432.888 ps (at least 0) at ff_cold_hv
row replica_bl0, met on the schematic: 0.430079 (at most 0.5) at ff_cold_hv
row replica_bl1, met on the schematic: 1.04067 (at least 0.5) at ff_cold_hv
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_2, replica, sg13g2_nand2_1 and 5 more; runs in build/crossings/replica_tt/ff_cold_hv/spec
```

Figures and FAIL lines of its run.log:

```
t_rdet_ps = 432.722
t_rdet2_ps = 432.888
bl_read0_mv = 567.705
bl_read0_frac = 0.430079
rbl_at_rdet_mv = 173.243
bl_read1_mv = 1373.68
bl_read1_frac = 1.04067
q0_max_mv = 121.892
q1_min_mv = 1310.1
```

<!-- end run -->

<!-- run {"bench": "replica_tt", "corner": "ss_hot_hv", "result": "met", "cpu_s": 9, "wall_s": 10, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:26 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["replica_rdet0: met on the schematic: 744.123 ps (at least 0) at ss_hot_hv", "replica_rdet1: met on the schematic: 741.3 ps (at least 0) at ss_hot_hv", "replica_bl0: met on the schematic: 0.468473 (at most 0.5) at ss_hot_hv", "replica_bl1: met on the schematic: 1.02198 (at least 0.5) at ss_hot_hv"]} -->
### replica_tt at ss_hot_hv: met

`signoff sim -j 1 signoff/crossings.toml replica_tt --corner ss_hot_hv --out build/crossings/replica_tt/ss_hot_hv`, 2026-12-26 00:26 UTC, exit 0, 10 s wall, 9 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
replica_tt ss_hot_hv: trdet=7.4412e-10, trdet2=7.413e-10, tr0=2.0011e-09, tr1=6.9983e-09, bl0=0.61838, rbl0=0.22358, bl1=1.349, q0max=0.086118, q1min=1.3106, t_rdet_ps=744.12, t_rdet2_ps=741.3, bl_read0_mv=618.38, bl_read0_frac=0.46847, rbl_at_rdet_mv=223.57, bl_read1_mv=1349, bl_read1_frac=1.022, q0_max_mv=86.118, q1_min_mv=1310.5
row replica_rdet0, met on the schematic: 744.123 ps (at least 0) at ss_hot_hv
row replica_rdet1, met on the schematic: 741.3 ps (at least 0) at ss_hot_hv
row replica_bl0, met on the schematic: 0.468473 (at most 0.5) at ss_hot_hv
row replica_bl1, met on the schematic: 1.02198 (at least 0.5) at ss_hot_hv
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_2, replica, sg13g2_nand2_1 and 5 more; runs in build/crossings/replica_tt/ss_hot_hv/spec
```

Figures and FAIL lines of its run.log:

```
t_rdet_ps = 744.123
t_rdet2_ps = 741.3
bl_read0_mv = 618.385
bl_read0_frac = 0.468473
rbl_at_rdet_mv = 223.575
bl_read1_mv = 1349.02
bl_read1_frac = 1.02198
q0_max_mv = 86.118
q1_min_mv = 1310.55
```

<!-- end run -->

<!-- run {"bench": "replica_tt", "corner": "tt_cold", "result": "met", "cpu_s": 10, "wall_s": 11, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:26 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["replica_rdet0: met on the schematic: 583.677 ps (at least 0) at tt_cold", "replica_rdet1: met on the schematic: 582.754 ps (at least 0) at tt_cold", "replica_bl0: met on the schematic: 0.394865 (at most 0.5) at tt_cold", "replica_bl1: met on the schematic: 1.03644 (at least 0.5) at tt_cold"]} -->
### replica_tt at tt_cold: met

`signoff sim -j 1 signoff/crossings.toml replica_tt --corner tt_cold --out build/crossings/replica_tt/tt_cold`, 2026-12-26 00:26 UTC, exit 0, 11 s wall, 10 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
replica_tt tt_cold: trdet=5.8368e-10, trdet2=5.8275e-10, tr0=1.8332e-09, tr1=6.8323e-09, bl0=0.47384, rbl0=0.1094, bl1=1.2437, q0max=0.10665, q1min=1.1887, t_rdet_ps=583.68, t_rdet2_ps=582.75, bl_read0_mv=473.84, bl_read0_frac=0.39487, rbl_at_rdet_mv=109.4, bl_read1_mv=1243.7, bl_read1_frac=1.0364, q0_max_mv=106.66, q1_min_mv=1188.7
row replica_rdet0, met on the schematic: 583.677 ps (at least 0) at tt_cold
row replica_rdet1, met on the schematic: 582.754 ps (at least 0) at tt_cold
row replica_bl0, met on the schematic: 0.394865 (at most 0.5) at tt_cold
row replica_bl1, met on the schematic: 1.03644 (at least 0.5) at tt_cold
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_2, replica, sg13g2_nand2_1 and 5 more; runs in build/crossings/replica_tt/tt_cold/spec
```

Figures and FAIL lines of its run.log:

```
t_rdet_ps = 583.677
t_rdet2_ps = 582.754
bl_read0_mv = 473.837
bl_read0_frac = 0.394865
rbl_at_rdet_mv = 109.398
bl_read1_mv = 1243.73
bl_read1_frac = 1.03644
q0_max_mv = 106.655
q1_min_mv = 1188.71
```

<!-- end run -->

<!-- run {"bench": "replica_tt", "corner": "tt_hot", "result": "met", "cpu_s": 13, "wall_s": 13, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:26 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["replica_rdet0: met on the schematic: 758.127 ps (at least 0) at tt_hot", "replica_rdet1: met on the schematic: 756.397 ps (at least 0) at tt_hot", "replica_bl0: met on the schematic: 0.461642 (at most 0.5) at tt_hot", "replica_bl1: met on the schematic: 1.02684 (at least 0.5) at tt_hot"]} -->
### replica_tt at tt_hot: met

`signoff sim -j 1 signoff/crossings.toml replica_tt --corner tt_hot --out build/crossings/replica_tt/tt_hot`, 2026-12-26 00:26 UTC, exit 0, 13 s wall, 13 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
replica_tt tt_hot: trdet=7.5813e-10, trdet2=7.564e-10, tr0=2.0113e-09, tr1=7.0096e-09, bl0=0.55397, rbl0=0.20937, bl1=1.2322, q0max=0.082809, q1min=1.1912, t_rdet_ps=758.13, t_rdet2_ps=756.4, bl_read0_mv=553.97, bl_read0_frac=0.46164, rbl_at_rdet_mv=209.37, bl_read1_mv=1232.2, bl_read1_frac=1.0268, q0_max_mv=82.809, q1_min_mv=1191.2
row replica_rdet0, met on the schematic: 758.127 ps (at least 0) at tt_hot
row replica_rdet1, met on the schematic: 756.397 ps (at least 0) at tt_hot
row replica_bl0, met on the schematic: 0.461642 (at most 0.5) at tt_hot
row replica_bl1, met on the schematic: 1.02684 (at least 0.5) at tt_hot
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_2, replica, sg13g2_nand2_1 and 5 more; runs in build/crossings/replica_tt/tt_hot/spec
```

Figures and FAIL lines of its run.log:

```
t_rdet_ps = 758.127
t_rdet2_ps = 756.397
bl_read0_mv = 553.971
bl_read0_frac = 0.461642
rbl_at_rdet_mv = 209.37
bl_read1_mv = 1232.2
bl_read1_frac = 1.02684
q0_max_mv = 82.8089
q1_min_mv = 1191.21
```

<!-- end run -->

<!-- run {"bench": "read_margin", "corner": "fs_cold_lv", "result": "met", "cpu_s": 14, "wall_s": 15, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 01:01 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["sense_margin: met on the schematic: 387.801 mV (at least 150) at fs_cold_lv"]} -->
### read_margin at fs_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml read_margin --corner fs_cold_lv --out build/crossings/read_margin/fs_cold_lv --samples 0`, 2026-12-26 01:01 UTC, exit 0, 15 s wall, 14 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
read_margin fs_cold_lv: twlen=9.2607e-10, tsae=1.7869e-09, blsae=0.11116, qread=0.0019295, qend=0.0010758, bl_sae_mv=111.16, t_sae_ps=860.87, q_read_mv=1.9295, q_end_mv=1.0758, vth=0.49896, vth_sa_mv=498.96, margin_mv=387.8
row sense_margin, met on the schematic: 387.801 mV (at least 150) at fs_cold_lv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, sg13g2_and2_1, sg13g2_nand3_1, sg13g2_nand2_1 and 11 more; runs in build/crossings/read_margin/fs_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
bl_sae_mv = 111.162
t_sae_ps = 860.868
q_read_mv = 1.92947
q_end_mv = 1.0758
vth_sa_mv = 498.963
margin_mv = 387.801
```

<!-- end run -->

<!-- run {"bench": "read_margin", "corner": "sf_cold_lv", "result": "met", "cpu_s": 399, "wall_s": 400, "runs": 31, "runs_without_time": 0, "date": "2026-12-26 01:04 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["sense_margin_mc: met on the schematic: 362.0025 mV (at least 150) at sf_cold_lv, 3sigma of 30 samples; 2 values from 362 to 428.37", "sense_margin: met on the schematic: 393.315 mV (at least 150) at sf_cold_lv"]} -->
### read_margin at sf_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml read_margin --corner sf_cold_lv --out build/crossings/read_margin/sf_cold_lv`, 2026-12-26 01:04 UTC, exit 0, 400 s wall, 399 ngspice CPU-s over 31 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
read_margin sf_cold_lv mismatch: twlen=8.9946e-10..9.3185e-10(sigma 6.94e-12), tsae=1.7418e-09..1.7808e-09(sigma 9.42e-12), blsae=0.13511..0.1821(sigma 0.0105), qread=-0.00058867..0.010135(sigma 0.00231), qend=0.00078145..0.001177(sigma 7.65e-05), bl_sae_mv=135.11..182.1(sigma 10.5), t_sae_ps=824.14..860.2(sigma 10.3), q_read_mv=-0.58867..10.135(sigma 2.31), q_end_mv=0.78145..1.177(sigma 0.0765), vth=0.54335..0.5632(sigma 0.00511), vth_sa_mv=543.35..563.21(sigma 5.11), margin_mv=371.28..413.35(sigma 11.1)
read_margin sf_cold_lv: twlen=9.2004e-10, tsae=1.7618e-09, blsae=0.15986, qread=0.00052603, qend=0.00089703, bl_sae_mv=159.86, t_sae_ps=841.75, q_read_mv=0.52603, q_end_mv=0.89703, vth=0.55318, vth_sa_mv=553.18, margin_mv=393.31
row sense_margin_mc, met on the schematic: 362.0025 mV (at least 150) at sf_cold_lv, 3sigma of 30 samples; 2 values from 362 to 428.37
row sense_margin, met on the schematic: 393.315 mV (at least 150) at sf_cold_lv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, sg13g2_and2_1, sg13g2_nand3_1, sg13g2_nand2_1 and 11 more; runs in build/crossings/read_margin/sf_cold_lv/spec
```

<!-- end run -->

<!-- run {"bench": "read_margin", "corner": "ff_hot_lv", "result": "met", "cpu_s": 12, "wall_s": 13, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 01:01 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["sense_margin: met on the schematic: 219.607 mV (at least 150) at ff_hot_lv"]} -->
### read_margin at ff_hot_lv: met

`signoff sim -j 1 signoff/crossings.toml read_margin --corner ff_hot_lv --out build/crossings/read_margin/ff_hot_lv --samples 0`, 2026-12-26 01:01 UTC, exit 0, 13 s wall, 12 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
read_margin ff_hot_lv: twlen=8.3587e-10, tsae=1.7094e-09, blsae=0.30694, qread=0.00021076, qend=0.0013939, bl_sae_mv=306.94, t_sae_ps=873.54, q_read_mv=0.21077, q_end_mv=1.3939, vth=0.52655, vth_sa_mv=526.55, margin_mv=219.61
row sense_margin, met on the schematic: 219.607 mV (at least 150) at ff_hot_lv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, sg13g2_and2_1, sg13g2_nand3_1, sg13g2_nand2_1 and 11 more; runs in build/crossings/read_margin/ff_hot_lv/spec
```

Figures and FAIL lines of its run.log:

```
bl_sae_mv = 306.939
t_sae_ps = 873.543
q_read_mv = 0.210765
q_end_mv = 1.3939
vth_sa_mv = 526.546
margin_mv = 219.607
```

<!-- end run -->

<!-- run {"bench": "read_margin", "corner": "ff_cold_hv", "result": "met", "cpu_s": 15, "wall_s": 15, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 01:01 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["sense_margin: met on the schematic: 387.234 mV (at least 150) at ff_cold_hv"]} -->
### read_margin at ff_cold_hv: met

`signoff sim -j 1 signoff/crossings.toml read_margin --corner ff_cold_hv --out build/crossings/read_margin/ff_cold_hv --samples 0`, 2026-12-26 01:01 UTC, exit 0, 15 s wall, 15 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
read_margin ff_cold_hv: twlen=7.0987e-10, tsae=1.2099e-09, blsae=0.25038, qread=1.456e-05, qend=-8.456e-05, bl_sae_mv=250.38, t_sae_ps=500.05, q_read_mv=0.01456, q_end_mv=-0.08456, vth=0.63761, vth_sa_mv=637.61, margin_mv=387.23
row sense_margin, met on the schematic: 387.234 mV (at least 150) at ff_cold_hv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, sg13g2_and2_1, sg13g2_nand3_1, sg13g2_nand2_1 and 11 more; runs in build/crossings/read_margin/ff_cold_hv/spec
```

Figures and FAIL lines of its run.log:

```
bl_sae_mv = 250.379
t_sae_ps = 500.045
q_read_mv = 0.0145603
q_end_mv = -0.0845601
vth_sa_mv = 637.613
margin_mv = 387.234
```

<!-- end run -->

<!-- run {"bench": "read_margin", "corner": "ss_hot_hv", "result": "met", "cpu_s": 14, "wall_s": 15, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 01:01 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["sense_margin: met on the schematic: 293.217 mV (at least 150) at ss_hot_hv"]} -->
### read_margin at ss_hot_hv: met

`signoff sim -j 1 signoff/crossings.toml read_margin --corner ss_hot_hv --out build/crossings/read_margin/ss_hot_hv --samples 0`, 2026-12-26 01:01 UTC, exit 0, 15 s wall, 14 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
read_margin ss_hot_hv: twlen=8.5e-10, tsae=1.7002e-09, blsae=0.3586, qread=9.3465e-05, qend=0.0011708, bl_sae_mv=358.6, t_sae_ps=850.19, q_read_mv=0.093465, q_end_mv=1.1708, vth=0.65181, vth_sa_mv=651.81, margin_mv=293.22
row sense_margin, met on the schematic: 293.217 mV (at least 150) at ss_hot_hv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, sg13g2_and2_1, sg13g2_nand3_1, sg13g2_nand2_1 and 11 more; runs in build/crossings/read_margin/ss_hot_hv/spec
```

Figures and FAIL lines of its run.log:

```
bl_sae_mv = 358.596
t_sae_ps = 850.191
q_read_mv = 0.0934652
q_end_mv = 1.17079
vth_sa_mv = 651.813
margin_mv = 293.217
```

<!-- end run -->

<!-- run {"bench": "read_margin", "corner": "tt_cold", "result": "met", "cpu_s": 15, "wall_s": 16, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 01:02 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["sense_margin: met on the schematic: 408.783 mV (at least 150) at tt_cold"]} -->
### read_margin at tt_cold: met

`signoff sim -j 1 signoff/crossings.toml read_margin --corner tt_cold --out build/crossings/read_margin/tt_cold --samples 0`, 2026-12-26 01:02 UTC, exit 0, 16 s wall, 15 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
read_margin tt_cold: twlen=8.1998e-10, tsae=1.5014e-09, blsae=0.17612, qread=3.2673e-05, qend=0.00093769, bl_sae_mv=176.12, t_sae_ps=681.47, q_read_mv=0.032674, q_end_mv=0.93769, vth=0.5849, vth_sa_mv=584.9, margin_mv=408.78
row sense_margin, met on the schematic: 408.783 mV (at least 150) at tt_cold
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, sg13g2_and2_1, sg13g2_nand3_1, sg13g2_nand2_1 and 11 more; runs in build/crossings/read_margin/tt_cold/spec
```

Figures and FAIL lines of its run.log:

```
bl_sae_mv = 176.115
t_sae_ps = 681.466
q_read_mv = 0.0326735
q_end_mv = 0.937694
vth_sa_mv = 584.898
margin_mv = 408.783
```

<!-- end run -->

<!-- run {"bench": "read_margin", "corner": "tt_hot", "result": "met", "cpu_s": 12, "wall_s": 13, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 01:02 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["sense_margin: met on the schematic: 254.528 mV (at least 150) at tt_hot"]} -->
### read_margin at tt_hot: met

`signoff sim -j 1 signoff/crossings.toml read_margin --corner tt_hot --out build/crossings/read_margin/tt_hot --samples 0`, 2026-12-26 01:02 UTC, exit 0, 13 s wall, 12 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
read_margin tt_hot: twlen=8.4214e-10, tsae=1.7041e-09, blsae=0.3327, qread=0.00013937, qend=0.0013367, bl_sae_mv=332.7, t_sae_ps=861.95, q_read_mv=0.13937, q_end_mv=1.3367, vth=0.58723, vth_sa_mv=587.23, margin_mv=254.53
row sense_margin, met on the schematic: 254.528 mV (at least 150) at tt_hot
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, sg13g2_and2_1, sg13g2_nand3_1, sg13g2_nand2_1 and 11 more; runs in build/crossings/read_margin/tt_hot/spec
```

Figures and FAIL lines of its run.log:

```
bl_sae_mv = 332.702
t_sae_ps = 861.954
q_read_mv = 0.139367
q_end_mv = 1.33674
vth_sa_mv = 587.231
margin_mv = 254.528
```

<!-- end run -->

<!-- run {"bench": "bist_power_up", "corner": "fs_cold_lv", "result": "met", "cpu_s": 566, "wall_s": 567, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:26 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["bist_power_up: met on the schematic: 0 events (at most 0) at fs_cold_lv", "bist_march_start: met on the schematic: 0 bits (at most 0) at fs_cold_lv", "vddt_ok_margin: met on the schematic: 10.8902 ns (at least 0) at fs_cold_lv"]} -->
### bist_power_up at fs_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml bist_power_up --corner fs_cold_lv --out build/crossings/bist_power_up/fs_cold_lv`, 2026-12-26 00:26 UTC, exit 0, 567 s wall, 566 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
bist_power_up fs_cold_lv: ttm=5.7967e-09, tfail_p1_ext=0.00026164, tdone_p1_ext=0.00037313, cen_c_p1_ext=1.0798, wen_c_p1_ext=1.0798, ramp_p1=1.1159e-08, ok_p1=2.205e-08, vmin_p1=1.011, cp10=9.9092e-09, wp10=1.0026e-08, ap100=7.5584e-09, ap101=7.5584e-09, ap102=7.5584e-09, ap103=7.5584e-09, cp11=7.8213e-09, wp11=7.8323e-09, ap110=1.08, ap111=7.5709e-09, ap112=7.5709e-09, ap113=7.5709e-09, cp12=7.5021e-09, wp12=7.5051e-09, ap120=7.5717e-09, ap121=1.08, ap122=7.5716e-09, ap123=7.5716e-09, cp13=7.3975e-09, wp13=7.3987e-09, ap130=1.08, ap131=1.08 and 41 more
row bist_power_up, met on the schematic: 0 events (at most 0) at fs_cold_lv
row bist_march_start, met on the schematic: 0 bits (at most 0) at fs_cold_lv
row vddt_ok_margin, met on the schematic: 10.8902 ns (at least 0) at fs_cold_lv
Not a sign-off. Schematic of sg13g2_inv_2, sg13g2_buf_2, sg13g2_buf_4, sg13g2_inv_1, sg13g2_buf_1 and 22 more; runs in build/crossings/bist_power_up/fs_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
power_up_errors = 0
march_errors = 0
t_vddt_ramp_ns = 5.36218
t_vddt_ok_ns = 16.2523
vddt_ok_margin_ns = 10.8902
vddt_drop_mv = 69.055
i_test_ua = 78.6585
```

<!-- end run -->

<!-- run {"bench": "bist_power_up", "corner": "sf_cold_lv", "result": "met", "cpu_s": 595, "wall_s": 596, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:26 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["bist_power_up: met on the schematic: 0 events (at most 0) at sf_cold_lv", "bist_march_start: met on the schematic: 0 bits (at most 0) at sf_cold_lv", "vddt_ok_margin: met on the schematic: 9.38763 ns (at least 0) at sf_cold_lv"]} -->
### bist_power_up at sf_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml bist_power_up --corner sf_cold_lv --out build/crossings/bist_power_up/sf_cold_lv`, 2026-12-26 00:26 UTC, exit 0, 596 s wall, 595 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
bist_power_up sf_cold_lv: ttm=5.711e-09, tfail_p1_ext=0.00029234, tdone_p1_ext=0.00045424, cen_c_p1_ext=1.0799, wen_c_p1_ext=1.0799, ramp_p1=1.116e-08, ok_p1=2.0548e-08, vmin_p1=1.0097, cp10=9.6507e-09, wp10=9.732e-09, ap100=7.6696e-09, ap101=7.6696e-09, ap102=7.6696e-09, ap103=7.6696e-09, cp11=7.9173e-09, wp11=7.9251e-09, ap110=1.08, ap111=7.6795e-09, ap112=7.6795e-09, ap113=7.6795e-09, cp12=7.6473e-09, wp12=7.6494e-09, ap120=7.6803e-09, ap121=1.08, ap122=7.6803e-09, ap123=7.6803e-09, cp13=7.5584e-09, wp13=7.5593e-09, ap130=1.08, ap131=1.08 and 41 more
row bist_power_up, met on the schematic: 0 events (at most 0) at sf_cold_lv
row bist_march_start, met on the schematic: 0 bits (at most 0) at sf_cold_lv
row vddt_ok_margin, met on the schematic: 9.38763 ns (at least 0) at sf_cold_lv
Not a sign-off. Schematic of sg13g2_inv_2, sg13g2_buf_2, sg13g2_buf_4, sg13g2_inv_1, sg13g2_buf_1 and 22 more; runs in build/crossings/bist_power_up/sf_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
power_up_errors = 0
march_errors = 0
t_vddt_ramp_ns = 5.44922
t_vddt_ok_ns = 14.8369
vddt_ok_margin_ns = 9.38763
vddt_drop_mv = 70.405
i_test_ua = 78.754
```

<!-- end run -->

<!-- run {"bench": "bist_power_up", "corner": "ff_hot_lv", "result": "met", "cpu_s": 465, "wall_s": 466, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:36 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["bist_power_up: met on the schematic: 0 events (at most 0) at ff_hot_lv", "bist_march_start: met on the schematic: 0 bits (at most 0) at ff_hot_lv", "vddt_ok_margin: met on the schematic: 20.309 ns (at least 0) at ff_hot_lv"]} -->
### bist_power_up at ff_hot_lv: met

`signoff sim -j 1 signoff/crossings.toml bist_power_up --corner ff_hot_lv --out build/crossings/bist_power_up/ff_hot_lv`, 2026-12-26 00:36 UTC, exit 0, 466 s wall, 465 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
bist_power_up ff_hot_lv: ttm=5.6932e-09, tfail_p1_ext=0.00024647, tdone_p1_ext=0.00022899, cen_c_p1_ext=1.0798, wen_c_p1_ext=1.0798, ramp_p1=1.146e-08, ok_p1=3.1771e-08, vmin_p1=1.0036, cp10=1.8341e-05, wp10=1.8341e-05, ap100=1.8325e-05, ap101=1.8325e-05, ap102=1.8325e-05, ap103=1.8325e-05, cp11=1.8331e-05, wp11=1.8331e-05, ap110=1.08, ap111=1.8325e-05, ap112=1.8325e-05, ap113=1.8325e-05, cp12=1.8329e-05, wp12=1.8329e-05, ap120=1.8326e-05, ap121=1.08, ap122=1.8325e-05, ap123=1.8325e-05, cp13=1.8329e-05, wp13=1.8329e-05, ap130=1.08, ap131=1.08 and 41 more
row bist_power_up, met on the schematic: 0 events (at most 0) at ff_hot_lv
row bist_march_start, met on the schematic: 0 bits (at most 0) at ff_hot_lv
row vddt_ok_margin, met on the schematic: 20.309 ns (at least 0) at ff_hot_lv
Not a sign-off. Schematic of sg13g2_inv_2, sg13g2_buf_2, sg13g2_buf_4, sg13g2_inv_1, sg13g2_buf_1 and 22 more; runs in build/crossings/bist_power_up/ff_hot_lv/spec
```

Figures and FAIL lines of its run.log:

```
power_up_errors = 0
march_errors = 0
t_vddt_ramp_ns = 5.76636
t_vddt_ok_ns = 26.0753
vddt_ok_margin_ns = 20.309
vddt_drop_mv = 76.541
i_test_ua = 87.6385
```

<!-- end run -->

<!-- run {"bench": "bist_power_up", "corner": "ff_cold_hv", "result": "met", "cpu_s": 538, "wall_s": 539, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:36 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["bist_power_up: met on the schematic: 0 events (at most 0) at ff_cold_hv", "bist_march_start: met on the schematic: 0 bits (at most 0) at ff_cold_hv", "vddt_ok_margin: met on the schematic: 7.82682 ns (at least 0) at ff_cold_hv"]} -->
### bist_power_up at ff_cold_hv: met

`signoff sim -j 1 signoff/crossings.toml bist_power_up --corner ff_cold_hv --out build/crossings/bist_power_up/ff_cold_hv`, 2026-12-26 00:36 UTC, exit 0, 539 s wall, 538 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
bist_power_up ff_cold_hv: ttm=5.5776e-09, tfail_p1_ext=0.0005795, tdone_p1_ext=0.0008005, cen_c_p1_ext=1.3198, wen_c_p1_ext=1.3198, ramp_p1=9.5092e-09, ok_p1=1.7338e-08, vmin_p1=1.2311, cp10=5.4366e-08, wp10=5.4364e-08, ap100=5.3466e-08, ap101=5.3466e-08, ap102=5.3466e-08, ap103=5.3466e-08, cp11=5.3648e-08, wp11=5.3648e-08, ap110=1.32, ap111=5.3467e-08, ap112=5.3467e-08, ap113=5.3467e-08, cp12=5.3529e-08, wp12=5.3529e-08, ap120=5.3467e-08, ap121=1.32, ap122=5.3467e-08, ap123=5.3467e-08, cp13=5.3488e-08, wp13=5.3488e-08, ap130=1.32, ap131=1.32 and 41 more
row bist_power_up, met on the schematic: 0 events (at most 0) at ff_cold_hv
row bist_march_start, met on the schematic: 0 bits (at most 0) at ff_cold_hv
row vddt_ok_margin, met on the schematic: 7.82682 ns (at least 0) at ff_cold_hv
Not a sign-off. Schematic of sg13g2_inv_2, sg13g2_buf_2, sg13g2_buf_4, sg13g2_inv_1, sg13g2_buf_1 and 22 more; runs in build/crossings/bist_power_up/ff_cold_hv/spec
```

Figures and FAIL lines of its run.log:

```
power_up_errors = 0
march_errors = 0
t_vddt_ramp_ns = 3.93168
t_vddt_ok_ns = 11.7585
vddt_ok_margin_ns = 7.82682
vddt_drop_mv = 89.017
i_test_ua = 99.9262
```

<!-- end run -->

<!-- run {"bench": "bist_power_up", "corner": "ss_hot_hv", "result": "met", "cpu_s": 535, "wall_s": 536, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:44 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["bist_power_up: met on the schematic: 0 events (at most 0) at ss_hot_hv", "bist_march_start: met on the schematic: 0 bits (at most 0) at ss_hot_hv", "vddt_ok_margin: met on the schematic: 17.8207 ns (at least 0) at ss_hot_hv"]} -->
### bist_power_up at ss_hot_hv: met

`signoff sim -j 1 signoff/crossings.toml bist_power_up --corner ss_hot_hv --out build/crossings/bist_power_up/ss_hot_hv`, 2026-12-26 00:44 UTC, exit 0, 536 s wall, 535 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
bist_power_up ss_hot_hv: ttm=5.7244e-09, tfail_p1_ext=0.00037573, tdone_p1_ext=0.00052667, cen_c_p1_ext=1.3198, wen_c_p1_ext=1.3198, ramp_p1=1.1246e-08, ok_p1=2.9069e-08, vmin_p1=1.2299, cp10=5.8769e-07, wp10=5.8778e-07, ap100=5.8449e-07, ap101=5.8449e-07, ap102=5.8449e-07, ap103=5.8449e-07, cp11=5.8495e-07, wp11=5.8496e-07, ap110=1.32, ap111=5.8451e-07, ap112=5.8451e-07, ap113=5.8451e-07, cp12=5.8449e-07, wp12=5.8449e-07, ap120=5.8451e-07, ap121=1.32, ap122=5.8451e-07, ap123=5.8451e-07, cp13=5.8434e-07, wp13=5.8434e-07, ap130=1.32, ap131=1.32 and 41 more
row bist_power_up, met on the schematic: 0 events (at most 0) at ss_hot_hv
row bist_march_start, met on the schematic: 0 bits (at most 0) at ss_hot_hv
row vddt_ok_margin, met on the schematic: 17.8207 ns (at least 0) at ss_hot_hv
Not a sign-off. Schematic of sg13g2_inv_2, sg13g2_buf_2, sg13g2_buf_4, sg13g2_inv_1, sg13g2_buf_1 and 22 more; runs in build/crossings/bist_power_up/ss_hot_hv/spec
```

Figures and FAIL lines of its run.log:

```
power_up_errors = 0
march_errors = 0
t_vddt_ramp_ns = 5.52124
t_vddt_ok_ns = 23.3419
vddt_ok_margin_ns = 17.8207
vddt_drop_mv = 90.259
i_test_ua = 95.1368
```

<!-- end run -->

<!-- run {"bench": "bist_power_up", "corner": "tt_cold", "result": "met", "cpu_s": 559, "wall_s": 560, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:45 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["bist_power_up: met on the schematic: 0 events (at most 0) at tt_cold", "bist_march_start: met on the schematic: 0 bits (at most 0) at tt_cold", "vddt_ok_margin: met on the schematic: 8.66705 ns (at least 0) at tt_cold"]} -->
### bist_power_up at tt_cold: met

`signoff sim -j 1 signoff/crossings.toml bist_power_up --corner tt_cold --out build/crossings/bist_power_up/tt_cold`, 2026-12-26 00:45 UTC, exit 0, 560 s wall, 559 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
bist_power_up tt_cold: ttm=5.6738e-09, tfail_p1_ext=0.00043927, tdone_p1_ext=0.00058694, cen_c_p1_ext=1.1998, wen_c_p1_ext=1.1998, ramp_p1=1.0436e-08, ok_p1=1.9103e-08, vmin_p1=1.1215, cp10=8.8443e-09, wp10=8.8784e-09, ap100=7.3411e-09, ap101=7.3411e-09, ap102=7.3411e-09, ap103=7.3411e-09, cp11=7.5919e-09, wp11=7.5954e-09, ap110=1.2, ap111=7.3456e-09, ap112=7.3455e-09, ap113=7.3455e-09, cp12=7.3903e-09, wp12=7.3913e-09, ap120=7.3459e-09, ap121=1.2, ap122=7.3458e-09, ap123=7.3458e-09, cp13=7.3232e-09, wp13=7.3236e-09, ap130=1.2, ap131=1.2 and 41 more
row bist_power_up, met on the schematic: 0 events (at most 0) at tt_cold
row bist_march_start, met on the schematic: 0 bits (at most 0) at tt_cold
row vddt_ok_margin, met on the schematic: 8.66705 ns (at least 0) at tt_cold
Not a sign-off. Schematic of sg13g2_inv_2, sg13g2_buf_2, sg13g2_buf_4, sg13g2_inv_1, sg13g2_buf_1 and 22 more; runs in build/crossings/bist_power_up/tt_cold/spec
```

Figures and FAIL lines of its run.log:

```
power_up_errors = 0
march_errors = 0
t_vddt_ramp_ns = 4.76221
t_vddt_ok_ns = 13.4293
vddt_ok_margin_ns = 8.66705
vddt_drop_mv = 78.628
i_test_ua = 87.7678
```

<!-- end run -->

<!-- run {"bench": "bist_power_up", "corner": "tt_hot", "result": "met", "cpu_s": 489, "wall_s": 490, "runs": 1, "runs_without_time": 0, "date": "2026-12-26 00:52 UTC", "git": "1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean", "rows": ["bist_power_up: met on the schematic: 0 events (at most 0) at tt_hot", "bist_march_start: met on the schematic: 0 bits (at most 0) at tt_hot", "vddt_ok_margin: met on the schematic: 19.1083 ns (at least 0) at tt_hot"]} -->
### bist_power_up at tt_hot: met

`signoff sim -j 1 signoff/crossings.toml bist_power_up --corner tt_hot --out build/crossings/bist_power_up/tt_hot`, 2026-12-26 00:52 UTC, exit 0, 490 s wall, 489 ngspice CPU-s over 1 runs; netlists at 1509d121258b0c636ec1e3aa7fd2084c544c49fc, cells and benches: clean.

```
bist_power_up tt_hot: ttm=5.7159e-09, tfail_p1_ext=0.00026319, tdone_p1_ext=0.00028892, cen_c_p1_ext=1.1998, wen_c_p1_ext=1.1998, ramp_p1=1.1342e-08, ok_p1=3.0454e-08, vmin_p1=1.117, cp10=3.4302e-06, wp10=3.4303e-06, ap100=3.4252e-06, ap101=3.4252e-06, ap102=3.4252e-06, ap103=3.4252e-06, cp11=3.4265e-06, wp11=3.4265e-06, ap110=1.2, ap111=3.4252e-06, ap112=3.4252e-06, ap113=3.4252e-06, cp12=3.4258e-06, wp12=3.4258e-06, ap120=3.4252e-06, ap121=1.2, ap122=3.4252e-06, ap123=3.4252e-06, cp13=3.4255e-06, wp13=3.4255e-06, ap130=1.2, ap131=1.2 and 41 more
row bist_power_up, met on the schematic: 0 events (at most 0) at tt_hot
row bist_march_start, met on the schematic: 0 bits (at most 0) at tt_hot
row vddt_ok_margin, met on the schematic: 19.1083 ns (at least 0) at tt_hot
Not a sign-off. Schematic of sg13g2_inv_2, sg13g2_buf_2, sg13g2_buf_4, sg13g2_inv_1, sg13g2_buf_1 and 22 more; runs in build/crossings/bist_power_up/tt_hot/spec
```

Figures and FAIL lines of its run.log:

```
power_up_errors = 0
march_errors = 0
t_vddt_ramp_ns = 5.62618
t_vddt_ok_ns = 24.7345
vddt_ok_margin_ns = 19.1083
vddt_drop_mv = 83.186
i_test_ua = 89.8328
```

<!-- end run -->
<!-- crossings: end of results -->

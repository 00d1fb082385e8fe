# plumram crossings

Each block's shortest bench, run once outside CI at the corner crossings that the locked corners
leave out (`signoff/pending`: crossings). Schematic netlists with estimated wire loads; no layout.

## Command

`make crossings` runs every bench at every crossing; `make crossings BENCHES="control_tt replica_tt"
CORNERS="sf_cold_lv"` runs a subset and replaces only those rows below. It calls
`scripts/crossings.py`, which runs `signoff sim -j 1 signoff/crossings.toml BENCH --corner CROSSING`
for each pair, at most three at once (one ngspice thread each, one folder each under
`build/crossings/`, signoff's fixed seeds), longest first. `signoff/crossings.toml` includes
nothing locked: its corners are the crossings and its rows repeat the limits of the macro's rows.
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

Not run here: the whole-macro decks (write_read, checkerboard, read_access, sleep, standby,
active_current, weak_write).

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

## Misses

All in control_tt; every other block met its row at every crossing.

| crossing | what control_tt printed | cause | block failure? |
|---|---|---|---|
| sf_cold_lv | FAIL SAE width 1.026 ns (bench: 0.2 to 1 ns); FAIL WLEN not ended right after SAE: t_sae_wl_off_ns = 0.318 (bench: 0.3 ns); errors = 2 | SAE falls two sd3 delay cells after FIRED (doc/blocks.md, cycle step 5); the delay cells are slowest at 125 C and at sf -40 C | timing bounds of the bench missed by 3% and 6%; the read itself is not judged wrong. Before KLU this crossing had no operating point |
| fs_cold_lv | FAIL WLEN not ended right after SAE: t_sae_wl_off_ns = 0.304 against the bench's 0.3 ns; errors = 1 | WLEN ends 3.6 ps late at slow pMOS, -40 C, 1.08 V | timing bound of the bench missed by 1%; the read itself is not judged wrong |
| ff_hot_lv | FAIL SAE width 1.037 ns; FAIL control leakage in SLEEP 3,748 nA (bench: 40 nA); errors = 2 | SAE as sf_cold_lv. The 40 nA is the tt 27 C budget share (benches/control_tt.sp, its comment above the check), applied at every corner | SAE width: a bench bound missed at every 125 C crossing and at sf_cold_lv; it is for the control's owner to say whether 1 ns is the contract (then the chain is mended) or a tt figure. Leakage: not a block failure against the specification, whose hot limit is the macro's 20 uA at ff_hot |
| ss_hot_hv | FAIL SAE width 1.019 ns; FAIL control leakage 169 nA; errors = 2 | as ff_hot_lv | as ff_hot_lv |
| tt_hot | FAIL SAE width 1.025 ns; FAIL control leakage 834 nA; errors = 2 | as ff_hot_lv | as ff_hot_lv |
| ff_cold_hv | FAIL control leakage in SLEEP 62 nA (bench: 40 nA); errors = 1; SAE 0.612 ns wide | the 27 C share applied at ff, -40 C, 1.32 V | as ff_hot_lv's leakage. Before KLU run 2 had not ended in the bench's 30 minutes; with KLU the whole bench takes 750 s |

Figures met but close or worth a look (from the sections below):

- replica_tt: the read-0 bitline at RDET is 0.35 to 0.39 VDD at -40 C and 0.45 to 0.47 VDD at
  125 C (row here: at most 0.5). SAE comes two gates later, so at SAE it is lower: 175 mV
  (0.16 VDD) at ss_hot in read_margin's nominal sample (doc/failures.md).
- read_margin (nominal): 229.3 mV at ff_hot_lv and 265.6 mV at tt_hot, the least (limit 150).
- read_snm: 95.2 mV at ff_hot_lv (mean - 3 sigma; limit 60).
- write1: the nominal overdrive is 245 mV at fs_cold_lv; at the 125 C crossings and ff_cold_hv
  it is 640 mV, the end of the bench's search (the write completes at VDD - 0.64 V).

## Diagnosis (work copy, not a row)

control_tt at sf_cold_lv before KLU: the rerun's `run.sp` copied to `build/crossings/diag/sf_klu/`,
its `.option` line given `klu`, run by `ngspice -b run.sp` (19:44 UTC, 196de41): the operating
point converged and the bench ran to its end. KLU then went into benches/control_tt.sp. At tt it
found the enable latch's loop (EN, SAME, LE) at its metastable point (EN 0.61 V in the operating
point; a nodeset did not move it), which at ff_cold_hv made EN glitch at the first CLK rise (two
changes 46 ps apart, en_clk_max_mv = 1,320) in a run stopped before its end; the deck now holds
EN high in the operating point by .ic, and the rows above are from that deck.

## Run times

ngspice CPU seconds of one crossing (the runs' `rusage`), from the sections below: control_tt
610 to 750 s with KLU (797 to 912 s before it); read_margin 19 to 49 s a nominal crossing and
1,567 s for the 30 samples at sf_cold_lv; replica_tt 11 to 16 s; decoder_tt 261 to 348 s;
column_rw 76 to 91 s; write1 11 to 41 s; hold_drv 38 to 43 s and read_snm 6 to 8 s for 30
samples. The whole first run took 69 minutes of wall time on 3 cores; `make crossings
BENCHES=control_tt` takes about 25.

<!-- crossings: results, written by scripts/crossings.py -->

## Results

Written by `make crossings`; each row's command, output and netlist state are in its section below.

| crossing | block | bench | result | rows | CPU s | wall s | run |
|---|---|---|---|---|---|---|---|
| fs_cold_lv | cell | read_snm | met | cell_read_snm: met on the schematic: 117.5346 mV (at least 60) at fs_cold_lv, 3sigma of 30 samples; 2 values from 117.53 to 162.61 | 8 | 14 | 2026-12-24 18:38 UTC |
| fs_cold_lv | cell | hold_drv | met | cell_hold_drv: met on the schematic: 0.2187116 V (at most 0.6) at fs_cold_lv, 3sigma of 30 samples; 2 values from 0.16033 to 0.21871 | 38 | 47 | 2026-12-24 18:34 UTC |
| fs_cold_lv | cell | write1 | met | cell_write1: met on the schematic: 245 mV (at least 100) at fs_cold_lv | 41 | 42 | 2026-12-24 18:33 UTC |
| fs_cold_lv | column | column_rw | met | column: met on the schematic: 0 bits (at most 0) at fs_cold_lv | 80 | 81 | 2026-12-24 18:27 UTC |
| fs_cold_lv | row decoder | decoder_tt | met | decoder: met on the schematic: 0 lines (at most 0) at fs_cold_lv | 314 | 315 | 2026-12-24 18:17 UTC |
| fs_cold_lv | control | control_tt | MISSED (exit 1) | control: missed on the schematic: 1 checks (at most 0) at fs_cold_lv | 693 | 694 | 2026-12-24 23:40 UTC |
| fs_cold_lv | replica | replica_tt | met | replica_rdet0: met on the schematic: 711.762 ps (at least 0) at fs_cold_lv<br>replica_rdet1: met on the schematic: 706.986 ps (at least 0) at fs_cold_lv<br>replica_bl0: met on the schematic: 0.348734 (at most 0.5) at fs_cold_lv<br>replica_bl1: met on the schematic: 1.02254 (at least 0.5) at fs_cold_lv | 13 | 14 | 2026-12-24 20:01 UTC |
| fs_cold_lv | sense amp with replica | read_margin | met | sense_margin: met on the schematic: 395.482 mV (at least 150) at fs_cold_lv | 18 | 19 | 2026-12-24 20:00 UTC |
| sf_cold_lv | cell | read_snm | met | cell_read_snm: met on the schematic: 144.6783 mV (at least 60) at sf_cold_lv, 3sigma of 30 samples; 2 values from 144.68 to 193.2 | 7 | 14 | 2026-12-24 18:38 UTC |
| sf_cold_lv | cell | hold_drv | met | cell_hold_drv: met on the schematic: 0.1588657 V (at most 0.6) at sf_cold_lv, 3sigma of 30 samples; 2 values from 0.0983 to 0.15887 | 40 | 48 | 2026-12-24 18:34 UTC |
| sf_cold_lv | cell | write1 | met | cell_write1: met on the schematic: 415 mV (at least 100) at sf_cold_lv | 40 | 41 | 2026-12-24 18:33 UTC |
| sf_cold_lv | column | column_rw | met | column: met on the schematic: 0 bits (at most 0) at sf_cold_lv | 82 | 83 | 2026-12-24 18:29 UTC |
| sf_cold_lv | row decoder | decoder_tt | met | decoder: met on the schematic: 0 lines (at most 0) at sf_cold_lv | 313 | 314 | 2026-12-24 18:17 UTC |
| sf_cold_lv | control | control_tt | MISSED (exit 1) | control: missed on the schematic: 2 checks (at most 0) at sf_cold_lv | 686 | 687 | 2026-12-24 23:40 UTC |
| sf_cold_lv | replica | replica_tt | met | replica_rdet0: met on the schematic: 711.43 ps (at least 0) at sf_cold_lv<br>replica_rdet1: met on the schematic: 710.708 ps (at least 0) at sf_cold_lv<br>replica_bl0: met on the schematic: 0.393916 (at most 0.5) at sf_cold_lv<br>replica_bl1: met on the schematic: 1.03498 (at least 0.5) at sf_cold_lv | 14 | 15 | 2026-12-24 20:01 UTC |
| sf_cold_lv | sense amp with replica | read_margin | met | sense_margin_mc: met on the schematic: 380.5418 mV (at least 150) at sf_cold_lv, 3sigma of 30 samples; 2 values from 380.54 to 427.67<br>sense_margin: met on the schematic: 404.496 mV (at least 150) at sf_cold_lv | 677 | 680 | 2026-12-24 20:00 UTC |
| ff_hot_lv | cell | read_snm | met | cell_read_snm: met on the schematic: 95.20527 mV (at least 60) at ff_hot_lv, 3sigma of 30 samples; 2 values from 95.205 to 135.87 | 8 | 14 | 2026-12-24 18:38 UTC |
| ff_hot_lv | cell | hold_drv | met | cell_hold_drv: met on the schematic: 0.2384723 V (at most 0.6) at ff_hot_lv, 3sigma of 30 samples; 2 values from 0.17916 to 0.23847 | 41 | 49 | 2026-12-24 18:34 UTC |
| ff_hot_lv | cell | write1 | met | cell_write1: met on the schematic: 640 mV (at least 100) at ff_hot_lv | 11 | 12 | 2026-12-24 18:33 UTC |
| ff_hot_lv | column | column_rw | met | column: met on the schematic: 0 bits (at most 0) at ff_hot_lv | 78 | 79 | 2026-12-24 18:30 UTC |
| ff_hot_lv | row decoder | decoder_tt | met | decoder: met on the schematic: 0 lines (at most 0) at ff_hot_lv | 261 | 262 | 2026-12-24 18:20 UTC |
| ff_hot_lv | control | control_tt | MISSED (exit 1) | control: missed on the schematic: 2 checks (at most 0) at ff_hot_lv | 610 | 611 | 2026-12-24 23:40 UTC |
| ff_hot_lv | replica | replica_tt | met | replica_rdet0: met on the schematic: 758.755 ps (at least 0) at ff_hot_lv<br>replica_rdet1: met on the schematic: 758.274 ps (at least 0) at ff_hot_lv<br>replica_bl0: met on the schematic: 0.452351 (at most 0.5) at ff_hot_lv<br>replica_bl1: met on the schematic: 1.02547 (at least 0.5) at ff_hot_lv | 13 | 14 | 2026-12-24 20:01 UTC |
| ff_hot_lv | sense amp with replica | read_margin | met | sense_margin: met on the schematic: 229.317 mV (at least 150) at ff_hot_lv | 21 | 23 | 2026-12-24 20:00 UTC |
| ff_cold_hv | cell | read_snm | met | cell_read_snm: met on the schematic: 142.2611 mV (at least 60) at ff_cold_hv, 3sigma of 30 samples; 2 values from 142.26 to 186.7 | 6 | 12 | 2026-12-24 18:38 UTC |
| ff_cold_hv | cell | hold_drv | met | cell_hold_drv: met on the schematic: 0.1497584 V (at most 0.6) at ff_cold_hv, 3sigma of 30 samples; 2 values from 0.09274 to 0.14976 | 40 | 48 | 2026-12-24 18:35 UTC |
| ff_cold_hv | cell | write1 | met | cell_write1: met on the schematic: 640 mV (at least 100) at ff_cold_hv | 11 | 12 | 2026-12-24 18:34 UTC |
| ff_cold_hv | column | column_rw | met | column: met on the schematic: 0 bits (at most 0) at ff_cold_hv | 91 | 92 | 2026-12-24 18:30 UTC |
| ff_cold_hv | row decoder | decoder_tt | met | decoder: met on the schematic: 0 lines (at most 0) at ff_cold_hv | 328 | 329 | 2026-12-24 18:22 UTC |
| ff_cold_hv | control | control_tt | MISSED (exit 1) | control: missed on the schematic: 1 checks (at most 0) at ff_cold_hv | 750 | 751 | 2026-12-24 23:51 UTC |
| ff_cold_hv | replica | replica_tt | met | replica_rdet0: met on the schematic: 425.303 ps (at least 0) at ff_cold_hv<br>replica_rdet1: met on the schematic: 425.473 ps (at least 0) at ff_cold_hv<br>replica_bl0: met on the schematic: 0.425278 (at most 0.5) at ff_cold_hv<br>replica_bl1: met on the schematic: 1.04082 (at least 0.5) at ff_cold_hv | 15 | 16 | 2026-12-24 20:01 UTC |
| ff_cold_hv | sense amp with replica | read_margin | met | sense_margin: met on the schematic: 399.91 mV (at least 150) at ff_cold_hv | 28 | 29 | 2026-12-24 20:00 UTC |
| ss_hot_hv | cell | read_snm | met | cell_read_snm: met on the schematic: 178.6925 mV (at least 60) at ss_hot_hv, 3sigma of 30 samples; 2 values from 178.69 to 220.92 | 6 | 12 | 2026-12-24 18:38 UTC |
| ss_hot_hv | cell | hold_drv | met | cell_hold_drv: met on the schematic: 0.2569458 V (at most 0.6) at ss_hot_hv, 3sigma of 30 samples; 2 values from 0.20681 to 0.25695 | 39 | 47 | 2026-12-24 18:35 UTC |
| ss_hot_hv | cell | write1 | met | cell_write1: met on the schematic: 640 mV (at least 100) at ss_hot_hv | 11 | 12 | 2026-12-24 18:34 UTC |
| ss_hot_hv | column | column_rw | met | column: met on the schematic: 0 bits (at most 0) at ss_hot_hv | 86 | 87 | 2026-12-24 18:31 UTC |
| ss_hot_hv | row decoder | decoder_tt | met | decoder: met on the schematic: 0 lines (at most 0) at ss_hot_hv | 299 | 300 | 2026-12-24 18:22 UTC |
| ss_hot_hv | control | control_tt | MISSED (exit 1) | control: missed on the schematic: 2 checks (at most 0) at ss_hot_hv | 676 | 677 | 2026-12-24 23:52 UTC |
| ss_hot_hv | replica | replica_tt | met | replica_rdet0: met on the schematic: 731.258 ps (at least 0) at ss_hot_hv<br>replica_rdet1: met on the schematic: 728.43 ps (at least 0) at ss_hot_hv<br>replica_bl0: met on the schematic: 0.465318 (at most 0.5) at ss_hot_hv<br>replica_bl1: met on the schematic: 1.02209 (at least 0.5) at ss_hot_hv | 19 | 20 | 2026-12-24 20:02 UTC |
| ss_hot_hv | sense amp with replica | read_margin | met | sense_margin: met on the schematic: 306.683 mV (at least 150) at ss_hot_hv | 22 | 24 | 2026-12-24 20:00 UTC |
| tt_cold | cell | read_snm | met | cell_read_snm: met on the schematic: 151.2879 mV (at least 60) at tt_cold, 3sigma of 30 samples; 2 values from 151.29 to 197.26 | 6 | 12 | 2026-12-24 18:38 UTC |
| tt_cold | cell | hold_drv | met | cell_hold_drv: met on the schematic: 0.168243 V (at most 0.6) at tt_cold, 3sigma of 30 samples; 2 values from 0.11513 to 0.16824 | 43 | 52 | 2026-12-24 18:35 UTC |
| tt_cold | cell | write1 | met | cell_write1: met on the schematic: 440 mV (at least 100) at tt_cold | 39 | 40 | 2026-12-24 18:34 UTC |
| tt_cold | column | column_rw | met | column: met on the schematic: 0 bits (at most 0) at tt_cold | 85 | 86 | 2026-12-24 18:32 UTC |
| tt_cold | row decoder | decoder_tt | met | decoder: met on the schematic: 0 lines (at most 0) at tt_cold | 348 | 349 | 2026-12-24 18:24 UTC |
| tt_cold | control | control_tt | met | control: met on the schematic: 0 checks (at most 0) at tt_cold | 710 | 711 | 2026-12-24 23:52 UTC |
| tt_cold | replica | replica_tt | met | replica_rdet0: met on the schematic: 573.748 ps (at least 0) at tt_cold<br>replica_rdet1: met on the schematic: 572.822 ps (at least 0) at tt_cold<br>replica_bl0: met on the schematic: 0.390161 (at most 0.5) at tt_cold<br>replica_bl1: met on the schematic: 1.03653 (at least 0.5) at tt_cold | 21 | 22 | 2026-12-24 20:02 UTC |
| tt_cold | sense amp with replica | read_margin | met | sense_margin: met on the schematic: 420.026 mV (at least 150) at tt_cold | 25 | 26 | 2026-12-24 20:01 UTC |
| tt_hot | cell | read_snm | met | cell_read_snm: met on the schematic: 135.4869 mV (at least 60) at tt_hot, 3sigma of 30 samples; 2 values from 135.49 to 176.77 | 7 | 14 | 2026-12-24 18:38 UTC |
| tt_hot | cell | hold_drv | met | cell_hold_drv: met on the schematic: 0.2484169 V (at most 0.6) at tt_hot, 3sigma of 30 samples; 2 values from 0.19554 to 0.24842 | 43 | 52 | 2026-12-24 18:35 UTC |
| tt_hot | cell | write1 | met | cell_write1: met on the schematic: 640 mV (at least 100) at tt_hot | 11 | 12 | 2026-12-24 18:34 UTC |
| tt_hot | column | column_rw | met | column: met on the schematic: 0 bits (at most 0) at tt_hot | 76 | 77 | 2026-12-24 18:32 UTC |
| tt_hot | row decoder | decoder_tt | met | decoder: met on the schematic: 0 lines (at most 0) at tt_hot | 306 | 307 | 2026-12-24 18:27 UTC |
| tt_hot | control | control_tt | MISSED (exit 1) | control: missed on the schematic: 2 checks (at most 0) at tt_hot | 587 | 588 | 2026-12-25 00:03 UTC |
| tt_hot | replica | replica_tt | met | replica_rdet0: met on the schematic: 744.765 ps (at least 0) at tt_hot<br>replica_rdet1: met on the schematic: 743.146 ps (at least 0) at tt_hot<br>replica_bl0: met on the schematic: 0.458626 (at most 0.5) at tt_hot<br>replica_bl1: met on the schematic: 1.02689 (at least 0.5) at tt_hot | 16 | 17 | 2026-12-24 20:02 UTC |
| tt_hot | sense amp with replica | read_margin | met | sense_margin: met on the schematic: 265.616 mV (at least 150) at tt_hot | 21 | 22 | 2026-12-24 20:01 UTC |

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

<!-- run {"bench": "decoder_tt", "corner": "fs_cold_lv", "result": "met", "cpu_s": 314, "wall_s": 315, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:17 UTC", "git": "199327b3ddf8e90cfc506dbeef59fab57d1def07, cells and benches: M benches/active_current.sp; M benches/checkerboard.sp; M benches/checkerboard_inverse.sp; M benches/control_tt.sp; M benches/gen_macro.py; M benches/read_access.sp; M benches/read_margin.sp; M benches/sleep.sp; M benches/standby.sp; M benches/weak_write.sp; M benches/write_read.sp; M cells/control.sp; M cells/replica.sp", "rows": ["decoder: met on the schematic: 0 lines (at most 0) at fs_cold_lv"]} -->
### decoder_tt at fs_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml decoder_tt --corner fs_cold_lv --out build/crossings/decoder_tt/fs_cold_lv`, 2026-12-24 18:17 UTC, exit 0, 315 s wall, 314 ngspice CPU-s over 1 runs; netlists at 199327b3ddf8e90cfc506dbeef59fab57d1def07, cells and benches: M benches/active_current.sp; M benches/checkerboard.sp; M benches/checkerboard_inverse.sp; M benches/control_tt.sp; M benches/gen_macro.py; M benches/read_access.sp; M benches/read_margin.sp; M benches/sleep.sp; M benches/standby.sp; M benches/weak_write.sp; M benches/write_read.sp; M cells/control.sp; M cells/replica.sp.

```
decoder_tt fs_cold_lv: wmax=0.00076318..1.1081, zmin=-0.0079745..1.08, te=1.2103e-09..1.2521e-07, tw9=1.7115e-09..1.2571e-07, tw1=1.3752e-09..1.2537e-07, ta=1.3629e-09..1.2136e-07, tz=1.9123e-09..1.2192e-07, twlf=7.0207e-10, twazr=5.6136e-10, errors=0, lines_checked=1024, t_wl_ps=502.1, t_wl_rise_ps=337.1, t_waz_ps=555.5, t_wl_fall_ps=702.07, t_waz_rise_ps=561.36, iidle=-2.1687e-09, i_idle_na=2.1687
row decoder, met on the schematic: 0 lines (at most 0) at fs_cold_lv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, row_decoder; runs in build/crossings/decoder_tt/fs_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
errors = 0
lines_checked = 1024
t_wl_ps = 502.1
t_wl_rise_ps = 337.1
t_waz_ps = 555.5
t_wl_fall_ps = 702.07
t_waz_rise_ps = 561.358
i_idle_na = 2.16873
```

<!-- end run -->

<!-- run {"bench": "decoder_tt", "corner": "sf_cold_lv", "result": "met", "cpu_s": 313, "wall_s": 314, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:17 UTC", "git": "199327b3ddf8e90cfc506dbeef59fab57d1def07, cells and benches: M benches/active_current.sp; M benches/checkerboard.sp; M benches/checkerboard_inverse.sp; M benches/control_tt.sp; M benches/gen_macro.py; M benches/read_access.sp; M benches/read_margin.sp; M benches/sleep.sp; M benches/standby.sp; M benches/weak_write.sp; M benches/write_read.sp; M cells/control.sp; M cells/replica.sp", "rows": ["decoder: met on the schematic: 0 lines (at most 0) at sf_cold_lv"]} -->
### decoder_tt at sf_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml decoder_tt --corner sf_cold_lv --out build/crossings/decoder_tt/sf_cold_lv`, 2026-12-24 18:17 UTC, exit 0, 314 s wall, 313 ngspice CPU-s over 1 runs; netlists at 199327b3ddf8e90cfc506dbeef59fab57d1def07, cells and benches: M benches/active_current.sp; M benches/checkerboard.sp; M benches/checkerboard_inverse.sp; M benches/control_tt.sp; M benches/gen_macro.py; M benches/read_access.sp; M benches/read_margin.sp; M benches/sleep.sp; M benches/standby.sp; M benches/weak_write.sp; M benches/write_read.sp; M cells/control.sp; M cells/replica.sp.

```
decoder_tt sf_cold_lv: wmax=0.0005318..1.1125, zmin=-0.0069403..1.08, te=1.198e-09..1.252e-07, tw9=1.654e-09..1.2565e-07, tw1=1.366e-09..1.2537e-07, ta=1.3606e-09..1.2136e-07, tz=1.9297e-09..1.2194e-07, twlf=7.4399e-10, twazr=5.0996e-10, errors=0, lines_checked=1024, t_wl_ps=456.9, t_wl_rise_ps=288.71, t_waz_ps=575.5, t_wl_fall_ps=743.99, t_waz_rise_ps=509.96, iidle=-2.5115e-09, i_idle_na=2.5115
row decoder, met on the schematic: 0 lines (at most 0) at sf_cold_lv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, row_decoder; runs in build/crossings/decoder_tt/sf_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
errors = 0
lines_checked = 1024
t_wl_ps = 456.9
t_wl_rise_ps = 288.71
t_waz_ps = 575.5
t_wl_fall_ps = 743.992
t_waz_rise_ps = 509.964
i_idle_na = 2.51147
```

<!-- end run -->

<!-- run {"bench": "decoder_tt", "corner": "ff_hot_lv", "result": "met", "cpu_s": 261, "wall_s": 262, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:20 UTC", "git": "199327b3ddf8e90cfc506dbeef59fab57d1def07, cells and benches: M benches/active_current.sp; M benches/checkerboard.sp; M benches/checkerboard_inverse.sp; M benches/control_tt.sp; M benches/gen_macro.py; M benches/read_access.sp; M benches/read_margin.sp; M benches/sleep.sp; M benches/standby.sp; M benches/weak_write.sp; M benches/write_read.sp; M cells/control.sp; M cells/replica.sp", "rows": ["decoder: met on the schematic: 0 lines (at most 0) at ff_hot_lv"]} -->
### decoder_tt at ff_hot_lv: met

`signoff sim -j 1 signoff/crossings.toml decoder_tt --corner ff_hot_lv --out build/crossings/decoder_tt/ff_hot_lv`, 2026-12-24 18:20 UTC, exit 0, 262 s wall, 261 ngspice CPU-s over 1 runs; netlists at 199327b3ddf8e90cfc506dbeef59fab57d1def07, cells and benches: M benches/active_current.sp; M benches/checkerboard.sp; M benches/checkerboard_inverse.sp; M benches/control_tt.sp; M benches/gen_macro.py; M benches/read_access.sp; M benches/read_margin.sp; M benches/sleep.sp; M benches/standby.sp; M benches/weak_write.sp; M benches/write_read.sp; M cells/control.sp; M cells/replica.sp.

```
decoder_tt ff_hot_lv: wmax=0.00063094..1.1033, zmin=-0.0049654..1.08, te=1.1716e-09..1.2517e-07, tw9=1.6682e-09..1.2567e-07, tw1=1.3089e-09..1.2531e-07, ta=1.3367e-09..1.2134e-07, tz=1.8209e-09..1.2183e-07, twlf=7.0795e-10, twazr=4.6814e-10, errors=0, lines_checked=1024, t_wl_ps=501.88, t_wl_rise_ps=362.21, t_waz_ps=492.5, t_wl_fall_ps=707.95, t_waz_rise_ps=468.14, iidle=-1.0816e-06, i_idle_na=1081.6
row decoder, met on the schematic: 0 lines (at most 0) at ff_hot_lv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, row_decoder; runs in build/crossings/decoder_tt/ff_hot_lv/spec
```

Figures and FAIL lines of its run.log:

```
errors = 0
lines_checked = 1024
t_wl_ps = 501.88
t_wl_rise_ps = 362.21
t_waz_ps = 492.5
t_wl_fall_ps = 707.949
t_waz_rise_ps = 468.137
i_idle_na = 1081.62
```

<!-- end run -->

<!-- run {"bench": "decoder_tt", "corner": "ff_cold_hv", "result": "met", "cpu_s": 328, "wall_s": 329, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:22 UTC", "git": "199327b3ddf8e90cfc506dbeef59fab57d1def07, cells and benches: M benches/active_current.sp; M benches/checkerboard.sp; M benches/checkerboard_inverse.sp; M benches/control_tt.sp; M benches/gen_macro.py; M benches/read_access.sp; M benches/read_margin.sp; M benches/sleep.sp; M benches/standby.sp; M benches/weak_write.sp; M benches/write_read.sp; M cells/control.sp; M cells/replica.sp", "rows": ["decoder: met on the schematic: 0 lines (at most 0) at ff_cold_hv"]} -->
### decoder_tt at ff_cold_hv: met

`signoff sim -j 1 signoff/crossings.toml decoder_tt --corner ff_cold_hv --out build/crossings/decoder_tt/ff_cold_hv`, 2026-12-24 18:22 UTC, exit 0, 329 s wall, 328 ngspice CPU-s over 1 runs; netlists at 199327b3ddf8e90cfc506dbeef59fab57d1def07, cells and benches: M benches/active_current.sp; M benches/checkerboard.sp; M benches/checkerboard_inverse.sp; M benches/control_tt.sp; M benches/gen_macro.py; M benches/read_access.sp; M benches/read_margin.sp; M benches/sleep.sp; M benches/standby.sp; M benches/weak_write.sp; M benches/write_read.sp; M cells/control.sp; M cells/replica.sp.

```
decoder_tt ff_cold_hv: wmax=0.00084605..1.3511, zmin=-0.0072272..1.32, te=1.1264e-09..1.2513e-07, tw9=1.4406e-09..1.2544e-07, tw1=1.2122e-09..1.2521e-07, ta=1.3028e-09..1.213e-07, tz=1.5499e-09..1.2155e-07, twlf=4.4385e-10, twazr=3.1159e-10, errors=0, lines_checked=1024, t_wl_ps=315.61, t_wl_rise_ps=229.63, t_waz_ps=249.82, t_wl_fall_ps=443.85, t_waz_rise_ps=311.59, iidle=-1.4678e-08, i_idle_na=14.678
row decoder, met on the schematic: 0 lines (at most 0) at ff_cold_hv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, row_decoder; runs in build/crossings/decoder_tt/ff_cold_hv/spec
```

Figures and FAIL lines of its run.log:

```
errors = 0
lines_checked = 1024
t_wl_ps = 315.61
t_wl_rise_ps = 229.634
t_waz_ps = 249.82
t_wl_fall_ps = 443.847
t_waz_rise_ps = 311.591
i_idle_na = 14.6782
```

<!-- end run -->

<!-- run {"bench": "decoder_tt", "corner": "ss_hot_hv", "result": "met", "cpu_s": 299, "wall_s": 300, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:22 UTC", "git": "199327b3ddf8e90cfc506dbeef59fab57d1def07, cells and benches: M benches/active_current.sp; M benches/checkerboard.sp; M benches/checkerboard_inverse.sp; M benches/control_tt.sp; M benches/gen_macro.py; M benches/read_access.sp; M benches/read_margin.sp; M benches/sleep.sp; M benches/standby.sp; M benches/weak_write.sp; M benches/write_read.sp; M cells/control.sp; M cells/replica.sp", "rows": ["decoder: met on the schematic: 0 lines (at most 0) at ss_hot_hv"]} -->
### decoder_tt at ss_hot_hv: met

`signoff sim -j 1 signoff/crossings.toml decoder_tt --corner ss_hot_hv --out build/crossings/decoder_tt/ss_hot_hv`, 2026-12-24 18:22 UTC, exit 0, 300 s wall, 299 ngspice CPU-s over 1 runs; netlists at 199327b3ddf8e90cfc506dbeef59fab57d1def07, cells and benches: M benches/active_current.sp; M benches/checkerboard.sp; M benches/checkerboard_inverse.sp; M benches/control_tt.sp; M benches/gen_macro.py; M benches/read_access.sp; M benches/read_margin.sp; M benches/sleep.sp; M benches/standby.sp; M benches/weak_write.sp; M benches/write_read.sp; M cells/control.sp; M cells/replica.sp.

```
decoder_tt ss_hot_hv: wmax=0.0006701..1.3482, zmin=-0.0065386..1.32, te=1.1858e-09..1.2518e-07, tw9=1.6453e-09..1.2565e-07, tw1=1.3151e-09..1.2532e-07, ta=1.3475e-09..1.2135e-07, tz=1.808e-09..1.2182e-07, twlf=7.0286e-10, twazr=5.086e-10, errors=0, lines_checked=1024, t_wl_ps=463.89, t_wl_rise_ps=333.2, t_waz_ps=470.1, t_wl_fall_ps=702.86, t_waz_rise_ps=508.6, iidle=-7.6212e-08, i_idle_na=76.212
row decoder, met on the schematic: 0 lines (at most 0) at ss_hot_hv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, row_decoder; runs in build/crossings/decoder_tt/ss_hot_hv/spec
```

Figures and FAIL lines of its run.log:

```
errors = 0
lines_checked = 1024
t_wl_ps = 463.89
t_wl_rise_ps = 333.2
t_waz_ps = 470.1
t_wl_fall_ps = 702.863
t_waz_rise_ps = 508.599
i_idle_na = 76.2115
```

<!-- end run -->

<!-- run {"bench": "decoder_tt", "corner": "tt_cold", "result": "met", "cpu_s": 348, "wall_s": 349, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:24 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: clean", "rows": ["decoder: met on the schematic: 0 lines (at most 0) at tt_cold"]} -->
### decoder_tt at tt_cold: met

`signoff sim -j 1 signoff/crossings.toml decoder_tt --corner tt_cold --out build/crossings/decoder_tt/tt_cold`, 2026-12-24 18:24 UTC, exit 0, 349 s wall, 348 ngspice CPU-s over 1 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: clean.

```
decoder_tt tt_cold: wmax=0.00073004..1.2316, zmin=-0.007956..1.2, te=1.1686e-09..1.2517e-07, tw9=1.5646e-09..1.2556e-07, tw1=1.2956e-09..1.253e-07, ta=1.3345e-09..1.2133e-07, tz=1.7354e-09..1.2174e-07, twlf=5.8515e-10, twazr=4.3432e-10, errors=0, lines_checked=1024, t_wl_ps=397, t_wl_rise_ps=270.01, t_waz_ps=406.5, t_wl_fall_ps=585.15, t_waz_rise_ps=434.32, iidle=-2.9268e-09, i_idle_na=2.9268
row decoder, met on the schematic: 0 lines (at most 0) at tt_cold
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, row_decoder; runs in build/crossings/decoder_tt/tt_cold/spec
```

Figures and FAIL lines of its run.log:

```
errors = 0
lines_checked = 1024
t_wl_ps = 397
t_wl_rise_ps = 270.01
t_waz_ps = 406.5
t_wl_fall_ps = 585.149
t_waz_rise_ps = 434.322
i_idle_na = 2.92678
```

<!-- end run -->

<!-- run {"bench": "decoder_tt", "corner": "tt_hot", "result": "met", "cpu_s": 306, "wall_s": 307, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 18:27 UTC", "git": "43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp", "rows": ["decoder: met on the schematic: 0 lines (at most 0) at tt_hot"]} -->
### decoder_tt at tt_hot: met

`signoff sim -j 1 signoff/crossings.toml decoder_tt --corner tt_hot --out build/crossings/decoder_tt/tt_hot`, 2026-12-24 18:27 UTC, exit 0, 307 s wall, 306 ngspice CPU-s over 1 runs; netlists at 43dd80d1e15fb747ee9817b6a3c1dfb5b788c353, cells and benches: M benches/read_margin.sp.

```
decoder_tt tt_hot: wmax=0.00068128..1.2257, zmin=-0.0058507..1.2, te=1.1785e-09..1.2518e-07, tw9=1.6586e-09..1.2566e-07, tw1=1.3108e-09..1.2531e-07, ta=1.3409e-09..1.2134e-07, tz=1.8102e-09..1.2182e-07, twlf=6.9205e-10, twazr=4.9121e-10, errors=0, lines_checked=1024, t_wl_ps=485, t_wl_rise_ps=351, t_waz_ps=478.1, t_wl_fall_ps=692.05, t_waz_rise_ps=491.21, iidle=-2.8561e-07, i_idle_na=285.61
row decoder, met on the schematic: 0 lines (at most 0) at tt_hot
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, row_decoder; runs in build/crossings/decoder_tt/tt_hot/spec
```

Figures and FAIL lines of its run.log:

```
errors = 0
lines_checked = 1024
t_wl_ps = 485
t_wl_rise_ps = 351
t_waz_ps = 478.1
t_wl_fall_ps = 692.048
t_waz_rise_ps = 491.211
i_idle_na = 285.609
```

<!-- end run -->

<!-- run {"bench": "control_tt", "corner": "fs_cold_lv", "result": "MISSED (exit 1)", "cpu_s": 693, "wall_s": 694, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 23:40 UTC", "git": "78d41578f879080a8835a26d2d1266e70393d39a, cells and benches: clean", "rows": ["control: missed on the schematic: 1 checks (at most 0) at fs_cold_lv"]} -->
### control_tt at fs_cold_lv: MISSED (exit 1)

`signoff sim -j 1 signoff/crossings.toml control_tt --corner fs_cold_lv --out build/crossings/control_tt/fs_cold_lv`, 2026-12-24 23:40 UTC, exit 1, 694 s wall, 693 ngspice CPU-s over 1 runs; netlists at 78d41578f879080a8835a26d2d1266e70393d39a, cells and benches: clean.

```
control_tt fs_cold_lv: tck1=1.0199e-08, gck1=1.038e-08, fck1=1.0494e-08, we_r1=1.1449e-08, we_f1=1.5691e-08, wl_r1=1.1905e-08, wl_f1=1.5082e-08, wa_r1=1.2198e-08, wa_f1=1.4486e-08, go_f1=1.5366e-08, w1_sae=0.0031633, w1_rwl=2.8422e-06, pre_r1=1.1119e-08, pre_f1=1.6138e-08, tck2=2.0199e-08, pre_f2=2.5893e-08, pre_r2=2.1116e-08, wl_r2=2.1437e-08, wl_f2=2.2578e-08, rwl_r2=2.1395e-08, rwl_f2=2.3347e-08, rdet_r2=2.2081e-08, sae_r2=2.2275e-08, sae_f2=2.3268e-08, go_f2=2.5349e-08, r2_we=0.0028527, r2_wa=0.00051815, a3_wa=0.00079637, a3_wl=1.1084, a3_we=1.1076 and 81 more
row control, missed on the schematic: 1 checks (at most 0) at fs_cold_lv
Not a sign-off. Schematic of sg13g2_or2_1, sg13g2_buf_4, sg13g2_buf_2, sg13g2_buf_1, control and 7 more; runs in build/crossings/control_tt/fs_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
FAIL WLEN not ended right after SAE, or RWLEN ended before SAE
t_clk_gclk_ns = 0.18069
t_clk_fck_ns = 0.29454
t_clk_pre_ns = 0.91667
t_sae_pre_end_ns = 2.62499
t_pre_we_write_ns = 0.33033
t_we_pre_end_ns = 0.44687
t_pre_wl_gap_ns = 0.32124
t_clk_wlen_ns = 1.23791
t_rwl_wl_skew_ns = -0.04218
t_rwl_rdet_ns = 0.68624
t_rdet_sae_ns = 0.1934
t_clk_sae_ns = 2.07537
t_sae_width_ns = 0.99338
t_sae_wl_off_ns = 0.30358
t_clk_done_read_ns = 5.15002
t_clk_we_ns = 1.24963
t_clk_wlen_write_ns = 1.70567
t_wl_write_ns = 3.17695
t_wa_width_ns = 2.28859
t_wa_lead_ns = 0.29267
t_wa_tail_ns = 0.59569
t_we_lead_ns = 0.45604
t_we_lag_ns = 0.60912
t_clk_done_write_ns = 5.16609
t_wl_write_sleep_ns = 3.17291
t_wa_width_sleep_ns = 2.29269
t_gclk_min_ns = 5.00885
t_fck_min_ns = 4.93139
en_clk_max_mv = 1.29926
sleep_bump_mv = 51.7302
q_seq_pc = 13.3347
n_gclk = 9
n_fck = 7
n_runt = 0
n_toggle_sleep = 0
i_leak_stopped_na = 5.08182
i_leak_na = 3.41338
n_toggle_standby = 0
errors = 1
```

<!-- end run -->

<!-- run {"bench": "control_tt", "corner": "sf_cold_lv", "result": "MISSED (exit 1)", "cpu_s": 686, "wall_s": 687, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 23:40 UTC", "git": "78d41578f879080a8835a26d2d1266e70393d39a, cells and benches: clean", "rows": ["control: missed on the schematic: 2 checks (at most 0) at sf_cold_lv"]} -->
### control_tt at sf_cold_lv: MISSED (exit 1)

`signoff sim -j 1 signoff/crossings.toml control_tt --corner sf_cold_lv --out build/crossings/control_tt/sf_cold_lv`, 2026-12-24 23:40 UTC, exit 1, 687 s wall, 686 ngspice CPU-s over 1 runs; netlists at 78d41578f879080a8835a26d2d1266e70393d39a, cells and benches: clean.

```
control_tt sf_cold_lv: tck1=1.0206e-08, gck1=1.0393e-08, fck1=1.0514e-08, we_r1=1.1461e-08, we_f1=1.5771e-08, wl_r1=1.1928e-08, wl_f1=1.5173e-08, wa_r1=1.2238e-08, wa_f1=1.456e-08, go_f1=1.545e-08, w1_sae=0.0039528, w1_rwl=2.6888e-06, pre_r1=1.1128e-08, pre_f1=1.6196e-08, tck2=2.0207e-08, pre_f2=2.5944e-08, pre_r2=2.1125e-08, wl_r2=2.1443e-08, wl_f2=2.2592e-08, rwl_r2=2.14e-08, rwl_f2=2.3374e-08, rdet_r2=2.209e-08, sae_r2=2.2275e-08, sae_f2=2.3301e-08, go_f2=2.5432e-08, r2_we=0.003684, r2_wa=0.00041641, a3_wa=0.0008986, a3_wl=1.1123, a3_we=1.1111 and 81 more
row control, missed on the schematic: 2 checks (at most 0) at sf_cold_lv
Not a sign-off. Schematic of sg13g2_or2_1, sg13g2_buf_4, sg13g2_buf_2, sg13g2_buf_1, control and 7 more; runs in build/crossings/control_tt/sf_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
FAIL SAE width
FAIL WLEN not ended right after SAE, or RWLEN ended before SAE
t_clk_gclk_ns = 0.18677
t_clk_fck_ns = 0.30815
t_clk_pre_ns = 0.9177
t_sae_pre_end_ns = 2.64303
t_pre_we_write_ns = 0.33347
t_we_pre_end_ns = 0.42538
t_pre_wl_gap_ns = 0.31836
t_clk_wlen_ns = 1.23606
t_rwl_wl_skew_ns = -0.04373
t_rwl_rdet_ns = 0.69051
t_rdet_sae_ns = 0.18434
t_clk_sae_ns = 2.06718
t_sae_width_ns = 1.02627
t_sae_wl_off_ns = 0.31779
t_clk_done_read_ns = 5.22487
t_clk_we_ns = 1.2556
t_clk_wlen_write_ns = 1.72212
t_wl_write_ns = 3.2446
t_wa_width_ns = 2.32195
t_wa_lead_ns = 0.31008
t_wa_tail_ns = 0.61257
t_we_lead_ns = 0.46652
t_we_lag_ns = 0.59844
t_clk_done_write_ns = 5.24386
t_wl_write_sleep_ns = 3.23911
t_wa_width_sleep_ns = 2.31838
t_gclk_min_ns = 4.97064
t_fck_min_ns = 4.88306
en_clk_max_mv = 1.40237
sleep_bump_mv = 48.5149
q_seq_pc = 13.5535
n_gclk = 9
n_fck = 7
n_runt = 0
n_toggle_sleep = 0
i_leak_stopped_na = 4.98065
i_leak_na = 14.9353
n_toggle_standby = 0
errors = 2
```

<!-- end run -->

<!-- run {"bench": "control_tt", "corner": "ff_hot_lv", "result": "MISSED (exit 1)", "cpu_s": 610, "wall_s": 611, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 23:40 UTC", "git": "78d41578f879080a8835a26d2d1266e70393d39a, cells and benches: clean", "rows": ["control: missed on the schematic: 2 checks (at most 0) at ff_hot_lv"]} -->
### control_tt at ff_hot_lv: MISSED (exit 1)

`signoff sim -j 1 signoff/crossings.toml control_tt --corner ff_hot_lv --out build/crossings/control_tt/ff_hot_lv`, 2026-12-24 23:40 UTC, exit 1, 611 s wall, 610 ngspice CPU-s over 1 runs; netlists at 78d41578f879080a8835a26d2d1266e70393d39a, cells and benches: clean.

```
control_tt ff_hot_lv: tck1=1.0171e-08, gck1=1.0319e-08, fck1=1.042e-08, we_r1=1.1168e-08, we_f1=1.5378e-08, wl_r1=1.1651e-08, wl_f1=1.4903e-08, wa_r1=1.1897e-08, wa_f1=1.4303e-08, go_f1=1.5119e-08, w1_sae=0.0051309, w1_rwl=2.317e-05, pre_r1=1.0903e-08, pre_f1=1.5708e-08, tck2=2.0171e-08, pre_f2=2.5529e-08, pre_r2=2.0904e-08, wl_r2=2.1158e-08, wl_f2=2.2181e-08, rwl_r2=2.1122e-08, rwl_f2=2.3027e-08, rdet_r2=2.1782e-08, sae_r2=2.1932e-08, sae_f2=2.297e-08, go_f2=2.5117e-08, r2_we=0.0048444, r2_wa=0.00049249, a3_wa=0.0009769, a3_wl=1.0993, a3_we=1.101 and 81 more
row control, missed on the schematic: 2 checks (at most 0) at ff_hot_lv
Not a sign-off. Schematic of sg13g2_or2_1, sg13g2_buf_4, sg13g2_buf_2, sg13g2_buf_1, control and 7 more; runs in build/crossings/control_tt/ff_hot_lv/spec
```

Figures and FAIL lines of its run.log:

```
FAIL SAE width
t_clk_gclk_ns = 0.14848
t_clk_fck_ns = 0.24908
t_clk_pre_ns = 0.73314
t_sae_pre_end_ns = 2.55982
t_pre_we_write_ns = 0.2651
t_we_pre_end_ns = 0.33004
t_pre_wl_gap_ns = 0.25439
t_clk_wlen_ns = 0.98753
t_rwl_wl_skew_ns = -0.03637
t_rwl_rdet_ns = 0.65991
t_rdet_sae_ns = 0.15043
t_clk_sae_ns = 1.7615
t_sae_width_ns = 1.03717
t_sae_wl_off_ns = 0.24811
t_clk_done_read_ns = 4.94581
t_clk_we_ns = 0.99715
t_clk_wlen_write_ns = 1.48024
t_wl_write_ns = 3.25175
t_wa_width_ns = 2.40644
t_wa_lead_ns = 0.24583
t_wa_tail_ns = 0.59948
t_we_lead_ns = 0.48309
t_we_lag_ns = 0.47556
t_clk_done_write_ns = 4.94796
t_wl_write_sleep_ns = 3.25104
t_wa_width_sleep_ns = 2.40605
t_gclk_min_ns = 4.97843
t_fck_min_ns = 4.90985
en_clk_max_mv = 2.04035
sleep_bump_mv = 48.9016
q_seq_pc = 14.6094
n_gclk = 9
n_fck = 7
n_runt = 0
n_toggle_sleep = 0
FAIL control leakage in SLEEP above the 40 nA share of its group
i_leak_stopped_na = 3704.97
i_leak_na = 3748.05
n_toggle_standby = 0
errors = 2
```

<!-- end run -->

<!-- run {"bench": "control_tt", "corner": "ff_cold_hv", "result": "MISSED (exit 1)", "cpu_s": 750, "wall_s": 751, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 23:51 UTC", "git": "78d41578f879080a8835a26d2d1266e70393d39a, cells and benches: clean", "rows": ["control: missed on the schematic: 1 checks (at most 0) at ff_cold_hv"]} -->
### control_tt at ff_cold_hv: MISSED (exit 1)

`signoff sim -j 1 signoff/crossings.toml control_tt --corner ff_cold_hv --out build/crossings/control_tt/ff_cold_hv`, 2026-12-24 23:51 UTC, exit 1, 751 s wall, 750 ngspice CPU-s over 1 runs; netlists at 78d41578f879080a8835a26d2d1266e70393d39a, cells and benches: clean.

```
control_tt ff_cold_hv: tck1=1.0125e-08, gck1=1.022e-08, fck1=1.0285e-08, we_r1=1.0777e-08, we_f1=1.3298e-08, wl_r1=1.1057e-08, wl_f1=1.2984e-08, wa_r1=1.1214e-08, wa_f1=1.2627e-08, go_f1=1.3126e-08, w1_sae=0.0056835, w1_rwl=5.7885e-06, pre_r1=1.0604e-08, pre_f1=1.3517e-08, tck2=2.0125e-08, pre_f2=2.3394e-08, pre_r2=2.0603e-08, wl_r2=2.0769e-08, wl_f2=2.1403e-08, rwl_r2=2.0745e-08, rwl_f2=2.1892e-08, rdet_r2=2.1144e-08, sae_r2=2.1243e-08, sae_f2=2.1855e-08, go_f2=2.3121e-08, r2_we=0.0051569, r2_wa=0.00063064, a3_wa=0.0012271, a3_wl=1.3491, a3_we=1.3498 and 81 more
row control, missed on the schematic: 1 checks (at most 0) at ff_cold_hv
Not a sign-off. Schematic of sg13g2_or2_1, sg13g2_buf_4, sg13g2_buf_2, sg13g2_buf_1, control and 7 more; runs in build/crossings/control_tt/ff_cold_hv/spec
```

Figures and FAIL lines of its run.log:

```
t_clk_gclk_ns = 0.0956
t_clk_fck_ns = 0.16024
t_clk_pre_ns = 0.4784
t_sae_pre_end_ns = 1.53916
t_pre_we_write_ns = 0.17271
t_we_pre_end_ns = 0.21935
t_pre_wl_gap_ns = 0.16538
t_clk_wlen_ns = 0.64378
t_rwl_wl_skew_ns = -0.02366
t_rwl_rdet_ns = 0.39875
t_rdet_sae_ns = 0.09893
t_clk_sae_ns = 1.1178
t_sae_width_ns = 0.61198
t_sae_wl_off_ns = 0.16004
t_clk_done_read_ns = 2.99656
t_clk_we_ns = 0.65219
t_clk_wlen_write_ns = 0.93181
t_wl_write_ns = 1.92696
t_wa_width_ns = 1.4132
t_wa_lead_ns = 0.15734
t_wa_tail_ns = 0.35642
t_we_lead_ns = 0.27962
t_we_lag_ns = 0.31399
t_clk_done_write_ns = 3.00109
t_wl_write_sleep_ns = 1.9258
t_wa_width_sleep_ns = 1.4155
t_gclk_min_ns = 4.99065
t_fck_min_ns = 4.94748
en_clk_max_mv = 2.33988
sleep_bump_mv = 66.9551
q_seq_pc = 17.1293
n_gclk = 9
n_fck = 7
n_runt = 0
n_toggle_sleep = 0
FAIL control leakage in SLEEP above the 40 nA share of its group
i_leak_stopped_na = 42.4733
i_leak_na = 62.2941
n_toggle_standby = 0
errors = 1
```

<!-- end run -->

<!-- run {"bench": "control_tt", "corner": "ss_hot_hv", "result": "MISSED (exit 1)", "cpu_s": 676, "wall_s": 677, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 23:52 UTC", "git": "78d41578f879080a8835a26d2d1266e70393d39a, cells and benches: clean", "rows": ["control: missed on the schematic: 2 checks (at most 0) at ss_hot_hv"]} -->
### control_tt at ss_hot_hv: MISSED (exit 1)

`signoff sim -j 1 signoff/crossings.toml control_tt --corner ss_hot_hv --out build/crossings/control_tt/ss_hot_hv`, 2026-12-24 23:52 UTC, exit 1, 677 s wall, 676 ngspice CPU-s over 1 runs; netlists at 78d41578f879080a8835a26d2d1266e70393d39a, cells and benches: clean.

```
control_tt ss_hot_hv: tck1=1.0178e-08, gck1=1.033e-08, fck1=1.0417e-08, we_r1=1.12e-08, we_f1=1.5358e-08, wl_r1=1.1659e-08, wl_f1=1.4855e-08, wa_r1=1.1895e-08, wa_f1=1.4269e-08, go_f1=1.5083e-08, w1_sae=0.0050004, w1_rwl=3.9913e-06, pre_r1=1.0927e-08, pre_f1=1.5713e-08, tck2=2.0178e-08, pre_f2=2.5515e-08, pre_r2=2.0926e-08, wl_r2=2.119e-08, wl_f2=2.2227e-08, rwl_r2=2.1153e-08, rwl_f2=2.3056e-08, rdet_r2=2.1817e-08, sae_r2=2.1974e-08, sae_f2=2.2993e-08, go_f2=2.5075e-08, r2_we=0.0044076, r2_wa=0.00053999, a3_wa=0.00096549, a3_wl=1.3449, a3_we=1.3459 and 81 more
row control, missed on the schematic: 2 checks (at most 0) at ss_hot_hv
Not a sign-off. Schematic of sg13g2_or2_1, sg13g2_buf_4, sg13g2_buf_2, sg13g2_buf_1, control and 7 more; runs in build/crossings/control_tt/ss_hot_hv/spec
```

Figures and FAIL lines of its run.log:

```
FAIL SAE width
t_clk_gclk_ns = 0.1518
t_clk_fck_ns = 0.23927
t_clk_pre_ns = 0.74836
t_sae_pre_end_ns = 2.52141
t_pre_we_write_ns = 0.27313
t_we_pre_end_ns = 0.35456
t_pre_wl_gap_ns = 0.26399
t_clk_wlen_ns = 1.01235
t_rwl_wl_skew_ns = -0.03721
t_rwl_rdet_ns = 0.66388
t_rdet_sae_ns = 0.15732
t_clk_sae_ns = 1.79634
t_sae_width_ns = 1.01878
t_sae_wl_off_ns = 0.25257
t_clk_done_read_ns = 4.89702
t_clk_we_ns = 1.0225
t_clk_wlen_write_ns = 1.48089
t_wl_write_ns = 3.19637
t_wa_width_ns = 2.37408
t_wa_lead_ns = 0.23644
t_wa_tail_ns = 0.58585
t_we_lead_ns = 0.45839
t_we_lag_ns = 0.5028
t_clk_done_write_ns = 4.90468
t_wl_write_sleep_ns = 3.19499
t_wa_width_sleep_ns = 2.37685
t_gclk_min_ns = 4.99115
t_fck_min_ns = 4.93402
en_clk_max_mv = 1.84194
sleep_bump_mv = 65.0405
q_seq_pc = 16.4879
n_gclk = 9
n_fck = 7
n_runt = 0
n_toggle_sleep = 0
FAIL control leakage in SLEEP above the 40 nA share of its group
i_leak_stopped_na = 143.994
i_leak_na = 168.754
n_toggle_standby = 0
errors = 2
```

<!-- end run -->

<!-- run {"bench": "control_tt", "corner": "tt_cold", "result": "met", "cpu_s": 710, "wall_s": 711, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 23:52 UTC", "git": "78d41578f879080a8835a26d2d1266e70393d39a, cells and benches: clean", "rows": ["control: met on the schematic: 0 checks (at most 0) at tt_cold"]} -->
### control_tt at tt_cold: met

`signoff sim -j 1 signoff/crossings.toml control_tt --corner tt_cold --out build/crossings/control_tt/tt_cold`, 2026-12-24 23:52 UTC, exit 0, 711 s wall, 710 ngspice CPU-s over 1 runs; netlists at 78d41578f879080a8835a26d2d1266e70393d39a, cells and benches: clean.

```
control_tt tt_cold: tck1=1.0166e-08, gck1=1.0306e-08, fck1=1.0395e-08, we_r1=1.1128e-08, we_f1=1.4555e-08, wl_r1=1.1496e-08, wl_f1=1.4087e-08, wa_r1=1.1727e-08, wa_f1=1.3604e-08, go_f1=1.4303e-08, w1_sae=0.004126, w1_rwl=3.3822e-06, pre_r1=1.0872e-08, pre_f1=1.4889e-08, tck2=2.0166e-08, pre_f2=2.4704e-08, pre_r2=2.0869e-08, wl_r2=2.1115e-08, wl_f2=2.2014e-08, rwl_r2=2.1081e-08, rwl_f2=2.2654e-08, rdet_r2=2.1632e-08, sae_r2=2.1778e-08, sae_f2=2.2596e-08, go_f2=2.4296e-08, r2_we=0.003662, r2_wa=0.00054431, a3_wa=0.00097792, a3_wl=1.2298, a3_we=1.2307 and 81 more
row control, met on the schematic: 0 checks (at most 0) at tt_cold
Not a sign-off. Schematic of sg13g2_or2_1, sg13g2_buf_4, sg13g2_buf_2, sg13g2_buf_1, control and 7 more; runs in build/crossings/control_tt/tt_cold/spec
```

Figures and FAIL lines of its run.log:

```
t_clk_gclk_ns = 0.14045
t_clk_fck_ns = 0.22894
t_clk_pre_ns = 0.70372
t_sae_pre_end_ns = 2.10803
t_pre_we_write_ns = 0.25641
t_we_pre_end_ns = 0.33401
t_pre_wl_gap_ns = 0.24531
t_clk_wlen_ns = 0.94903
t_rwl_wl_skew_ns = -0.03355
t_rwl_rdet_ns = 0.55072
t_rdet_sae_ns = 0.14616
t_clk_sae_ns = 1.61236
t_sae_width_ns = 0.81798
t_sae_wl_off_ns = 0.23633
t_clk_done_read_ns = 4.12992
t_clk_we_ns = 0.96277
t_clk_wlen_write_ns = 1.3308
t_wl_write_ns = 2.59104
t_wa_width_ns = 1.8773
t_wa_lead_ns = 0.23044
t_wa_tail_ns = 0.4833
t_we_lead_ns = 0.36803
t_we_lag_ns = 0.46768
t_clk_done_write_ns = 4.13701
t_wl_write_sleep_ns = 2.58917
t_wa_width_sleep_ns = 1.88198
t_gclk_min_ns = 4.99422
t_fck_min_ns = 4.93413
en_clk_max_mv = 1.57556
sleep_bump_mv = 59.4017
q_seq_pc = 14.9734
n_gclk = 9
n_fck = 7
n_runt = 0
n_toggle_sleep = 0
i_leak_stopped_na = 6.64536
i_leak_na = 7.19746
n_toggle_standby = 0
errors = 0
```

<!-- end run -->

<!-- run {"bench": "control_tt", "corner": "tt_hot", "result": "MISSED (exit 1)", "cpu_s": 587, "wall_s": 588, "runs": 1, "runs_without_time": 0, "date": "2026-12-25 00:03 UTC", "git": "78d41578f879080a8835a26d2d1266e70393d39a, cells and benches: clean", "rows": ["control: missed on the schematic: 2 checks (at most 0) at tt_hot"]} -->
### control_tt at tt_hot: MISSED (exit 1)

`signoff sim -j 1 signoff/crossings.toml control_tt --corner tt_hot --out build/crossings/control_tt/tt_hot`, 2026-12-25 00:03 UTC, exit 1, 588 s wall, 587 ngspice CPU-s over 1 runs; netlists at 78d41578f879080a8835a26d2d1266e70393d39a, cells and benches: clean.

```
control_tt tt_hot: tck1=1.0173e-08, gck1=1.0322e-08, fck1=1.0416e-08, we_r1=1.1181e-08, we_f1=1.536e-08, wl_r1=1.1651e-08, wl_f1=1.4871e-08, wa_r1=1.1891e-08, wa_f1=1.4281e-08, go_f1=1.5093e-08, w1_sae=0.0050332, w1_rwl=7.8219e-06, pre_r1=1.0912e-08, pre_f1=1.5704e-08, tck2=2.0173e-08, pre_f2=2.5517e-08, pre_r2=2.0912e-08, wl_r2=2.1171e-08, wl_f2=2.2199e-08, rwl_r2=2.1135e-08, rwl_f2=2.3035e-08, rdet_r2=2.1795e-08, sae_r2=2.195e-08, sae_f2=2.2975e-08, go_f2=2.5089e-08, r2_we=0.004546, r2_wa=0.000537, a3_wa=0.00099426, a3_wl=1.2221, a3_we=1.2237 and 81 more
row control, missed on the schematic: 2 checks (at most 0) at tt_hot
Not a sign-off. Schematic of sg13g2_or2_1, sg13g2_buf_4, sg13g2_buf_2, sg13g2_buf_1, control and 7 more; runs in build/crossings/control_tt/tt_hot/spec
```

Figures and FAIL lines of its run.log:

```
FAIL SAE width
t_clk_gclk_ns = 0.14916
t_clk_fck_ns = 0.24324
t_clk_pre_ns = 0.73907
t_sae_pre_end_ns = 2.54209
t_pre_we_write_ns = 0.26886
t_we_pre_end_ns = 0.34335
t_pre_wl_gap_ns = 0.25884
t_clk_wlen_ns = 0.99791
t_rwl_wl_skew_ns = -0.03626
t_rwl_rdet_ns = 0.66064
t_rdet_sae_ns = 0.15424
t_clk_sae_ns = 1.77653
t_sae_width_ns = 1.02549
t_sae_wl_off_ns = 0.24921
t_clk_done_read_ns = 4.91579
t_clk_we_ns = 1.00787
t_clk_wlen_write_ns = 1.47809
t_wl_write_ns = 3.22046
t_wa_width_ns = 2.38969
t_wa_lead_ns = 0.23981
t_wa_tail_ns = 0.59096
t_we_lead_ns = 0.47022
t_we_lag_ns = 0.48893
t_clk_done_write_ns = 4.92025
t_wl_write_sleep_ns = 3.22097
t_wa_width_sleep_ns = 2.39229
t_gclk_min_ns = 4.98895
t_fck_min_ns = 4.92626
en_clk_max_mv = 1.88289
sleep_bump_mv = 57.7574
q_seq_pc = 15.4227
n_gclk = 9
n_fck = 7
n_runt = 0
n_toggle_sleep = 0
FAIL control leakage in SLEEP above the 40 nA share of its group
i_leak_stopped_na = 795.437
i_leak_na = 834.44
n_toggle_standby = 0
errors = 2
```

<!-- end run -->

<!-- run {"bench": "replica_tt", "corner": "fs_cold_lv", "result": "met", "cpu_s": 13, "wall_s": 14, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 20:01 UTC", "git": "1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean", "rows": ["replica_rdet0: met on the schematic: 711.762 ps (at least 0) at fs_cold_lv", "replica_rdet1: met on the schematic: 706.986 ps (at least 0) at fs_cold_lv", "replica_bl0: met on the schematic: 0.348734 (at most 0.5) at fs_cold_lv", "replica_bl1: met on the schematic: 1.02254 (at least 0.5) at fs_cold_lv"]} -->
### replica_tt at fs_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml replica_tt --corner fs_cold_lv --out build/crossings/replica_tt/fs_cold_lv`, 2026-12-24 20:01 UTC, exit 0, 14 s wall, 13 ngspice CPU-s over 1 runs; netlists at 1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean.

```
replica_tt fs_cold_lv: trdet=7.1176e-10, trdet2=7.0699e-10, tr0=1.9797e-09, tr1=6.975e-09, bl0=0.37663, rbl0=0.07051, bl1=1.1043, q0max=0.10169, q1min=1.0699, t_rdet_ps=711.76, t_rdet2_ps=706.99, bl_read0_mv=376.63, bl_read0_frac=0.34873, rbl_at_rdet_mv=70.51, bl_read1_mv=1104.3, bl_read1_frac=1.0225, q0_max_mv=101.69, q1_min_mv=1069.9
row replica_rdet0, met on the schematic: 711.762 ps (at least 0) at fs_cold_lv
row replica_rdet1, met on the schematic: 706.986 ps (at least 0) at fs_cold_lv
row replica_bl0, met on the schematic: 0.348734 (at most 0.5) at fs_cold_lv
row replica_bl1, met on the schematic: 1.02254 (at least 0.5) at fs_cold_lv
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_2, replica, sg13g2_nand2_1 and 5 more; runs in build/crossings/replica_tt/fs_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
t_rdet_ps = 711.762
t_rdet2_ps = 706.986
bl_read0_mv = 376.632
bl_read0_frac = 0.348734
rbl_at_rdet_mv = 70.5095
bl_read1_mv = 1104.34
bl_read1_frac = 1.02254
q0_max_mv = 101.692
q1_min_mv = 1069.93
```

<!-- end run -->

<!-- run {"bench": "replica_tt", "corner": "sf_cold_lv", "result": "met", "cpu_s": 14, "wall_s": 15, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 20:01 UTC", "git": "1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean", "rows": ["replica_rdet0: met on the schematic: 711.43 ps (at least 0) at sf_cold_lv", "replica_rdet1: met on the schematic: 710.708 ps (at least 0) at sf_cold_lv", "replica_bl0: met on the schematic: 0.393916 (at most 0.5) at sf_cold_lv", "replica_bl1: met on the schematic: 1.03498 (at least 0.5) at sf_cold_lv"]} -->
### replica_tt at sf_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml replica_tt --corner sf_cold_lv --out build/crossings/replica_tt/sf_cold_lv`, 2026-12-24 20:01 UTC, exit 0, 15 s wall, 14 ngspice CPU-s over 1 runs; netlists at 1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean.

```
replica_tt sf_cold_lv: trdet=7.1143e-10, trdet2=7.1071e-10, tr0=1.9758e-09, tr1=6.9755e-09, bl0=0.42543, rbl0=0.090245, bl1=1.1178, q0max=0.10186, q1min=1.0739, t_rdet_ps=711.43, t_rdet2_ps=710.71, bl_read0_mv=425.43, bl_read0_frac=0.39392, rbl_at_rdet_mv=90.245, bl_read1_mv=1117.8, bl_read1_frac=1.035, q0_max_mv=101.86, q1_min_mv=1073.9
row replica_rdet0, met on the schematic: 711.43 ps (at least 0) at sf_cold_lv
row replica_rdet1, met on the schematic: 710.708 ps (at least 0) at sf_cold_lv
row replica_bl0, met on the schematic: 0.393916 (at most 0.5) at sf_cold_lv
row replica_bl1, met on the schematic: 1.03498 (at least 0.5) at sf_cold_lv
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_2, replica, sg13g2_nand2_1 and 5 more; runs in build/crossings/replica_tt/sf_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
t_rdet_ps = 711.43
t_rdet2_ps = 710.708
bl_read0_mv = 425.43
bl_read0_frac = 0.393916
rbl_at_rdet_mv = 90.2448
bl_read1_mv = 1117.78
bl_read1_frac = 1.03498
q0_max_mv = 101.86
q1_min_mv = 1073.93
```

<!-- end run -->

<!-- run {"bench": "replica_tt", "corner": "ff_hot_lv", "result": "met", "cpu_s": 13, "wall_s": 14, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 20:01 UTC", "git": "1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean", "rows": ["replica_rdet0: met on the schematic: 758.755 ps (at least 0) at ff_hot_lv", "replica_rdet1: met on the schematic: 758.274 ps (at least 0) at ff_hot_lv", "replica_bl0: met on the schematic: 0.452351 (at most 0.5) at ff_hot_lv", "replica_bl1: met on the schematic: 1.02547 (at least 0.5) at ff_hot_lv"]} -->
### replica_tt at ff_hot_lv: met

`signoff sim -j 1 signoff/crossings.toml replica_tt --corner ff_hot_lv --out build/crossings/replica_tt/ff_hot_lv`, 2026-12-24 20:01 UTC, exit 0, 14 s wall, 13 ngspice CPU-s over 1 runs; netlists at 1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean.

```
replica_tt ff_hot_lv: trdet=7.5875e-10, trdet2=7.5827e-10, tr0=2.0086e-09, tr1=7.0081e-09, bl0=0.48854, rbl0=0.19657, bl1=1.1075, q0max=0.081573, q1min=1.072, t_rdet_ps=758.75, t_rdet2_ps=758.27, bl_read0_mv=488.54, bl_read0_frac=0.45235, rbl_at_rdet_mv=196.57, bl_read1_mv=1107.5, bl_read1_frac=1.0255, q0_max_mv=81.573, q1_min_mv=1072
row replica_rdet0, met on the schematic: 758.755 ps (at least 0) at ff_hot_lv
row replica_rdet1, met on the schematic: 758.274 ps (at least 0) at ff_hot_lv
row replica_bl0, met on the schematic: 0.452351 (at most 0.5) at ff_hot_lv
row replica_bl1, met on the schematic: 1.02547 (at least 0.5) at ff_hot_lv
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_2, replica, sg13g2_nand2_1 and 5 more; runs in build/crossings/replica_tt/ff_hot_lv/spec
```

Figures and FAIL lines of its run.log:

```
t_rdet_ps = 758.755
t_rdet2_ps = 758.274
bl_read0_mv = 488.539
bl_read0_frac = 0.452351
rbl_at_rdet_mv = 196.572
bl_read1_mv = 1107.5
bl_read1_frac = 1.02547
q0_max_mv = 81.5727
q1_min_mv = 1071.99
```

<!-- end run -->

<!-- run {"bench": "replica_tt", "corner": "ff_cold_hv", "result": "met", "cpu_s": 15, "wall_s": 16, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 20:01 UTC", "git": "1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean", "rows": ["replica_rdet0: met on the schematic: 425.303 ps (at least 0) at ff_cold_hv", "replica_rdet1: met on the schematic: 425.473 ps (at least 0) at ff_cold_hv", "replica_bl0: met on the schematic: 0.425278 (at most 0.5) at ff_cold_hv", "replica_bl1: met on the schematic: 1.04082 (at least 0.5) at ff_cold_hv"]} -->
### replica_tt at ff_cold_hv: met

`signoff sim -j 1 signoff/crossings.toml replica_tt --corner ff_cold_hv --out build/crossings/replica_tt/ff_cold_hv`, 2026-12-24 20:01 UTC, exit 0, 16 s wall, 15 ngspice CPU-s over 1 runs; netlists at 1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean.

```
replica_tt ff_cold_hv: trdet=4.253e-10, trdet2=4.2547e-10, tr0=1.6535e-09, tr1=6.6536e-09, bl0=0.56137, rbl0=0.17114, bl1=1.3739, q0max=0.12385, q1min=1.3101, t_rdet_ps=425.3, t_rdet2_ps=425.47, bl_read0_mv=561.37, bl_read0_frac=0.42528, rbl_at_rdet_mv=171.13, bl_read1_mv=1373.9, bl_read1_frac=1.0408, q0_max_mv=123.85, q1_min_mv=1310.1
row replica_rdet0, met on the schematic: 425.303 ps (at least 0) at ff_cold_hv
row replica_rdet1, met on the schematic: 425.473 ps (at least 0) at ff_cold_hv
row replica_bl0, met on the schematic: 0.425278 (at most 0.5) at ff_cold_hv
row replica_bl1, met on the schematic: 1.04082 (at least 0.5) at ff_cold_hv
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_2, replica, sg13g2_nand2_1 and 5 more; runs in build/crossings/replica_tt/ff_cold_hv/spec
```

Figures and FAIL lines of its run.log:

```
t_rdet_ps = 425.303
t_rdet2_ps = 425.473
bl_read0_mv = 561.367
bl_read0_frac = 0.425278
rbl_at_rdet_mv = 171.135
bl_read1_mv = 1373.88
bl_read1_frac = 1.04082
q0_max_mv = 123.846
q1_min_mv = 1310.14
```

<!-- end run -->

<!-- run {"bench": "replica_tt", "corner": "ss_hot_hv", "result": "met", "cpu_s": 19, "wall_s": 20, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 20:02 UTC", "git": "1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean", "rows": ["replica_rdet0: met on the schematic: 731.258 ps (at least 0) at ss_hot_hv", "replica_rdet1: met on the schematic: 728.43 ps (at least 0) at ss_hot_hv", "replica_bl0: met on the schematic: 0.465318 (at most 0.5) at ss_hot_hv", "replica_bl1: met on the schematic: 1.02209 (at least 0.5) at ss_hot_hv"]} -->
### replica_tt at ss_hot_hv: met

`signoff sim -j 1 signoff/crossings.toml replica_tt --corner ss_hot_hv --out build/crossings/replica_tt/ss_hot_hv`, 2026-12-24 20:02 UTC, exit 0, 20 s wall, 19 ngspice CPU-s over 1 runs; netlists at 1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean.

```
replica_tt ss_hot_hv: trdet=7.3126e-10, trdet2=7.2843e-10, tr0=1.9883e-09, tr1=6.9854e-09, bl0=0.61422, rbl0=0.22202, bl1=1.3492, q0max=0.087077, q1min=1.3105, t_rdet_ps=731.26, t_rdet2_ps=728.43, bl_read0_mv=614.22, bl_read0_frac=0.46532, rbl_at_rdet_mv=222.02, bl_read1_mv=1349.2, bl_read1_frac=1.0221, q0_max_mv=87.076, q1_min_mv=1310.5
row replica_rdet0, met on the schematic: 731.258 ps (at least 0) at ss_hot_hv
row replica_rdet1, met on the schematic: 728.43 ps (at least 0) at ss_hot_hv
row replica_bl0, met on the schematic: 0.465318 (at most 0.5) at ss_hot_hv
row replica_bl1, met on the schematic: 1.02209 (at least 0.5) at ss_hot_hv
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_2, replica, sg13g2_nand2_1 and 5 more; runs in build/crossings/replica_tt/ss_hot_hv/spec
```

Figures and FAIL lines of its run.log:

```
t_rdet_ps = 731.258
t_rdet2_ps = 728.43
bl_read0_mv = 614.219
bl_read0_frac = 0.465318
rbl_at_rdet_mv = 222.02
bl_read1_mv = 1349.16
bl_read1_frac = 1.02209
q0_max_mv = 87.0765
q1_min_mv = 1310.49
```

<!-- end run -->

<!-- run {"bench": "replica_tt", "corner": "tt_cold", "result": "met", "cpu_s": 21, "wall_s": 22, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 20:02 UTC", "git": "1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean", "rows": ["replica_rdet0: met on the schematic: 573.748 ps (at least 0) at tt_cold", "replica_rdet1: met on the schematic: 572.822 ps (at least 0) at tt_cold", "replica_bl0: met on the schematic: 0.390161 (at most 0.5) at tt_cold", "replica_bl1: met on the schematic: 1.03653 (at least 0.5) at tt_cold"]} -->
### replica_tt at tt_cold: met

`signoff sim -j 1 signoff/crossings.toml replica_tt --corner tt_cold --out build/crossings/replica_tt/tt_cold`, 2026-12-24 20:02 UTC, exit 0, 22 s wall, 21 ngspice CPU-s over 1 runs; netlists at 1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean.

```
replica_tt tt_cold: trdet=5.7375e-10, trdet2=5.7282e-10, tr0=1.8233e-09, tr1=6.8219e-09, bl0=0.46819, rbl0=0.10803, bl1=1.2438, q0max=0.10828, q1min=1.1887, t_rdet_ps=573.75, t_rdet2_ps=572.82, bl_read0_mv=468.19, bl_read0_frac=0.39016, rbl_at_rdet_mv=108.03, bl_read1_mv=1243.8, bl_read1_frac=1.0365, q0_max_mv=108.28, q1_min_mv=1188.7
row replica_rdet0, met on the schematic: 573.748 ps (at least 0) at tt_cold
row replica_rdet1, met on the schematic: 572.822 ps (at least 0) at tt_cold
row replica_bl0, met on the schematic: 0.390161 (at most 0.5) at tt_cold
row replica_bl1, met on the schematic: 1.03653 (at least 0.5) at tt_cold
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_2, replica, sg13g2_nand2_1 and 5 more; runs in build/crossings/replica_tt/tt_cold/spec
```

Figures and FAIL lines of its run.log:

```
t_rdet_ps = 573.748
t_rdet2_ps = 572.822
bl_read0_mv = 468.194
bl_read0_frac = 0.390161
rbl_at_rdet_mv = 108.033
bl_read1_mv = 1243.84
bl_read1_frac = 1.03653
q0_max_mv = 108.284
q1_min_mv = 1188.68
```

<!-- end run -->

<!-- run {"bench": "replica_tt", "corner": "tt_hot", "result": "met", "cpu_s": 16, "wall_s": 17, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 20:02 UTC", "git": "1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean", "rows": ["replica_rdet0: met on the schematic: 744.765 ps (at least 0) at tt_hot", "replica_rdet1: met on the schematic: 743.146 ps (at least 0) at tt_hot", "replica_bl0: met on the schematic: 0.458626 (at most 0.5) at tt_hot", "replica_bl1: met on the schematic: 1.02689 (at least 0.5) at tt_hot"]} -->
### replica_tt at tt_hot: met

`signoff sim -j 1 signoff/crossings.toml replica_tt --corner tt_hot --out build/crossings/replica_tt/tt_hot`, 2026-12-24 20:02 UTC, exit 0, 17 s wall, 16 ngspice CPU-s over 1 runs; netlists at 1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean.

```
replica_tt tt_hot: trdet=7.4476e-10, trdet2=7.4315e-10, tr0=1.9979e-09, tr1=6.9963e-09, bl0=0.55035, rbl0=0.20802, bl1=1.2323, q0max=0.083833, q1min=1.1912, t_rdet_ps=744.76, t_rdet2_ps=743.15, bl_read0_mv=550.35, bl_read0_frac=0.45863, rbl_at_rdet_mv=208.01, bl_read1_mv=1232.3, bl_read1_frac=1.0269, q0_max_mv=83.833, q1_min_mv=1191.2
row replica_rdet0, met on the schematic: 744.765 ps (at least 0) at tt_hot
row replica_rdet1, met on the schematic: 743.146 ps (at least 0) at tt_hot
row replica_bl0, met on the schematic: 0.458626 (at most 0.5) at tt_hot
row replica_bl1, met on the schematic: 1.02689 (at least 0.5) at tt_hot
Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, sg13g2_buf_2, replica, sg13g2_nand2_1 and 5 more; runs in build/crossings/replica_tt/tt_hot/spec
```

Figures and FAIL lines of its run.log:

```
t_rdet_ps = 744.765
t_rdet2_ps = 743.146
bl_read0_mv = 550.351
bl_read0_frac = 0.458626
rbl_at_rdet_mv = 208.015
bl_read1_mv = 1232.27
bl_read1_frac = 1.02689
q0_max_mv = 83.8331
q1_min_mv = 1191.2
```

<!-- end run -->

<!-- run {"bench": "read_margin", "corner": "fs_cold_lv", "result": "met", "cpu_s": 18, "wall_s": 19, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 20:00 UTC", "git": "1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean", "rows": ["sense_margin: met on the schematic: 395.482 mV (at least 150) at fs_cold_lv"]} -->
### read_margin at fs_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml read_margin --corner fs_cold_lv --out build/crossings/read_margin/fs_cold_lv --samples 0`, 2026-12-24 20:00 UTC, exit 0, 19 s wall, 18 ngspice CPU-s over 1 runs; netlists at 1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean.

```
read_margin fs_cold_lv: twlen=9.2607e-10, tsae=1.7813e-09, blsae=0.10348, qread=0.0017608, qend=0.0010698, bl_sae_mv=103.48, t_sae_ps=855.27, q_read_mv=1.7608, q_end_mv=1.0698, vth=0.49896, vth_sa_mv=498.96, margin_mv=395.48
row sense_margin, met on the schematic: 395.482 mV (at least 150) at fs_cold_lv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, sg13g2_and2_1, sg13g2_nand3_1, sg13g2_nand2_1 and 12 more; runs in build/crossings/read_margin/fs_cold_lv/spec
```

Figures and FAIL lines of its run.log:

```
bl_sae_mv = 103.481
t_sae_ps = 855.273
q_read_mv = 1.76083
q_end_mv = 1.06985
vth_sa_mv = 498.963
margin_mv = 395.482
```

<!-- end run -->

<!-- run {"bench": "read_margin", "corner": "sf_cold_lv", "result": "met", "cpu_s": 677, "wall_s": 680, "runs": 31, "runs_without_time": 0, "date": "2026-12-24 20:00 UTC", "git": "1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean", "rows": ["sense_margin_mc: met on the schematic: 380.5418 mV (at least 150) at sf_cold_lv, 3sigma of 30 samples; 2 values from 380.54 to 427.67", "sense_margin: met on the schematic: 404.496 mV (at least 150) at sf_cold_lv"]} -->
### read_margin at sf_cold_lv: met

`signoff sim -j 1 signoff/crossings.toml read_margin --corner sf_cold_lv --out build/crossings/read_margin/sf_cold_lv`, 2026-12-24 20:00 UTC, exit 0, 680 s wall, 677 ngspice CPU-s over 31 runs; netlists at 1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean.

```
read_margin sf_cold_lv mismatch: twlen=8.9926e-10..9.32e-10(sigma 6.96e-12), tsae=1.746e-09..1.7753e-09(sigma 8.16e-12), blsae=0.13041..0.16114(sigma 0.00827), qread=-0.00053724..0.0045671(sigma 0.0014), qend=0.0007813..0.0010298(sigma 6e-05), bl_sae_mv=130.41..161.14(sigma 8.27), t_sae_ps=825.14..854.48(sigma 8.25), q_read_mv=-0.53724..4.5671(sigma 1.4), q_end_mv=0.7813..1.0298(sigma 0.06), vth=0.54082..0.56399(sigma 0.00605), vth_sa_mv=540.82..563.99(sigma 6.05), margin_mv=391.01..424.32(sigma 7.85)
read_margin sf_cold_lv: twlen=9.2004e-10, tsae=1.7602e-09, blsae=0.14868, qread=0.00037457, qend=0.00089676, bl_sae_mv=148.68, t_sae_ps=840.17, q_read_mv=0.37457, q_end_mv=0.89676, vth=0.55318, vth_sa_mv=553.18, margin_mv=404.5
row sense_margin_mc, met on the schematic: 380.5418 mV (at least 150) at sf_cold_lv, 3sigma of 30 samples; 2 values from 380.54 to 427.67
row sense_margin, met on the schematic: 404.496 mV (at least 150) at sf_cold_lv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, sg13g2_and2_1, sg13g2_nand3_1, sg13g2_nand2_1 and 12 more; runs in build/crossings/read_margin/sf_cold_lv/spec
```

<!-- end run -->

<!-- run {"bench": "read_margin", "corner": "ff_hot_lv", "result": "met", "cpu_s": 21, "wall_s": 23, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 20:00 UTC", "git": "1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean", "rows": ["sense_margin: met on the schematic: 229.317 mV (at least 150) at ff_hot_lv"]} -->
### read_margin at ff_hot_lv: met

`signoff sim -j 1 signoff/crossings.toml read_margin --corner ff_hot_lv --out build/crossings/read_margin/ff_hot_lv --samples 0`, 2026-12-24 20:00 UTC, exit 0, 23 s wall, 21 ngspice CPU-s over 1 runs; netlists at 1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean.

```
read_margin ff_hot_lv: twlen=8.3587e-10, tsae=1.7024e-09, blsae=0.29723, qread=0.00018132, qend=0.0013946, bl_sae_mv=297.23, t_sae_ps=866.55, q_read_mv=0.18132, q_end_mv=1.3946, vth=0.52655, vth_sa_mv=526.55, margin_mv=229.32
row sense_margin, met on the schematic: 229.317 mV (at least 150) at ff_hot_lv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, sg13g2_and2_1, sg13g2_nand3_1, sg13g2_nand2_1 and 12 more; runs in build/crossings/read_margin/ff_hot_lv/spec
```

Figures and FAIL lines of its run.log:

```
bl_sae_mv = 297.229
t_sae_ps = 866.553
q_read_mv = 0.18132
q_end_mv = 1.39456
vth_sa_mv = 526.546
margin_mv = 229.317
```

<!-- end run -->

<!-- run {"bench": "read_margin", "corner": "ff_cold_hv", "result": "met", "cpu_s": 28, "wall_s": 29, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 20:00 UTC", "git": "1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean", "rows": ["sense_margin: met on the schematic: 399.91 mV (at least 150) at ff_cold_hv"]} -->
### read_margin at ff_cold_hv: met

`signoff sim -j 1 signoff/crossings.toml read_margin --corner ff_cold_hv --out build/crossings/read_margin/ff_cold_hv --samples 0`, 2026-12-24 20:00 UTC, exit 0, 29 s wall, 28 ngspice CPU-s over 1 runs; netlists at 1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean.

```
read_margin ff_cold_hv: twlen=7.0986e-10, tsae=1.2063e-09, blsae=0.2377, qread=1.2838e-05, qend=-8.6532e-05, bl_sae_mv=237.7, t_sae_ps=496.45, q_read_mv=0.012838, q_end_mv=-0.086532, vth=0.63761, vth_sa_mv=637.61, margin_mv=399.91
row sense_margin, met on the schematic: 399.91 mV (at least 150) at ff_cold_hv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, sg13g2_and2_1, sg13g2_nand3_1, sg13g2_nand2_1 and 12 more; runs in build/crossings/read_margin/ff_cold_hv/spec
```

Figures and FAIL lines of its run.log:

```
bl_sae_mv = 237.703
t_sae_ps = 496.449
q_read_mv = 0.0128383
q_end_mv = -0.0865317
vth_sa_mv = 637.613
margin_mv = 399.91
```

<!-- end run -->

<!-- run {"bench": "read_margin", "corner": "ss_hot_hv", "result": "met", "cpu_s": 22, "wall_s": 24, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 20:00 UTC", "git": "1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean", "rows": ["sense_margin: met on the schematic: 306.683 mV (at least 150) at ss_hot_hv"]} -->
### read_margin at ss_hot_hv: met

`signoff sim -j 1 signoff/crossings.toml read_margin --corner ss_hot_hv --out build/crossings/read_margin/ss_hot_hv --samples 0`, 2026-12-24 20:00 UTC, exit 0, 24 s wall, 22 ngspice CPU-s over 1 runs; netlists at 1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean.

```
read_margin ss_hot_hv: twlen=8.4999e-10, tsae=1.6949e-09, blsae=0.34513, qread=7.3347e-05, qend=0.0011734, bl_sae_mv=345.13, t_sae_ps=844.87, q_read_mv=0.073347, q_end_mv=1.1734, vth=0.65181, vth_sa_mv=651.81, margin_mv=306.68
row sense_margin, met on the schematic: 306.683 mV (at least 150) at ss_hot_hv
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, sg13g2_and2_1, sg13g2_nand3_1, sg13g2_nand2_1 and 12 more; runs in build/crossings/read_margin/ss_hot_hv/spec
```

Figures and FAIL lines of its run.log:

```
bl_sae_mv = 345.13
t_sae_ps = 844.87
q_read_mv = 0.0733468
q_end_mv = 1.17343
vth_sa_mv = 651.813
margin_mv = 306.683
```

<!-- end run -->

<!-- run {"bench": "read_margin", "corner": "tt_cold", "result": "met", "cpu_s": 25, "wall_s": 26, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 20:01 UTC", "git": "1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean", "rows": ["sense_margin: met on the schematic: 420.026 mV (at least 150) at tt_cold"]} -->
### read_margin at tt_cold: met

`signoff sim -j 1 signoff/crossings.toml read_margin --corner tt_cold --out build/crossings/read_margin/tt_cold --samples 0`, 2026-12-24 20:01 UTC, exit 0, 26 s wall, 25 ngspice CPU-s over 1 runs; netlists at 1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean.

```
read_margin tt_cold: twlen=8.1998e-10, tsae=1.4978e-09, blsae=0.16487, qread=3.7098e-05, qend=0.00093792, bl_sae_mv=164.87, t_sae_ps=677.87, q_read_mv=0.037097, q_end_mv=0.93792, vth=0.5849, vth_sa_mv=584.9, margin_mv=420.03
row sense_margin, met on the schematic: 420.026 mV (at least 150) at tt_cold
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, sg13g2_and2_1, sg13g2_nand3_1, sg13g2_nand2_1 and 12 more; runs in build/crossings/read_margin/tt_cold/spec
```

Figures and FAIL lines of its run.log:

```
bl_sae_mv = 164.872
t_sae_ps = 677.873
q_read_mv = 0.0370975
q_end_mv = 0.937922
vth_sa_mv = 584.898
margin_mv = 420.026
```

<!-- end run -->

<!-- run {"bench": "read_margin", "corner": "tt_hot", "result": "met", "cpu_s": 21, "wall_s": 22, "runs": 1, "runs_without_time": 0, "date": "2026-12-24 20:01 UTC", "git": "1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean", "rows": ["sense_margin: met on the schematic: 265.616 mV (at least 150) at tt_hot"]} -->
### read_margin at tt_hot: met

`signoff sim -j 1 signoff/crossings.toml read_margin --corner tt_hot --out build/crossings/read_margin/tt_hot --samples 0`, 2026-12-24 20:01 UTC, exit 0, 22 s wall, 21 ngspice CPU-s over 1 runs; netlists at 1c9f5a29a58cbdd8b97d8e9b9f5d82bfbcf4da75, cells and benches: clean.

```
read_margin tt_hot: twlen=8.4213e-10, tsae=1.6972e-09, blsae=0.32161, qread=0.00014425, qend=0.0013225, bl_sae_mv=321.62, t_sae_ps=855.1, q_read_mv=0.14425, q_end_mv=1.3224, vth=0.58723, vth_sa_mv=587.23, margin_mv=265.62
row sense_margin, met on the schematic: 265.616 mV (at least 150) at tt_hot
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_buf_4, sg13g2_and2_1, sg13g2_nand3_1, sg13g2_nand2_1 and 12 more; runs in build/crossings/read_margin/tt_hot/spec
```

Figures and FAIL lines of its run.log:

```
bl_sae_mv = 321.615
t_sae_ps = 855.103
q_read_mv = 0.144254
q_end_mv = 1.32245
vth_sa_mv = 587.231
margin_mv = 265.616
```

<!-- end run -->
<!-- crossings: end of results -->

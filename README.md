# plumram

plumram is a 256-bit SRAM hard macro, 16 words by 16 bits, on IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, -40 to 125 C) for the always-on domain of an automotive body-control microcontroller. It
holds wake-up state while the rest of the chip sleeps; its main figure is standby current with data
held. It uses the single-ended write-assist 6T cell with leakage-biased bitlines (write-assist SRAM
thesis, chapters 3 and 5): one nMOS access device on a single bitline, and a pMOS assist device,
gated per row by WAZ, that pulls QZ toward the FGND rail during a write so that a 1 can be written
through the single nMOS. In SLEEP the bitlines float at the level their own leakage sets, the clock
is gated at the control's first gate, and the periphery's rail VDDP is switched off.

This is the second cut of the whole macro: every block is a hand-written SPICE subcircuit, the
bitline column is drawn (`layout/column.py`, klayout.db) and signed off alone
(`signoff/column.toml`), and every whole-macro bench simulates the extracted column in all 16
places with the other blocks as schematics. The read path follows the architecture's Revision 2
(precharge held while awake and idle, SAE two gates after the replica, whose aim is a read-0
bitline well under 0.3 VDD), and every synchronous input has its hold mended in the control.
Beside the circuits: a timed real-number SystemVerilog model of the core (`model/`), whose access
time is held against the transistors at every corner; a March C- self-test with a weak-write
screen in synthesizable SystemVerilog (`rtl/plumram_bist_ctrl.sv`), its bench around the model and
its reset test in Icarus (`tb/`), and its route through the kit's OpenROAD flow (`flow/`).
Architecture Revision 3 is two parts in: the self-test controller sits on its own rail VDDT,
switched on only while TM = 1 (`cells/vddt_switch.sp`), behind a test mux and isolation of kit
cells (`rtl/plumram_testmux.sv`); and the periphery (control, predecoders and
row NAND3s, the replica's row NAND3, and the test mux but for its clock gate, its TDONE, TFAIL
and TADDR stages and its CEN and WEN stages, which stay on VDD) sits on VDDP behind one header (`cells/vddp_switch.sp`) that
the always-on SLEEP controller (`cells/sleep_ctrl.sp`) turns off after a fixed delay and an idle
cycle, and on again at once when SLEEP falls, holding the flops and latches reset and the row
lines, PRE_N, WE, SAE and GCLK clamped until VDDP has ramped. The cells' lifted ground (VSSA) is not
built yet. The user guide is `doc/datasheet.md`; what is still open stands in `signoff/pending`.

## Block diagram

```
 CLK SLEEP CEN  A[3:0]     WEN D[15:0]               TM TSTART WADIS
   |   |    |      |         |     |                   |    |     |
   |   |  +-v------v---------v-----v-------------------v----v-----v--+
   |   |  | plumram_bist (cells/plumram_bist.sp): test mux, isolation |--> TDONE TFAIL TADDR
   |   |  |  (VDDP); March C- controller on VDDT, switched by TM     |
   |   |  +--+---------------------------------------------^---------+
   |   |     | CEN_C WEN_C A_C D_C ADIS_C            GCLK, Q
 +-v---v-----v------------------------------------------+-------+   +------------------------+
 | control (cells/control.sp), on VDDP: SLEEP enable    |       |<--| sleep_ctrl (always on): |
 |  latch (changes only while CLK is low); 22 input     |       |   | entry delay, PWR_OK,    |
 |  flops; self-completing one-shot -> PRE_N, WLEN,     |       |   | HLD clamps, PSW ->      |
 |  RWLEN, WE, WA; SAE from RDET (last stages on VDD)   |       |   | vddp_switch (VDD->VDDP) |
 +--+-------+--------+---------+---------+----------------------+   +------------------------+
    |AR     |WLEN,WA |SAE      |WE,DR    |PRE_N
 +--v----------+  +--v---------v---------v-------------------------------+
 | row_decoder |  | 16 x column (cells/column.sp): precharge, 16 wacell  |
 | 2+2 predec, |==|  on one BL, sense_amp (Q latch), write_driver       |--> Q[15:0]
 | NAND3+INV WL|  +------------------------------------------------------+
 | NAND2 WAZ   |==| replica (cells/replica.sp): 6 cells on 3 BL loads,   |--> RDET
 +-------------+  |  detector = the sense amp's input stage              |
                  +------------------------------------------------------+
   WL[15:0], WAZ[15:0] (active low) run along rows; BL runs along each column; FGND = VSS
```

Blocks, one file each in `cells/`: `wacell`, `precharge`, `sense_amp`, `write_driver`, `column`,
`row_decoder`, `replica`, `control`, `sleep_ctrl`, `vddp_switch`, and the top netlist
`plumram_core`; `column` and
`plumram_core` are regular arrays typed out by `cells/gen_core.py`. The self-test is
`cells/plumram_bist.sp`: its VDDT switch (`cells/vddt_switch.sp`), its test mux and isolation
(`rtl/plumram_testmux.sv`, kit cells; `cells/plumram_testmux.sp` typed out by
`scripts/bist_netlist.py --split-supply`, on the core's VDDP but for the stages that drive the
always-on side and CEN's and WEN's, settled before VDDP ramps on a wake) and its controller (`rtl/plumram_bist_ctrl.sv`) as the flow routes it
(`cells/plumram_bist_ctrl_routed.sp`, typed out by `scripts/bist_netlist.py` from the flow's
final netlist; the flow bench fails while it differs from the flow's own, row
`bist_routed_netlist`). `rtl/plumram_bist.sv` joins the controller and the mux for Icarus. Ports and the cycle's timing contract: `doc/blocks.md`.

## Results

The clean-clone CI run (`bash .ci/run`, ../shared beside it, HOME empty).

From `signoff run signoff/plumram.toml` on commit 47a264d, verdict OPEN; the whole-macro benches simulate the drawn column from its extraction in all 16 places, the other blocks (control, row decoder, replica) from their schematics with estimated wire loads; the block benches run on schematics (signoff prints "met on the schematic" while any block has no layout).

| row | bench | status | figure (limit) and corners |
|---|---|---|---|
| access_time | read_access | pass | 3.37082 ns (at most 5) at ss_hot; 5 values from 1.6341 to 3.3708 |
| checkerboard | checkerboard | pass | 0 bits (at most 0) at tt; 5 values from 0 to 0 |
| checkerboard_inverse | checkerboard_inverse | pass | 0 bits (at most 0) at tt; 5 values from 0 to 0 |
| read_snm | read_snm | pass | 97.38921 mV (at least 60) at fs_hot, 3sigma of 30 samples; 10 values from 97.389 to 197.11 |
| hold_drv | hold_drv | pass | 0.2484169 V (at most 0.6) at tt temp=125, 3sigma of 30 samples; 6 values from 0.11513 to 0.24842 |
| standby_tt | standby | pass | 73.5909 nA (at most 200) at tt |
| standby_ff | standby | pass | 12828.5 nA (at most 20000) at ff_hot |
| active_current | active_current | pass | 0.392649 mA (at most 0.4) at tt |
| model_access | model_access | pass | 3.119 % (at most 15) at ss_cold; 5 values from 2.058 to 3.119 |
| function_tt | write_read | pass | 0 bits (at most 0) at tt |
| function | write_read | pass | 0 bits (at most 0) at tt; 5 values from 0 to 0 |
| sleep_retention | sleep | pass | 0 bits (at most 0) at tt; 5 values from 0 to 0 |
| read_disturb | checkerboard | pass | 0 cells (at most 0) at tt; 5 values from 0 to 0 |
| read_disturb_inverse | checkerboard_inverse | pass | 0 cells (at most 0) at tt; 5 values from 0 to 0 |
| bist_bench | bist | pass | 0 (at most 0) at tt |
| bist_reset | reset_test | pass | 0 (at most 0) at tt |
| flow_setup_slack | flow | pass | 4.0583 ns (at least 0) at tt |
| flow_hold_slack | flow | pass | 0.0764 ns (at least 0) at tt |
| flow_violations | flow | pass | 0 (at most 0) at tt |
| write_margin | write1 | fail (in signoff/pending) | 96.75858 mV (at least 100) at ss_cold temp=-40, 3sigma of 30 samples; 4 values from 96.759 to 333.24, 1 outside |
| active_current_pattern | active_current | pass | 0.392649 mA (at most 0.4) at tt |
| read_margin | read_margin | pass | 284.5944 mV (at least 150) at ss_hot, 3sigma of 30 samples; 4 values from 284.59 to 473.38 |
| weak_write | weak_write | pass | 0 bits (at most 0) at tt |
| column_tt | column_rw | pass | 0 bits (at most 0) at tt |
| decoder_tt | decoder_tt | pass | 0 lines (at most 0) at tt |
| control_tt | control_tt | pass | 0 checks (at most 0) at tt |
| sleep_precharge | sleep | pass | 0 windows (at most 0) at tt; 5 values from 0 to 0 |
| t_wake | sleep | pass | 1 ns (at most 1) at ss_hot; 5 values from 0.5 to 1 |
| bist_power_up | bist_power_up | pass | 0 events (at most 0) at ss_hot; 2 values from 0 to 0 |
| bist_power_up_tt | bist_power_up | pass | 0 events (at most 0) at tt |
| bist_march_start | bist_power_up | pass | 0 bits (at most 0) at tt |
| vddt_ok_margin | bist_power_up | pass | 12.461 ns (at least 0) at tt; 3 values from 12.461 to 24.427 |
| bist_routed_netlist | flow | pass | 0 (at most 0) at tt |
| wake_glitch | wake_glitch | pass | 0 edges (at most 0) at ss_hot; 4 values from 0 to 0 |
| wake_glitch_tt | wake_glitch | pass | 0 edges (at most 0) at tt |
| power_up_glitch | wake_glitch | pass | 0 edges (at most 0) at tt; 5 values from 0 to 0 |
| wake_words | wake_glitch | pass | 0 bits (at most 0) at tt; 5 values from 0 to 0 |
| wake_write | wake_write | pass | 0 bits (at most 0) at tt; 5 values from 0 to 0 |
| sleep_entry | sleep_entry | pass | 0 bits (at most 0) at ss_hot; 2 values from 0 to 0 |
| sleep_entry_tt | sleep_entry | pass | 0 bits (at most 0) at tt |

Stretch rows, printed and gating nothing: access time against 3.5 ns and hold DRV against 0.45 V
(both met, in the table). The one row not met, listed in `signoff/pending`: write_margin (96.76 mV
against 100, design review R1). power_up_glitch, not met before PWR_OK became one gate after the
level detector (one WE edge at ss_cold), is met at all five corners.

Revision 3's second part in this run (design review R14, R15, R17, R18; `doc/design_review.rst`):
the periphery, and the test mux but for its clock gate, output stages and CEN and WEN stages, on VDDP behind one
header, the SLEEP controller with a power-on reset that reads VDD's level; wake_glitch, wake_words,
power_up_glitch, sleep_entry, t_wake and wake_write (the first access after a wake a write, its
inputs moving at the pins' hold) met at every corner they run at; standby and the wake's current and charge
in `doc/datasheet.md` ("SLEEP and wake", "Current"). The planted faults, each applied to a copy:
the assist polarity and the narrow WL driver (function_tt), TFAIL not sticky (bist_bench), the self-test reset by TM (bist_power_up_tt), the SLEEP entry delay left out (sleep_entry_tt) and GO's reset without PWR_OK (wake_glitch_tt): 6 of 6 caught.

The drawn column's own sign-off in the same CI run (`signoff run signoff/column.toml`): SIGNOFF PASS, DRC clean, LVS match, column_rw on the extraction 0 errors at all five corners, the planted via fault caught by LVS.
`make layout-rules` on its GDS: LU.b worst 2.65 um (limit 20 um), no wide-line spacing violation.

CI took 5182 s of wall time; its spec runs summed 553.4 ngspice CPU-minutes by
`scripts/bench_times.py` (checkerboard 5,069 s, checkerboard_inverse 5,354 s, sleep 4,707 s, wake_glitch 2,609 s); against 362.2 in the CI run of 1b6f64e (`ci_time` in
`signoff/pending`, not met).

`benches/replica_tt.sp`, `benches/pin_timing.sp` and `benches/standby_pattern.sp` are design benches
with no row, so `signoff run` does not run them.

## Design figures beside the rows

Runs of one bench at one corner while designing (`signoff sim`, schematic, fixed seeds), on the
netlists of this commit unless said; the table above is the CI run's.

- Write-1 overdrive (`benches/write1.sp`, design review R1; the WL level by which the write still
  completes): ss_cold mean 215 mV, sigma 39 mV, mean - 3 sigma about 97 mV (row: 100 mV, unmet);
  fs at -40 C mean 248 mV, mean - 3 sigma 184 mV; 30 samples each.
- Read-0 SNM (`benches/read_snm.sp`, 30 samples, mean - 3 sigma): tt 152, ss_hot 136, ss_cold 149,
  ff_hot 125, fs_hot 98 mV. Hold DRV (`benches/hold_drv.sp`, tt, 30 samples, mean + 3 sigma):
  0.17 V at -40 C, 0.20 V at 27 C, 0.25 V at 125 C.
- Cell leakage (one-cell deck, tt 27 C): about 135 to 140 pA with the bitline at the stored level,
  411 to 414 pA against it (N3); 256 cells are about 35 nA, over the plan's 30 nA array line (N1 at
  L = 0.35 um, doc/failures.md); the macro's standby is measured whole by `benches/standby.sp`.
- Read path at ss_hot (`read_margin` deck re-run with added measures, nominal, schematic; times
  from the bench's GO at 0.3 ns): WLEN 1.04 ns, WL0 1.36, read-0 BL at 0.5 VDD 1.89, RBL at
  0.5 VDD 1.69, RDET 2.02, SAE 2.26 ns with the BL at 175 mV (doc/failures.md). Read access on the
  schematic: 3.17 ns at ss_hot (`signoff sim signoff/plumram.toml read_access --corner ss_hot`).
- No block has a feedback amplifier or a self-biased bias circuit, so no stability or start-up run
  applies; the control's clock gate and the sense latch are checked in their benches.

## Tools and commands

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog (iverilog, vvp),
Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, and the **`signoff`** command (the
project's sign-off, installed on the machine; the project does not write or wrap its checks). Only a
`signoff run` whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`.

- `make` runs the main job: the whole macro, every block as transistors, writes four words and reads
  them back at tt (`signoff sim signoff/plumram.toml write_read --corner tt`), and prints what went
  in and what came out.
- `make test` checks that generated files are current, draws the column (`make layout`: GDS in
  `build/layout/`, never committed) and extracts it (`make extract`), runs the pytest tests,
  signs off the drawn column (`make signoff-column`: `signoff run signoff/column.toml`), measures
  LU.b and the wide-line spacing on its GDS (`make layout-rules`), and runs `signoff run
  signoff/plumram.toml`.
- In CI through `signoff run`: `make bist` (the self-test's bench around the model, row
  `bist_bench`), `make reset-test` (row `bist_reset`), `make flow` (the self-test controller
  through OpenROAD, rows `flow_*` and `bist_routed_netlist`; the test mux's pass-through by
  OpenSTA), and the command bench `model_access` (`model/model_access.py`).
- Outside CI: `make pin-timing` (setup and hold of the synchronous pins at the five corners,
  `benches/pin_timing.sp`), `make crossings` (each block's bench at the corner crossings,
  `doc/crossings.md`), `make standby-pattern` (one column's standby current against its count of
  zeros, `doc/standby_pattern.md`), `make model-runs` (all ones, all zeros, March C-, retention
  sweeps and DRV at skewed processes on the model, `doc/model_runs.md`), `make routed-netlist`
  (the flow, then its routed controller written to `cells/plumram_bist_ctrl_routed.sp`), `make plots` (the
  datasheet's curves from `doc/data/`), `make doc/column_layout.png` (the layout picture).
- `bash .ci/run` is CI: it installs what the project uses, runs `make test`, and prints
  `signoff/pending`, each bench's ngspice CPU time and its own time.
- `make generate` types out the generated netlists and decks (`cells/gen_core.py`,
  `benches/gen_macro.py`, `benches/gen_pin_timing.py`, `benches/gen_standby_pattern.py`,
  `benches/gen_bist_power_up.py`, and `scripts/bist_netlist.py` for the test mux).

Python packages: `requirements.txt` (numpy and scipy for the SNM and DRV extraction in `measure/`;
klayout for the layout and its rule scripts).

## Documents

- `doc/datasheet.md`: the user guide (pins, pin contract, timing, currents, margins, self-test,
  area, model), with the run behind every figure.
- `doc/blocks.md`: ports of every block and the cycle's timing contract.
- `doc/model_runs.md`, `doc/standby_pattern.md`, `doc/crossings.md`: recorded runs outside CI.
- `doc/design_review.rst`: the design review's cases, their fixes and the runs that cover them.
- `doc/failures.md`: each design failure met so far, with cause and fix.
- `signoff/pending`: every row not yet met (with its figure) and every part not built yet.

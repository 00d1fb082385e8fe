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
| row_decoder | AR0 AR1 AR2 AR3 WLEN WA WL0..WL15 WAZ0..WAZ15 VDD VSS | 2-to-4 predecoders; WLi = SELi & WLEN (NAND3 + inverter); WAZi = NAND2(SELi, WA) |
| replica | RWLEN PRE_N RDET VDD VSS | copy of the WL driver (NAND3 + inverter, 16-cell load on RWL); k cells with QZ tied to VDD on 2k x the BL load; RBL precharged by PRE_N; detector = copy of the sense amp's input stage; RDET rises when RBL has fallen past it |
| control | CLK CEN WEN SLEEP ADIS A0..A3 D0..D15 RDET AR0..AR3 DR0..DR15 PRE_N WLEN RWLEN WE WA SAE GCLK VDD VSS | clock gate (SLEEP), input flops, self-completing one-shot |
| plumram_core | CLK CEN WEN SLEEP ADIS A0..A3 D0..D15 Q0..Q15 FGND VDD VSS | top netlist (not a listed cell); decks .include it |

## Cycle (all events from the rising CLK edge; GCLK = CLK gated by SLEEP)

Read (WEN = 1, CEN = 0 registered):
1. GCLK rises; flops register A, D, CEN, WEN (AR, DR).
2. PRE_N falls (precharge BL and the replica RBL), overlapping the decode; rises again.
3. At least 0.1 ns after PRE_N rises: WLEN and RWLEN rise (WL of the addressed row, RWL).
4. The replica discharges RBL; RDET rises; control raises SAE (read cycles only).
5. The sense amplifier resolves at SAE and holds Q; WLEN/RWLEN fall right after SAE rises.
6. SAE falls, the cycle ends; PRE_N stays high (the BL floats) until the next read.

Write (WEN = 0):
1. As read step 1; WE rises, so the write driver drives BL to DR before WLEN rises.
2. WLEN rises; WA (assist, WAZ low on the addressed row) rises >= 0.1 ns after WLEN and falls
   >= 0.3 ns before WLEN falls; ADIS = 1 holds WA low.
3. The WL pulse is as long as a write-1 needs at ss_cold; WE falls after WLEN.
   No SAE in a write: Q keeps the last read.

SLEEP: gates the clock at the control's first gate; the enable changes only while CLK is low, so no
cut or extra clock edge reaches the flops; a cycle already started completes. In SLEEP: PRE_N high;
WLEN, RWLEN, WA, WE, SAE low; nothing toggles inside with CLK running.

GCLK is the SLEEP-gated clock, an output for the self-test logic (it must pause with the core).

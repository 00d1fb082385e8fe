* wacell: single-ended write-assist 6T cell with one bitline
* (write-assist SRAM thesis, sections 3.2 and 3.5). IHP SG13G2, sg13_lv devices.
* Ports: BL WL WAZ FGND VDD VSS. Storage nets: q (on BL through N3) and qz.
*   N1/P1 drive qz from q; N2/P2 drive q from qz; N3 (gate WL) joins q and BL;
*   P3 (gate WAZ, active low) joins qz and FGND during a write (the assist).
* Sizes were set on benches/write1.sp (write-1 WL margin, ss_cold and fs at -40 C; write-0
* of the row's other cells), benches/column_rw.sp (write-0 at the hot corners),
* benches/read_snm.sp at fs_hot and a one-cell leakage run; doc/failures.md keeps the
* sizings that failed and why. Open: write_margin at ss_cold is missed with these sizes
* (signoff/pending has the figure of the last CI run).
.subckt wacell BL WL WAZ FGND VDD VSS
* N1: completes write-1 once q clears its threshold. L = 0.35 um: the kit's reverse
* short-channel effect lowers its Vth below minimum L's, so the flip starts from q's ceiling
* with more overdrive and ends inside the assist window (write1 at ss_cold: 155 mV against
* 70 mV at 0.8/0.13). Not longer: a lower Vth also lowers this inverter's trip, and the
* read-0 SNM at fs_hot falls (78 mV mean - 3 sigma at 0.35 um, 36 mV with N2 also narrowed).
* 0.5 um wide: sigma(Vth) about 9 mV. Costs standby: at tt 27 C it leaks 81 pA off (cell
* holding 0) and 115 pA through its gate when on (holding 1), against 19 and 42 pA at 0.8/0.13;
* shorter, the write-1 margin falls to 55 mV nominal at ss_cold (0.6/0.13) or 100 mV (0.5/0.2)
* (both tried with N3 1.2 um, P1 L 0.5 um, P2 L 0.35 um, row cells on one shared bitline).
xn1 qz q   VSS VSS sg13_lv_nmos w=0.5u  l=0.35u ng=1
* P1: weak, so P3 can pull qz toward FGND during the assist; still holds qz high against
* N1 and P3 off-leakage (uA of drive at ff 125 C against nA). L = 0.4 um, not 1.0: P1 sets
* the trip of the N1/P1 inverter, which a write-0 must pull q under against P2 (with P1 at
* L = 1.0, q stalled above it at every hot corner: doc/failures.md), and which the read-0
* bump must stay under (read SNM at fs_hot, nominal: 98 mV with N3 0.8 um and P1 L 1.0 um,
* 118 mV with N3 1.0 um and P1 L 0.4 um). Not shorter: L = 0.3 um costs 15 mV of write-1.
xp1 qz q   VDD VDD sg13_lv_pmos w=0.15u l=0.4u  ng=1
* N2: minimum L (highest Vth, so the assisted qz near 0.5 V turns it nearly off);
* W/L 6.2 against N3's 1.0: holds the read-0 bump of q (read SNM).
xn2 q  qz  VSS VSS sg13_lv_nmos w=0.8u  l=0.13u ng=1
* P2: completes the flip (already on when the assist pulls qz to about 0.5 V).
* L = 0.25 um: 5x less off-current than 0.13 um (a cell holding 0 leaks through P2).
* Its strength is capped by write-0: N3 must pull q below N1's trip against P2.
xp2 q  qz  VDD VDD sg13_lv_pmos w=0.65u l=0.25u ng=1
* N3: access device at long L. The kit's reverse short-channel effect lowers its Vth,
* raising q's write-1 ceiling (design review R1). W = 1.0 um: write-0 pulls q through N3
* against P2, held fully on by qz = 0 until q passes the N1/P1 trip; at 0.8 um q stalled at
* 0.54 V (ss_hot) and 0.76 V (ff_hot) and the cell kept its 1. Not wider: 1.2 um loads the WL
* 1.2x more and leaks 1.2x more for no write-1 gain once the row's write-0 cells are real
* (write1 at ss_cold, nominal: 120 mV for both); the read-0 bump it adds is taken back by P1.
* Leaks toward an opposite bitline: the array's main standby term (1.25x that of 0.8 um).
xn3 BL WL  q   VSS sg13_lv_nmos w=1.0u  l=1.0u  ng=1
* P3: write assist. Wide at moderate L: pulls qz down to about |Vtp| against P1 and
* so weakens N2 during write-1. Off (WAZ high) it leaks from qz to FGND.
xp3 FGND WAZ qz VDD sg13_lv_pmos w=3.0u  l=0.3u  ng=1
.ends wacell

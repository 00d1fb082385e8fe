* replica: replica bitline column that times SAE in plumram (design review R2).
* Ports (doc/blocks.md): RWLEN PRE_N RDET VDD VSS.
*
* RWLEN -> copy of the row decoder's WL driver (NAND3 + inverter, the other NAND3 inputs tied
* to VDD) -> RWL, loaded as a real WL: 16 cell gates and the WL wire, the k replica cells at
* the far end. The k = 3 replica cells (wacell_rep: QZ tied to VDD, so Q is held by N2 and every
* read is a read-0 through N3 and N2 in series, as in a real cell) discharge RBL, which carries
* 2k = 6 bitline loads (blunit), each with its own precharge on PRE_N. RBL thus falls at half
* the rate of a real read-0 bitline: when it crosses the detector's threshold (about VDD/2,
* the sense amp's own threshold), a nominal real read-0 BL has fallen about VDD.
* Why k = 3: the replica's current spread falls as 1/sqrt(k) (sigma of one cell's read current
* over sqrt(3)), so an early SAE from a fast replica is rarer; k = 3 keeps RBL at 6 bitline
* loads and PRE_N at 6 extra precharge gates. Figures: benches/replica_tt.sp,
* benches/read_margin.sp.
*
* Detector: a copy of the sense amp's input stage (cells/sense_amp.sp, devices xsh xsp xsn xsf,
* same sizes), so its threshold tracks the sense amp's over process, supply and temperature.
* Its enables: the header's gate is rwlb (NOT RWLEN, the NAND3 output, as saeb in the sense
* amp) and the foot's gate is RWL (as SAE): it conducts only while the replica row is open.
* A reset nMOS (gate rwlb) holds its output low while RWLEN is low, so RDET is low when a read
* window opens and there is no DC path whatever level RBL floats at in SLEEP.
* RDET: kit sg13g2_buf_1; its load is one nand2_1 input of the control and about 4 fF of wire.

.subckt replica RWLEN PRE_N RDET VDD VSS
* ---- RWL driver: copy of row_decoder's rowdrv WL path (keep the sizes equal) ----
xn3a rwlb RWLEN s1  VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
xn3b s1   VDD   s2  VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
xn3c s2   VDD   VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
xp3a rwlb RWLEN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
xp3b rwlb VDD   VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xp3c rwlb VDD   VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xpw  rwl  rwlb  VDD VDD sg13_lv_pmos w=10.0u l=0.25u ng=2
xnw  rwl  rwlb  VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* the WAZ NAND2's WL-input gate pair that a real WL also carries
xpzb wazr rwl   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xnzb wazs rwl   VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
* ---- RWL wire (8 fF over 16 columns, as in plumram_core) and 16 - k dummy N3 gates ----
* (the WL's Metal1 resistance, about 30 ohm end to end, adds about 1 ps and is left out)
xcw rwl VSS cparasitic c=8f
xg1  VSS rwl VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg2  VSS rwl VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg3  VSS rwl VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg4  VSS rwl VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg5  VSS rwl VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg6  VSS rwl VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg7  VSS rwl VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg8  VSS rwl VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg9  VSS rwl VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg10 VSS rwl VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg11 VSS rwl VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg12 VSS rwl VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xg13 VSS rwl VSS VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
* ---- k = 3 replica cells at the far end of RWL ----
xc_1 rbl rwl VDD VSS VDD VSS wacell_rep
xc_2 rbl rwl VDD VSS VDD VSS wacell_rep
xc_3 rbl rwl VDD VSS VDD VSS wacell_rep
* ---- RBL: 2k = 6 bitline loads; 6 x 16 cell positions less the 3 replica cells ----
xb1 rbl PRE_N VDD VSS blunit
xb2 rbl PRE_N VDD VSS blunit
xb3 rbl PRE_N VDD VSS blunit
xb4 rbl PRE_N VDD VSS blunit
xb5 rbl PRE_N VDD VSS blunit
xb6 rbl PRE_N VDD VSS blunit
xd1 rbl VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xd2 rbl VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xd3 rbl VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
* ---- detector: copy of the sense amp's input stage (keep equal to cells/sense_amp.sp) ----
xsh  sh   rwlb VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
xsp  det  rbl  sh  VDD sg13_lv_pmos w=2.0u l=0.25u ng=1
xsn  det  rbl  sf  VSS sg13_lv_nmos w=0.6u l=0.25u ng=1
xsf  sf   rwl  VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
* reset: det low while RWLEN is low (RDET low when the next read window opens)
xdr  det  rwlb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuf RDET det VDD VSS sg13g2_buf_1
.ends replica

* One bitline's worth of load on RBL, as a real column's BL carries it (cells/column.sp):
* 15 cell positions (N3 drain junction and overlap; gate at VSS, source at VDD as a cell
* holding 1), the column's precharge (it also precharges RBL, so RBL's precharge per unit of
* load equals a real BL's), the BL wire (8 fF, as in the column), the sense amp's input pair
* gates (copies of xsp and xsn, cut as while SAE is low) and the write driver (off: WE = 0).
.subckt blunit RBL PRE_N VDD VSS
xpre RBL PRE_N VDD precharge
xw   RBL VSS cparasitic c=8f
xsp  VDD RBL VDD VDD sg13_lv_pmos w=2.0u l=0.25u ng=1
xsn  VSS RBL VSS VSS sg13_lv_nmos w=0.6u l=0.25u ng=1
xwd  RBL VSS VSS VDD VSS write_driver
xd1  RBL VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xd2  RBL VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xd3  RBL VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xd4  RBL VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xd5  RBL VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xd6  RBL VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xd7  RBL VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xd8  RBL VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xd9  RBL VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xd10 RBL VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xd11 RBL VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xd12 RBL VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xd13 RBL VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xd14 RBL VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
xd15 RBL VSS VDD VSS sg13_lv_nmos w=1.0u l=1.0u ng=1
.ends blunit

* Replica cell: wacell with QZ tied to VDD. Its devices and sizes MUST equal wacell's
* (cells/wacell.sp); a test compares them. N2 (gate QZ = VDD) is on, so a read pulls BL down
* through N3 and N2 in series as a real read-0 does; P2 (gate VDD) is off; N1, P1, P3 keep
* their places so the cell's junctions and leakage are those of a real cell.
.subckt wacell_rep BL WL WAZ FGND VDD VSS
xn1 VDD q   VSS VSS sg13_lv_nmos w=0.5u  l=0.35u ng=1
xp1 VDD q   VDD VDD sg13_lv_pmos w=0.15u l=0.4u  ng=1
xn2 q   VDD VSS VSS sg13_lv_nmos w=0.8u  l=0.13u ng=1
xp2 q   VDD VDD VDD sg13_lv_pmos w=0.65u l=0.25u ng=1
xn3 BL  WL  q   VSS sg13_lv_nmos w=1.0u  l=1.0u  ng=1
xp3 FGND WAZ VDD VDD sg13_lv_pmos w=3.0u  l=0.3u  ng=1
.ends wacell_rep

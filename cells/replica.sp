* replica: replica bitline column that times SAE in plumram

.subckt replica RWLEN PRE_N RDET HLD VDDP VDD VSS
* Rails: the RWL NAND3 on the switched VDDP as the rows' are; the rest on VDD (R14)
* ---- RWL driver: copy of row_decoder's rowdrv WL path and its header (keep the sizes equal) ----
xn3a rwlb RWLEN s1  VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
xn3b s1   VDDP  s2  VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
xn3c s2   VDDP  VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
xp3a rwlb RWLEN VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u ng=1
xp3b rwlb VDDP  VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1
xp3c rwlb VDDP  VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1
* the rows' WL header (one row's current, as here), off while HLD is high
xhdr vddw HLD   VDD VDD sg13_lv_pmos w=120.0u l=0.25u ng=24
xpw  rwl  rwlb  vddw VDD sg13_lv_pmos w=10.0u l=0.25u ng=2
xnw  rwl  rwlb  VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xhw  rwl  HLD   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* the WAZ NAND2's WL-input gate pair that a real WL also carries
xpzb wazr rwl   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xnzb wazs rwl   VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
* ---- RWL wire (8 fF, as in plumram_core) and 16 - k = 10 dummy N3 gates ----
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
* ---- k = 6 replica cells at the far end of RWL ----
* RBL has n = 3 bitlines' load for 6 cells, so it falls twice as fast as a read-0 BL: with the
* detector and the two SAE gates after it, SAE comes with a nominal read-0 BL well under 0.3 VDD
* at ss_hot (R11; sizing in doc/failures.md)
xc_1 rbl rwl VDD VSS VDD VSS wacell_rep
xc_2 rbl rwl VDD VSS VDD VSS wacell_rep
xc_3 rbl rwl VDD VSS VDD VSS wacell_rep
xc_4 rbl rwl VDD VSS VDD VSS wacell_rep
xc_5 rbl rwl VDD VSS VDD VSS wacell_rep
xc_6 rbl rwl VDD VSS VDD VSS wacell_rep
* ---- RBL: n = 3 bitline loads, 3 x 16 cell positions with the 6 replica cells ----
xb1 rbl PRE_N VDD VSS blunit
xb2 rbl PRE_N VDD VSS blunit
xb3 rbl PRE_N VDD VSS blunit
* ---- detector: copy of the sense amp's input stage (keep equal to cells/sense_amp.sp) ----
xsh  sh   rwlb VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
xsp  det  rbl  sh  VDD sg13_lv_pmos w=2.0u l=0.25u ng=1
xsn  det  rbl  sf  VSS sg13_lv_nmos w=0.6u l=0.25u ng=1
xsf  sf   rwl  VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
* reset: det low while RWLEN is low (RDET low when the next read window opens)
xdr  det  rwlb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* RDET: one nand2_2 and one nand2_1 input of the control and 4 fF of wire
xbuf RDET det VDD VSS sg13g2_buf_2
.ends replica

* One bitline's load on RBL (cells/column.sp) less two cell positions, which the replica cells
* fill: 14 cell positions (N3 drain; gate at VSS, source at VDD as a cell holding 1), the
* column's precharge, the BL wire, the sense amp's input pair gates and the write driver (off)
.subckt blunit RBL PRE_N VDD VSS
xpre RBL PRE_N VDD precharge
* BL wire: the drawn column's extracted wiring on bl (12.3 fF; a test holds it)
xw   RBL VSS cparasitic c=12f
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

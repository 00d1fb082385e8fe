* row_decoder: 4-to-16 row decoder with wordline and write-assist drivers for plumram.
* Ports (doc/blocks.md): AR0 AR1 AR2 AR3 WLEN WA WL0..WL15 WAZ0..WAZ15 HLD VDDP VDD VSS.
*
* AR0..AR3 are the registered address bits, true polarity. Inside:
*   complements        : kit sg13g2_inv_1
*   2-to-4 predecoders : kit sg13g2_nor2_1 on (true, complement) pairs,
*                        PA[i] = (AR1 AR0 == i), PB[j] = (AR3 AR2 == j); row = 4*j + i.
*                        The address settles while PRE_N is low, long before WLEN, so the
*                        slow nor2 pMOS stack costs no access time; each line drives 4 NAND3 inputs.
*   per row (rowdrv)   : NAND3(WLEN, PA, PB) + inverter -> WL; NAND2(WL, WA) and two
*                        inverters -> WAZ (active low).
* WAZ takes the row's own WL as its row select: WL = SEL & WLEN, and the cycle contract keeps
* WA inside WLEN (WA rises >= 0.1 ns after WLEN and falls >= 0.3 ns before it), so during WA this
* is NAND2(SEL, WA) of the architecture, and the assist can never act on a row whose WL is off.
* Rails (architecture Revision 3, R14, R18): complements, predecoders and the row NAND3s are on the
* switched VDDP; the WL inverters and the WAZ chains, which drive the array, are on VDD. The WL
* inverters' pMOS share one header (VDDW) that HLD turns off, and a hold nMOS a row keeps WL low,
* so a WL input floating low with VDDP off (or ramping) never lifts a row. WAZ = NOT(WL AND WA)
* is then high whatever WA does: WL is its clamp term.
*
* Standby leakage: the devices off with the full supply across them and no stack are the WL
* inverter's pMOS (WL low), the WAZ inverter's nMOS (WAZ high) and the middle inverter's pMOS;
* on devices add gate leakage. The WL pMOS is at L = 0.25 um (less leakage per drive), the rest
* at minimum L and no wider than their delays need. Figures: benches/decoder_tt.sp.

.subckt row_decoder AR0 AR1 AR2 AR3 WLEN WA
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WAZ0 WAZ1 WAZ2 WAZ3 WAZ4 WAZ5 WAZ6 WAZ7 WAZ8 WAZ9 WAZ10 WAZ11 WAZ12 WAZ13 WAZ14 WAZ15
+ HLD VDDP VDD VSS
* address complements
xi0 arn0 AR0 VDDP VSS sg13g2_inv_1
xi1 arn1 AR1 VDDP VSS sg13g2_inv_1
xi2 arn2 AR2 VDDP VSS sg13g2_inv_1
xi3 arn3 AR3 VDDP VSS sg13g2_inv_1
* predecoder A (AR1 AR0): NOR of the opposite polarities
xpa0 pa0 AR0  AR1  VDDP VSS sg13g2_nor2_1
xpa1 pa1 arn0 AR1  VDDP VSS sg13g2_nor2_1
xpa2 pa2 AR0  arn1 VDDP VSS sg13g2_nor2_1
xpa3 pa3 arn0 arn1 VDDP VSS sg13g2_nor2_1
* predecoder B (AR3 AR2)
xpb0 pb0 AR2  AR3  VDDP VSS sg13g2_nor2_1
xpb1 pb1 arn2 AR3  VDDP VSS sg13g2_nor2_1
xpb2 pb2 AR2  arn3 VDDP VSS sg13g2_nor2_1
xpb3 pb3 arn2 arn3 VDDP VSS sg13g2_nor2_1
* WL header: on while HLD is low. One row's WL rises at a time: 120 um at L = 0.25 um is a
* twelfth of the resistance of the 10 um WL pMOS in series with it (60 um put ss_hot's access
* over 3.5 ns, doc/failures.md); off, with VDD across it, it is the WL line's leakage path in
* place of the 16 WL pMOS (one stack in series instead of 16 in parallel)
xhdr VDDW HLD VDD VDD sg13_lv_pmos w=120.0u l=0.25u ng=24
* rows: rowdrv WLEN PA PB WA WL WAZ HLD VDDW VDDP VDD VSS
xr0  WLEN pa0 pb0 WA WL0  WAZ0  HLD VDDW VDDP VDD VSS rowdrv
xr1  WLEN pa1 pb0 WA WL1  WAZ1  HLD VDDW VDDP VDD VSS rowdrv
xr2  WLEN pa2 pb0 WA WL2  WAZ2  HLD VDDW VDDP VDD VSS rowdrv
xr3  WLEN pa3 pb0 WA WL3  WAZ3  HLD VDDW VDDP VDD VSS rowdrv
xr4  WLEN pa0 pb1 WA WL4  WAZ4  HLD VDDW VDDP VDD VSS rowdrv
xr5  WLEN pa1 pb1 WA WL5  WAZ5  HLD VDDW VDDP VDD VSS rowdrv
xr6  WLEN pa2 pb1 WA WL6  WAZ6  HLD VDDW VDDP VDD VSS rowdrv
xr7  WLEN pa3 pb1 WA WL7  WAZ7  HLD VDDW VDDP VDD VSS rowdrv
xr8  WLEN pa0 pb2 WA WL8  WAZ8  HLD VDDW VDDP VDD VSS rowdrv
xr9  WLEN pa1 pb2 WA WL9  WAZ9  HLD VDDW VDDP VDD VSS rowdrv
xr10 WLEN pa2 pb2 WA WL10 WAZ10 HLD VDDW VDDP VDD VSS rowdrv
xr11 WLEN pa3 pb2 WA WL11 WAZ11 HLD VDDW VDDP VDD VSS rowdrv
xr12 WLEN pa0 pb3 WA WL12 WAZ12 HLD VDDW VDDP VDD VSS rowdrv
xr13 WLEN pa1 pb3 WA WL13 WAZ13 HLD VDDW VDDP VDD VSS rowdrv
xr14 WLEN pa2 pb3 WA WL14 WAZ14 HLD VDDW VDDP VDD VSS rowdrv
xr15 WLEN pa3 pb3 WA WL15 WAZ15 HLD VDDW VDDP VDD VSS rowdrv
.ends row_decoder

* One row: WL driver and WAZ driver. Loads: WL 16 N3 gates (0.8 x 1.0 um each, about 190 fF
* with the wire); WAZ 16 P3 gates (3.0 x 0.3 um each, about 210 fF with the wire).
.subckt rowdrv WLEN PA PB WA WL WAZ HLD VDDW VDDP VDD VSS
* NAND3 on VDDP, WLEN (the late input) at the output end of the stack so only the top node is
* left to discharge when it rises. 3-stack at 2.5 um each pulls down the 10 um WL pMOS
* gate in about 60 ps at tt; wider loads WLEN (16 rows) for little gain.
xn3a wlb WLEN s1  VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
xn3b s1  PA   s2  VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
xn3c s2  PB   VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
* pull-ups: WLEN falling ends the WL pulse (right after SAE), so its pMOS is the wider one
xp3a wlb WLEN VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u ng=1
xp3b wlb PA   VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1
xp3c wlb PB   VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1
* WL inverter. pMOS raises WL over about 190 fF and is off in standby with the full supply
* across it: L = 0.25 um leaks 5x less per um than 0.13 um for half the current, so 10 um
* at 0.25 um matches 5 um at 0.13 um in speed (far WL 90% about 0.35 ns at tt) and leaks
* 0.1 nA at tt, 25 nA at ff_hot instead of 0.23 / 70 nA. nMOS drops WL after SAE; it is on
* in standby (gate leakage about 230 pA/um2 at tt), so it stays at 1.5 um.
xpw WL wlb VDDW VDD sg13_lv_pmos w=10.0u l=0.25u ng=2
xnw WL wlb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* WL hold: on while HLD is high (SLEEP and the wake's ramp); the smallest device, gate leakage
xhw WL HLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* WAZ = NOT(AND(WL, WA)): NAND2 + two inverters. A NAND2 alone at 1.2 um reached only 0.57 V
* in a 0.45 ns WA pulse on 16 P3 gates (doc/failures/rows.md); the final inverter carries it.
* NAND2, WA (the late input) at the output end; small, it drives one 1 um inverter.
xnza wz  WA  s3  VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xnzb s3  WL  VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xpza wz  WA  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xpzb wz  WL  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* middle inverter: drives the final pair (about 7 um of gate)
xpzm za  wz  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
xnzm za  wz  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* final inverter. nMOS pulls WAZ to 10% at the far end about 0.3 ns after WA at tt
* (0.55 ns at ss_hot); it is off in standby (minimum L: the kit's lowest nMOS leakage).
* pMOS restores WAZ after WA falls (>= 0.3 ns before WL falls); on in standby, so no
* wider than that needs (gate leakage).
xpzo WAZ za  VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2
xnzo WAZ za  VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=2
.ends rowdrv

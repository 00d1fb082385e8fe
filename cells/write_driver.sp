* write_driver: tri-state bitline driver. BL = D while WE is high; both stacks off otherwise.
* Ports: BL D WE VDD VSS. IHP SG13G2, sg13_lv devices.
.subckt write_driver BL D WE VDD VSS
* local inverters for D and WE (small: they drive only the stack gates)
xnd dz  D  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd dz  D  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
xnw wez WE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpw wez WE VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
* pull-up stack (D = 1, WE = 1): lifts about 27 fF of BL to VDD in about 0.2 ns at ss
xpu1 pu dz  VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
xpu2 BL wez pu  VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
* pull-down stack (D = 0, WE = 1): holds BL near 0 against the written cell's P2, which stays
* fully on through N3 until the cell flips. 3.0 um each: with 1.0 um BL sat at 86 mV (ss_hot)
* and 120 mV (ff_hot) during a write-0, which raised the level q must pass under the N1/P1 trip;
* at 3.0 um (ff_hot, nominal cell) the cell flips inside the assist window (q 0.05 V, against
* 0.48 V and a flip only after WA ends with 2.0 um)
xpd2 BL WE  pd  VSS sg13_lv_nmos w=3.0u l=0.13u ng=2
xpd1 pd dz  VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=2
.ends write_driver

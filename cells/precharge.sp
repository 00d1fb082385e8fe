* precharge: bitline precharge of one plumram column.
* Ports: BL PRE_N VDD. IHP SG13G2, sg13_lv_pmos.
.subckt precharge BL PRE_N VDD
* One pMOS, on while PRE_N is low. W = 1.0 um at minimum L: lifts 30 fF of BL from 0 V to
* 90% of VDD in 0.39 ns at ss_hot (0.16 ns at tt; PRE_N from a kit sg13g2_buf_4).
* Off (PRE_N high) it is the source that the floating BL's leakage balances, about 45 pA at
* tt 27 C and 14 nA at ff_hot (kit figures for 1 um); a longer L would leak less but needs
* about twice the width for the same edge and loads PRE_N (16 columns) twice as much.
xpre BL PRE_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
.ends precharge

* vddp_switch: the periphery's supply switch

* Ports: PSW VDDP VDD. VDDP is on while PSW is low (architecture Revision 3, R18).
.subckt vddp_switch PSW VDDP VDD
* header
* sg13_lv_pmos 360/0.25 um: VDDP's drop at a read's peak (280 um: 26 mV at ss_hot) and its ramp
* for t_wake from 0 V (doc/failures.md); off, a fifth of minimum L's leakage a um
xh VDDP PSW VDD VDD sg13_lv_pmos w=360u l=0.25u ng=72
.ends vddp_switch

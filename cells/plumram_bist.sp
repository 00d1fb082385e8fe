* plumram_bist: the self-test, its controller on the switched rail VDDT
* Ports as rtl/plumram_bist.sv (less VDDT_OK, made here), then VDDP VDD VSS. VDDP is the core's
* switched periphery rail (plumram_core's VDDP port), off in SLEEP: the test mux and isolation sit
* on it but for the clock gate and the TDONE, TFAIL and TADDR stages, which stay on VDD
* (cells/plumram_testmux.sp, design review R14, R18). The switch is on VDD; the controller, as the
* flow routes it, on VDDT. A deck includes cells/vddt_switch.sp, plumram_testmux.sp and
* plumram_bist_ctrl_routed.sp beside it.
.subckt plumram_bist GCLK TM TSTART WADIS CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ CEN_C WEN_C ADIS_C A_C0 A_C1 A_C2 A_C3 D_C0 D_C1 D_C2 D_C3 D_C4 D_C5 D_C6 D_C7 D_C8 D_C9 D_C10 D_C11 D_C12 D_C13 D_C14 D_C15 TDONE TFAIL TADDR0 TADDR1 TADDR2 TADDR3 VDDP VDD VSS
* switch and power-good
xsw TM vddt vddt_ok VDD VSS vddt_switch
* controller: reset by VDDT_OK, clocked through the mux's clock gate
xctl gclk_t vddt_ok TSTART WADIS Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ cen_t wen_t adis_t a_t0 a_t1 a_t2 a_t3 d_t tdone_t tfail_t taddr_t0 taddr_t1 taddr_t2 taddr_t3 vddt VSS plumram_bist_ctrl
* test mux and isolation: on VDDP, its always-on outputs' stages on VDD
xmux GCLK TM vddt_ok CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ cen_t wen_t adis_t a_t0 a_t1 a_t2 a_t3 d_t tdone_t tfail_t taddr_t0 taddr_t1 taddr_t2 taddr_t3 gclk_t
+ CEN_C WEN_C ADIS_C A_C0 A_C1 A_C2 A_C3 D_C0 D_C1 D_C2 D_C3 D_C4 D_C5 D_C6 D_C7 D_C8 D_C9 D_C10 D_C11 D_C12 D_C13 D_C14 D_C15 TDONE TFAIL TADDR0 TADDR1 TADDR2 TADDR3 VDD VDDP VSS plumram_testmux
.ends plumram_bist

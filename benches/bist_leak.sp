* bist_leak: the self-test logic's SLEEP current, the synthesized netlist against the flow's routed one
* Both netlists side by side, each on its own measured supply, TM = 0 and every input static from
* kit buffers on the bench's supply (functional pins idle as in SLEEP, GCLK low, Q low). The routed
* netlist is build/flow/plumram_bist_routed.sp, written by `make bist-routed-standby` from the
* flow's final netlist (flow/run.sh). No row and not in signoff/plumram.toml: the make target adds
* it to a work copy of the configuration; a recorded run (doc/failures.md).
.include cells/plumram_bist_syn.sp
.include build/flow/plumram_bist_routed.sp
Vddb vddb 0 {vdd}
* static inputs: TM, TSTART, WADIS, GCLK, A, D, Q low; CEN and WEN high
Vlo lo_s 0 0
Vhi hi_s 0 {vdd}
Xlo lo lo_s vddb 0 sg13g2_buf_4
Xhi hi hi_s vddb 0 sg13g2_buf_2
Vdd_syn vdd_syn 0 {vdd}
Xsyn lo lo lo lo hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ cen_s wen_s adis_s a0_s a1_s a2_s a3_s d0_s d1_s d2_s d3_s d4_s d5_s d6_s d7_s d8_s d9_s d10_s
+ d11_s d12_s d13_s d14_s d15_s tdone_s tfail_s t0_s t1_s t2_s t3_s vdd_syn 0 plumram_bist_syn
Vdd_rt vdd_rt 0 {vdd}
Xrt lo lo lo lo hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ cen_r wen_r adis_r a0_r a1_r a2_r a3_r d0_r d1_r d2_r d3_r d4_r d5_r d6_r d7_r d8_r d9_r d10_r
+ d11_r d12_r d13_r d14_r d15_r tdone_r tfail_r t0_r t1_r t2_r t3_r vdd_rt 0 plumram_bist_routed
.option method=gear reltol=1e-3 klu
.control
set num_threads=1
tran 1n 20u 0 1u
meas tran isyn avg vdd_syn#branch from=10u to=20u
meas tran irt avg vdd_rt#branch from=10u to=20u
let i_syn_na = -isyn*1e9
let i_routed_na = -irt*1e9
echo "i_syn_na = $&i_syn_na"
echo "i_routed_na = $&i_routed_na"
.endc
.end

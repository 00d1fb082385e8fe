flop_clk2q: a kit flip-flop's clock-to-Q on the whole-macro decks' pins, and a kit buffer's launch offset
* Three arrangements from one set of sources, each at the corner signoff gives:
*   flops  the whole-macro decks' launch flops as they were to commit f395b51: 22 sg13g2_dfrbp_1
*          on a CLK net from sg13g2_buf_8; each output (Q, or Q_N for a pin that starts at 1)
*          drives a pin's load, the core's input delay cell (sg13g2_dlygate4sd1_1) and 5 fF of wire
*   bench  the decks' PWL launch: a source through sg13g2_buf_2 onto the same pin load, its edge at
*          the CLK source's edge (launch 0), CLK through sg13g2_buf_8 onto the core's CLK load
*   pintim benches/pin_timing.sp's drivers: CLK and the pin both through sg13g2_buf_2, 30 ps
*          source edges, no wire (its offsets are at the sources)
* The core's CLK load is the control's three first gates on CLK (cells/control.sp: nor2 with
* SAME = 1, nand2 and nand3 with their other inputs at 1, as in an access) and their next gates.
* Figures, ps, from CLK 50% at its net to the output's 50%: clk2q_* (flops), bench_* and pintim_*
* (the pin's offset for a launch of 0 at the sources), rise and fall of the output.

Vddb vddb 0 {vdd}

* sources: CLK rises at 5 and 15 ns; the flops' D moves 2.5 ns before each rise
Vclk_s clk_s 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0)
Vrstb rstb 0 pwl(0 0 1n 0 1.05n {vdd})
Vd_s d_s 0 pwl(0 0 2.5n 0 2.55n {vdd} 12.5n {vdd} 12.55n 0)
Vp_s p_s 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0)
Vclkt_s clkt_s 0 pwl(0 0 5n 0 5.03n {vdd} 10n {vdd} 10.03n 0 15n 0 15.03n {vdd} 20n {vdd} 20.03n 0)
Vpt_s pt_s 0 pwl(0 0 5n 0 5.03n {vdd} 15n {vdd} 15.03n 0)

* flops: CLK net with 22 flop clocks, the core's CLK load and a wire
Xbclk clk clk_s vddb 0 sg13g2_buf_8
xwclk clk 0 cparasitic c=5f
Xclk_load clk vddb ctlload
Xfq1 q1 q1_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq1 q1 vddb pinload
Xfn1 n1_q n1 clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlqn1 n1 vddb pinload
Xfq2 q2 q2_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq2 q2 vddb pinload
Xfn2 n2_q n2 clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlqn2 n2 vddb pinload
Xfq3 q3 q3_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq3 q3 vddb pinload
Xfq4 q4 q4_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq4 q4 vddb pinload
Xfq5 q5 q5_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq5 q5 vddb pinload
Xfq6 q6 q6_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq6 q6 vddb pinload
Xfq7 q7 q7_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq7 q7 vddb pinload
Xfq8 q8 q8_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq8 q8 vddb pinload
Xfq9 q9 q9_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq9 q9 vddb pinload
Xfq10 q10 q10_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq10 q10 vddb pinload
Xfq11 q11 q11_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq11 q11 vddb pinload
Xfq12 q12 q12_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq12 q12 vddb pinload
Xfq13 q13 q13_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq13 q13 vddb pinload
Xfq14 q14 q14_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq14 q14 vddb pinload
Xfq15 q15 q15_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq15 q15 vddb pinload
Xfq16 q16 q16_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq16 q16 vddb pinload
Xfq17 q17 q17_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq17 q17 vddb pinload
Xfq18 q18 q18_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq18 q18 vddb pinload
Xfq19 q19 q19_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq19 q19 vddb pinload
Xfq20 q20 q20_n clk d_s rstb vddb 0 sg13g2_dfrbp_1
Xlq20 q20 vddb pinload

* bench: the decks' CLK and a launched pin
Xbclkb clkb clk_s vddb 0 sg13g2_buf_8
xwclkb clkb 0 cparasitic c=5f
Xclkb_load clkb vddb ctlload
Xbp p p_s vddb 0 sg13g2_buf_2
Xlp p vddb pinload

* pintim: pin_timing's drivers, no wires
Xbclkt clkt clkt_s vddb 0 sg13g2_buf_2
Xclkt_load clkt vddb ctlload
Xbpt pt pt_s vddb 0 sg13g2_buf_2
Xlpt_d pt_d pt vddb 0 sg13g2_dlygate4sd1_1

* a synchronous pin's load in the core: its input delay cell and a 5 fF wire
.subckt pinload pin vdd
Xd pin_d pin vdd 0 sg13g2_dlygate4sd1_1
xw pin 0 cparasitic c=5f
.ends

* the core's CLK load: the control's first gates on CLK and the gates they drive
.subckt ctlload clk vdd
Xle le clk vdd vdd 0 sg13g2_nor2_1
Xgn gclk_n vdd clk vdd 0 sg13g2_nand2_1
Xfn fck_n vdd vdd clk vdd 0 sg13g2_nand3_1
Xgck gclk gclk_n vdd 0 sg13g2_inv_2
Xfck fck fck_n vdd 0 sg13g2_inv_4
.ends

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 2p 22n 0 10p
let vh = 0.5*v(vddb)[0]
meas tran tc1 when v(clk)=$&vh rise=1
meas tran tc2 when v(clk)=$&vh rise=2
meas tran tq1r when v(q1)=$&vh rise=1
meas tran tq1f when v(q1)=$&vh fall=1
meas tran tn1r when v(n1)=$&vh rise=1
meas tran tn1f when v(n1)=$&vh fall=1
meas tran tb1 when v(clkb)=$&vh rise=1
meas tran tb2 when v(clkb)=$&vh rise=2
meas tran tpr when v(p)=$&vh rise=1
meas tran tpf when v(p)=$&vh fall=1
meas tran tt1 when v(clkt)=$&vh rise=1
meas tran tt2 when v(clkt)=$&vh rise=2
meas tran tptr when v(pt)=$&vh rise=1
meas tran tptf when v(pt)=$&vh fall=1
let clk2q_q_rise_ps = (tq1r - tc1)*1e12
let clk2q_q_fall_ps = (tq1f - tc2)*1e12
let clk2q_qn_rise_ps = (tn1r - tc2)*1e12
let clk2q_qn_fall_ps = (tn1f - tc1)*1e12
let bench_rise_ps = (tpr - tb1)*1e12
let bench_fall_ps = (tpf - tb2)*1e12
let pintim_rise_ps = (tptr - tt1)*1e12
let pintim_fall_ps = (tptf - tt2)*1e12
echo "clk2q_q_rise_ps = $&clk2q_q_rise_ps"
echo "clk2q_q_fall_ps = $&clk2q_q_fall_ps"
echo "clk2q_qn_rise_ps = $&clk2q_qn_rise_ps"
echo "clk2q_qn_fall_ps = $&clk2q_qn_fall_ps"
echo "bench_rise_ps = $&bench_rise_ps"
echo "bench_fall_ps = $&bench_fall_ps"
echo "pintim_rise_ps = $&pintim_rise_ps"
echo "pintim_fall_ps = $&pintim_fall_ps"
rusage totalcputime
.endc
.end

// plumram test mux and isolation: kit cells
// Supplies (architecture Revision 3; scripts/bist_netlist.py --split-supply): on VDDP, the
// periphery's switched rail, but the clock gate and the TDONE, TFAIL and TADDR stages, which drive
// nets that stay powered through SLEEP (the controller on VDDT in test mode, the user's side), and
// CEN's and WEN's stages with the isolation before them (the core latches those two while CLK is
// low: settled before VDDP ramps, they are ready for the first access after a wake), which sit on
// VDD; their inputs come from VDD and VDDT only (design review R14, R18)

module plumram_testmux (
  input  wire        GCLK,     // the core's SLEEP-gated clock
  input  wire        TM,       // the mux's select: 1 takes the controller's side
  input  wire        VDDT_OK,  // VDDT ramped (cells/vddt_switch.sp); 0 isolates the controller
  input  wire        CEN, WEN, // functional pins
  input  wire [3:0]  A,
  input  wire [15:0] D,
  input  wire        CEN_T, WEN_T, ADIS_T,   // from the controller on VDDT
  input  wire [3:0]  A_T,
  input  wire        D_T,
  input  wire        TDONE_T, TFAIL_T,
  input  wire [3:0]  TADDR_T,
  output wire        GCLK_T,   // the controller's clock, still unless VDDT_OK
  output wire        CEN_C, WEN_C, ADIS_C,   // to the core
  output wire [3:0]  A_C,
  output wire [15:0] D_C,
  output wire        TDONE, TFAIL,
  output wire [3:0]  TADDR
);

  // Controller clock: the kit's latch gate opens only in GCLK's low phase, no runt
  sg13g2_lgcp_1 u_cg (.GCLK(GCLK_T), .CLK(GCLK), .GATE(VDDT_OK));

  // Isolation: while VDDT_OK = 0 every VDDT net reaches an input whose partner holds the stack
  // off (the and2's nand stack, the or2's nor stack), so a floating net draws no crowbar current
  wire okb;
  sg13g2_inv_1 u_okb (.Y(okb), .A(VDDT_OK));
  wire cen_i, wen_i, d_i;
  wire [3:0] a_i;
  sg13g2_or2_1  u_iso_cen  (.X(cen_i),  .A(CEN_T),   .B(okb));      // idle: CEN = 1
  sg13g2_or2_1  u_iso_wen  (.X(wen_i),  .A(WEN_T),   .B(okb));      // idle: WEN = 1
  sg13g2_and2_1 u_iso_d    (.X(d_i),    .A(D_T),     .B(VDDT_OK));
  sg13g2_and2_1 u_iso_adis (.X(ADIS_C), .A(ADIS_T),  .B(VDDT_OK));  // assist on unless testing
  sg13g2_and2_1 u_iso_done (.X(TDONE),  .A(TDONE_T), .B(VDDT_OK));  // pins read 0 while TM = 0
  sg13g2_and2_1 u_iso_fail (.X(TFAIL),  .A(TFAIL_T), .B(VDDT_OK));

  // Mux: TM = 0 passes the functional pins (one mux2 from pin to core)
  sg13g2_mux2_1 u_mux_cen (.X(CEN_C), .A0(CEN), .A1(cen_i), .S(TM));
  sg13g2_mux2_1 u_mux_wen (.X(WEN_C), .A0(WEN), .A1(wen_i), .S(TM));
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : g_a
      sg13g2_and2_1 u_iso_a    (.X(a_i[i]),  .A(A_T[i]),     .B(VDDT_OK));
      sg13g2_and2_1 u_iso_addr (.X(TADDR[i]), .A(TADDR_T[i]), .B(VDDT_OK));
      sg13g2_mux2_1 u_mux_a    (.X(A_C[i]),  .A0(A[i]), .A1(a_i[i]), .S(TM));
    end
    for (i = 0; i < 16; i = i + 1) begin : g_d
      sg13g2_mux2_1 u_mux_d (.X(D_C[i]), .A0(D[i]), .A1(d_i), .S(TM));
    end
  endgenerate

endmodule

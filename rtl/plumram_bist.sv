// plumram self-test: the controller on VDDT behind the test mux and isolation

module plumram_bist (
  input  wire        GCLK,     // the core's SLEEP-gated clock (control's GCLK port): pauses in SLEEP
  input  wire        TM,       // 0: controller unpowered, pins pass to the core, ADIS_C = 0
  input  wire        VDDT_OK,  // from cells/vddt_switch.sp: TM and VDDT ramped
  input  wire        TSTART,   // rising (sampled on GCLK) starts the self-test
  input  wire        WADIS,    // latched at TSTART: 1 runs the weak-write screen (R7)
  input  wire        CEN, WEN, // functional pins
  input  wire [3:0]  A,
  input  wire [15:0] D,
  input  wire [15:0] Q,        // the core's read data
  output wire        CEN_C, WEN_C, ADIS_C,   // to the core
  output wire [3:0]  A_C,
  output wire [15:0] D_C,
  output wire        TDONE, TFAIL,
  output wire [3:0]  TADDR
);

  wire       gclk_t, cen_t, wen_t, adis_t, d_t, tdone_t, tfail_t;
  wire [3:0] a_t, taddr_t;

  // Controller (VDDT): routed by the flow
  plumram_bist_ctrl u_ctrl (.GCLK(gclk_t), .RST_N(VDDT_OK), .TSTART(TSTART), .WADIS(WADIS),
                            .Q(Q), .CEN_T(cen_t), .WEN_T(wen_t), .ADIS_T(adis_t), .A_T(a_t),
                            .D_T(d_t), .TDONE_T(tdone_t), .TFAIL_T(tfail_t), .TADDR_T(taddr_t));

  // Test mux and isolation (VDDP; the clock gate and the TDONE, TFAIL, TADDR stages on VDD): kit cells
  plumram_testmux u_mux (.GCLK(GCLK), .TM(TM), .VDDT_OK(VDDT_OK), .CEN(CEN), .WEN(WEN), .A(A),
                         .D(D), .CEN_T(cen_t), .WEN_T(wen_t), .ADIS_T(adis_t), .A_T(a_t),
                         .D_T(d_t), .TDONE_T(tdone_t), .TFAIL_T(tfail_t), .TADDR_T(taddr_t),
                         .GCLK_T(gclk_t), .CEN_C(CEN_C), .WEN_C(WEN_C), .ADIS_C(ADIS_C),
                         .A_C(A_C), .D_C(D_C), .TDONE(TDONE), .TFAIL(TFAIL), .TADDR(TADDR));

endmodule

// plumram self-test reset test: no output unknown after reset, the controller's rail switched
`timescale 1ns/1ps

module reset_test;

  // Power-up: every input and every state unknown until driven
  reg         GCLK, TM, TSTART, WADIS, CEN, WEN;
  reg  [3:0]  A;
  reg  [15:0] D, Q;
  wire        VDDT_OK, CEN_C, WEN_C, ADIS_C, TDONE, TFAIL;
  wire [3:0]  A_C, TADDR;
  wire [15:0] D_C;

  vddt_switch_model sw (.TM(TM), .VDDT_OK(VDDT_OK));
  plumram_bist dut (.GCLK(GCLK), .TM(TM), .VDDT_OK(VDDT_OK), .TSTART(TSTART), .WADIS(WADIS),
                    .CEN(CEN), .WEN(WEN), .A(A), .D(D), .Q(Q), .CEN_C(CEN_C), .WEN_C(WEN_C),
                    .ADIS_C(ADIS_C), .A_C(A_C), .D_C(D_C), .TDONE(TDONE), .TFAIL(TFAIL), .TADDR(TADDR));

  wire [28:0] outs = {CEN_C, WEN_C, ADIS_C, A_C, D_C, TDONE, TFAIL, TADDR};

  integer unknown = 0;
  task count(input [8*64:1] what);
    integer k, n;
    begin
      n = 0;
      for (k = 0; k < 29; k = k + 1)
        if (outs[k] === 1'bx || outs[k] === 1'bz) n = n + 1;
      unknown = unknown + n;
      $display("%0s: %0d of 29 output bits unknown (%b)", what, n, outs);
    end
  endtask

  // VDDT off: every controller flop unknown (unpowered). VDDT on: every flop still unknown, and
  // the reset input, low all along, acts on them as they power (an X-to-0 edge for the RTL's
  // asynchronous reset: a 1 ps X on the input, which shares its net with VDDT_OK)
  task vddt_off;
    scramble;
  endtask
  task vddt_on;
    begin
      scramble;
      force dut.u_ctrl.RST_N = 1'bx;
      #0.001 release dut.u_ctrl.RST_N;
    end
  endtask
  task scramble;
    begin
      dut.u_ctrl.rsync  = 2'bxx;  dut.u_ctrl.elem  = 4'bx; dut.u_ctrl.second = 1'bx;
      dut.u_ctrl.addr   = 4'bx;   dut.u_ctrl.screen = 1'bx; dut.u_ctrl.tlow  = 1'bx;
      dut.u_ctrl.adis   = 1'bx;   dut.u_ctrl.pend  = 1'bx; dut.u_ctrl.pexp   = 1'bx;
      dut.u_ctrl.paddr  = 4'bx;   dut.u_ctrl.done  = 1'bx; dut.u_ctrl.fail   = 1'bx;
      dut.u_ctrl.faddr  = 4'bx;
    end
  endtask

  // GCLK from the core: 100 MHz when running
  reg run = 1'b0;
  always begin
    #5;
    if (run) GCLK = (GCLK === 1'b1) ? 1'b0 : 1'b1;
  end

  initial begin
    // TM = 0, the controller unpowered, with the clock unknown (the core's clock gate not yet
    // settled); the core's Q stays unknown throughout (no read yet)
    vddt_off;
    #1;
    TM = 1'b0; TSTART = 1'b0; WADIS = 1'b0; CEN = 1'b1; WEN = 1'b1; A = 4'd0; D = 16'h0000;
    #20 count("after power-up, TM low, GCLK unknown");
    GCLK = 1'b0;
    #20 count("TM low, GCLK stopped low");
    GCLK = 1'b1;
    #20 count("TM low, GCLK stopped high");
    run = 1'b1;
    #100 count("TM low, GCLK running");
    // TM rises from the user's flop 0.3 ns after a GCLK rise with every flop unknown, TSTART 0;
    // VDDT_OK follows it
    @(posedge GCLK); #0.3 TM = 1'b1; vddt_on;
    #1 count("TM high, VDDT ramping, every flop unknown");
    repeat (10) @(posedge GCLK);
    #1 count("TM high, TSTART low, 10 GCLK rises after TM rose");
    // off again, and on again with every flop unknown
    @(posedge GCLK); #0.3 TM = 1'b0;
    #3 vddt_off;
    repeat (3) @(posedge GCLK);
    #1 count("TM low again, the controller unpowered");
    @(posedge GCLK); #0.3 TM = 1'b1; vddt_on;
    repeat (10) @(posedge GCLK);
    #1 count("TM high again, 10 GCLK rises after TM rose");
    run = 1'b0;
    #20 count("TM high, TSTART low, GCLK stopped");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

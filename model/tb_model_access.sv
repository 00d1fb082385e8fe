// tb_model_access: the model through model_access's two reads (word 0, then the far word 15)
`timescale 1ns/1ps

module tb_model_access;
  reg         CLK = 0, CEN = 1, WEN = 1, SLEEP = 0, ADIS = 0;
  reg  [3:0]  A = 0;
  reg  [15:0] D = 0;
  wire [15:0] Q;
  wire        GCLK;
  reg  [8*256-1:0] pfile;
  real        t_edge, t_last;
  integer     errors = 0, k;

  plumram_model dut (.CLK(CLK), .CEN(CEN), .WEN(WEN), .SLEEP(SLEEP), .ADIS(ADIS), .A(A), .D(D),
                     .Q(Q), .GCLK(GCLK));

  // CLK rises 5 ns into each 10 ns cycle; inputs move as the user's flops launch them
  task cycle(input reg rd, input [3:0] addr);
    begin
      #0.3 CEN = !rd; WEN = 1'b1; A = addr;
      #4.7 CLK = 1'b1; t_edge = $realtime;
      #5   CLK = 1'b0;
    end
  endtask

  always @(Q) t_last = $realtime;

  initial begin
    if (!$value$plusargs("params=%s", pfile)) begin $display("tb_model_access: no +params"); $fatal(1); end
    dut.load_params(pfile);
    for (k = 0; k < 16; k = k + 1) dut.mem[0][k] = (16'hAAAA >> k) & 1;
    for (k = 0; k < 16; k = k + 1) dut.mem[15][k] = (16'h5555 >> k) & 1;
    cycle(0, 0); cycle(0, 0);
    cycle(1, 0);
    if (Q !== 16'hAAAA) errors = errors + 1;
    cycle(1, 15);
    if (Q !== 16'h5555) errors = errors + 1;
    $display("t_model_ns = %0.6f", t_last - t_edge);
    $display("model_errors = %0d", errors);
    $finish;
  end
endmodule

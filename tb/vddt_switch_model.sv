// plumram VDDT switch, bench model of cells/vddt_switch.sp: VDDT_OK = TM and TM delayed by T_OK
`timescale 1ns/1ps

module vddt_switch_model #(parameter real T_OK = 31.0) (   // ns: the chain at ss_hot, the slowest
  input  wire TM,
  output wire VDDT_OK
);
  reg tm_d = 1'b0;
  always @(TM) tm_d <= #(T_OK) TM;   // the chain passes every edge, pulses too
  assign VDDT_OK = TM & tm_d;        // the and2: falls with TM at once
endmodule

// tb_model_runs: records too long for CI, run on the model (make model-runs)
`timescale 1ns/1ps

module tb_model_runs;
  reg         CLK = 0, CEN = 1, WEN = 1, SLEEP = 0;
  reg  [3:0]  A = 0;
  reg  [15:0] D = 0;
  reg         TM = 1'bx, TSTART = 0, WADIS = 0;
  wire [15:0] Q, D_C;
  wire [3:0]  A_C, TADDR;
  wire        GCLK, CEN_C, WEN_C, ADIS_C, TDONE, TFAIL;
  reg  [8*256-1:0] pfile;
  reg  [8*16-1:0]  mode;
  integer     errors, k, w, lost, first_lost_mv, all_lost_mv, mv, cycles;

  plumram_model core (.CLK(CLK), .CEN(CEN_C), .WEN(WEN_C), .SLEEP(SLEEP), .ADIS(ADIS_C), .A(A_C),
                      .D(D_C), .Q(Q), .GCLK(GCLK));
  wire        VDDT_OK;
  vddt_switch_model sw (.TM(TM), .VDDT_OK(VDDT_OK));
  plumram_bist  bist (.GCLK(GCLK), .TM(TM), .VDDT_OK(VDDT_OK), .TSTART(TSTART), .WADIS(WADIS),
                      .CEN(CEN), .WEN(WEN), .A(A), .D(D), .Q(Q), .CEN_C(CEN_C), .WEN_C(WEN_C),
                      .ADIS_C(ADIS_C), .A_C(A_C), .D_C(D_C), .TDONE(TDONE), .TFAIL(TFAIL), .TADDR(TADDR));
  // VDDT powers up with TM while VDDT_OK holds the controller's reset low (tb/bist_bench.sv)
  always @(posedge TM) begin
    force bist.u_ctrl.RST_N = 1'bx;
    #0.001 release bist.u_ctrl.RST_N;
  end

  always #5 CLK = ~CLK;                       // 100 MHz

  // inputs move 0.3 ns after a CLK rise, as the user's flops launch them
  task op(input reg wr, input [3:0] addr, input [15:0] data);
    begin @(posedge CLK); #0.3 CEN = 0; WEN = !wr; A = addr; D = data; end
  endtask
  task idle;
    begin @(posedge CLK); #0.3 CEN = 1; WEN = 1; end
  endtask
  task fill(input [15:0] a, input [15:0] b);   // even words a, odd words b
    begin
      for (w = 0; w < 16; w = w + 1) op(1, w, 16'h0000);   // 0 first: every 1 is an assisted write
      for (w = 0; w < 16; w = w + 1) op(1, w, w[0] ? b : a);
      idle;
    end
  endtask
  task check(input [15:0] a, input [15:0] b);
    begin
      errors = 0;
      for (w = 0; w < 16; w = w + 1) begin
        op(0, w, 0); idle;
        #4.4 for (k = 0; k < 16; k = k + 1) errors = errors + (Q[k] !== (w[0] ? b[k] : a[k]));
      end
    end
  endtask
  function integer count_lost;
    integer i, j;
    begin
      count_lost = 0;
      for (i = 0; i < 16; i = i + 1) for (j = 0; j < 16; j = j + 1)
        count_lost = count_lost + (core.mem[i][j] === 1'bx);
    end
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", pfile) || !$value$plusargs("mode=%s", mode)) begin
      $display("tb_model_runs: needs +params=FILE +mode=ones|zeros|march|retention"); $fatal(1);
    end
    core.load_params(pfile);
    #1 TM = 0;
    repeat (2) idle;
    case (mode)
      "ones", "zeros": begin
        if (mode == "ones") begin fill(16'hFFFF, 16'hFFFF); check(16'hFFFF, 16'hFFFF); end
        else                begin fill(16'h0000, 16'h0000); check(16'h0000, 16'h0000); end
        $display("errors = %0d", errors);
        $display("i_standby_na = %0.4g", core.i_standby_na());
      end
      "march": begin
        @(posedge CLK); #0.3 TM = 1;
        repeat (10) @(posedge CLK);          // VDDT_OK and the reset's release (datasheet: 10 cycles)
        #0.3 TSTART = 1; WADIS = 1;
        cycles = 0;
        while (TDONE !== 1'b1 && cycles < 400) begin @(posedge CLK); cycles = cycles + 1; end
        $display("march_cycles = %0d", cycles);
        $display("tdone = %0d", TDONE === 1'b1);
        $display("tfail = %0d", TFAIL !== 1'b0);
        $display("taddr = %0d", TADDR);
      end
      "retention": begin
        fill(16'h5555, 16'hAAAA);
        repeat (2) idle;                    // the last write completes before the supply moves
        first_lost_mv = 0; all_lost_mv = 0;
        SLEEP = 1;
        for (mv = 1200; mv >= 0 && all_lost_mv == 0; mv = mv - 10) begin
          core.set_supply(mv / 1000.0, core.temp_c);
          lost = count_lost();
          if (lost > 0 && first_lost_mv == 0) first_lost_mv = mv;
          if (lost == 256) all_lost_mv = mv;
        end
        $display("first_loss_v = %0.3f", first_lost_mv / 1000.0);
        $display("all_lost_v = %0.3f", all_lost_mv / 1000.0);
        core.set_supply(1.2, core.temp_c);
        SLEEP = 0;
        repeat (2) idle;
        check(16'h5555, 16'hAAAA);
        $display("errors_after = %0d", errors);
      end
      default: begin $display("tb_model_runs: unknown mode %0s", mode); $fatal(1); end
    endcase
    $finish;
  end
endmodule

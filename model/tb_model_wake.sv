// tb_model_wake: the model's SLEEP wake (architecture Revision 3, R15) and Q through SLEEP
`timescale 1ns/1ps

module tb_model_wake;
  reg         CLK = 0, CEN = 1, WEN = 1, SLEEP = 0, ADIS = 0;
  reg  [3:0]  A = 0;
  reg  [15:0] D = 0;
  wire [15:0] Q;
  wire        GCLK;
  reg  [8*256-1:0] pfile;
  integer     errors = 0, cases = 0, gclk_rises = 0, fd, g0;
  reg  [15:0] q_held;

  plumram_model dut (.CLK(CLK), .CEN(CEN), .WEN(WEN), .SLEEP(SLEEP), .ADIS(ADIS), .A(A), .D(D),
                     .Q(Q), .GCLK(GCLK));

  always @(posedge GCLK) gclk_rises = gclk_rises + 1;

  // ---- pin moves ----
  // inputs of the next access, set in a CLK-low phase and held until the next one
  task pins(input reg cen, input reg wen, input [3:0] a, input [15:0] d);
    begin CEN = cen; WEN = wen; A = a; D = d; end
  endtask
  // one CLK period: rise now, high 5 ns, low 5 ns; every cycle ends before the next rise
  task period;
    begin CLK = 1; #5 CLK = 0; #5; end
  endtask
  task write(input [3:0] a, input [15:0] d);
    begin pins(0, 0, a, d); period; pins(1, 1, a, d); end
  endtask
  task read(input [3:0] a);
    begin pins(0, 1, a, 0); period; pins(1, 1, a, 0); end
  endtask

  // ---- checks: one line each, PASS or FAIL ----
  task check(input [8*96:1] name, input reg ok);
    begin
      cases = cases + 1;
      if (!ok) errors = errors + 1;
      $display("%0s %0s", ok ? "PASS" : "FAIL", name);
    end
  endtask
  function reg word_is(input [3:0] a, input [15:0] v);
    integer b;
    begin
      word_is = 1'b1;
      for (b = 0; b < 16; b = b + 1) if (dut.mem[a][b] !== v[b]) word_is = 1'b0;
    end
  endfunction
  function reg word_unknown(input [3:0] a);
    integer b;
    begin
      word_unknown = 1'b1;
      for (b = 0; b < 16; b = b + 1) if (dut.mem[a][b] !== 1'bx) word_unknown = 1'b0;
    end
  endfunction

  // ---- one wake: SLEEP for 30 ns with CLK low, falls; the access's CLK rise dt_ns later ----
  // CLK stays low until the rise; the edge's GCLK rises and Q after the access time are checked
  task wake_access(input [8*48:1] name, input real dt_ns, input reg wr, input [3:0] a,
                   input [15:0] d, input reg cycle_expected, input reg q_unknown_expected,
                   input [15:0] q_expected);
    begin
      SLEEP = 1; #30 SLEEP = 0;
      pins(0, !wr, a, wr ? d : 16'h0);
      #(dt_ns); g0 = gclk_rises;
      CLK = 1; #(dut.t_access_ns() + 0.1);
      check({name, ": cycle as expected"}, (gclk_rises - g0) == cycle_expected);
      if (!wr && q_unknown_expected) check({name, ": Q unknown"}, Q === 16'bx);
      if (!wr && !q_unknown_expected) check({name, ": Q right"}, Q === q_expected);
      #(5.0 - dut.t_access_ns() - 0.1) CLK = 0; pins(1, 1, a, 0); #5;
    end
  endtask

  initial begin
    if ($value$plusargs("params=%s", pfile)) dut.load_params(pfile);
    #10;                                     // power-up: the rail's ramp counts as a wake
    write(3, 16'h1234); write(5, 16'hABCD); write(6, 16'h0F0F); write(7, 16'h7007);
    read(3);
    check("awake read word 3", Q === 16'h1234);

    // ---- Q holds the last read word through SLEEP: CLK running, stopped low, stopped high ----
    q_held = Q; g0 = gclk_rises;
    SLEEP = 1; pins(0, 1, 5, 0);             // reads presented in SLEEP start nothing
    #2 repeat (5) period;
    check("sleep, CLK running: no cycle", gclk_rises == g0);
    check("sleep, CLK running: Q held", Q === q_held);
    #50;
    check("sleep, CLK stopped low: Q held", Q === q_held);
    SLEEP = 0; pins(1, 1, 0, 0); #5;
    // CLK stopped high, SLEEP risen after the edge: the enable latch holds EN = 1 in SLEEP
    CLK = 1; #0.3 SLEEP = 1; g0 = gclk_rises; pins(0, 1, 5, 0);
    #50;
    check("sleep, CLK stopped high: no cycle, Q held", gclk_rises == g0 && Q === q_held);
    // wake with CLK high: pwr_ok resets EN, GCLK falls; the rise after a CLK-low phase reads
    SLEEP = 0; #0.2;
    check("wake in CLK high: GCLK low", GCLK === 1'b0);
    CLK = 0; #1.0;                           // CLK low from 0.2 to 1.2 ns after SLEEP's fall
    g0 = gclk_rises;
    CLK = 1; #(dut.t_access_ns() + 0.1);
    check("wake in CLK high, read 1.2 ns after: one cycle", gclk_rises == g0 + 1);
    check("wake in CLK high, read 1.2 ns after: Q right", Q === 16'hABCD);
    #3; CLK = 0; pins(1, 1, 0, 0); #5;

    // ---- an access 0.5 ns after SLEEP falls: no cycle, Q unknown ----
    read(3); #1;
    wake_access("read 0.5 ns after SLEEP falls", 0.5, 0, 5, 0, 0, 1, 0);
    check("read 0.5 ns after: every word kept", word_is(3, 16'h1234) && word_is(5, 16'hABCD)
           && word_is(6, 16'h0F0F) && word_is(7, 16'h7007));
    read(5); #1;
    check("next read after it: Q right", Q === 16'hABCD);

    // ---- a write 0.5 ns after SLEEP falls: no cycle, the addressed word unknown ----
    wake_access("write 0.5 ns after SLEEP falls", 0.5, 1, 6, 16'hFFFF, 0, 0, 0);
    check("write 0.5 ns after: word 6 unknown", word_unknown(6));
    check("write 0.5 ns after: other words kept", word_is(3, 16'h1234) && word_is(5, 16'hABCD)
           && word_is(7, 16'h7007));
    write(6, 16'h0F0F); read(6); #1;
    check("word 6 written again and read", Q === 16'h0F0F);

    // ---- an access t_wake_ns or later after SLEEP falls: a right read ----
    wake_access("read t_wake_ns after SLEEP falls", dut.t_wake_ns, 0, 7, 0, 1, 0, 16'h7007);
    wake_access("read 1.5 t_wake_ns after SLEEP falls", 1.5 * dut.t_wake_ns, 0, 3, 0, 1, 0, 16'h1234);
    wake_access("write t_wake_ns after SLEEP falls", dut.t_wake_ns, 1, 6, 16'h6666, 1, 0, 0);
    read(6); #1;
    check("write t_wake_ns after: read back", Q === 16'h6666);

    // ---- CLK high across pwr_ok's rise: EN set only in a CLK-low phase ----
    SLEEP = 1; #30 SLEEP = 0;
    #0.4 g0 = gclk_rises; CLK = 1;           // rises 0.4 ns after, stays high past t_wake
    pins(0, 1, 7, 0);                        // a read presented while CLK is high
    #(dut.t_wake_ns + 2.0);
    check("CLK high across pwr_ok: no GCLK edge", gclk_rises == g0);
    CLK = 0; #5 CLK = 1; #(dut.t_access_ns() + 0.1);
    check("then the next rise: one cycle", gclk_rises == g0 + 1);
    check("then the next rise: Q right", Q === 16'h7007);
    #2; CLK = 0; pins(1, 1, 0, 0); #5;

    // ---- a SLEEP pulse inside the wake: t_wake counts from the last fall ----
    SLEEP = 1; #30 SLEEP = 0; #0.5 SLEEP = 1; #0.2 SLEEP = 0;
    pins(0, 1, 3, 0);
    #(dut.t_wake_ns - 0.5);                 // t_wake + 0.2 after the first fall, 0.5 after the last
    g0 = gclk_rises; CLK = 1; #(dut.t_access_ns() + 0.1);
    check("SLEEP pulse, read 0.5 ns after the last fall: no cycle", gclk_rises == g0);
    check("SLEEP pulse, read 0.5 ns after the last fall: Q unknown", Q === 16'bx);
    #2; CLK = 0; pins(1, 1, 0, 0); #5;
    read(3); #1;
    check("SLEEP pulse, next read: Q right", Q === 16'h1234);

    // ---- a started cycle completes whatever SLEEP does ----
    pins(0, 0, 5, 16'h5A5A); CLK = 1; #0.3 SLEEP = 1;
    #4.7 CLK = 0; pins(1, 1, 0, 0); #30 SLEEP = 0; #5;
    read(5); #1;
    check("write, SLEEP 0.3 ns after its edge: written", Q === 16'h5A5A);
    pins(0, 1, 3, 0); CLK = 1; #0.3 SLEEP = 1; #(dut.t_access_ns());
    check("read, SLEEP 0.3 ns after its edge: Q right", Q === 16'h1234);
    #2; CLK = 0; pins(1, 1, 0, 0); #30 SLEEP = 0; #5;

    // ---- t_wake_ns from the parameter file ----
    fd = $fopen("tb_model_wake_params.txt", "w");
    $fwrite(fd, "t_wake_ns 0.8\n");
    $fclose(fd);
    dut.load_params("tb_model_wake_params.txt");
    check("t_wake_ns loaded from the parameter file", dut.t_wake_ns == 0.8);
    wake_access("t_wake_ns 0.8: read 0.9 ns after", 0.9, 0, 5, 0, 1, 0, 16'h5A5A);
    wake_access("t_wake_ns 0.8: read 0.7 ns after", 0.7, 0, 3, 0, 0, 1, 0);

    $display("cases = %0d", cases);
    $display("errors = %0d", errors);
    $finish;
  end
endmodule

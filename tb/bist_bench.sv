// plumram self-test bench: March C- and the weak-write screen around the core's model
`timescale 1ns/1ps

module bist_bench;

  // Clock and user pins: 100 MHz; TM, TSTART, WADIS, SLEEP, CEN, WEN, A, D from the user's
  // flops, launched 0.3 ns after a CLK rise
  localparam real TLAUNCH = 0.3;
  reg        CLK = 1'b0;
  reg        clk_stop = 1'b0;      // stops CLK low
  reg        TM;                 // unknown at power-up until the first case drives it 0
  reg        TSTART = 1'b0, WADIS = 1'b0, SLEEP = 1'b0;
  reg        CEN = 1'b1, WEN = 1'b1;
  reg [3:0]  A = 4'd0;
  reg [15:0] D = 16'd0;

  always begin
    #5;
    if (!(clk_stop && !CLK)) CLK = !CLK;
  end

  // Core model inside the bench's fault layer (tb/model_faults.sv: inject, clear_faults), and
  // self-test logic
  wire        GCLK, CEN_C, WEN_C, ADIS_C, TDONE, TFAIL;
  wire [3:0]  A_C, TADDR;
  wire [15:0] D_C, Q;

  model_faults dut_core (.CLK(CLK), .CEN(CEN_C), .WEN(WEN_C), .SLEEP(SLEEP), .ADIS(ADIS_C),
                         .A(A_C), .D(D_C), .Q(Q), .GCLK(GCLK));

  wire        VDDT_OK;
  vddt_switch_model sw (.TM(TM), .VDDT_OK(VDDT_OK));
  // VDDT powers up with TM while VDDT_OK holds the controller's reset low: the RTL's asynchronous
  // reset sees it as an edge (a 1 ps X on its input, which shares its net with VDDT_OK)
  always @(posedge TM) begin
    force dut.u_ctrl.RST_N = 1'bx;
    #0.001 release dut.u_ctrl.RST_N;
  end
  plumram_bist dut (.GCLK(GCLK), .TM(TM), .VDDT_OK(VDDT_OK), .TSTART(TSTART), .WADIS(WADIS),
                    .CEN(CEN), .WEN(WEN), .A(A), .D(D), .Q(Q), .CEN_C(CEN_C), .WEN_C(WEN_C),
                    .ADIS_C(ADIS_C), .A_C(A_C), .D_C(D_C), .TDONE(TDONE), .TFAIL(TFAIL), .TADDR(TADDR));

  task launch;
    begin
      @(posedge CLK);
      #(TLAUNCH);
    end
  endtask

  // Reference sequence: March C- then the weak-write screen, written out element by element.
  // op: 0 w0, 1 w1, 2 r0, 3 r1; adis: 0 or 1 where the specification fixes it, 2 where it does not
  // (the screen's w0: ADIS_C only has to hold still through it)
  localparam integer NMARCH = 160, NALL = 208;
  integer s_op   [0:NALL-1];
  integer s_addr [0:NALL-1];
  integer s_adis [0:NALL-1];
  integer n_seq;

  task add_element(input integer down, input integer op1, input integer op2, input integer adis);
    integer k, w;
    begin
      for (k = 0; k < 16; k = k + 1) begin
        w = down ? 15 - k : k;
        s_op[n_seq] = op1; s_addr[n_seq] = w; s_adis[n_seq] = adis; n_seq = n_seq + 1;
        if (op2 >= 0) begin
          s_op[n_seq] = op2; s_addr[n_seq] = w; s_adis[n_seq] = adis; n_seq = n_seq + 1;
        end
      end
    end
  endtask

  initial begin
    n_seq = 0;
    add_element(0, 0, -1, 0);   // up(w0)
    add_element(0, 2,  1, 0);   // up(r0,w1)
    add_element(0, 3,  0, 0);   // up(r1,w0)
    add_element(1, 2,  1, 0);   // down(r0,w1)
    add_element(1, 3,  0, 0);   // down(r1,w0)
    add_element(0, 2, -1, 0);   // up(r0)
    add_element(0, 0, -1, 2);   // screen: up(w0)
    add_element(0, 1, -1, 1);   // screen: up(w1) unassisted
    add_element(0, 2, -1, 2);   // screen: up(r0)
  end

  // Case state, read by the monitor
  reg        active = 1'b0;      // a self-test case is running
  integer    gedge = 0;          // GCLK rises so far
  integer    e0;                 // the GCLK rise that sampled TSTART rising (-1: not yet)
  reg        ts_prev;            // TSTART at the previous GCLK rise with TM = 1
  integer    nops;
  integer    sleep_op, wflip_op;
  integer    first_edge, first_addr, first_op, nmiss_march, nmiss_screen;
  reg        r_pend;
  integer    r_exp, r_addr, r_op;
  integer    seq_err, tfail_err, taddr_err, tdone_err, adis_err;
  integer    done_edge;
  reg [8*160:1] first_msg;
  event      ev_sleep, ev_wflip;

  // Monitor: the core's sampled operation against the reference, the reference's own misreads,
  // and the self-test outputs 1 ns after each GCLK rise. A word read at one rise is judged at the
  // next, where TFAIL must rise; TDONE rises at the rise after the last operation's
  integer    i;
  reg        adis_pre;
  always @(posedge GCLK) begin
    gedge = gedge + 1;
    if (active && TM) begin
      // the word read at the previous rise, judged by the reference (X or Z is a misread)
      if (r_pend && (Q !== {16{r_exp[0]}})) begin
        if (r_op < NMARCH) nmiss_march = nmiss_march + 1;
        else               nmiss_screen = nmiss_screen + 1;
        if (first_edge < 0) begin
          first_edge = gedge; first_addr = r_addr; first_op = r_op;
        end
      end
      r_pend = 1'b0;
      if (e0 < 0 && TSTART === 1'b1 && ts_prev === 1'b0) begin
        e0 = gedge; nops = WADIS ? NALL : NMARCH;   // the bench's own latch of WADIS
      end
      ts_prev = TSTART;
      i = (e0 < 0) ? -1 : gedge - e0 - 1;
      adis_pre = ADIS_C;
      if (i >= 0 && i < nops) begin
        if (CEN_C !== 1'b0 || WEN_C !== (s_op[i] >= 2) || A_C !== s_addr[i][3:0] ||
            (s_op[i] < 2 && D_C !== {16{s_op[i][0]}})) begin
          seq_err = seq_err + 1;
          if (seq_err == 1)
            $sformat(first_msg, "op %0d: CEN_C %b WEN_C %b A_C %0d D_C %h, expected op %0d at word %0d",
                     i, CEN_C, WEN_C, A_C, D_C, s_op[i], s_addr[i]);
        end
        if (s_op[i] < 2 && s_adis[i] != 2 && ADIS_C !== s_adis[i][0]) adis_err = adis_err + 1;
        if (s_op[i] >= 2) begin
          r_pend = 1'b1; r_exp = s_op[i] - 2; r_addr = s_addr[i]; r_op = i;
        end
        if (i == sleep_op) -> ev_sleep;
        if (i == wflip_op) -> ev_wflip;
      end else if (i < 0) begin
        if (CEN_C !== 1'b1) begin
          seq_err = seq_err + 1;
          if (seq_err == 1) $sformat(first_msg, "access before TSTART rose with TM high");
        end
      end else if (i >= nops) begin
        if (CEN_C !== 1'b1) begin
          seq_err = seq_err + 1;
          if (seq_err == 1) $sformat(first_msg, "access after the last operation (op %0d)", i);
        end
      end
      #1;
      // ADIS_C held through the write cycle that this rise started
      if (i >= 0 && i < nops && s_op[i] < 2 && ADIS_C !== adis_pre) adis_err = adis_err + 1;
      if (TFAIL !== (first_edge >= 0 && gedge >= first_edge)) tfail_err = tfail_err + 1;
      if (first_edge >= 0 && gedge >= first_edge && TADDR !== first_addr[3:0]) taddr_err = taddr_err + 1;
      if (TDONE !== (e0 >= 0 && gedge >= e0 + nops + 1)) tdone_err = tdone_err + 1;
      if (TDONE === 1'b1 && done_edge < 0) done_edge = gedge;
    end
  end

  // SLEEP: raised by the user's flop after the rise that sampled op sleep_op, held for
  // sleep_cycles CLK periods (CLK stopped low meanwhile if sleep_clkstop), released 9.7 ns
  // before a CLK rise (t_wake is 1 ns)
  integer sleep_cycles = 5;
  reg     sleep_clkstop = 1'b0;
  always @(ev_sleep) begin
    #(TLAUNCH);
    SLEEP = 1'b1;
    if (sleep_clkstop) begin
      @(negedge CLK); clk_stop = 1'b1;
      #(10.0 * sleep_cycles);
      SLEEP = 1'b0;
      #2; clk_stop = 1'b0;
    end else begin
      repeat (sleep_cycles) @(posedge CLK);
      #(TLAUNCH);
      SLEEP = 1'b0;
    end
  end

  always @(ev_wflip) begin
    #(TLAUNCH);
    WADIS = !WADIS;
  end

  // Functional preset through the test mux with TM = 0: every word to 0000
  task preset_zero;
    integer w;
    begin
      for (w = 0; w < 16; w = w + 1) begin
        launch; CEN = 1'b0; WEN = 1'b0; A = w; D = 16'h0000;
      end
      launch; CEN = 1'b1; WEN = 1'b1;
    end
  endtask

  // One self-test case. want: 0 no misread, 1 first misread in March C-, 2 in the screen.
  // first_exp: the reference's first misread operation worked out from the fault (-1: not set).
  // failures: the logic against the reference (the row); coverage_misses: faults that March C-
  // itself lets through, listed and printed
  integer failures = 0, ncases = 0, coverage_misses = 0;
  task run_case(input [8*48:1] name, input integer kind, input integer w, input integer b,
                input integer w2, input integer b2, input integer wadis0, input integer wflip,
                input integer sop, input integer sclk, input integer want, input integer first_exp,
                input integer early);
    integer k, bad, escaped;
    reg [8*400:1] why;
    begin
      ncases = ncases + 1;
      TM = 1'b0; TSTART = 1'b0; WADIS = 1'b0; SLEEP = 1'b0;
      dut_core.clear_faults();
      repeat (2) launch;
      preset_zero;
      if (kind > 0) dut_core.inject(kind, w, b, w2, b2);
      e0 = -1; ts_prev = 1'bx; nops = NMARCH;
      sleep_op = sop; sleep_clkstop = sclk; wflip_op = wflip;
      first_edge = -1; first_addr = -1; first_op = -1; nmiss_march = 0; nmiss_screen = 0;
      r_pend = 1'b0; seq_err = 0; tfail_err = 0; taddr_err = 0; tdone_err = 0; adis_err = 0;
      done_edge = -1; first_msg = "";
      if (early) TSTART = 1'b1;          // high before TM rises: no start until it rises again
      launch; TM = 1'b1; active = 1'b1;
      repeat (10) launch;                // VDDT_OK and the reset's release: TSTART 10 cycles after TM
      if (early) begin
        TSTART = 1'b0;
        repeat (2) launch;
      end
      WADIS = wadis0; TSTART = 1'b1;
      k = 0;
      while (done_edge < 0 && k < 400) begin @(posedge CLK); k = k + 1; end
      launch; TSTART = 1'b0;              // a second rise after TDONE: ignored until TM falls
      repeat (2) launch;
      TSTART = 1'b1;
      repeat (3) @(posedge GCLK);        // TFAIL and TDONE held, no access after the end
      #2;
      active = 1'b0;
      launch; TM = 1'b0; TSTART = 1'b0;
      #1;
      bad = 0; why = "";
      if (done_edge < 0) begin bad = 1; $sformat(why, "%0s; TDONE never rose", why); end
      else if (done_edge != e0 + nops + 1)
        begin bad = 1; $sformat(why, "%0s; TDONE %0d GCLK rises after TSTART, expected %0d", why, done_edge - e0, nops + 1); end
      if (seq_err)   begin bad = 1; $sformat(why, "%0s; %0d operations off the sequence (first: %0s)", why, seq_err, first_msg); end
      if (adis_err)  begin bad = 1; $sformat(why, "%0s; ADIS_C wrong or moving in %0d write cycles", why, adis_err); end
      if (tfail_err) begin bad = 1; $sformat(why, "%0s; TFAIL wrong at %0d GCLK rises", why, tfail_err); end
      if (taddr_err) begin bad = 1; $sformat(why, "%0s; TADDR wrong at %0d GCLK rises", why, taddr_err); end
      if (tdone_err) begin bad = 1; $sformat(why, "%0s; TDONE wrong at %0d GCLK rises", why, tdone_err); end
      if (want == 0 && first_op >= 0)
        begin bad = 1; $sformat(why, "%0s; a misread (op %0d, word %0d) where none belongs", why, first_op, first_addr); end
      escaped = (want == 1 && nmiss_march == 0);   // the fault escapes the algorithm, not the logic
      if (want == 2 && (nmiss_march != 0 || nmiss_screen == 0))
        begin bad = 1; $sformat(why, "%0s; %0d misreads in March C-, %0d in the screen (expected none, some)", why, nmiss_march, nmiss_screen); end
      if (first_exp >= 0 && first_op != first_exp)
        begin bad = 1; $sformat(why, "%0s; first misread at op %0d, worked out %0d", why, first_op, first_exp); end
      if (TFAIL !== 1'b0 || TDONE !== 1'b0 || TADDR !== 4'd0 || ADIS_C !== 1'b0)
        begin bad = 1; $sformat(why, "%0s; TM = 0 left TFAIL %b TDONE %b TADDR %b ADIS_C %b", why, TFAIL, TDONE, TADDR, ADIS_C); end
      if (bad) begin
        failures = failures + 1;
        $display("MISS %0s%0s", name, why);
      end else if (escaped) begin
        coverage_misses = coverage_misses + 1;
        $display("MISS (coverage, listed) %0s: no misread in March C-'s 160 operations, TFAIL rightly low", name);
      end else if (first_op < 0)
        $display("pass %0s: %0d operations, no misread", name, nops);
      else
        $display("pass %0s: %0d operations, first misread op %0d word %0d", name, nops, first_op, first_addr);
      dut_core.clear_faults();
    end
  endtask

  // TM = 0: the functional pins pass to the core, ADIS_C = 0 with WADIS = 1, the outputs stay
  // cleared while TSTART toggles, and words written through the mux read back
  task run_functional;
    integer k, bad, w;
    reg [15:0] pat [0:3];
    begin
      ncases = ncases + 1;
      bad = 0;
      TM = 1'b0; WADIS = 1'b1; dut_core.clear_faults();
      for (k = 0; k < 64; k = k + 1) begin
        launch;
        CEN = $random; WEN = 1'b1; A = $random; D = $random; TSTART = k[1];
        #2;
        if (CEN_C !== CEN || WEN_C !== WEN || A_C !== A || D_C !== D || ADIS_C !== 1'b0 ||
            TDONE !== 1'b0 || TFAIL !== 1'b0 || TADDR !== 4'd0) bad = bad + 1;
        WEN = $random; #1;
        if (WEN_C !== WEN) bad = bad + 1;
        WEN = 1'b1;
      end
      pat[0] = 16'hffff; pat[1] = 16'ha5c3; pat[2] = 16'h0001; pat[3] = 16'h8000;
      for (w = 0; w < 8; w = w + 1) begin     // 0 first, so each 1 is written over a 0 (assisted)
        launch; CEN = 1'b0; WEN = 1'b0; A = 4 * (w % 4) + 3; D = (w < 4) ? 16'h0000 : pat[w % 4];
      end
      for (w = 0; w < 4; w = w + 1) begin
        launch; CEN = 1'b0; WEN = 1'b1; A = 4 * w + 3;
        launch; CEN = 1'b1;
        @(posedge CLK);
        if (Q !== pat[w]) bad = bad + 1;
      end
      launch; CEN = 1'b1; WEN = 1'b1; WADIS = 1'b0; TSTART = 1'b0;
      if (bad) begin
        failures = failures + 1;
        $display("MISS tm0_functional_pins: %0d checks wrong", bad);
      end else
        $display("pass tm0_functional_pins");
    end
  endtask

  // Cases. March C- first misreads worked out for a zero-preset array (op = index in the
  // 160-operation sequence: M1 at 16 + 2w, M2 at 48 + 2w, M3 at 80 + 2(15 - w))
  initial begin
    #1;
    run_functional;
    // arguments: name, kind, word, bit, word2, bit2, WADIS at TSTART, op that flips WADIS,
    //            op that SLEEP follows, CLK stopped in SLEEP, expected, first misread,
    //            TSTART already high when TM rises
    run_case("good_march",                 0,  0,  0,  0,  0, 0,  -1,  -1, 0, 0, -1, 0);
    run_case("good_screen",                0,  0,  0,  0,  0, 1,  -1,  -1, 0, 0, -1, 0);
    run_case("stuck0_w0_b0",               1,  0,  0,  0,  0, 0,  -1,  -1, 0, 1, 48, 0);
    run_case("stuck0_w15_b15",             1, 15, 15,  0,  0, 0,  -1,  -1, 0, 1, 78, 0);
    run_case("stuck0_w6_b9",               1,  6,  9,  0,  0, 0,  -1,  -1, 0, 1, 60, 0);
    run_case("stuck1_w0_b15",              2,  0, 15,  0,  0, 0,  -1,  -1, 0, 1, 16, 0);
    run_case("stuck1_w15_b0",              2, 15,  0,  0,  0, 0,  -1,  -1, 0, 1, 46, 0);
    run_case("stuck1_w9_b4",               2,  9,  4,  0,  0, 0,  -1,  -1, 0, 1, 34, 0);
    run_case("transition_up_w0_b0",        3,  0,  0,  0,  0, 0,  -1,  -1, 0, 1, 48, 0);
    run_case("transition_up_w15_b15",      3, 15, 15,  0,  0, 0,  -1,  -1, 0, 1, 78, 0);
    run_case("transition_down_w0_b15",     4,  0, 15,  0,  0, 0,  -1,  -1, 0, 1, 110, 0);
    run_case("transition_down_w15_b0",     4, 15,  0,  0,  0, 0,  -1,  -1, 0, 1, 80, 0);
    run_case("coupling_w0b0_to_w15b15",    5,  0,  0, 15, 15, 0,  -1,  -1, 0, 1, 46, 0);
    run_case("coupling_w15b15_to_w0b0",    5, 15, 15,  0,  0, 0,  -1,  -1, 0, 1, 48, 0);
    run_case("coupling_w4b7_to_w11b2",     5,  4,  7, 11,  2, 0,  -1,  -1, 0, 1, 38, 0);
    run_case("decoder_w0_to_w15",          6,  0,  0, 15,  0, 0,  -1,  -1, 0, 1, 46, 0);
    run_case("decoder_w15_to_w0",          6, 15,  0,  0,  0, 0,  -1,  -1, 0, 1, 46, 0);
    run_case("decoder_w5_to_w10",          6,  5,  0, 10,  0, 0,  -1,  -1, 0, 1, 36, 0);
    run_case("read_disturb_w0_b0",         7,  0,  0,  0,  0, 0,  -1,  -1, 0, 1, -1, 0);
    run_case("read_disturb_w15_b15",       7, 15, 15,  0,  0, 0,  -1,  -1, 0, 1, -1, 0);
    run_case("read_destructive_w0_b0",    10,  0,  0,  0,  0, 0,  -1,  -1, 0, 1, 16, 0);
    run_case("read_destructive_w15_b15",  10, 15, 15,  0,  0, 0,  -1,  -1, 0, 1, 46, 0);
    run_case("retention_w0_b0",            8,  0,  0,  0,  0, 0,  -1,  -1, 0, 1, 48, 0);
    run_case("retention_w15_b15",          8, 15, 15,  0,  0, 0,  -1,  -1, 0, 1, 78, 0);
    run_case("weak_w0_b0_march",           9,  0,  0,  0,  0, 0,  -1,  -1, 0, 0, -1, 0);
    run_case("weak_w15_b15_march",         9, 15, 15,  0,  0, 0,  -1,  -1, 0, 0, -1, 0);
    run_case("weak_w0_b0_screen",          9,  0,  0,  0,  0, 1,  -1,  -1, 0, 2, 192, 0);
    run_case("weak_w15_b15_screen",        9, 15, 15,  0,  0, 1,  -1,  -1, 0, 2, 207, 0);
    run_case("weak_w7_b7_wadis_dropped",   9,  7,  7,  0,  0, 1,  40,  -1, 0, 2, 199, 0);
    run_case("weak_w7_b7_wadis_raised",    9,  7,  7,  0,  0, 0,  40,  -1, 0, 0, -1, 0);
    run_case("good_wadis_dropped",         0,  0,  0,  0,  0, 1,  40,  -1, 0, 0, -1, 0);
    run_case("good_wadis_raised",          0,  0,  0,  0,  0, 0,  40,  -1, 0, 0, -1, 0);
    // SLEEP after the rise that sampled word 5's first operation of each element
    run_case("sleep_m0_w0",                0,  0,  0,  0,  0, 0,  -1,   5, 0, 0, -1, 0);
    run_case("sleep_m1_r0",                0,  0,  0,  0,  0, 0,  -1,  26, 0, 0, -1, 0);
    run_case("sleep_m2_r1",                0,  0,  0,  0,  0, 0,  -1,  58, 0, 0, -1, 0);
    run_case("sleep_m3_r0",                0,  0,  0,  0,  0, 0,  -1, 100, 0, 0, -1, 0);
    run_case("sleep_m4_r1",                0,  0,  0,  0,  0, 0,  -1, 132, 0, 0, -1, 0);
    run_case("sleep_m5_r0",                0,  0,  0,  0,  0, 0,  -1, 149, 0, 0, -1, 0);
    run_case("sleep_s0_w0",                0,  0,  0,  0,  0, 1,  -1, 165, 0, 0, -1, 0);
    run_case("sleep_s1_w1",                0,  0,  0,  0,  0, 1,  -1, 181, 0, 0, -1, 0);
    run_case("sleep_s2_r0",                0,  0,  0,  0,  0, 1,  -1, 197, 0, 0, -1, 0);
    run_case("sleep_m2_r1_clk_stopped",    0,  0,  0,  0,  0, 0,  -1,  58, 1, 0, -1, 0);
    run_case("sleep_on_misread_stuck1_w5", 2,  5,  3,  0,  0, 0,  -1,  26, 0, 1, 26, 0);
    run_case("sleep_on_misread_clk_stopped", 2, 5, 3,  0,  0, 0,  -1,  26, 1, 1, 26, 0);
    run_case("sleep_on_weak_misread",      9, 12,  1,  0,  0, 1,  -1, 204, 0, 2, 204, 0);
    run_case("tstart_high_before_tm",      2,  3,  8,  0,  0, 0,  -1,  -1, 0, 1, 22, 1);
    $display("cases = %0d", ncases);
    $display("coverage_misses = %0d", coverage_misses);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog: a bench that hangs ends without a figure
  initial begin
    #2000000;
    $display("bist_bench: watchdog at 2 ms");
    $fatal(1);
  end

endmodule

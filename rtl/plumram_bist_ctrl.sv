// plumram self-test controller: March C- and the weak-write screen, on the switched rail VDDT

module plumram_bist_ctrl (
  input  wire        GCLK,     // the core's GCLK through the always-on clock gate (VDDT_OK)
  input  wire        RST_N,    // VDDT_OK: TM and VDDT ramped; low clears every flop (R16)
  input  wire        TSTART,   // rising (sampled on GCLK) starts the self-test
  input  wire        WADIS,    // latched at TSTART: 1 runs the weak-write screen (R7)
  input  wire [15:0] Q,        // the core's read data
  output wire        CEN_T, WEN_T, ADIS_T,   // the test side of the mux, through isolation
  output wire [3:0]  A_T,
  output wire        D_T,      // one bit: the March backgrounds are solid
  output wire        TDONE_T, TFAIL_T,
  output wire [3:0]  TADDR_T
);

  // Elements: March C- {up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)},
  // then the weak-write screen {up(w0); up(w1) unassisted; up(r0)}
  localparam [3:0] IDLE = 4'd0,
                   M0   = 4'd1,   // up   w0
                   M1   = 4'd2,   // up   r0 w1
                   M2   = 4'd3,   // up   r1 w0
                   M3   = 4'd4,   // down r0 w1
                   M4   = 4'd5,   // down r1 w0
                   M5   = 4'd6,   // up   r0
                   S0   = 4'd7,   // up   w0
                   S1   = 4'd8,   // up   w1, ADIS = 1
                   S2   = 4'd9,   // up   r0
                   DONE = 4'd10;

  // Reset release: asserted at once by RST_N, released two GCLK edges later, so no state flop
  // sees RST_N rise close to a clock edge (RST_N is asynchronous to GCLK)
  reg [1:0] rsync;
  always @(posedge GCLK or negedge RST_N)
    if (!RST_N) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};
  wire rst_n = rsync[1];

  // State
  reg  [3:0] elem;      // current element
  reg        second;    // second operation of a two-operation element
  reg  [3:0] addr;      // word under test
  reg        screen;    // WADIS latched at TSTART (R7)
  reg        tlow;      // TSTART was low at the previous edge
  reg        adis;      // assist disabled: the screen's elements
  reg        pend;      // a read was issued at the previous edge
  reg        pexp;      // its expected bit (solid background)
  reg  [3:0] paddr;     // its word
  reg        done, fail;
  reg  [3:0] faddr;     // first failing word

  // Operation presented to the core
  wire run     = (elem != IDLE) && (elem < DONE);
  wire dual    = (elem >= M1) && (elem <= M4);
  wire rd      = (dual && !second) || (elem == M5) || (elem == S2);
  wire rbit    = dual && elem[0];                      // r1 in M2 and M4, else r0
  wire wbit    = dual ? !elem[0] : (elem == S1);       // w1 in M1, M3 and S1
  wire down    = (elem == M3) || (elem == M4);
  wire last    = down ? (addr == 4'd0) : (addr == 4'd15);

  // Next element and its first word
  wire [3:0] enext = (elem == M5 && !screen) ? DONE : elem + 4'd1;
  wire       ndown = (enext == M3) || (enext == M4);

  // Read check: the word read at the previous edge against its background
  wire miss = pend && (|(Q ^ {16{pexp}}));

  always @(posedge GCLK or negedge rst_n) begin
    if (!rst_n) begin
      elem   <= IDLE;
      second <= 1'b0;
      addr   <= 4'd0;
      screen <= 1'b0;
      tlow   <= 1'b0;
      adis   <= 1'b0;
      pend   <= 1'b0;
      pexp   <= 1'b0;
      paddr  <= 4'd0;
      done   <= 1'b0;
      fail   <= 1'b0;
      faddr  <= 4'd0;
    end else begin
      tlow  <= !TSTART;
      pend  <= run && rd;
      pexp  <= rbit;
      paddr <= addr;
      done  <= done || (elem == DONE);
      if (miss) begin
        fail <= 1'b1;
        if (!fail) faddr <= paddr;
      end
      if (elem == IDLE) begin
        if (TSTART && tlow) begin
          elem   <= M0;
          addr   <= 4'd0;
          screen <= WADIS;
        end
      end else if (run) begin
        if (dual && !second) begin
          second <= 1'b1;
        end else begin
          second <= 1'b0;
          if (last) begin
            elem <= enext;
            addr <= ndown ? 4'd15 : 4'd0;
            adis <= (enext >= S0) && (enext <= S2);   // changes only after a read
          end else begin
            addr <= down ? addr - 4'd1 : addr + 4'd1;
          end
        end
      end
    end
  end

  // The operation, idle while no element runs
  assign CEN_T   = !run;
  assign WEN_T   = !(run && !rd);
  assign A_T     = addr;
  assign D_T     = wbit && run;
  assign ADIS_T  = adis;
  assign TDONE_T = done;
  assign TFAIL_T = fail;
  assign TADDR_T = faddr;

endmodule

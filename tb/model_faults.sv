// model_faults: the benches' fault layer around plumram_model
`timescale 1ns/1ps

module model_faults (
  input  wire        CLK, CEN, WEN, SLEEP, ADIS,
  input  wire [3:0]  A,
  input  wire [15:0] D,
  output reg  [15:0] Q,
  output wire        GCLK
);
  localparam integer WORDS = 16, BITS = 16;

  // ---- fault kinds: cell (f_w, f_b), coupled cell or decoded row f_w2 (, f_b2) ----
  // one fault at a time; the layer follows the model's cycle (its sampling at GCLK rise, its
  // delays) and changes the model's array and one bit of its Q
  localparam integer F_NONE = 0, F_SA0 = 1, F_SA1 = 2, F_TF_UP = 3, F_TF_DOWN = 4, F_CF = 5,
                     F_AD = 6, F_DRD = 7, F_RET = 8, F_WEAK = 9, F_RDF = 10;
  integer f_kind = F_NONE, f_w = 0, f_b = 0, f_w2 = 0, f_b2 = 0;
  real    t_ret_ns = 200.0;                // a retention-faulty 1 lasts this long

  task inject(input integer kind, input integer w, input integer b, input integer w2, input integer b2);
    begin f_kind = kind; f_w = w; f_b = b; f_w2 = w2; f_b2 = b2; end
  endtask
  task clear_faults;
    begin f_kind = F_NONE; end
  endtask

  // ---- the core; address decoder fault: A == f_w selects row f_w2 ----
  wire [3:0]  a_row = (f_kind == F_AD && A == f_w) ? f_w2 : A;
  wire [15:0] q_core;
  plumram_model core (.CLK(CLK), .CEN(CEN), .WEN(WEN), .SLEEP(SLEEP), .ADIS(ADIS),
                      .A(a_row), .D(D), .Q(q_core), .GCLK(GCLK));

  // ---- Q: one bit replaced after a faulty read, from the model's Q time on ----
  reg     q_ovr = 1'b0, q_bit = 1'bx;
  integer q_b = 0;
  always @* begin
    Q = q_core;
    if (q_ovr) Q[q_b] = q_bit;
  end

  // ---- one cycle, beside the model's ----
  real    t_wr [0:WORDS-1][0:BITS-1];   // last write of each cell (retention fault)
  integer r, k;
  initial for (r = 0; r < WORDS; r = r + 1) for (k = 0; k < BITS; k = k + 1) t_wr[r][k] = 0.0;

  always @(posedge GCLK) begin
    if (CEN === 1'b0) begin
      r = a_row;
      if (WEN === 1'b0) begin : wr
        reg [BITS-1:0] dw, was; reg assist, nv;
        dw = D; assist = !ADIS;
        for (k = 0; k < BITS; k = k + 1) was[k] = core.mem[r][k];   // the row before the write
        #(core.t_write_ns - core.t_gclk_ns);
        #0;                                                       // after the model's own write
        for (k = 0; k < BITS; k = k + 1) t_wr[r][k] = $realtime;
        if (r == f_w) begin
          nv = core.mem[f_w][f_b];
          // the model wrote written(was, dw, assist) into every cell of the row
          if (f_kind == F_WEAK && was[f_b] === 1'b0 && dw[f_b] === 1'b1 && !assist)
            core.mem[f_w][f_b] = 1'b1;                            // takes a 1 without the assist
          if (f_kind == F_TF_UP && was[f_b] === 1'b0) core.mem[f_w][f_b] = 1'b0;
          if (f_kind == F_TF_DOWN && was[f_b] === 1'b1) core.mem[f_w][f_b] = 1'b1;
          // coupling: a change of (f_w, f_b) inverts (f_w2, f_b2); a victim later in the same
          // word is then written over its inverted content
          if (f_kind == F_CF && was[f_b] !== nv && was[f_b] !== 1'bx) begin
            if (f_w2 == f_w && f_b2 > f_b)
              core.mem[f_w2][f_b2] = core.written(~was[f_b2], dw[f_b2], assist);
            else
              core.mem[f_w2][f_b2] = ~core.mem[f_w2][f_b2];
          end
        end
      end else if (WEN === 1'b1) begin : rd
        reg hit, v;
        hit = 1'b0; v = 1'bx;
        if (r == f_w) begin
          if (f_kind == F_SA0) begin hit = 1'b1; v = core.sensed(1'b0); end
          if (f_kind == F_SA1) begin hit = 1'b1; v = core.sensed(1'b1); end
          if (f_kind == F_RET && core.mem[f_w][f_b] === 1'b1 && $realtime - t_wr[f_w][f_b] > t_ret_ns)
            begin hit = 1'b1; v = core.sensed(1'b0); end
          if (f_kind == F_RDF && core.mem[f_w][f_b] === 1'b0) begin hit = 1'b1; v = 1'b1; end
        end
        q_ovr <= #(core.t_access_ns() - core.t_gclk_ns) hit;
        q_bit <= #(core.t_access_ns() - core.t_gclk_ns) v;
        q_b   <= #(core.t_access_ns() - core.t_gclk_ns) f_b;
        // read disturb: a read-0 flips the cell, deceptively (the read returns 0) or not (1)
        if ((f_kind == F_DRD || f_kind == F_RDF) && r == f_w && core.mem[f_w][f_b] === 1'b0) begin
          #0;                                                     // after the model's own read
          core.mem[f_w][f_b] = 1'b1;
        end
      end else
        q_ovr <= #(core.t_access_ns() - core.t_gclk_ns) 1'b0;     // the model's Q goes unknown
    end else if (CEN !== 1'b1)
      q_ovr <= 1'b0;
  end
endmodule

// plumram_model: timed real-number model of the 16 x 16 bit core
`timescale 1ns/1ps

module plumram_model (
  input  wire        CLK, CEN, WEN, SLEEP, ADIS,
  input  wire [3:0]  A,
  input  wire [15:0] D,
  output reg  [15:0] Q,
  output reg         GCLK
);
  localparam integer WORDS = 16, BITS = 16;

  // ---- parameters (model_access.py and model_runs.py write them from block runs) ----
  real vdd          = 1.20;  // V, supply
  real temp_c       = 27.0;  // C
  real t_gclk_ns    = 0.15;  // CLK pin to GCLK
  real t_clk2wl_ns  = 1.20;  // CLK pin 50% to the far WL 50%
  real t_replica_ns = 0.80;  // far WL 50% to SAE 50% (the replica column's discharge)
  real t_sae2q_ns   = 0.30;  // SAE 50% to Q 50%, the slower of rise and fall
  real t_write_ns   = 3.00;  // CLK pin to the written cell settled
  real t_wake_ns    = 1.00;  // SLEEP's fall to the first access's CLK rise (datasheet, at most 1 ns)
  real slew_bl      = 1.50;  // V/ns, I_cell / C_BL of a read-0 bitline (nominal cell)
  real v_sa         = 0.58;  // V, the sense amplifier's switching threshold
  real t_bl0_ns     = 0.05;  // ns from WL 50% to the read-0 bitline's first fall
  real drv_mean_v   = 0.30;  // V, hold DRV mean at temp_c
  real drv_sigma_v  = 0.03;  // V, its sigma
  real i_periph_na  = 20.0;  // nA, everything but the 16 columns, in SLEEP
  real i_col_na [0:BITS];    // nA, one column's standby current against its number of zeros

  // ---- state ----
  reg        mem  [0:WORDS-1][0:BITS-1];
  real       drv  [0:WORDS-1][0:BITS-1];   // each cell's own retention voltage
  reg        en;                          // enable latch: open while CLK is low, reset by pwr_ok
  reg        pwr_ok;                      // power-good: low from SLEEP's fall until t_wake_ns later
  real       t_fall;                      // SLEEP's last fall (power-up counts as one, at 0)
  real       t_clk_rise;                  // CLK's last rise
  integer    wake_n, wake_tick;           // numbers the falls, so a newer fall outlasts an older one
  integer    i, j;

  // ---- parameter file: lines "name value" ----
  task load_params(input [8*256-1:0] file);
    integer fd, n, k;
    reg [8*32-1:0] name;
    real value;
    begin
      fd = $fopen(file, "r");
      if (fd == 0) begin $display("plumram_model: cannot open %0s", file); $fatal(1); end
      while (!$feof(fd)) begin
        n = $fscanf(fd, "%s %f\n", name, value);
        if (n == 2) begin
          case (name)
            "vdd":          vdd = value;
            "temp_c":       temp_c = value;
            "t_gclk_ns":    t_gclk_ns = value;
            "t_clk2wl_ns":  t_clk2wl_ns = value;
            "t_replica_ns": t_replica_ns = value;
            "t_sae2q_ns":   t_sae2q_ns = value;
            "t_write_ns":   t_write_ns = value;
            "t_wake_ns":    t_wake_ns = value;
            "slew_bl":      slew_bl = value;
            "v_sa":         v_sa = value;
            "t_bl0_ns":     t_bl0_ns = value;
            "drv_mean_v":   drv_mean_v = value;
            "drv_sigma_v":  drv_sigma_v = value;
            "i_periph_na":  i_periph_na = value;
            default: begin
              if ($sscanf(name, "i_col_z%d_na", k) != 1) k = -1;
              if (k < 0 || k > BITS) begin $display("plumram_model: unknown parameter %0s", name); $fatal(1); end
              i_col_na[k] = value;
            end
          endcase
        end else if (n != -1) begin
          $display("plumram_model: unreadable line in %0s", file); $fatal(1);
        end
      end
      $fclose(fd);
      draw_drv(1);
      arm_wake;                    // t_wake_ns may have changed under a pending wake
    end
  endtask

  // each cell's DRV: mean + sigma * a fixed-seed normal draw
  task draw_drv(input integer seed_in);
    integer seed;
    begin
      seed = seed_in;
      for (i = 0; i < WORDS; i = i + 1)
        for (j = 0; j < BITS; j = j + 1)
          drv[i][j] = drv_mean_v + drv_sigma_v * $dist_normal(seed, 0, 1000) / 1000.0;
    end
  endtask

  initial begin
    for (i = 0; i <= BITS; i = i + 1) i_col_na[i] = 1.0;
    for (i = 0; i < WORDS; i = i + 1)
      for (j = 0; j < BITS; j = j + 1) mem[i][j] = 1'bx;
    en = 1'b0; GCLK = 1'b0; Q = 16'bx;
    pwr_ok = 1'b0; t_fall = 0.0; t_clk_rise = -1.0; wake_n = 0; wake_tick = 0;
    arm_wake;                      // power-up ramps the rail as a wake does
    draw_drv(1);
  end

  // ---- equations ----
  // t_access = t_clk2wl + t_replica + t_sae2q
  function real t_access_ns;
    t_access_ns = t_clk2wl_ns + t_replica_ns + t_sae2q_ns;
  endfunction
  // read-0 bitline at SAE: VDD - I_cell t / C_BL; right only below the sense threshold
  function real v_bl0_at_sae;
    real t;
    begin
      t = t_replica_ns - t_bl0_ns;
      v_bl0_at_sae = vdd - slew_bl * (t > 0.0 ? t : 0.0);
      if (v_bl0_at_sae < 0.0) v_bl0_at_sae = 0.0;
    end
  endfunction
  function reg read0_right;
    read0_right = v_bl0_at_sae() < v_sa;
  endfunction
  // I_standby = I_periph + sum over columns of I_col(zeros in the column)
  function real i_standby_na;
    integer zeros;
    begin
      i_standby_na = i_periph_na;
      for (j = 0; j < BITS; j = j + 1) begin
        zeros = 0;
        for (i = 0; i < WORDS; i = i + 1) zeros = zeros + (mem[i][j] === 1'b0);
        i_standby_na = i_standby_na + i_col_na[zeros];
      end
    end
  endfunction

  // supply and temperature steps: a cell whose DRV is above the supply loses its data
  task set_supply(input real v, input real t);
    begin
      vdd = v; temp_c = t;
      for (i = 0; i < WORDS; i = i + 1)
        for (j = 0; j < BITS; j = j + 1)
          if (vdd < drv[i][j]) mem[i][j] = 1'bx;
    end
  endtask

  // ---- power-good (Revision 3, R15): the periphery's rail ramps after SLEEP falls ----
  // pwr_ok = SLEEP low for t_wake_ns since its last fall; an unknown SLEEP leaves it unknown.
  // SLEEP's rise leaves it as it is: the entry (R17) lets a started cycle end, as before.
  localparam real T_EPS = 1e-6;             // ns, below the 1 ps time step
  function reg woke;
    woke = (SLEEP === 1'b0) && ($realtime - t_fall >= t_wake_ns - T_EPS);
  endfunction
  // pwr_ok's rise is due t_wake_ns after t_fall; only the newest arming counts
  task arm_wake;
    real rest;
    begin
      rest = t_fall + t_wake_ns - $realtime;
      wake_n = wake_n + 1;
      wake_tick <= #(rest > 0.0 ? rest : 0.0) wake_n;
    end
  endtask
  always @(SLEEP)
    if (SLEEP !== 1'b1) begin
      t_fall = $realtime;
      pwr_ok = (SLEEP === 1'b0) ? 1'b0 : 1'bx;
      arm_wake;
    end
  always @(posedge CLK) t_clk_rise = $realtime;
  always @(wake_tick)
    if (wake_tick == wake_n && woke()) begin
      pwr_ok = 1'b1;
      // a CLK rise at this very instant still found the latch open and its reset released
      if (CLK === 1'b1 && t_clk_rise == $realtime) en = !SLEEP;
    end

  // ---- clock gate: enable latch with reset, open while CLK is low; GCLK = CLK and EN ----
  // EN is set only in a CLK-low phase after pwr_ok: a CLK rise inside t_wake starts no cycle
  always @(CLK or SLEEP or pwr_ok)
    if (pwr_ok === 1'b0) en = 1'b0;
    else if (pwr_ok !== 1'b1) en = 1'bx;
    else if (!CLK) en = !SLEEP;
  always @(CLK or en) GCLK <= #(t_gclk_ns) (CLK & en);

  // ---- an access inside t_wake: not defined (datasheet), so unknown, never a right read ----
  // a write leaves its word unknown; an unknown CEN, WEN or address the whole array; a read, or
  // anything but a known write, leaves Q unknown from the time a read's Q would come
  always @(posedge CLK)
    if (SLEEP === 1'b0 && !woke() && CEN !== 1'b1) begin : early
      integer r, b;
      if (CEN === 1'b0 && WEN === 1'b0 && ^A !== 1'bx) begin
        for (b = 0; b < BITS; b = b + 1) mem[A][b] = 1'bx;
      end else begin
        if (!(CEN === 1'b0 && WEN === 1'b1 && ^A !== 1'bx))
          for (r = 0; r < WORDS; r = r + 1)
            for (b = 0; b < BITS; b = b + 1) mem[r][b] = 1'bx;
        Q <= #(t_access_ns()) 16'bx;
      end
    end

  // ---- one cell ----
  // a stored value as the sense amplifier reads it
  function reg sensed(input reg v);
    begin
      sensed = v;
      if (v === 1'b0 && !read0_right()) sensed = 1'b1;   // the bitline did not swing far enough
    end
  endfunction

  // a cell's content after a write of v over old
  function reg written(input reg old, input reg v, input reg assist);
    begin
      written = v;
      if (old === 1'b0 && v === 1'b1 && !assist) written = 1'b0;   // write-1 needs the assist
    end
  endfunction

  // ---- one cycle: inputs sampled at GCLK rise; a started cycle completes whatever SLEEP does ----
  reg [15:0] rdata;
  integer    row;
  always @(posedge GCLK) begin
    if (CEN === 1'b0) begin
      row = A;
      if (WEN === 1'b0) begin : wr
        reg [15:0] dw; reg adis_r;
        dw = D; adis_r = ADIS;
        #(t_write_ns - t_gclk_ns);
        for (j = 0; j < BITS; j = j + 1) mem[row][j] = written(mem[row][j], dw[j], !adis_r);
      end else if (WEN === 1'b1) begin
        for (j = 0; j < BITS; j = j + 1) rdata[j] = sensed(mem[row][j]);
        Q <= #(t_access_ns() - t_gclk_ns) rdata;
      end else begin
        for (i = 0; i < WORDS; i = i + 1)
          for (j = 0; j < BITS; j = j + 1) mem[i][j] = 1'bx;   // unknown WEN: the array is unknown
        Q <= #(t_access_ns() - t_gclk_ns) 16'bx;
      end
    end else if (CEN !== 1'b1) begin
      for (i = 0; i < WORDS; i = i + 1)
        for (j = 0; j < BITS; j = j + 1) mem[i][j] = 1'bx;     // unknown CEN
      Q <= 16'bx;
    end
  end
endmodule

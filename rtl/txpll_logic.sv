`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// txpll_logic.sv: the loop's logic at 50 MHz
// ---------------------------------------------------------------------------
module txpll_logic (
  input  logic        clk,          // ref, delayed by the clock gate and tree
  input  logic        rst_n,        // asynchronous, active low
  input  logic        fb,           // the divider's output
  input  logic        sign,         // retiming flop: high = fb late = raise the code
  input  logic        valid,        // sign holds a decision made since pen rose
  input  logic        cfg_we,
  input  logic [1:0]  cfg_addr,
  input  logic [15:0] cfg_wdata,
  output logic [15:0] cfg_rdata,
  output logic        en,           // high runs ring, divider, pump, buffers
  output logic        pen,          // high lets the PFD run
  output logic        div_rst,      // high holds the divider in reset
  output logic        r0,           // ratio bit 0
  output logic        r1,           // ratio bit 1
  output logic [4:0]  band,
  output logic [10:0] code,
  output logic        lock,
  output logic        search_fail
);
  // ---------------------------------------------------------------- constants

  // state encoding, read in STATUS[3:0]
  localparam logic [3:0] ST_RESET     = 4'd0;
  localparam logic [3:0] ST_BIAS_WAIT = 4'd1;
  localparam logic [3:0] ST_SEARCH    = 4'd2;
  localparam logic [3:0] ST_TRACK     = 4'd3;
  localparam logic [3:0] ST_LOCKED    = 4'd4;
  localparam logic [3:0] ST_LOST      = 4'd5;
  localparam logic [3:0] ST_FAIL      = 4'd6;
  localparam logic [3:0] ST_STANDBY   = 4'd7;
  localparam logic [3:0] ST_WAKE      = 4'd8;

  // register addresses
  localparam logic [1:0] A_CTRL   = 2'd0;
  localparam logic [1:0] A_BAND   = 2'd1;
  localparam logic [1:0] A_CODE   = 2'd2;
  localparam logic [1:0] A_STATUS = 2'd3;

  // From the supply's rise the DAC's mirror filter (XCF 8 pF, starting near vdd, through XRF
  // 1 MOhm) brings gp within 0.07 mV of its settled value (0.05% of the tail) by 145 us at
  // ss_cold, the code units' gate gc within 0.5 mV by 103 us and the bias's floor gate pr
  // within 2 mV by 70 us (powerup bench, signoff sims of e5a7b5f, schematic). The search
  // starts after 8192 cycles (163.8 us).
  localparam int BIAS_WAIT_CYCLES = 8192;

  // tracking
  localparam int FREEZE_CYCLES    = 4;
  localparam int LOCK_WINDOW      = 32;
  localparam int LOCK_SPAN_LSB    = 4;
  localparam int LOCK_REVERSALS   = 2;
  localparam int LOST_COUNT_ERROR = 2;
  localparam int LOST_RAIL_CYCLES = 32;
  // The ring drifts up to 349 LSB per 10 C at ss_hot, where its code gain is lowest, so
  // tracking keeps 1.5 drifts from a rail while locked.
  localparam int TRACK_MARGIN_LSB = 524;
  localparam int WAKE_MARGIN_LSB  = 64;

  // A band is worth 577 to 877 codes over every corner and band of the tune bench (CI run
  // of eddd738, schematic), so no one shift fits them all. The middle leaves the integral
  // at most 150 LSB.
  localparam int BAND_CODE_LSB    = 727;

  // After a band step the gear starts again at G_TOP. Its descent, with up to 150 LSB to
  // take up and the lock code moving 1/12 LSB a cycle, fails up to 4 lock windows in the
  // loop model (model/relock.py --band-step on the model bench's fits, alpha 0.22 to
  // 0.45), so lock is held through 4 windows after a step. The fb count and rail checks
  // stay on.
  localparam int STEP_HOLD_WINDOWS = 4;

  // search
  localparam int SEARCH_SETTLE_CYCLES = 4;
  localparam int SEARCH_SHORT_CYCLES  = 64;
  localparam int SEARCH_LONG_CYCLES   = 256;

  // The code reaches 3.9% either side of mid at ss_hot (half its 7.8% span), 10 counts
  // of 256. A band that wins inside the range misses by at most half a band step and a
  // count (6.4 counts at ff_cold), so only an end band can fail.
  localparam int SEARCH_FAIL_COUNT = 10;

  localparam logic [10:0] CODE_MID = 11'd1024;
  localparam logic [10:0] CODE_MAX = 11'd2047;

  // ---------------------------------------------------------------- declarations

  logic        clk_reg, clk_core, clk_n, clk_fall;
  logic        core_on, fall_on;

  logic [3:0]  state;
  logic [1:0]  ratio;
  logic        standby;
  logic [4:0]  band_q;
  logic        band_kept;      // BAND written, or left by a search or a lock, since the ratio
  logic [12:0] wait_count;
  logic [1:0]  wcnt;           // WAKE and SEARCH cycle count
  logic [2:0]  frz;            // tracking freeze count
  logic        pen_arm;        // pen follows on ref's fall
  logic        div_hold;       // div_rst follows on ref's fall

  logic        wr_ctrl, wr_band, wr_code;
  logic        go_standby, restart, ratio_new, wake_write, ctrl_event;
  logic        waiting, tracking, checks, enter_track;
  logic        step_up, step_dn;
  logic [10:0] margin;
  logic [2:0]  hold;           // windows after a band step that lock is held through

  logic [2:0]  delta;
  logic        delta_valid;
  logic        search_start, search_band_we, search_done, search_fail_now;
  logic [4:0]  search_band;
  logic        window_end, window_pass, lost;
  logic        rev;
  logic [10:0] code_int, code_q;

  // ---------------------------------------------------------------- clock gates

  // Register block: open only for a write. Core: stopped in STANDBY and FAIL, open
  // for a write so that a wake, restart or ratio write is taken at once. Flops on
  // ref's fall (pen, div_rst, fb count): stopped once pen is low and div_rst high.
  assign core_on = !(state == ST_STANDBY || state == ST_FAIL) || cfg_we;
  assign fall_on = !(state == ST_RESET || state == ST_BIAS_WAIT || state == ST_STANDBY
                     || state == ST_FAIL) || pen || !div_rst;
  assign clk_n   = ~clk;

  sky130_fd_sc_hd__dlclkp_1 u_gate_reg  (.GCLK(clk_reg),  .GATE(cfg_we),  .CLK(clk));
  sky130_fd_sc_hd__dlclkp_1 u_gate_core (.GCLK(clk_core), .GATE(core_on), .CLK(clk));
  sky130_fd_sc_hd__dlclkp_1 u_gate_fall (.GCLK(clk_fall), .GATE(fall_on), .CLK(clk_n));

  // ---------------------------------------------------------------- register block

  //   0 CTRL    [1:0] ratio (N = 10 + ratio), [2] standby, [3] restart (reads 0)
  //   1 BAND    [4:0] band
  //   2 CODE    [10:0] code preset, reads the accumulator's integer part
  //   3 STATUS  [3:0] state, [4] search_fail, [5] lock
  // The search owns band and code while it runs, so BAND and CODE writes are dropped in
  // SEARCH: a code off mid or a band it did not set would corrupt its counts.
  assign wr_ctrl = cfg_we && (cfg_addr == A_CTRL);
  assign wr_band = cfg_we && (cfg_addr == A_BAND) && (state != ST_SEARCH);
  assign wr_code = cfg_we && (cfg_addr == A_CODE) && (state != ST_SEARCH);

  always_ff @(posedge clk_reg or negedge rst_n) begin
    if (!rst_n) begin
      ratio   <= 2'd2;
      standby <= 1'b0;
    end else if (wr_ctrl) begin
      ratio   <= cfg_wdata[1:0];
      standby <= cfg_wdata[2];
    end
  end

  assign r0 = ratio[0];
  assign r1 = ratio[1];

  always_comb begin
    case (cfg_addr)
      A_CTRL:   cfg_rdata = {12'd0, 1'b0, standby, ratio};
      A_BAND:   cfg_rdata = {11'd0, band_q};
      A_CODE:   cfg_rdata = {5'd0, code_int};
      default:  cfg_rdata = {10'd0, lock, search_fail, state};
    endcase
  end

  // ---------------------------------------------------------------- control writes

  // A CTRL write with standby set enters STANDBY whatever else it holds. A new ratio
  // makes the band stale; a restart or a wake write then searches.
  assign go_standby = wr_ctrl && cfg_wdata[2];
  assign restart    = wr_ctrl && cfg_wdata[3] && !cfg_wdata[2];
  assign ratio_new  = wr_ctrl && (cfg_wdata[1:0] != ratio);
  assign wake_write = wr_ctrl && !cfg_wdata[2] && (state == ST_STANDBY);
  assign ctrl_event = go_standby || restart || ratio_new || wake_write;

  assign waiting  = (state == ST_RESET) || (state == ST_BIAS_WAIT);
  assign tracking = (state == ST_TRACK) || (state == ST_LOCKED);
  assign checks   = tracking && (frz == 3'd0) && !ctrl_event;

  // ---------------------------------------------------------------- start sequences

  // WAKE, from the edge k that enters it:
  //   k        en high, div_rst high on the fall, pen low
  //   k+2.5    div_rst low on ref's fall, the divider starts
  //   k+3      TRACK at G_TOP, pen high on the next fall (k+3.5)
  //   k+4..k+7 code, gear and checks frozen
  //   k+8      first integration
  // The divider's first fb edge comes 5.5 ring cycles after its release,
  // near ref's rise at k+3, and the next near k+4: away from the falls on which the
  // fb count is sampled, and the PFD's first pair is ref k+4 with that second edge.
  // The sign taken on k+8 was decided on k+7 and resynchronised on ref's fall. The
  // DAC's wake needs nothing from the logic (its wake kick is cancelled in the DAC
  // itself), so there is no bypass pin.
  //
  // SEARCH releases the divider at the same point, and its first band waits 4 cycles
  // more than the others. It leaves through WAKE, so the divider is reset again and
  // the PFD never starts on the divider's phase from the search.
  assign enter_track  = (state == ST_WAKE) && (wcnt == 2'd2) && !ctrl_event;
  assign search_start = !go_standby
                        && (restart ? !(band_kept && !ratio_new)
                           : ratio_new ? !waiting
                           : wake_write ? !band_kept
                           : (state == ST_BIAS_WAIT && wait_count == 13'(BIAS_WAIT_CYCLES - 1)
                              && !standby)
                             || state == ST_LOST);

  // ---------------------------------------------------------------- band steps

  // Locked, the band steps a code of TRACK_MARGIN_LSB from a rail, so a 10 C drift in
  // standby relocks without one; unlocked (after a wake or a search), only at
  // WAKE_MARGIN_LSB. The code moves by BAND_CODE_LSB the other way on the same edge.
  assign margin  = lock ? 11'(TRACK_MARGIN_LSB) : 11'(WAKE_MARGIN_LSB);
  assign step_up = checks && !lost && (code_int >= CODE_MAX - margin) && (band_q != 5'd31);
  assign step_dn = checks && !lost && (code_int <= margin) && (band_q != 5'd0);

  // ---------------------------------------------------------------- state

  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n) begin
      state       <= ST_RESET;
      en          <= 1'b0;
      pen_arm     <= 1'b0;
      div_hold    <= 1'b1;
      wcnt        <= 2'd0;
      frz         <= 3'd0;
      wait_count  <= 13'd0;
      lock        <= 1'b0;
      search_fail <= 1'b0;
      band_q      <= 5'd16;
      band_kept   <= 1'b0;
    end else begin
      // band register
      if (search_band_we)
        band_q <= search_band;
      else if (wr_band) begin
        band_q    <= cfg_wdata[4:0];
        band_kept <= 1'b1;
      end else if (step_up)
        band_q <= band_q + 5'd1;
      else if (step_dn)
        band_q <= band_q - 5'd1;
      if (ratio_new)
        band_kept <= 1'b0;
      if (restart || ratio_new)
        search_fail <= 1'b0;

      if (search_start) begin
        state     <= ST_SEARCH;
        en        <= 1'b1;
        pen_arm   <= 1'b0;
        div_hold  <= 1'b1;
        wcnt      <= 2'd0;
        lock      <= 1'b0;
        band_kept <= 1'b0;
      end else if (go_standby && !waiting) begin
        state    <= ST_STANDBY;
        en       <= 1'b0;
        pen_arm  <= 1'b0;
        div_hold <= 1'b1;
        lock     <= 1'b0;
      end else if (restart || wake_write) begin
        // a kept band (a restart without one searched above)
        state    <= ST_WAKE;
        en       <= 1'b1;
        pen_arm  <= 1'b0;
        div_hold <= 1'b1;
        wcnt     <= 2'd0;
        lock     <= 1'b0;
      end else if (ctrl_event) begin
        // standby or a new ratio while the bias settles: kept for the wait's end
      end else begin
        case (state)
          ST_RESET: begin
            state      <= ST_BIAS_WAIT;
            wait_count <= 13'd0;
          end

          ST_BIAS_WAIT: begin
            wait_count <= wait_count + 13'd1;
            if (wait_count == 13'(BIAS_WAIT_CYCLES - 1) && standby)
              state <= ST_STANDBY;
          end

          ST_SEARCH: begin
            if (wcnt != 2'd2)
              wcnt <= wcnt + 2'd1;
            if (wcnt == 2'd1)
              div_hold <= 1'b0;
            if (search_done && search_fail_now) begin
              state       <= ST_FAIL;
              en          <= 1'b0;
              div_hold    <= 1'b1;
              search_fail <= 1'b1;
            end else if (search_done) begin
              state     <= ST_WAKE;
              div_hold  <= 1'b1;
              wcnt      <= 2'd0;
              band_kept <= 1'b1;
            end
          end

          ST_WAKE: begin
            wcnt <= wcnt + 2'd1;
            if (wcnt == 2'd1)
              div_hold <= 1'b0;
            if (wcnt == 2'd2) begin
              pen_arm <= 1'b1;
              state   <= ST_TRACK;
              frz     <= 3'(FREEZE_CYCLES);
            end
          end

          ST_TRACK, ST_LOCKED: begin
            if (frz != 3'd0)
              frz <= frz - 3'd1;
            if (checks && lost) begin
              state    <= ST_LOST;
              pen_arm  <= 1'b0;
              div_hold <= 1'b1;
              lock     <= 1'b0;
            end else if (window_end && window_pass && !step_up && !step_dn) begin
              state     <= ST_LOCKED;
              lock      <= 1'b1;
              band_kept <= 1'b1;
            end else if (window_end && !window_pass && !step_up && !step_dn
                         && hold == 3'd0) begin
              state <= ST_TRACK;
              lock  <= 1'b0;
            end
          end

          default: ;  // LOST searches above; FAIL and STANDBY wait for a write
        endcase
      end
    end
  end

  // ---------------------------------------------------------------- lock through a band step

  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n)
      hold <= 3'd0;
    else if (!lock)
      hold <= 3'd0;
    else if (step_up || step_dn)
      hold <= 3'(STEP_HOLD_WINDOWS);
    else if (window_end && hold != 3'd0)
      hold <= hold - 3'd1;
  end

  // ---------------------------------------------------------------- ref's fall

  // pen rises on the fall after k+3 and div_rst falls on the fall after k+2, each
  // 10 ns from the rising edges on which the logic and the PFD act.
  always_ff @(posedge clk_fall or negedge rst_n) begin
    if (!rst_n) begin
      pen     <= 1'b0;
      div_rst <= 1'b1;
    end else begin
      pen     <= pen_arm;
      div_rst <= div_hold;
    end
  end

  txpll_fbcount u_fbcount (
    .fb          (fb),
    .clk_fall    (clk_fall),
    .rst_n       (rst_n),
    .delta       (delta),
    .delta_valid (delta_valid)
  );

  // ---------------------------------------------------------------- search

  txpll_search #(
    .SETTLE_CYCLES (SEARCH_SETTLE_CYCLES),
    .START_CYCLES  (4),
    .SHORT_CYCLES  (SEARCH_SHORT_CYCLES),
    .LONG_CYCLES   (SEARCH_LONG_CYCLES),
    .FAIL_COUNT    (SEARCH_FAIL_COUNT)
  ) u_search (
    .clk       (clk_core),
    .rst_n     (rst_n),
    .start     (search_start),
    .run       ((state == ST_SEARCH) && !ctrl_event),
    .delta     (delta),
    .band_we   (search_band_we),
    .band_next (search_band),
    .done      (search_done),
    .fail      (search_fail_now)
  );

  // ---------------------------------------------------------------- lock and LOST

  txpll_lockdet #(
    .WINDOW      (LOCK_WINDOW),
    .SPAN_LSB    (LOCK_SPAN_LSB),
    .REVERSALS   (LOCK_REVERSALS),
    .COUNT_ERROR (LOST_COUNT_ERROR),
    .RAIL_CYCLES (LOST_RAIL_CYCLES)
  ) u_lockdet (
    .clk         (clk_core),
    .rst_n       (rst_n),
    .clear       (enter_track || step_up || step_dn),
    .run         (checks),
    .locked      (lock),
    .delta       (delta),
    .delta_valid (delta_valid),
    .rev         (rev),
    .code_int    (code_int),
    .window_end  (window_end),
    .window_pass (window_pass),
    .lost        (lost)
  );

  // ---------------------------------------------------------------- DAC inputs

  // While en is low the DAC's band and code inputs are held at zero (the registers keep
  // band and code): the DAC steers every unit to its dump with its bit low and cuts the
  // dump with en, so zero inputs and en low switch all of its outputs off.
  assign band = en ? band_q : 5'd0;
  assign code = en ? code_q : 11'd0;

  // ---------------------------------------------------------------- integral path

  txpll_integ #(.SHIFT(14'(8 * BAND_CODE_LSB))) u_integ (
    .clk       (clk_core),
    .rst_n     (rst_n),
    .load      (wr_code || search_start),
    .load_code (search_start ? CODE_MID : cfg_wdata[10:0]),
    .start     (enter_track),
    .run       (checks),
    .shift_up  (step_dn),
    .shift_dn  (step_up),
    .sign      (sign),
    .valid     (valid),
    .code      (code_q),
    .code_int  (code_int),
    .gear      (),
    .rev       (rev)
  );
endmodule

// ONELAC control logic

module onelac_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       up,
    input  logic       dn,
    output logic       pd_ana,
    output logic [4:0] sel_hi,
    output logic [4:0] sel_lo,
    output logic       ev_valid,
    output logic       ev_up,
    output logic [4:0] ev_level,
    output logic [15:0] ev_time,
    output logic       ev_wrap,
    output logic       armed
);

  localparam int unsigned BLANK_CYCLES  = 3;
  localparam int unsigned SETTLE_CYCLES = 20;
  localparam int unsigned TRIAL_CYCLES  = 4;
  localparam logic [4:0]  LEVEL_MAX     = 5'd31;
  localparam logic [4:0]  FIRST_TRIAL   = 5'd16;

  // Binary codes fill the state space, so a disturbed register still lands
  // in a legal state, and the default branch returns to OFF regardless.
  typedef enum logic [1:0] {
    OFF     = 2'd0,
    SETTLE  = 2'd1,
    ACQUIRE = 2'd2,
    TRACK   = 2'd3
  } state_t;

  // Synchronise reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Synchronise asynchronous inputs
  logic [1:0] pd_sync, up_sync, dn_sync;
  logic       pd_s, up_s, dn_s;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      pd_sync <= 2'b11;
      up_sync <= 2'b00;
      dn_sync <= 2'b00;
    end else begin
      pd_sync <= {pd_sync[0], pd};
      up_sync <= {up_sync[0], up};
      dn_sync <= {dn_sync[0], dn};
    end
  end

  assign pd_s = pd_sync[1];
  assign up_s = up_sync[1];
  assign dn_s = dn_sync[1];

  // Registers
  state_t      state, state_next;
  logic [4:0]  level, level_next;
  logic [1:0]  blank, blank_next;
  logic [4:0]  count, count_next;
  logic        searching, searching_next;
  logic [2:0]  trial_bit, trial_bit_next;
  logic [4:0]  result, result_next;
  logic [4:0]  select_next;
  logic [15:0] stamp;
  logic        wrap_pending, wrap_pending_next;

  // Decode the window
  logic up_seen, dn_seen, step_up, step_dn, quiet, wrap_due;
  logic [4:0] trial, trial_next;

  always_comb begin
    up_seen  = up_s && (level != LEVEL_MAX);
    dn_seen  = dn_s && (level != 5'd0);
    step_up  = (blank == 2'd0) && up_seen && !dn_s;
    step_dn  = (blank == 2'd0) && dn_seen && !up_s;
    quiet    = (blank == 2'd0) && !up_seen && !dn_seen;
    trial    = result | (5'd1 << trial_bit);
    wrap_due = wrap_pending || (stamp == 16'd0);
  end

  // Sequence wake-up and step the level
  always_comb begin
    state_next        = state;
    level_next        = level;
    blank_next        = (blank != 2'd0) ? blank - 2'd1 : 2'd0;
    count_next        = count;
    searching_next    = searching;
    trial_bit_next    = trial_bit;
    result_next       = result;

    case (state)
      OFF: begin
        searching_next = 1'b0;
        level_next     = 5'd0;
        blank_next     = 2'd0;
        count_next     = 5'd0;
        if (!pd_s) state_next = SETTLE;
      end

      SETTLE: begin
        count_next = count + 5'd1;
        if (count == 5'(SETTLE_CYCLES - 1)) begin
          state_next     = ACQUIRE;
          searching_next = 1'b1;
          trial_bit_next = 3'd4;
          result_next    = 5'd0;
          count_next     = 5'd0;
        end
      end

      ACQUIRE: begin
        if (searching) begin
          count_next = count + 5'd1;
          if (count == 5'(TRIAL_CYCLES - 1)) begin
            count_next = 5'd0;
            if (up_s) result_next = trial;
            if (trial_bit == 3'd0) begin
              // Blank after the load as after a step, because both
              // synchronisers still hold decisions taken on the trial taps.
              searching_next = 1'b0;
              level_next     = result_next;
              blank_next     = 2'(BLANK_CYCLES);
            end else begin
              trial_bit_next = trial_bit - 3'd1;
            end
          end
        end else begin
          if (step_up || step_dn) begin
            level_next = step_up ? level + 5'd1 : level - 5'd1;
            blank_next = 2'(BLANK_CYCLES);
            count_next = 5'd0;
          end else if (quiet) begin
            count_next = count + 5'd1;
            if (count == 5'(BLANK_CYCLES - 1)) begin
              state_next = TRACK;
              count_next = 5'd0;
            end
          end else begin
            count_next = 5'd0;
          end
        end
      end

      TRACK: begin
        if (step_up || step_dn) begin
          level_next = step_up ? level + 5'd1 : level - 5'd1;
          blank_next = 2'(BLANK_CYCLES);
        end
      end

      default: state_next = OFF;
    endcase

    // Hold a wrap marker back behind a level event
    if (state == TRACK && (step_up || step_dn)) wrap_pending_next = wrap_due;
    else                                         wrap_pending_next = 1'b0;

    if (pd_s) state_next = OFF;

    if (state_next == ACQUIRE && searching_next) begin
      trial_next  = result_next | (5'd1 << trial_bit_next);
      select_next = trial_next - 5'd1;
    end else if (state_next == OFF || state_next == SETTLE) begin
      // Park the upper tree on the first trial tap, so the comparator has
      // the whole settling time for the largest step of the search.
      trial_next  = 5'd0;
      select_next = FIRST_TRIAL - 5'd1;
    end else begin
      trial_next  = 5'd0;
      select_next = level_next;
    end
  end

  // Update the state registers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state        <= OFF;
      level        <= 5'd0;
      blank        <= 2'd0;
      count        <= 5'd0;
      searching    <= 1'b0;
      trial_bit    <= 3'd0;
      result       <= 5'd0;
      wrap_pending <= 1'b0;
      stamp        <= 16'd0;
      pd_ana       <= 1'b1;
      armed        <= 1'b0;
      sel_hi       <= FIRST_TRIAL - 5'd1;
      sel_lo       <= FIRST_TRIAL - 5'd2;
    end else begin
      state        <= state_next;
      level        <= level_next;
      blank        <= blank_next;
      count        <= count_next;
      searching    <= searching_next;
      trial_bit    <= trial_bit_next;
      result       <= result_next;
      wrap_pending <= wrap_pending_next;
      stamp        <= stamp + 16'd1;
      pd_ana       <= (state_next == OFF);
      armed        <= (state_next == TRACK);
      sel_hi       <= select_next;
      sel_lo       <= (select_next != 5'd0) ? select_next - 5'd1 : 5'd0;
    end
  end

  // Emit events
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      ev_valid <= 1'b0;
      ev_up    <= 1'b0;
      ev_level <= 5'd0;
      ev_time  <= 16'd0;
      ev_wrap  <= 1'b0;
    end else begin
      ev_valid <= 1'b0;
      if (state == TRACK && !pd_s) begin
        if (step_up || step_dn) begin
          ev_valid <= 1'b1;
          ev_up    <= step_up;
          ev_level <= level_next;
          ev_time  <= stamp;
          ev_wrap  <= 1'b0;
        end else if (wrap_due) begin
          ev_valid <= 1'b1;
          ev_up    <= 1'b0;
          ev_level <= level;
          ev_time  <= stamp;
          ev_wrap  <= 1'b1;
        end
      end
    end
  end

endmodule

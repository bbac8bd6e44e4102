// Start-up and lock sequencer
`timescale 1ns / 1ps

module seq (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       auto_relock,
    input  logic       quad_allow,
    input  logic       force_band,
    input  logic [3:0] forced_band,
    input  logic       restart,
    input  logic       n_change,
    input  logic       force_change,
    input  logic       window_done,
    input  logic [7:0] window_count,
    input  logic [3:0] search_code,
    input  logic       search_busy,
    input  logic       search_done,
    input  logic       lock_seen,
    input  logic       lost,
    input  logic       ref_event,
    output logic [3:0] band,
    output logic       ring_en,
    output logic       cp_en,
    output logic       preset,
    output logic       preset_top,
    output logic       preset_bottom,
    output logic       quad_en,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic       ref_lost,
    output logic       searching,
    output logic       acquire,
    output logic       locked,
    output logic       freq_restart,
    output logic       freq_clear,
    output logic       search_clear,
    output logic       search_result
);

  localparam logic [9:0] WAIT_CYCLES = 10'd150;
  localparam logic [9:0] SETTLE_CYCLES = 10'd8;
  localparam logic [9:0] KICK_CYCLES = 10'd4;
  localparam logic [9:0] ACQUIRE_CYCLES = 10'd800;
  localparam logic [1:0] KICK_LIMIT = 2'd2;
  localparam logic [7:0] TARGET_COUNT = 8'd64;

  typedef enum logic [3:0] {
    IDLE,
    WAIT,
    SETTLE,
    COUNT,
    KICK,
    DECIDE,
    ACQUIRE,
    LOCKED,
    LOST,
    FAIL
  } state_t;

  state_t       state;
  state_t       state_next;
  logic   [9:0] timer;
  logic   [1:0] kicks;
  logic         reach;
  logic         timer_clear;
  logic         reach_next;
  logic         kicks_clear;
  logic         kick_taken;
  logic         set_cal_fail;
  logic         set_lol;
  logic         count_zero;
  logic         reach_short;
  logic         active;
  logic         next_counting;
  logic         next_running;
  logic   [3:0] band_next;

  assign count_zero = window_count == 8'd0;
  assign active = state != IDLE && state != LOST && state != FAIL;

  // A reach count fails when code 0 at the window top is still slow or code 15 at its bottom fast
  assign reach_short = (search_code == 4'd0) ? window_count < TARGET_COUNT
                                             : window_count > TARGET_COUNT;

  // Choose the next state
  always_comb begin
    state_next    = state;
    timer_clear   = 1'b0;
    reach_next    = reach;
    kicks_clear   = 1'b0;
    kick_taken    = 1'b0;
    set_cal_fail  = 1'b0;
    set_lol       = 1'b0;
    freq_restart  = 1'b0;
    freq_clear    = 1'b0;
    search_clear  = 1'b0;
    search_result = 1'b0;

    if (!enable) begin
      state_next = IDLE;
    end else if (n_change || force_change || state == IDLE) begin
      state_next   = WAIT;
      timer_clear  = 1'b1;
      reach_next   = 1'b0;
      kicks_clear  = 1'b1;
      freq_clear   = 1'b1;
      search_clear = 1'b1;
    end else if (ref_event && active) begin
      set_lol = 1'b1;
      if (auto_relock) begin
        state_next   = WAIT;
        timer_clear  = 1'b1;
        reach_next   = 1'b0;
        kicks_clear  = 1'b1;
        search_clear = 1'b1;
      end else begin
        state_next = LOST;
      end
    end else begin
      case (state)
        WAIT: begin
          if (timer == WAIT_CYCLES - 10'd1) begin
            if (force_band && !reach) state_next = ACQUIRE;
            else state_next = SETTLE;
            timer_clear = 1'b1;
          end
        end
        SETTLE: begin
          if (timer == SETTLE_CYCLES - 10'd1) begin
            state_next   = COUNT;
            freq_restart = 1'b1;
          end
        end
        COUNT: begin
          if (window_done) begin
            timer_clear = 1'b1;
            if (count_zero) begin
              if (kicks == KICK_LIMIT) begin
                state_next   = FAIL;
                set_cal_fail = 1'b1;
              end else begin
                state_next = KICK;
                kick_taken = 1'b1;
              end
            end else begin
              kicks_clear = 1'b1;
              if (reach) begin
                if (reach_short) begin
                  state_next   = FAIL;
                  set_cal_fail = 1'b1;
                end else begin
                  state_next = ACQUIRE;
                end
              end else begin
                state_next    = DECIDE;
                search_result = 1'b1;
              end
            end
          end
        end
        KICK: begin
          if (timer == KICK_CYCLES - 10'd1) begin
            state_next  = SETTLE;
            timer_clear = 1'b1;
          end
        end
        DECIDE: begin
          timer_clear = 1'b1;
          if (search_done) begin
            if (search_code == 4'd0 || search_code == 4'd15) begin
              state_next = WAIT;
              reach_next = 1'b1;
            end else begin
              state_next = ACQUIRE;
            end
          end else if (!search_busy) begin
            state_next = SETTLE;
          end
        end
        ACQUIRE: begin
          if (lock_seen) begin
            state_next   = LOCKED;
            freq_restart = 1'b1;
          end else if (timer == ACQUIRE_CYCLES - 10'd1) begin
            state_next   = FAIL;
            set_cal_fail = 1'b1;
          end
        end
        LOCKED: begin
          if (lost) begin
            set_lol = 1'b1;
            if (auto_relock) begin
              state_next   = WAIT;
              timer_clear  = 1'b1;
              reach_next   = 1'b0;
                      kicks_clear  = 1'b1;
              search_clear = 1'b1;
            end else begin
              state_next = LOST;
            end
          end
        end
        default: ;
      endcase
    end
  end

  // Decode the next state for the registered outputs
  assign next_counting = state_next == WAIT || state_next == SETTLE || state_next == COUNT
                      || state_next == KICK;
  assign next_running = state_next == ACQUIRE || state_next == LOCKED || state_next == LOST;

  // Drive the band in use
  assign band_next = force_band && !reach_next ? forced_band : search_code;

  // Advance the state, its timer and the registered outputs
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      timer         <= 10'd0;
      kicks         <= 2'd0;
      reach         <= 1'b0;
      band          <= 4'd8;
      ring_en       <= 1'b0;
      cp_en         <= 1'b0;
      preset        <= 1'b1;
      preset_top    <= 1'b0;
      preset_bottom <= 1'b0;
      quad_en       <= 1'b0;
      lock          <= 1'b0;
      searching     <= 1'b0;
      acquire       <= 1'b0;
      locked        <= 1'b0;
    end else begin
      state  <= state_next;
      timer  <= timer_clear ? 10'd0 : timer + 10'd1;
      reach  <= reach_next;
      if (kicks_clear) kicks <= 2'd0;
      else if (kick_taken) kicks <= kicks + 2'd1;
      band          <= band_next;
      ring_en       <= state_next != IDLE && state_next != KICK;
      cp_en         <= next_running;
      preset        <= !next_running;
      preset_top    <= reach_next && search_code == 4'd0 && next_counting;
      preset_bottom <= reach_next && search_code == 4'd15 && next_counting;
      quad_en       <= quad_allow && next_running;
      lock          <= state_next == LOCKED;
      searching     <= next_counting || state_next == DECIDE;
      acquire       <= state_next == ACQUIRE;
      locked        <= state_next == LOCKED;
    end
  end

  // Keep the sticky flags until a restart
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      lol      <= 1'b0;
      cal_fail <= 1'b0;
      ref_lost <= 1'b0;
    end else if (restart) begin
      lol      <= 1'b0;
      cal_fail <= 1'b0;
      ref_lost <= 1'b0;
    end else begin
      if (set_lol || ref_event) lol <= 1'b1;
      if (ref_event) ref_lost <= 1'b1;
      if (set_cal_fail) cal_fail <= 1'b1;
      else if ((n_change || force_change) && enable) cal_fail <= 1'b0;
    end
  end

endmodule

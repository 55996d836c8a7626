`timescale 1ns/1ps

module cal_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       mode,
  input  logic       cmp,
  output logic       ready,
  output logic       err,
  output logic       hp_on,
  output logic       hp_off,
  output logic       lp_on,
  output logic       lp_off,
  output logic       hold_hp,
  output logic       hold_lp,
  output logic       sense_on,
  output logic       strobe,
  output logic       half_hp,
  output logic [5:0] code_hp,
  output logic       half_lp,
  output logic [5:0] code_lp,
  output logic       bypass_hp,
  output logic       bypass_lp
);

  typedef enum logic [1:0] {IDLE, SEARCH, DONE} state_t;
  typedef enum logic [1:0] {CELL_NONE, CELL_HP, CELL_LP} cell_t;

  // phases of one search
  localparam logic [3:0] WAKE  = 4'd0;
  localparam logic [3:0] MSB   = 4'd1;
  localparam logic [3:0] LSB   = 4'd6;
  localparam logic [3:0] ABOVE = 4'd7;
  localparam logic [3:0] BELOW = 4'd8;

  // The latch is strobed on the falling clock edge in the last cycle of a phase, so each
  // decision comes half a cycle before the next code. The HP gate bias settles through
  // 2 x 20 pF, about 220 ns, so its high bits get the longer phases.
  function automatic logic [2:0] cycles(input logic lp, input logic [3:0] phase);
    case (phase)
      WAKE:    cycles = 3'd1;
      MSB:     cycles = lp ? 3'd2 : 3'd4;
      4'd2:    cycles = lp ? 3'd1 : 3'd3;
      4'd3:    cycles = lp ? 3'd1 : 3'd3;
      4'd4:    cycles = lp ? 3'd1 : 3'd2;
      4'd5:    cycles = lp ? 3'd1 : 3'd2;
      default: cycles = lp ? 3'd1 : 3'd2;
    endcase
  endfunction

  logic       en_meta, en_sync;
  logic       mode_meta, mode_sync;
  state_t     state, state_next;
  logic       lp, lp_next;
  logic [3:0] phase, phase_next;
  logic [2:0] tick, tick_next;
  cell_t      active, active_next;
  logic       waking, waking_next;
  logic [5:0] result_hp, result_hp_next;
  logic [5:0] result_lp, result_lp_next;
  logic       doubt, doubt_next;
  logic       err_next;

  logic       last, armed, armed_next;
  logic       strobe_rise, strobe_fall;
  logic [2:0] bit_index;
  logic [5:0] result, decided;
  logic       hp_on_next, lp_on_next, hp_gate_next, lp_gate_next, search_next, check_next;
  logic [5:0] trial_next;

  // input synchronisers
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta   <= 1'b0;
      en_sync   <= 1'b0;
      mode_meta <= 1'b0;
      mode_sync <= 1'b0;
    end else begin
      en_meta   <= 1'b1;
      en_sync   <= en_meta;
      mode_meta <= mode;
      mode_sync <= mode_meta;
    end
  end

  // bit under test and its decision
  assign last      = (tick == cycles(lp, phase) - 3'd1);
  assign bit_index = 3'(LSB - phase);
  assign result    = lp ? result_lp : result_hp;

  always_comb begin
    decided = result;
    decided[bit_index] = cmp;
    if (bit_index != 3'd0)
      decided[bit_index - 3'd1] = 1'b1;
  end

  // sequence
  always_comb begin
    state_next     = state;
    lp_next        = lp;
    phase_next     = phase;
    tick_next      = tick;
    active_next    = active;
    waking_next    = 1'b0;
    result_hp_next = result_hp;
    result_lp_next = result_lp;
    doubt_next     = doubt;
    err_next       = err;

    case (state)
      IDLE: begin
        if (en_sync) begin
          state_next     = SEARCH;
          lp_next        = 1'b0;
          phase_next     = WAKE;
          tick_next      = 3'd0;
          result_hp_next = 6'b100000;
        end
      end

      SEARCH: begin
        tick_next = tick + 3'd1;
        if (last) begin
          tick_next  = 3'd0;
          phase_next = phase + 4'd1;

          // With the half element on, the replica must read above IREF one code up and below it
          // one code down. Neither reading lies within half an LSB of the threshold, so a settling
          // residual or latch noise at the code boundary that bit 0 decided cannot raise err.
          if (phase >= MSB && phase <= LSB) begin
            if (lp) result_lp_next = decided;
            else    result_hp_next = decided;
          end
          if (phase == ABOVE && result != 6'd63 && cmp)
            doubt_next = 1'b1;
          if (phase == BELOW && result != 6'd0 && !cmp)
            doubt_next = 1'b1;

          if (phase == BELOW && !lp) begin
            lp_next        = 1'b1;
            phase_next     = WAKE;
            result_lp_next = 6'b100000;
          end else if (phase == BELOW) begin
            state_next = DONE;
            err_next   = doubt_next || (result_hp == 6'd0) || (result_hp == 6'd63)
                      || (result_lp == 6'd0) || (result_lp == 6'd63);
            // the LP cell is already on at its code, so it needs no wake cycle
            if (err_next) begin
              active_next = CELL_NONE;
            end else if (mode_sync) begin
              active_next = CELL_HP;
              waking_next = 1'b1;
            end else begin
              active_next = CELL_LP;
            end
          end
        end
      end

      DONE: begin
        // a mode change clamps both gates for one cycle while the new slice wakes
        if (err) begin
          active_next = CELL_NONE;
        end else if ((active == CELL_HP) != mode_sync) begin
          if (mode_sync) active_next = CELL_HP;
          else           active_next = CELL_LP;
          waking_next = 1'b1;
        end
      end

      default: state_next = IDLE;
    endcase
  end

  // The gate feeds are shorted while a cell is searched and for the first cycle after each
  // release, so the gates charge through the DAC alone. Never with RF applied, because the
  // short joins both gates of the pair.

  // registered outputs
  always_comb begin
    search_next  = (state_next == SEARCH);
    hp_on_next   = (search_next && !lp_next) || (state_next == DONE && active_next == CELL_HP);
    lp_on_next   = (search_next && lp_next) || (state_next == DONE && active_next == CELL_LP);
    hp_gate_next = hp_on_next && !(search_next ? phase_next == WAKE : waking_next);
    lp_gate_next = lp_on_next && !(search_next ? phase_next == WAKE : waking_next);
    armed_next   = search_next && phase_next != WAKE
                && tick_next == cycles(lp_next, phase_next) - 3'd1;
    check_next   = search_next && (phase_next == ABOVE || phase_next == BELOW);
    trial_next   = lp_next ? result_lp_next : result_hp_next;
    if (search_next && phase_next == ABOVE && trial_next != 6'd63)
      trial_next = trial_next + 6'd1;
    if (search_next && phase_next == BELOW && trial_next != 6'd0)
      trial_next = trial_next - 6'd1;
  end

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state     <= IDLE;
      lp        <= 1'b0;
      phase     <= WAKE;
      tick      <= 3'd0;
      active    <= CELL_NONE;
      waking    <= 1'b0;
      result_hp <= 6'd0;
      result_lp <= 6'd0;
      doubt     <= 1'b0;
      err       <= 1'b0;
      armed     <= 1'b0;
      ready     <= 1'b0;
      hp_on     <= 1'b0;
      hp_off    <= 1'b1;
      lp_on     <= 1'b0;
      lp_off    <= 1'b1;
      hold_hp   <= 1'b1;
      hold_lp   <= 1'b1;
      sense_on  <= 1'b0;
      half_hp   <= 1'b0;
      code_hp   <= 6'd0;
      half_lp   <= 1'b0;
      code_lp   <= 6'd0;
      bypass_hp <= 1'b0;
      bypass_lp <= 1'b0;
    end else begin
      state     <= state_next;
      lp        <= lp_next;
      phase     <= phase_next;
      tick      <= tick_next;
      active    <= active_next;
      waking    <= waking_next;
      result_hp <= result_hp_next;
      result_lp <= result_lp_next;
      doubt     <= doubt_next;
      err       <= err_next;
      armed     <= armed_next;
      ready     <= (state_next == DONE);
      hp_on     <= hp_on_next;
      hp_off    <= !hp_gate_next;
      lp_on     <= lp_on_next;
      lp_off    <= !lp_gate_next;
      hold_hp   <= !(search_next && !lp_next);
      hold_lp   <= !(search_next && lp_next);
      sense_on  <= search_next;
      half_hp   <= hp_on_next && (state_next == DONE || (check_next && !lp_next));
      code_hp   <= !hp_on_next ? 6'd0 : search_next ? trial_next : result_hp_next;
      half_lp   <= lp_on_next && (state_next == DONE || (check_next && lp_next));
      code_lp   <= !lp_on_next ? 6'd0 : search_next ? trial_next : result_lp_next;
      bypass_hp <= hp_gate_next && (search_next || hp_off);
      bypass_lp <= lp_gate_next && (search_next || lp_off);
    end
  end

  // Strobe high for the second half of each armed cycle. Two toggles on opposite edges keep
  // it free of glitches and let strobes come in consecutive cycles.
  always_ff @(negedge clk or negedge en) begin
    if (!en)
      strobe_rise <= 1'b0;
    else if (armed)
      strobe_rise <= !strobe_rise;
  end

  always_ff @(posedge clk or negedge en) begin
    if (!en)
      strobe_fall <= 1'b0;
    else
      strobe_fall <= strobe_rise;
  end

  assign strobe = strobe_rise ^ strobe_fall;

endmodule

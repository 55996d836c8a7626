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
  output logic [5:0] code_lp
);

  typedef enum logic [1:0] {IDLE, CAL_HP, CAL_LP, DONE} state_t;
  typedef enum logic [1:0] {CELL_NONE, CELL_HP, CELL_LP} cell_t;

  // last step of a search: two settling cycles, then two cycles for each of six bits
  localparam logic [3:0] LAST_STEP = 4'd13;

  logic       en_meta, en_sync;
  logic       mode_meta, mode_sync;
  state_t     state, state_next;
  logic [3:0] step, step_next;
  cell_t      active, active_next;
  logic [5:0] result_hp, result_hp_next;
  logic [5:0] result_lp, result_lp_next;
  logic       done_hp, done_hp_next;
  logic       done_lp, done_lp_next;
  logic       err_next;

  logic       strobe_end, strobe_step_next;
  logic [2:0] bit_index;
  logic [5:0] decided;
  logic       hp_on_next, lp_on_next, sense_next, strobe_next;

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
  assign strobe_end       = step[0] && (step >= 4'd3);
  assign strobe_step_next = step_next[0] && (step_next >= 4'd3);
  assign bit_index        = 3'd5 - 3'((step - 4'd2) >> 1);

  always_comb begin
    decided = (state == CAL_HP) ? result_hp : result_lp;
    decided[bit_index] = cmp;
    if (bit_index != 3'd0)
      decided[bit_index - 3'd1] = 1'b1;
  end

  // sequence
  always_comb begin
    state_next     = state;
    step_next      = step;
    active_next    = active;
    result_hp_next = result_hp;
    result_lp_next = result_lp;
    done_hp_next   = done_hp;
    done_lp_next   = done_lp;
    err_next       = err;

    case (state)
      IDLE: begin
        if (en_sync) begin
          state_next     = CAL_HP;
          step_next      = 4'd0;
          result_hp_next = 6'b100000;
        end
      end

      CAL_HP: begin
        step_next = step + 4'd1;
        if (strobe_end)
          result_hp_next = decided;
        if (step == LAST_STEP) begin
          state_next     = CAL_LP;
          step_next      = 4'd0;
          done_hp_next   = 1'b1;
          result_lp_next = 6'b100000;
        end
      end

      CAL_LP: begin
        step_next = step + 4'd1;
        if (strobe_end)
          result_lp_next = decided;
        if (step == LAST_STEP) begin
          state_next   = DONE;
          step_next    = 4'd0;
          done_lp_next = 1'b1;
          err_next     = (result_hp == 6'd0) || (result_hp == 6'd63)
                      || (decided == 6'd0) || (decided == 6'd63);
          if (err_next)
            active_next = CELL_NONE;
          else if (mode_sync)
            active_next = CELL_HP;
          else
            active_next = CELL_LP;
        end
      end

      DONE: begin
        // a mode change leaves both cells off for one cycle before the new one starts
        if (err)
          active_next = CELL_NONE;
        else if (active == CELL_NONE && mode_sync)
          active_next = CELL_HP;
        else if (active == CELL_NONE)
          active_next = CELL_LP;
        else if ((active == CELL_HP) != mode_sync)
          active_next = CELL_NONE;
      end

      default: state_next = IDLE;
    endcase
  end

  // registered outputs
  always_comb begin
    hp_on_next  = (state_next == CAL_HP) || (state_next == DONE && active_next == CELL_HP);
    lp_on_next  = (state_next == CAL_LP) || (state_next == DONE && active_next == CELL_LP);
    sense_next  = (state_next == CAL_HP) || (state_next == CAL_LP);
    strobe_next = sense_next && strobe_step_next;
  end

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state     <= IDLE;
      step      <= 4'd0;
      active    <= CELL_NONE;
      result_hp <= 6'd0;
      result_lp <= 6'd0;
      done_hp   <= 1'b0;
      done_lp   <= 1'b0;
      err       <= 1'b0;
      ready     <= 1'b0;
      hp_on     <= 1'b0;
      hp_off    <= 1'b1;
      lp_on     <= 1'b0;
      lp_off    <= 1'b1;
      hold_hp   <= 1'b1;
      hold_lp   <= 1'b1;
      sense_on  <= 1'b0;
      strobe    <= 1'b0;
      half_hp   <= 1'b0;
      code_hp   <= 6'd0;
      half_lp   <= 1'b0;
      code_lp   <= 6'd0;
    end else begin
      state     <= state_next;
      step      <= step_next;
      active    <= active_next;
      result_hp <= result_hp_next;
      result_lp <= result_lp_next;
      done_hp   <= done_hp_next;
      done_lp   <= done_lp_next;
      err       <= err_next;
      ready     <= (state_next == DONE);
      hp_on     <= hp_on_next;
      hp_off    <= !hp_on_next;
      lp_on     <= lp_on_next;
      lp_off    <= !lp_on_next;
      hold_hp   <= !(state_next == CAL_HP);
      hold_lp   <= !(state_next == CAL_LP);
      sense_on  <= sense_next;
      strobe    <= strobe_next;
      half_hp   <= hp_on_next && done_hp_next;
      code_hp   <= hp_on_next ? result_hp_next : 6'd0;
      half_lp   <= lp_on_next && done_lp_next;
      code_lp   <= lp_on_next ? result_lp_next : 6'd0;
    end
  end

endmodule

// Electrode driver controller
`timescale 1ns / 1ps

module drv_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] phase,
    input  logic [7:0] code,
    input  logic       test,
    input  logic       comp_low,
    output logic [7:0] code_on,
    output logic       hs_stim,
    output logic       hs_ret,
    output logic       ls_stim,
    output logic       ls_ret,
    output logic       sl,
    output logic       chop,
    output logic       preset,
    output logic       comply_err,
    output logic       test_done,
    output logic       test_open
);

  // Requested phase
  localparam logic [1:0] PHASE_DISCHARGE  = 2'b00;
  localparam logic [1:0] PHASE_CATHODIC   = 2'b01;
  localparam logic [1:0] PHASE_ANODIC     = 2'b10;
  localparam logic [1:0] PHASE_INTERPHASE = 2'b11;

  // Bridge states, one step a clock cycle
  typedef enum logic [3:0] {
    DISCHARGE,
    REST,
    PRESET_CATHODIC,
    CATHODIC,
    TAIL_CATHODIC,
    HOLD_CATHODIC,
    OPEN_CATHODIC,
    SWAP_ANODIC,
    PRESET_ANODIC,
    ANODIC,
    TAIL_ANODIC,
    HOLD_ANODIC,
    OPEN_ANODIC
  } state_t;

  // Test sequence steps
  typedef enum logic [1:0] {
    TEST_IDLE,
    TEST_CATHODIC,
    TEST_ANODIC,
    TEST_FINISH
  } test_step_t;

  localparam int ARM_CYCLES = 2;
  localparam int BURST_CYCLES = 8;

  state_t state, next_state;
  test_step_t test_step;
  logic [7:0] code_latched;
  logic [1:0] armed_count;
  logic [3:0] burst_count;
  logic test_last;
  logic rise_seen;
  logic fall_seen;
  logic first_pair;
  logic comp_fall;
  logic [1:0] target;

  wire active = (state == CATHODIC) || (state == ANODIC);
  wire sampling = active || (state == TAIL_CATHODIC) || (state == TAIL_ANODIC);
  wire test_start = test && !test_last && (state == DISCHARGE) && (test_step == TEST_IDLE);
  wire armed = (armed_count >= ARM_CYCLES);
  wire burst_end = active && (burst_count == BURST_CYCLES - 1);

  // Two low decisions in a row, of the two half-periods or of one capacitor's ramps
  // comp_fall holds the decision of the rising edge and comp_low that of the falling edge, so a
  // capacitor whose ramp alone goes too deep reads low at every second decision.
  wire second_low = sampling && !first_pair &&
                    ((comp_fall && (comp_low || fall_seen || rise_seen)) || (comp_low && fall_seen));

  // Pick the target phase: the host's, or the test sequence's
  always_comb begin
    case (test_step)
      TEST_CATHODIC: target = burst_end ? PHASE_ANODIC : PHASE_CATHODIC;
      TEST_ANODIC:   target = (burst_end && state == ANODIC) ? PHASE_DISCHARGE : PHASE_ANODIC;
      TEST_FINISH:   target = PHASE_DISCHARGE;
      default:       target = test_start ? PHASE_INTERPHASE : phase;
    endcase
  end

  // Step toward the target, opening switches a cycle before closing others
  always_comb begin
    next_state = state;
    case (state)
      DISCHARGE:       if (target != PHASE_DISCHARGE) next_state = REST;
      REST: begin
        if (target == PHASE_DISCHARGE) next_state = DISCHARGE;
        else if (target == PHASE_CATHODIC && armed) next_state = PRESET_CATHODIC;
        else if (target == PHASE_ANODIC && armed) next_state = SWAP_ANODIC;
      end
      PRESET_CATHODIC: if (target == PHASE_CATHODIC) next_state = CATHODIC;
                       else next_state = TAIL_CATHODIC;
      CATHODIC:        if (target != PHASE_CATHODIC) next_state = TAIL_CATHODIC;
      TAIL_CATHODIC:   next_state = HOLD_CATHODIC;
      HOLD_CATHODIC:   next_state = OPEN_CATHODIC;
      OPEN_CATHODIC:   next_state = REST;
      SWAP_ANODIC:     if (target == PHASE_ANODIC) next_state = PRESET_ANODIC;
                       else next_state = REST;
      PRESET_ANODIC:   if (target == PHASE_ANODIC) next_state = ANODIC;
                       else next_state = TAIL_ANODIC;
      ANODIC:          if (target != PHASE_ANODIC) next_state = TAIL_ANODIC;
      TAIL_ANODIC:     next_state = HOLD_ANODIC;
      HOLD_ANODIC:     next_state = OPEN_ANODIC;
      OPEN_ANODIC:     next_state = REST;
      default:         next_state = DISCHARGE;
    endcase
  end

  // Bridge state and code latch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= DISCHARGE;
      code_latched <= '0;
      armed_count <= '0;
    end else begin
      state <= next_state;
      if (next_state == DISCHARGE) code_latched <= '0;
      else if (state == DISCHARGE) code_latched <= test_start ? 8'hff : code;
      if (next_state == DISCHARGE) armed_count <= '0;
      else if (!armed) armed_count <= armed_count + 1'b1;
    end
  end

  // Catch the decision taken at the rising edge, which COMP_LOW holds until the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) comp_fall <= 1'b0;
    else comp_fall <= comp_low;
  end

  // Compliance decisions of both half-periods, two a cycle, the first pair of each phase ignored
  // The first pair holds the decisions of the pre-set and of the first chopping edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_seen <= 1'b0;
      fall_seen <= 1'b0;
      first_pair <= 1'b1;
      comply_err <= 1'b0;
    end else if (!sampling) begin
      rise_seen <= 1'b0;
      fall_seen <= 1'b0;
      first_pair <= 1'b1;
      if (next_state == PRESET_CATHODIC || next_state == PRESET_ANODIC) comply_err <= 1'b0;
    end else begin
      first_pair <= 1'b0;
      rise_seen <= !first_pair && comp_fall;
      fall_seen <= !first_pair && comp_low;
      if (second_low) comply_err <= 1'b1;
    end
  end

  // Electrode test sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_step <= TEST_IDLE;
      test_last <= 1'b0;
      burst_count <= '0;
      test_done <= 1'b0;
      test_open <= 1'b0;
    end else begin
      test_last <= test;
      if (!active || test_step == TEST_IDLE) burst_count <= '0;
      else burst_count <= burst_count + 1'b1;
      case (test_step)
        TEST_IDLE: if (test_start) begin
          test_step <= TEST_CATHODIC;
          test_done <= 1'b0;
          test_open <= 1'b0;
        end
        TEST_CATHODIC: begin
          if (second_low) begin
            test_open <= 1'b1;
            test_step <= TEST_FINISH;
          end else if (state == CATHODIC && burst_end) test_step <= TEST_ANODIC;
        end
        TEST_ANODIC: begin
          if (second_low) begin
            test_open <= 1'b1;
            test_step <= TEST_FINISH;
          end else if (state == ANODIC && burst_end) test_step <= TEST_FINISH;
        end
        TEST_FINISH: if (state == DISCHARGE) begin
          test_done <= 1'b1;
          test_step <= TEST_IDLE;
        end
        default: test_step <= TEST_IDLE;
      endcase
    end
  end

  // Decode the switches of the coming state: hs_stim hs_ret ls_stim ls_ret sl chop preset
  // With a low side requested, chop and preset select pre-set (01), chopping (10), chopping with the
  // sink in its dump (11) or all capacitor switches open (00). Without one, 00 shorts the capacitors
  // and 01 leaves them open.
  logic [6:0] switches;
  always_comb begin
    case (next_state)
      DISCHARGE:       switches = 7'b0100100;
      REST:            switches = 7'b0100000;
      PRESET_CATHODIC: switches = 7'b0110001;
      CATHODIC:        switches = 7'b0110010;
      TAIL_CATHODIC:   switches = 7'b0110011;
      HOLD_CATHODIC:   switches = 7'b0110000;
      OPEN_CATHODIC:   switches = 7'b0100001;
      SWAP_ANODIC:     switches = 7'b0000000;
      PRESET_ANODIC:   switches = 7'b1001001;
      ANODIC:          switches = 7'b1001010;
      TAIL_ANODIC:     switches = 7'b1001011;
      HOLD_ANODIC:     switches = 7'b1001000;
      OPEN_ANODIC:     switches = 7'b0000001;
      default:         switches = 7'b0100100;
    endcase
  end

  // Register the outputs so that every pin moves at the clock edge
  // The code latch is cleared in discharge, so it drives CODE_ON directly.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {hs_stim, hs_ret, ls_stim, ls_ret, sl, chop, preset} <= 7'b0100100;
    else {hs_stim, hs_ret, ls_stim, ls_ret, sl, chop, preset} <= switches;
  end

  assign code_on = code_latched;

endmodule

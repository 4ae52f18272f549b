// Controller bench around the driver model
`timescale 1ns / 1ps

module drv_ctrl_tb;

  // Clock, sampling and driving times after each rising edge
  localparam real PERIOD = 100.0;
  localparam real SETTLE = 10.0;
  localparam real DRIVE = 30.0;
  localparam real TIME_LIMIT = 5.0e6;

  // Phase requests
  localparam logic [1:0] DISCHARGE = 2'b00;
  localparam logic [1:0] CATHODIC = 2'b01;
  localparam logic [1:0] ANODIC = 2'b10;
  localparam logic [1:0] INTERPHASE = 2'b11;

  // Check groups
  localparam int LEGAL = 0;
  localparam int ORDER = 1;
  localparam int PRESET = 2;
  localparam int PHASE_END = 3;
  localparam int LATCH = 4;
  localparam int REQUEST = 5;
  localparam int HALVES = 6;
  localparam int COMPLY = 7;
  localparam int TEST = 8;
  localparam int RESET = 9;
  localparam int GROUPS = 10;

  // Capacitor switches and DAC as the phase generator decodes them
  localparam int CAP_SHORTED = 0;
  localparam int CAP_PRESET = 1;
  localparam int CAP_CHOPPING = 2;
  localparam int CAP_DUMP = 3;
  localparam int CAP_OPEN = 4;
  localparam int DAC_OFF = 0;
  localparam int DAC_DUMP = 1;
  localparam int DAC_N = 2;

  // Legal sets of closed switches
  localparam int SET_ILLEGAL = -1;
  localparam int SET_DISCHARGE = 0;
  localparam int SET_INTERPHASE = 1;
  localparam int SET_GAP = 2;
  localparam int SET_PRESET_CATHODIC = 3;
  localparam int SET_CATHODIC = 4;
  localparam int SET_TAIL_CATHODIC = 5;
  localparam int SET_HOLD_CATHODIC = 6;
  localparam int SET_OPEN_CATHODIC = 7;
  localparam int SET_PRESET_ANODIC = 8;
  localparam int SET_ANODIC = 9;
  localparam int SET_TAIL_ANODIC = 10;
  localparam int SET_HOLD_ANODIC = 11;
  localparam int SET_OPEN_ANODIC = 12;
  localparam int SETS = 13;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [1:0] phase = DISCHARGE;
  logic [7:0] code = 8'd200;
  logic test = 1'b0;
  wire comply_err, test_done, test_open;

  hfcs_driver_model dut (.*);

  // Bench clock, first rising edge at 50 ns
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = !clk;
      #(PERIOD / 2);
    end
  end

  int checks [GROUPS];
  int failed [GROUPS];
  int failures = 0;

  function automatic string group_name(input int group);
    case (group)
      LEGAL:     return "legal sets";
      ORDER:     return "open before close (R11)";
      PRESET:    return "pre-set (R12)";
      PHASE_END: return "phase end (R13)";
      LATCH:     return "code latch (R10)";
      REQUEST:   return "phase requests";
      HALVES:    return "both half-periods (R16)";
      COMPLY:    return "COMPLY_ERR";
      TEST:      return "test sequence";
      RESET:     return "reset";
      default:   return "?";
    endcase
  endfunction

  task automatic check(input int group, input bit passed, input string what);
    checks[group]++;
    if (!passed) begin
      failed[group]++;
      failures++;
      $display("FAIL: %0.1f ns: %s: %s", $realtime, group_name(group), what);
    end
  endtask

  // Decode the outputs: {hs_stim, hs_ret, ls_stim, ls_ret, sl, chop, preset}
  function automatic int capacitor_mode(input logic [6:0] raw);
    logic low_side;
    low_side = raw[4] || raw[3];
    case (raw[1:0])
      2'b00:   return low_side ? CAP_OPEN : CAP_SHORTED;
      2'b01:   return low_side ? CAP_PRESET : CAP_OPEN;
      2'b10:   return CAP_CHOPPING;
      default: return CAP_DUMP;
    endcase
  endfunction

  function automatic int dac_mode(input logic [6:0] raw);
    int capacitors;
    capacitors = capacitor_mode(raw);
    if (raw[2]) return DAC_OFF;
    if (capacitors == CAP_PRESET || capacitors == CAP_CHOPPING) return DAC_N;
    return DAC_DUMP;
  endfunction

  // Closed switches: high sides, low sides as driven, SL, capacitor network, DAC into N
  // The phase generator holds a requested low side open in the pre-set. The capacitor network
  // counts as one switch, closed unless open, since the phase generator itself orders S1 to S4 and
  // RP inside the cycle (shorted to pre-set, pre-set to chopping).
  function automatic logic [6:0] closed_switches(input logic [6:0] raw);
    logic held;
    held = capacitor_mode(raw) == CAP_PRESET;
    return {raw[6], raw[5], raw[4] && !held, raw[3] && !held, raw[2], capacitor_mode(raw) != CAP_OPEN,
            dac_mode(raw) == DAC_N};
  endfunction

  function automatic string switch_names(input logic [6:0] closed);
    string names;
    names = "";
    if (closed[6]) names = {names, " HS_STIM"};
    if (closed[5]) names = {names, " HS_RET"};
    if (closed[4]) names = {names, " LS_STIM"};
    if (closed[3]) names = {names, " LS_RET"};
    if (closed[2]) names = {names, " SL"};
    if (closed[1]) names = {names, " capacitors"};
    if (closed[0]) names = {names, " DAC-into-N"};
    if (names == "") names = " none";
    return names;
  endfunction

  function automatic string describe(input logic [6:0] raw);
    string capacitors, dac;
    if ($isunknown(raw)) return $sformatf("unknown outputs %b", raw);
    case (capacitor_mode(raw))
      CAP_SHORTED:  capacitors = "shorted";
      CAP_PRESET:   capacitors = "pre-set";
      CAP_CHOPPING: capacitors = "chopping";
      CAP_DUMP:     capacitors = "chopping, sink in dump";
      default:      capacitors = "open";
    endcase
    case (dac_mode(raw))
      DAC_OFF: dac = "off";
      DAC_N:   dac = "into N";
      default: dac = "dump";
    endcase
    return $sformatf("%b: closed%s, capacitors %s, DAC %s", raw, switch_names(closed_switches(raw)), capacitors, dac);
  endfunction

  function automatic int legal_set(input logic [6:0] raw);
    int capacitors, dac;
    if ($isunknown(raw)) return SET_ILLEGAL;
    capacitors = capacitor_mode(raw);
    dac = dac_mode(raw);
    case (raw[6:2])
      5'b01001: if (capacitors == CAP_SHORTED && dac == DAC_OFF) return SET_DISCHARGE;
      5'b01000: begin
        if (capacitors == CAP_SHORTED && dac == DAC_DUMP) return SET_INTERPHASE;
        if (capacitors == CAP_OPEN && dac == DAC_DUMP) return SET_OPEN_CATHODIC;
      end
      5'b00000: begin
        if (capacitors == CAP_SHORTED && dac == DAC_DUMP) return SET_GAP;
        if (capacitors == CAP_OPEN && dac == DAC_DUMP) return SET_OPEN_ANODIC;
      end
      5'b01100: begin
        if (capacitors == CAP_PRESET && dac == DAC_N) return SET_PRESET_CATHODIC;
        if (capacitors == CAP_CHOPPING && dac == DAC_N) return SET_CATHODIC;
        if (capacitors == CAP_DUMP && dac == DAC_DUMP) return SET_TAIL_CATHODIC;
        if (capacitors == CAP_OPEN && dac == DAC_DUMP) return SET_HOLD_CATHODIC;
      end
      5'b10010: begin
        if (capacitors == CAP_PRESET && dac == DAC_N) return SET_PRESET_ANODIC;
        if (capacitors == CAP_CHOPPING && dac == DAC_N) return SET_ANODIC;
        if (capacitors == CAP_DUMP && dac == DAC_DUMP) return SET_TAIL_ANODIC;
        if (capacitors == CAP_OPEN && dac == DAC_DUMP) return SET_HOLD_ANODIC;
      end
      default: ;
    endcase
    return SET_ILLEGAL;
  endfunction

  function automatic string set_name(input int set);
    case (set)
      SET_DISCHARGE:       return "discharge";
      SET_INTERPHASE:      return "interphase";
      SET_GAP:             return "high-side gap";
      SET_PRESET_CATHODIC: return "cathodic pre-set";
      SET_CATHODIC:        return "cathodic chopping";
      SET_TAIL_CATHODIC:   return "cathodic tail";
      SET_HOLD_CATHODIC:   return "cathodic hold";
      SET_OPEN_CATHODIC:   return "cathodic open";
      SET_PRESET_ANODIC:   return "anodic pre-set";
      SET_ANODIC:          return "anodic chopping";
      SET_TAIL_ANODIC:     return "anodic tail";
      SET_HOLD_ANODIC:     return "anodic hold";
      SET_OPEN_ANODIC:     return "anodic open";
      default:             return "illegal set";
    endcase
  endfunction

  function automatic bit chopping(input int set);
    return set == SET_CATHODIC || set == SET_ANODIC;
  endfunction

  function automatic bit presetting(input int set);
    return set == SET_PRESET_CATHODIC || set == SET_PRESET_ANODIC;
  endfunction

  // Monitor state
  int cycle = 0;
  int current_set = SET_ILLEGAL;
  int previous_set = SET_ILLEGAL;
  logic [6:0] current_raw = 7'bx;
  logic [6:0] previous_raw = 7'bx;
  logic reset_seen = 1'b1;
  logic [7:0] code_at_edge = 8'd0;
  logic test_at_edge = 1'b0;
  logic test_before_edge = 1'b0;
  logic [7:0] expected_code = 8'd0;
  logic comply_before = 1'b0;
  int pair_due = -1;  // cycle by whose rising edge a pair of low decisions must have set COMPLY_ERR
  int halves = 0;
  logic last_low = 1'b0;
  logic low_before_last = 1'b0;
  int visits [SETS];
  int comply_cycles = 0;

  always @(negedge rst_n) reset_seen = 1'b1;

  // Follow the comparator's decisions of chopping half-periods, the first of each phase ignored
  // At the rising edge current_set still names the cycle that just ended, at the falling edge this one.
  always @(clk) begin : decisions
    logic low;
    #3;
    low = dut.comp_low;
    if (!rst_n || !chopping(current_set)) begin
      halves = 0;
      last_low = 1'b0;
      low_before_last = 1'b0;
    end else begin
      halves++;
      // A pair is two decisions in a row, or two of the same capacitor's ramps in a row
      if (halves > 1 && low && (last_low || low_before_last) && pair_due < 0) pair_due = cycle + 1;
      low_before_last = last_low;
      last_low = halves > 1 && low;
    end
  end

  // Check the transition of the closed switches from one cycle to the next
  task automatic check_transition();
    logic [6:0] opened, closing;
    int wanted;

    // Open before close
    // A low side released from a pre-set closes at the next falling edge, after S1's gate is off,
    // so it follows by half a cycle what the rising edge opened.
    opened = closed_switches(previous_raw) & ~closed_switches(current_raw);
    closing = ~closed_switches(previous_raw) & closed_switches(current_raw);
    if (presetting(previous_set)) closing[4:3] = 2'b00;
    check(ORDER, !(|opened && |closing),
          $sformatf("expected no switch to close while another opens, saw%s open and%s close (%s to %s)",
                    switch_names(opened), switch_names(closing), set_name(previous_set), set_name(current_set)));

    // Pre-set before chopping, one cycle
    if (chopping(current_set) && previous_set != current_set) begin
      wanted = current_set == SET_CATHODIC ? SET_PRESET_CATHODIC : SET_PRESET_ANODIC;
      check(PRESET, previous_set == wanted, $sformatf("expected %s before %s, saw %s (%s)", set_name(wanted),
                                                      set_name(current_set), set_name(previous_set),
                                                      describe(previous_raw)));
    end
    if (presetting(current_set))
      check(PRESET, previous_set != current_set, $sformatf("expected one %s cycle, saw a second", set_name(current_set)));

    // Phase end: tail, hold, open
    if (chopping(previous_set) && current_set != previous_set) begin
      wanted = previous_set == SET_CATHODIC ? SET_TAIL_CATHODIC : SET_TAIL_ANODIC;
      check(PHASE_END, current_set == wanted, $sformatf("expected %s after %s, saw %s (%s)", set_name(wanted),
                                                        set_name(previous_set), set_name(current_set),
                                                        describe(current_raw)));
    end
    if (previous_set == SET_TAIL_CATHODIC || previous_set == SET_TAIL_ANODIC) begin
      wanted = previous_set == SET_TAIL_CATHODIC ? SET_HOLD_CATHODIC : SET_HOLD_ANODIC;
      check(PHASE_END, current_set == wanted, $sformatf("expected %s after %s, saw %s", set_name(wanted),
                                                        set_name(previous_set), set_name(current_set)));
    end
    if (previous_set == SET_HOLD_CATHODIC || previous_set == SET_HOLD_ANODIC) begin
      wanted = previous_set == SET_HOLD_CATHODIC ? SET_OPEN_CATHODIC : SET_OPEN_ANODIC;
      check(PHASE_END, current_set == wanted, $sformatf("expected %s after %s, saw %s", set_name(wanted),
                                                        set_name(previous_set), set_name(current_set)));
    end
    // A phase whose request goes away in its pre-set ends through the tail as well
    if (current_set == SET_TAIL_CATHODIC || current_set == SET_TAIL_ANODIC) begin
      wanted = current_set == SET_TAIL_CATHODIC ? SET_CATHODIC : SET_ANODIC;
      check(PHASE_END, previous_set == wanted ||
                       previous_set == (wanted == SET_CATHODIC ? SET_PRESET_CATHODIC : SET_PRESET_ANODIC),
            $sformatf("expected %s or its pre-set before %s, saw %s", set_name(wanted), set_name(current_set),
                      set_name(previous_set)));
    end
    if (current_set == SET_HOLD_CATHODIC || current_set == SET_HOLD_ANODIC) begin
      wanted = current_set == SET_HOLD_CATHODIC ? SET_TAIL_CATHODIC : SET_TAIL_ANODIC;
      check(PHASE_END, previous_set == wanted, $sformatf("expected %s before %s, saw %s", set_name(wanted),
                                                         set_name(current_set), set_name(previous_set)));
    end

    // Sink out of N a cycle before the capacitor switches open
    // The pre-set feeds the sink into N through S1 and S3 as chopping does through S1 or S2.
    if (dac_mode(previous_raw) == DAC_N && dac_mode(current_raw) != DAC_N)
      check(PHASE_END, capacitor_mode(current_raw) == CAP_DUMP,
            $sformatf("expected the sink steered to its dump with the capacitor switches still chopping after %s, saw %s (%s)",
                      set_name(previous_set), set_name(current_set), describe(current_raw)));

    // COMPLY_ERR: set by a pair of low decisions, cleared at a pre-set
    if (pair_due == cycle)
      check(COMPLY, comply_err === 1'b1, $sformatf("expected COMPLY_ERR set at the edge after two consecutive low decisions, saw %b",
                                                   comply_err));
    else if (comply_err && !comply_before)
      check(COMPLY, 1'b0, "expected COMPLY_ERR to stay clear without two consecutive low decisions, saw it set");
    if (!comply_err && comply_before)
      check(COMPLY, presetting(current_set) || presetting(previous_set),
            $sformatf("expected COMPLY_ERR cleared only at a pre-set, saw it cleared in %s after %s", set_name(current_set),
                      set_name(previous_set)));
    if (chopping(current_set) && presetting(previous_set))
      check(COMPLY, comply_err === 1'b0, $sformatf("expected COMPLY_ERR cleared by the pre-set, saw %b in the first %s cycle",
                                                   comply_err, set_name(current_set)));
  endtask

  // Sample the outputs each cycle
  always @(posedge clk) begin : monitor
    cycle++;
    code_at_edge = code;
    test_before_edge = test_at_edge;
    test_at_edge = test;
    #(SETTLE);
    previous_raw = current_raw;
    previous_set = current_set;
    current_raw = {dut.controller.hs_stim, dut.controller.hs_ret, dut.controller.ls_stim, dut.controller.ls_ret,
                   dut.controller.sl, dut.controller.chop, dut.controller.preset};
    current_set = legal_set(current_raw);
    check(LEGAL, current_set != SET_ILLEGAL, $sformatf("expected a legal set of closed switches, saw %s", describe(current_raw)));
    if (current_set != SET_ILLEGAL) visits[current_set]++;
    if (comply_err) comply_cycles++;

    // Skip the transition across an asynchronous reset
    if (reset_seen || previous_set == SET_ILLEGAL) pair_due = -1;
    else check_transition();
    if (pair_due >= 0 && pair_due <= cycle) pair_due = -1;
    reset_seen = 1'b0;

    // Code latched when the pulse leaves discharge
    if (previous_set == SET_DISCHARGE && current_set != SET_DISCHARGE)
      expected_code = (test_at_edge && !test_before_edge) ? 8'hff : code_at_edge;
    if (current_set == SET_DISCHARGE)
      check(LATCH, dut.controller.code_on === 8'h00, $sformatf("expected CODE_ON 0 in discharge, saw %0d", dut.controller.code_on));
    else if (current_set != SET_ILLEGAL)
      check(LATCH, dut.controller.code_on === expected_code, $sformatf("expected CODE_ON %0d latched at the pulse start, saw %0d in %s",
                                                                       expected_code, dut.controller.code_on,
                                                                       set_name(current_set)));
    comply_before = comply_err;
  end

  // Scenario steps, each at 30 ns after a rising edge
  task automatic step(input int cycles);
    repeat (cycles) @(posedge clk);
    #(DRIVE);
  endtask

  task automatic hold(input logic [1:0] requested, input int cycles);
    phase = requested;
    step(cycles);
  endtask

  task automatic await_set(input int wanted, input int limit, input string what);
    int waited;
    waited = 0;
    while (current_set != wanted && waited < limit) begin
      step(1);
      waited++;
    end
    check(REQUEST, current_set == wanted, $sformatf("%s: expected %s within %0d cycles, saw %s", what, set_name(wanted),
                                                    limit, set_name(current_set)));
  endtask

  task automatic begin_case(input string what);
    int set;
    $display("  %s", what);
    for (set = 0; set < SETS; set++) visits[set] = 0;
    comply_cycles = 0;
  endtask

  // Longest way back: tail, hold, open, short, SL
  task automatic end_pulse(input string what);
    phase = DISCHARGE;
    await_set(SET_DISCHARGE, 5, {what, ", back to discharge"});
    step(3);
  endtask

  task automatic check_absent(input int group, input int set, input string what);
    check(group, visits[set] == 0, $sformatf("%s: expected no %s, saw %0d cycles of it", what, set_name(set), visits[set]));
  endtask

  // Phase change during the pre-set
  task automatic change_in_preset(input logic [1:0] first, input logic [1:0] second, input int wanted, input string what);
    int preset_set, chopping_set;
    begin_case(what);
    preset_set = first == CATHODIC ? SET_PRESET_CATHODIC : SET_PRESET_ANODIC;
    chopping_set = first == CATHODIC ? SET_CATHODIC : SET_ANODIC;
    phase = first;
    await_set(preset_set, 6, what);
    phase = second;
    step(1);
    check_absent(REQUEST, chopping_set, what);
    await_set(wanted, 8, what);
    step(4);
    end_pulse(what);
  endtask

  // Discharge requested in a given set of a biphasic pulse
  task automatic discharge_from(input int wanted, input int after);
    int i;
    string what;
    what = $sformatf("discharge requested in %s", set_name(wanted));
    begin_case(what);
    for (i = 0; i < 40; i++) begin
      if (i >= after && current_set == wanted) break;
      phase = i < 12 ? CATHODIC : i < 16 ? INTERPHASE : i < 28 ? ANODIC : INTERPHASE;
      step(1);
    end
    check(REQUEST, current_set == wanted, $sformatf("%s: expected to reach %s, saw %s", what, set_name(wanted),
                                                    set_name(current_set)));
    end_pulse(what);
  endtask

  // Electrode test from discharge, one set a cycle from the sampled TEST edge
  int trace [100];
  logic trace_open [100];
  logic trace_done [100];
  logic [7:0] trace_code [100];
  int trace_length;

  task automatic run_test(input string what);
    int i;
    begin_case(what);
    test = 1'b1;
    step(1);
    trace_length = 0;
    for (i = 0; i < 100; i++) begin
      trace[i] = current_set;
      trace_open[i] = test_open;
      trace_done[i] = test_done;
      trace_code[i] = dut.controller.code_on;
      trace_length = i + 1;
      if (test_done && current_set == SET_DISCHARGE) break;
      step(1);
    end
    test = 1'b0;
    step(2);
  endtask

  function automatic int count_in_trace(input int set);
    int i, count;
    count = 0;
    for (i = 0; i < trace_length; i++) if (trace[i] == set) count++;
    return count;
  endfunction

  function automatic int off_code_in_trace(input int set, input logic [7:0] wanted);
    int i, count;
    count = 0;
    for (i = 0; i < trace_length; i++) if (trace[i] == set && trace_code[i] !== wanted) count++;
    return count;
  endfunction

  function automatic int first_in_trace(input int set);
    int i;
    for (i = 0; i < trace_length; i++) if (trace[i] == set) return i;
    return -1;
  endfunction

  // Reset in a given set, then a whole pulse
  task automatic reset_in(input int wanted, input bit in_test, input string what);
    int i;
    logic [6:0] raw;
    begin_case(what);
    if (in_test) test = 1'b1;
    for (i = 0; i < 40; i++) begin
      if (current_set == wanted) break;
      if (!in_test) phase = i < 12 ? CATHODIC : i < 16 ? INTERPHASE : ANODIC;
      step(1);
    end
    check(RESET, current_set == wanted, $sformatf("%s: expected to reach %s, saw %s", what, set_name(wanted),
                                                  set_name(current_set)));
    #10;
    rst_n = 1'b0;
    #1;
    raw = {dut.controller.hs_stim, dut.controller.hs_ret, dut.controller.ls_stim, dut.controller.ls_ret,
           dut.controller.sl, dut.controller.chop, dut.controller.preset};
    check(RESET, legal_set(raw) == SET_DISCHARGE && dut.controller.code_on === 8'h00,
          $sformatf("%s: expected discharge and CODE_ON 0 1 ns after RST_N fell, saw %s, CODE_ON %0d", what, describe(raw),
                    dut.controller.code_on));
    check(RESET, {comply_err, test_done, test_open} === 3'b000,
          $sformatf("%s: expected COMPLY_ERR, TEST_DONE, TEST_OPEN 000 1 ns after RST_N fell, saw %b", what,
                    {comply_err, test_done, test_open}));
    phase = DISCHARGE;
    test = 1'b0;
    step(3);
    #10;
    rst_n = 1'b1;
    step(2);
    check(RESET, current_set == SET_DISCHARGE, $sformatf("%s: expected discharge after the release, saw %s", what,
                                                         set_name(current_set)));

    // Run a new pulse
    begin_case({what, ": new pulse"});
    phase = CATHODIC;
    await_set(SET_CATHODIC, 6, {what, ": new pulse"});
    hold(CATHODIC, 5);
    hold(INTERPHASE, 3);
    phase = ANODIC;
    await_set(SET_ANODIC, 8, {what, ": new pulse"});
    hold(ANODIC, 5);
    end_pulse({what, ": new pulse"});
    check(RESET, visits[SET_PRESET_CATHODIC] == 1 && visits[SET_CATHODIC] >= 5 && visits[SET_PRESET_ANODIC] == 1 &&
          visits[SET_ANODIC] >= 5, $sformatf("%s: expected one pre-set and chopping in each phase of the new pulse, saw %0d, %0d, %0d, %0d cycles",
                                             what, visits[SET_PRESET_CATHODIC], visits[SET_CATHODIC],
                                             visits[SET_PRESET_ANODIC], visits[SET_ANODIC]));
  endtask

  // Give up on a hung run
  initial begin
    #(TIME_LIMIT);
    check(REQUEST, 1'b0, "expected the bench to finish, saw it still running");
    $display("failures = %0d", failures);
    $finish;
  end

  integer seed = 20;
  integer lows;
  int i, flagged, done_at, discharged_at, length;

  initial begin
    #230 rst_n = 1'b1;
    step(3);

    // Phase orders
    $display("== phase orders");
    begin_case("cathodic, interphase, anodic in order");
    phase = CATHODIC;
    await_set(SET_CATHODIC, 6, "cathodic from discharge");
    hold(CATHODIC, 15);
    phase = INTERPHASE;
    await_set(SET_INTERPHASE, 6, "interphase after cathodic");
    hold(INTERPHASE, 4);
    phase = ANODIC;
    await_set(SET_ANODIC, 6, "anodic after interphase");
    hold(ANODIC, 15);
    end_pulse("biphasic pulse");

    begin_case("discharge straight to anodic");
    phase = ANODIC;
    await_set(SET_ANODIC, 8, "anodic from discharge");
    hold(ANODIC, 10);
    end_pulse("anodic alone");

    begin_case("cathodic straight to anodic");
    phase = CATHODIC;
    await_set(SET_CATHODIC, 6, "cathodic from discharge");
    hold(CATHODIC, 10);
    phase = ANODIC;
    await_set(SET_ANODIC, 10, "anodic after cathodic");
    hold(ANODIC, 10);
    end_pulse("cathodic then anodic");

    begin_case("anodic straight to cathodic");
    phase = ANODIC;
    await_set(SET_ANODIC, 8, "anodic from discharge");
    hold(ANODIC, 10);
    phase = CATHODIC;
    await_set(SET_CATHODIC, 10, "cathodic after anodic");
    hold(CATHODIC, 10);
    end_pulse("anodic then cathodic");

    begin_case("interphase from discharge");
    hold(INTERPHASE, 12);
    check(REQUEST, current_set == SET_INTERPHASE, $sformatf("interphase from discharge: expected interphase, saw %s",
                                                            set_name(current_set)));
    check_absent(REQUEST, SET_PRESET_CATHODIC, "interphase from discharge");
    check_absent(REQUEST, SET_PRESET_ANODIC, "interphase from discharge");
    phase = CATHODIC;
    await_set(SET_CATHODIC, 3, "cathodic from an armed interphase");
    hold(CATHODIC, 5);
    end_pulse("interphase then cathodic");

    begin_case("cathodic for one cycle, then anodic, while arming");
    hold(CATHODIC, 1);
    phase = ANODIC;
    await_set(SET_ANODIC, 8, "anodic while arming");
    check_absent(REQUEST, SET_PRESET_CATHODIC, "cathodic then anodic while arming");
    hold(ANODIC, 5);
    end_pulse("anodic while arming");

    begin_case("cathodic for two cycles, then anodic, while arming");
    hold(CATHODIC, 2);
    phase = ANODIC;
    await_set(SET_ANODIC, 8, "anodic while arming");
    check_absent(REQUEST, SET_PRESET_CATHODIC, "cathodic then anodic while arming");
    hold(ANODIC, 5);
    end_pulse("anodic while arming");

    begin_case("anodic for one cycle, then cathodic, while arming");
    hold(ANODIC, 1);
    phase = CATHODIC;
    await_set(SET_CATHODIC, 8, "cathodic while arming");
    check_absent(REQUEST, SET_PRESET_ANODIC, "anodic then cathodic while arming");
    hold(CATHODIC, 5);
    end_pulse("cathodic while arming");

    begin_case("cathodic for one cycle, then discharge, while arming");
    hold(CATHODIC, 1);
    phase = DISCHARGE;
    await_set(SET_DISCHARGE, 3, "discharge while arming");
    check_absent(REQUEST, SET_PRESET_CATHODIC, "cathodic then discharge while arming");
    step(3);

    begin_case("cathodic for one cycle, then interphase, while arming");
    hold(CATHODIC, 1);
    hold(INTERPHASE, 8);
    check(REQUEST, current_set == SET_INTERPHASE, $sformatf("interphase while arming: expected interphase, saw %s",
                                                            set_name(current_set)));
    check_absent(REQUEST, SET_PRESET_CATHODIC, "cathodic then interphase while arming");
    end_pulse("interphase while arming");

    change_in_preset(CATHODIC, INTERPHASE, SET_INTERPHASE, "interphase requested in the cathodic pre-set");
    change_in_preset(CATHODIC, ANODIC, SET_ANODIC, "anodic requested in the cathodic pre-set");
    change_in_preset(CATHODIC, DISCHARGE, SET_DISCHARGE, "discharge requested in the cathodic pre-set");
    change_in_preset(ANODIC, INTERPHASE, SET_INTERPHASE, "interphase requested in the anodic pre-set");
    change_in_preset(ANODIC, CATHODIC, SET_CATHODIC, "cathodic requested in the anodic pre-set");

    discharge_from(SET_INTERPHASE, 0);
    discharge_from(SET_CATHODIC, 0);
    discharge_from(SET_TAIL_CATHODIC, 0);
    discharge_from(SET_HOLD_CATHODIC, 0);
    discharge_from(SET_OPEN_CATHODIC, 0);
    discharge_from(SET_INTERPHASE, 5);
    discharge_from(SET_GAP, 0);
    discharge_from(SET_PRESET_ANODIC, 0);
    discharge_from(SET_ANODIC, 0);
    discharge_from(SET_TAIL_ANODIC, 0);
    discharge_from(SET_HOLD_ANODIC, 0);
    discharge_from(SET_OPEN_ANODIC, 0);

    // Random orders and codes, seeded
    begin_case("random requests and codes, 400 cycles");
    i = 0;
    while (i < 400) begin
      phase = $unsigned($random(seed)) % 4;
      code = $random(seed);
      length = 1 + $unsigned($random(seed)) % 6;
      step(length);
      i += length;
    end
    end_pulse("random requests");

    // Code latch
    $display("== code latch (R10)");
    begin_case("code changed while arming, chopping and in the interphase");
    code = 8'd100;
    hold(CATHODIC, 1);
    code = 8'd3;
    await_set(SET_CATHODIC, 6, "cathodic");
    code = 8'd50;
    hold(CATHODIC, 5);
    check(LATCH, dut.controller.code_on === 8'd100, $sformatf("expected CODE_ON 100 in the cathodic phase, saw %0d",
                                                              dut.controller.code_on));
    code = 8'd200;
    hold(INTERPHASE, 5);
    check(LATCH, dut.controller.code_on === 8'd100, $sformatf("expected CODE_ON 100 in the interphase, saw %0d",
                                                              dut.controller.code_on));
    phase = ANODIC;
    await_set(SET_ANODIC, 6, "anodic");
    code = 8'd7;
    hold(ANODIC, 5);
    check(LATCH, dut.controller.code_on === 8'd100, $sformatf("expected CODE_ON 100 in the anodic phase, saw %0d",
                                                              dut.controller.code_on));
    end_pulse("code changes");
    check(LATCH, dut.controller.code_on === 8'd0, $sformatf("expected CODE_ON 0 back in discharge, saw %0d",
                                                            dut.controller.code_on));

    begin_case("code changed with the request, next pulse");
    code = 8'd33;
    phase = CATHODIC;
    await_set(SET_CATHODIC, 6, "cathodic");
    check(LATCH, dut.controller.code_on === 8'd33, $sformatf("expected CODE_ON 33 from the code sampled with the request, saw %0d",
                                                             dut.controller.code_on));
    code = 8'd1;
    hold(CATHODIC, 4);
    end_pulse("code with the request");
    code = 8'd200;

    // Pre-set and phase end, counted by the monitor in every case
    $display("== pre-set (R12) and phase end (R13): checked every cycle by the monitor");

    // Both half-periods
    $display("== both half-periods (R16)");
    begin_case("C2 alone too small, 5 pF");
    dut.c2 = 5e-12;
    lows = dut.low_decisions;
    phase = CATHODIC;
    await_set(SET_CATHODIC, 6, "cathodic with C2 at 5 pF");
    hold(CATHODIC, 20);
    check(HALVES, dut.low_decisions > lows, $sformatf("expected low decisions on C2's ramps, saw %0d", dut.low_decisions - lows));
    check(HALVES, comply_err === 1'b1, $sformatf("expected COMPLY_ERR set with C2 at 5 pF after 20 cathodic cycles, saw %b", comply_err));
    hold(INTERPHASE, 4);
    phase = ANODIC;
    await_set(SET_ANODIC, 6, "anodic with C2 at 5 pF");
    hold(ANODIC, 20);
    check(HALVES, comply_err === 1'b1, $sformatf("expected COMPLY_ERR set with C2 at 5 pF after 20 anodic cycles, saw %b", comply_err));
    end_pulse("C2 at 5 pF");
    dut.c2 = 100e-12;

    begin_case("C1 alone too small, 5 pF");
    dut.c1 = 5e-12;
    lows = dut.low_decisions;
    phase = CATHODIC;
    await_set(SET_CATHODIC, 6, "cathodic with C1 at 5 pF");
    hold(CATHODIC, 20);
    check(HALVES, dut.low_decisions > lows, $sformatf("expected low decisions on C1's ramps, saw %0d", dut.low_decisions - lows));
    check(HALVES, comply_err === 1'b1, $sformatf("expected COMPLY_ERR set with C1 at 5 pF after 20 cathodic cycles, saw %b", comply_err));
    hold(INTERPHASE, 4);
    phase = ANODIC;
    await_set(SET_ANODIC, 6, "anodic with C1 at 5 pF");
    hold(ANODIC, 20);
    check(HALVES, comply_err === 1'b1, $sformatf("expected COMPLY_ERR set with C1 at 5 pF after 20 anodic cycles, saw %b", comply_err));
    end_pulse("C1 at 5 pF");
    dut.c1 = 100e-12;

    begin_case("both at 100 pF on 1 kOhm");
    lows = dut.low_decisions;
    phase = CATHODIC;
    await_set(SET_CATHODIC, 6, "cathodic, nominal");
    comply_cycles = 0;
    hold(CATHODIC, 20);
    hold(INTERPHASE, 4);
    phase = ANODIC;
    await_set(SET_ANODIC, 6, "anodic, nominal");
    hold(ANODIC, 20);
    end_pulse("nominal");
    check(HALVES, comply_cycles == 0 && dut.low_decisions == lows,
          $sformatf("expected COMPLY_ERR clear and no low decision on the nominal pulse, saw %0d cycles set and %0d low decisions",
                    comply_cycles, dut.low_decisions - lows));

    // COMPLY_ERR set and cleared
    $display("== COMPLY_ERR set and cleared");
    begin_case("load raised to 5 kOhm in the cathodic phase");
    phase = CATHODIC;
    await_set(SET_CATHODIC, 6, "cathodic");
    hold(CATHODIC, 8);
    check(COMPLY, comply_err === 1'b0, $sformatf("expected COMPLY_ERR clear before the load step, saw %b", comply_err));
    dut.r_load = 5e3;
    for (i = 0; i < 4 && !comply_err; i++) step(1);
    check(COMPLY, comply_err === 1'b1, $sformatf("expected COMPLY_ERR set within 4 cycles of the load step, saw %b", comply_err));
    hold(CATHODIC, 3);
    dut.r_load = 1e3;
    phase = INTERPHASE;
    comply_cycles = 0;
    for (i = 0; i < 8; i++) step(1);
    check(COMPLY, comply_cycles == 8, $sformatf("expected COMPLY_ERR held through the phase end and interphase, saw it set %0d of 8 cycles",
                                               comply_cycles));
    phase = ANODIC;
    flagged = 0;
    step(1);
    for (i = 0; i < 8 && current_set != SET_PRESET_ANODIC; i++) begin
      if (comply_err) flagged++;
      step(1);
    end
    check(COMPLY, flagged == i && current_set == SET_PRESET_ANODIC,
          $sformatf("expected COMPLY_ERR held until the anodic pre-set, saw it set %0d of %0d cycles, then %s", flagged, i,
                    set_name(current_set)));
    await_set(SET_ANODIC, 2, "anodic after the pre-set");
    check(COMPLY, comply_err === 1'b0, $sformatf("expected COMPLY_ERR cleared by the first anodic cycle, saw %b", comply_err));
    comply_cycles = 0;
    hold(ANODIC, 10);
    check(COMPLY, comply_cycles == 0, $sformatf("expected COMPLY_ERR clear in the nominal anodic phase, saw %0d cycles set", comply_cycles));
    end_pulse("load step in cathodic");

    // Load open only for the first chopping cycle, whose first decision is ignored
    begin_case("load open for the first chopping cycle only");
    phase = CATHODIC;
    await_set(SET_PRESET_CATHODIC, 6, "cathodic pre-set");
    dut.r_load = 100e3;
    lows = dut.low_decisions;
    step(2);
    dut.r_load = 1e3;
    check(COMPLY, dut.low_decisions - lows == 2, $sformatf("expected the first two chopping half-periods low, saw %0d low decisions",
                                                          dut.low_decisions - lows));
    hold(CATHODIC, 6);
    check(COMPLY, comply_err === 1'b0, $sformatf("expected COMPLY_ERR clear with only the first chopping cycle low, saw %b",
                                                 comply_err));
    end_pulse("first cycle open");

    begin_case("load raised in the anodic phase, held through discharge");
    phase = CATHODIC;
    await_set(SET_CATHODIC, 6, "cathodic");
    hold(CATHODIC, 10);
    hold(INTERPHASE, 3);
    phase = ANODIC;
    await_set(SET_ANODIC, 6, "anodic");
    hold(ANODIC, 5);
    dut.r_load = 5e3;
    for (i = 0; i < 4 && !comply_err; i++) step(1);
    check(COMPLY, comply_err === 1'b1, $sformatf("expected COMPLY_ERR set within 4 cycles of the anodic load step, saw %b", comply_err));
    dut.r_load = 1e3;
    end_pulse("load step in anodic");
    comply_cycles = 0;
    step(5);
    check(COMPLY, comply_cycles == 5, $sformatf("expected COMPLY_ERR held in discharge, saw it set %0d of 5 cycles", comply_cycles));
    phase = CATHODIC;
    await_set(SET_CATHODIC, 6, "cathodic of the next pulse");
    check(COMPLY, comply_err === 1'b0, $sformatf("expected COMPLY_ERR cleared by the next cathodic pre-set, saw %b", comply_err));
    hold(CATHODIC, 5);
    end_pulse("next pulse");

    // Test sequence
    $display("== test sequence");
    code = 8'd17;
    run_test("test on the nominal 1 kOhm load");
    check(TEST, trace[0] == SET_INTERPHASE && trace[1] == SET_INTERPHASE && trace[2] == SET_PRESET_CATHODIC,
          $sformatf("nominal test: expected two arming cycles into the dump, then the cathodic pre-set, saw %s, %s, %s",
                    set_name(trace[0]), set_name(trace[1]), set_name(trace[2])));
    check(TEST, count_in_trace(SET_CATHODIC) == 8 && count_in_trace(SET_ANODIC) == 8,
          $sformatf("nominal test: expected 8 cathodic and 8 anodic chopping cycles, saw %0d and %0d",
                    count_in_trace(SET_CATHODIC), count_in_trace(SET_ANODIC)));
    check(TEST, count_in_trace(SET_PRESET_ANODIC) == 1 && first_in_trace(SET_PRESET_ANODIC) > first_in_trace(SET_CATHODIC),
          $sformatf("nominal test: expected one anodic pre-set after the cathodic burst, saw %0d, at cycle %0d against %0d",
                    count_in_trace(SET_PRESET_ANODIC), first_in_trace(SET_PRESET_ANODIC), first_in_trace(SET_CATHODIC)));
    check(TEST, off_code_in_trace(SET_CATHODIC, 8'hff) == 0 && off_code_in_trace(SET_ANODIC, 8'hff) == 0,
          $sformatf("nominal test: expected CODE_ON 255 in both bursts with CODE at 17, saw %0d and %0d cycles at another code",
                    off_code_in_trace(SET_CATHODIC, 8'hff), off_code_in_trace(SET_ANODIC, 8'hff)));
    flagged = 0;
    for (i = 0; i < trace_length; i++) if (trace_open[i]) flagged++;
    check(TEST, flagged == 0, $sformatf("nominal test: expected TEST_OPEN low throughout, saw it high %0d cycles", flagged));
    discharged_at = -1;
    for (i = first_in_trace(SET_ANODIC); i >= 0 && i < trace_length; i++)
      if (trace[i] == SET_DISCHARGE && discharged_at < 0) discharged_at = i;
    done_at = -1;
    for (i = 0; i < trace_length; i++) if (trace_done[i] && done_at < 0) done_at = i;
    check(TEST, discharged_at > 0 && done_at >= discharged_at && done_at <= discharged_at + 1,
          $sformatf("nominal test: expected TEST_DONE set on returning to discharge (cycle %0d), saw it at cycle %0d",
                    discharged_at, done_at));
    check(TEST, test_done === 1'b1 && test_open === 1'b0,
          $sformatf("nominal test: expected TEST_DONE 1 and TEST_OPEN 0 after the test, saw %b and %b", test_done, test_open));

    dut.r_load = 100e3;
    run_test("test on an open electrode, 100 kOhm");
    check(TEST, !trace_done[0], "open test: expected TEST_DONE cleared at the test start, saw it set");
    flagged = -1;
    for (i = 0; i < trace_length; i++) if (trace_open[i] && flagged < 0) flagged = i;
    check(TEST, flagged >= 0 && flagged <= 10, $sformatf("open test: expected TEST_OPEN within 10 cycles of the sampled TEST edge, saw it after %0d",
                                                         flagged));
    $display("  open flagged %0d cycles after the sampled TEST edge", flagged);
    check(TEST, count_in_trace(SET_PRESET_ANODIC) == 0 && count_in_trace(SET_ANODIC) == 0,
          $sformatf("open test: expected no anodic burst after the flag, saw %0d anodic cycles", count_in_trace(SET_ANODIC)));
    check(TEST, test_done === 1'b1 && test_open === 1'b1 && current_set == SET_DISCHARGE,
          $sformatf("open test: expected TEST_DONE and TEST_OPEN set in discharge after the test, saw %b, %b in %s", test_done,
                    test_open, set_name(current_set)));
    dut.r_load = 1e3;

    run_test("test on the nominal load after an open");
    check(TEST, !trace_open[0] && !trace_done[0],
          $sformatf("repeated test: expected TEST_OPEN and TEST_DONE cleared at the test start, saw %b and %b", trace_open[0],
                    trace_done[0]));
    check(TEST, test_done === 1'b1 && test_open === 1'b0,
          $sformatf("repeated test: expected TEST_DONE 1 and TEST_OPEN 0, saw %b and %b", test_done, test_open));

    begin_case("TEST raised inside a pulse");
    phase = CATHODIC;
    await_set(SET_CATHODIC, 6, "cathodic");
    test = 1'b1;
    hold(CATHODIC, 4);
    end_pulse("TEST inside a pulse");
    begin_case("TEST still high back in discharge");
    step(6);
    check(TEST, visits[SET_DISCHARGE] == 6 && test_done === 1'b1,
          $sformatf("TEST inside a pulse: expected 6 discharge cycles after the pulse and TEST_DONE held, saw %0d and %b",
                    visits[SET_DISCHARGE], test_done));
    test = 1'b0;
    step(2);
    code = 8'd200;

    // Reset in the middle of a pulse
    $display("== reset in the middle of a pulse");
    reset_in(SET_CATHODIC, 1'b0, "reset in cathodic chopping");
    reset_in(SET_TAIL_CATHODIC, 1'b0, "reset in the cathodic tail");
    reset_in(SET_PRESET_ANODIC, 1'b0, "reset in the anodic pre-set");
    reset_in(SET_ANODIC, 1'b0, "reset in anodic chopping");
    reset_in(SET_ANODIC, 1'b1, "reset in the test's anodic burst");

    // Report
    $display("== summary");
    for (i = 0; i < GROUPS; i++) $display("  %-26s %6d checks, %0d failed", group_name(i), checks[i], failed[i]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

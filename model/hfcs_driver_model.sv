// Electrode driver, real-number model
`timescale 1ns / 1ps

module hfcs_driver_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] phase,
    input  logic [7:0] code,
    input  logic       test,
    output logic       comply_err,
    output logic       test_done,
    output logic       test_open
);

  // Block figures, typical until a parameter file is read
  real vdd = 3.6;
  real lsb = 3.922e-6;          // sink current per code step at N = n_reference
  real n_reference = 1.2;
  real sink_slope = 0.01;       // relative sink change per volt of N
  real n_knee = 0.5;            // N where the sink leaves saturation
  real r_high = 25.0;
  real r_low = 30.0;
  real r_s1 = 35.0;
  real r_s2 = 35.0;
  real r_s3 = 40.0;
  real r_s4 = 40.0;
  real r_short = 100.0;         // electrode short SL
  real c1 = 100e-12;
  real c2 = 100e-12;
  real c_n = 2e-12;             // N's capacitance to ground, the sink's and the bridge's
  real n_trip = 0.9;            // comparator decision level on N

  // Electrode
  real r_load = 1e3;
  real c_load = 1e-6;

  // State: electrode capacitor (load side minus E_STIM) and blocking capacitors (X minus P)
  real v_electrode = 0.0;
  real v_c1 = 0.0;
  real v_c2 = 0.0;
  real v_n = 0.0;
  real i_load = 0.0;
  real last_edge = 0.0;

  // Records for the benches
  real charge_cathodic = 0.0;
  real charge_anodic = 0.0;
  real time_cathodic = 0.0;
  real time_anodic = 0.0;
  real n_lowest = 1e9;
  real swing_largest = 0.0;
  integer low_decisions = 0;
  integer ended_capacitor = 0;  // capacitor whose charging half-period closed at the last edge, 0 for none

  // Electrode pins, and X against the lower pin while the low side is open
  // X is taken at VDD whenever the low side is open, as the hold puts it there.
  real v_stim = 0.0;
  real v_ret = 0.0;
  real hold_x_pin = 0.0;
  integer hold_intervals = 0;

  // Controller in the loop
  logic [7:0] code_on;
  logic hs_stim, hs_ret, ls_stim, ls_ret, sl, chop, preset;
  logic comp_low = 1'b0;

  drv_ctrl controller (
      .clk(clk), .rst_n(rst_n), .phase(phase), .code(code), .test(test), .comp_low(comp_low),
      .code_on(code_on), .hs_stim(hs_stim), .hs_ret(hs_ret), .ls_stim(ls_stim), .ls_ret(ls_ret), .sl(sl),
      .chop(chop), .preset(preset), .comply_err(comply_err), .test_done(test_done), .test_open(test_open)
  );

  // Bridge configuration of the coming half-period
  typedef enum logic [2:0] {SHORTED, FLOATING, CATHODIC_C1, CATHODIC_C2, ANODIC_C1, ANODIC_C2,
                            ELECTRODE_SHORT} mode_t;
  mode_t mode = ELECTRODE_SHORT;
  logic conducting = 1'b0;
  logic cathodic = 1'b0;
  logic first_capacitor = 1'b0;
  logic stim_high = 1'b0;
  logic ret_high = 1'b1;
  logic short_closed = 1'b1;
  logic low_side_open = 1'b1;

  // Read block figures from +params=FILE, one "name value" a line
  initial begin : read_parameters
    string path, name;
    integer file, count, loaded;
    real value;
    if ($value$plusargs("params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "model: cannot open %s", path);
      loaded = 0;
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %f\n", name, value);
        if (count == 2) begin
          if (name == "vdd") vdd = value;
          else if (name == "lsb") lsb = value;
          else if (name == "n_reference") n_reference = value;
          else if (name == "sink_slope") sink_slope = value;
          else if (name == "n_knee") n_knee = value;
          else if (name == "r_high") r_high = value;
          else if (name == "r_low") r_low = value;
          else if (name == "r_s1") r_s1 = value;
          else if (name == "r_s2") r_s2 = value;
          else if (name == "r_s3") r_s3 = value;
          else if (name == "r_s4") r_s4 = value;
          else if (name == "r_short") r_short = value;
          else if (name == "c1") c1 = value;
          else if (name == "c2") c2 = value;
          else if (name == "c_n") c_n = value;
          else if (name == "n_trip") n_trip = value;
          else $fatal(1, "model: unknown parameter %s", name);
          loaded = loaded + 1;
        end else if (count > 0) $fatal(1, "model: unreadable line in %s", path);
      end
      $fclose(file);
      $display("parameters_read = %0d", loaded);
    end
  end

  // Sink current against N: linear in saturation, square law below the knee
  function automatic real sink(input real setting, input real n);
    real share;
    if (n >= n_knee) sink = setting * (1.0 + sink_slope * (n - n_reference));
    else if (n <= 0.0) sink = 0.0;
    else begin
      share = n / n_knee;
      sink = setting * (1.0 + sink_slope * (n_knee - n_reference)) * share * (2.0 - share);
    end
  endfunction

  // Solve one conducting half-period: N = headroom - I * resistance, with the ramps taken at mid-period
  // Above the knee the sink is linear in N, so the current has a closed form. Below it, bisect.
  function automatic real half_period_current(input real setting, input real headroom, input real resistance);
    real low, high, middle;
    real linear;
    linear = setting * (1.0 + sink_slope * (headroom - n_reference)) / (1.0 + setting * sink_slope * resistance);
    if (headroom - linear * resistance >= n_knee) return linear;
    low = 0.0;
    high = setting * 2.0;
    repeat (40) begin
      middle = 0.5 * (low + high);
      if (sink(setting, headroom - middle * resistance) > middle) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Place both pins from the high side, the electrode's charge and the load current
  // Without a current through the sink the pins differ by the electrode voltage, less what the electrode
  // short drops across the load. With neither high side closed the pins float, so their mean is kept.
  task automatic place_pins(input real current);
    real difference, middle;
    if (conducting) begin
      if (cathodic) begin
        v_ret = vdd - current * r_high;
        v_stim = v_ret - current * r_load - v_electrode;
      end else begin
        v_stim = vdd - current * r_high;
        v_ret = v_stim - current * r_load + v_electrode;
      end
      return;
    end
    difference = short_closed ? v_electrode * r_short / (r_short + r_load) : v_electrode;
    if (ret_high) middle = vdd - 0.5 * difference;
    else if (stim_high) middle = vdd + 0.5 * difference;
    else middle = 0.5 * (v_stim + v_ret);
    v_ret = middle + 0.5 * difference;
    v_stim = middle - 0.5 * difference;
  endtask

  // Record X against the lower pin in the hold
  task automatic record_hold();
    real lower;
    if (!low_side_open) return;
    lower = (v_stim < v_ret) ? v_stim : v_ret;
    if (hold_intervals == 0 || vdd - lower > hold_x_pin) hold_x_pin = vdd - lower;
  endtask

  // Advance the state over one interval in the held configuration
  task automatic advance(input real span);
    real setting, capacitor, r_conduct, r_idle, headroom, resistance, current, path, ramp, n_end, sign;
    setting = code_on * lsb;
    current = 0.0;
    ended_capacitor = 0;

    // The electrode short only lowers the pins' difference, so the interval's start and end bound it.
    place_pins(0.0);
    record_hold();
    if (low_side_open) hold_intervals = hold_intervals + 1;

    case (mode)
      CATHODIC_C1, CATHODIC_C2, ANODIC_C1, ANODIC_C2: begin
        capacitor = first_capacitor ? c1 : c2;
        r_conduct = first_capacitor ? r_s1 : r_s2;
        r_idle = first_capacitor ? r_s4 : r_s3;
        sign = cathodic ? 1.0 : -1.0;
        headroom = vdd - sign * v_electrode - (first_capacitor ? v_c1 : v_c2);
        ramp = span / capacitor + span / c_load;
        resistance = r_high + r_load + r_low + r_conduct + 0.5 * ramp;
        current = half_period_current(setting, headroom, resistance);
        // N's capacitance follows the ramp and gives part of the sink current, so the path carries
        // current / (1 + c_n * ramp / span) as the half-period ends. It takes the same charge back when
        // N steps up at the half-period's start, so the half-period's charge stays current * span.
        path = current / (1.0 + c_n * ramp / span);
        n_end = headroom - path * (r_high + r_load + r_low + r_conduct) - current * ramp;
        v_electrode = v_electrode + sign * current * span / c_load;
        if (first_capacitor) begin
          v_c1 = v_c1 + current * span / c1;
          v_c2 = v_c2 * $exp(-span / (r_idle * c2));
        end else begin
          v_c2 = v_c2 + current * span / c2;
          v_c1 = v_c1 * $exp(-span / (r_idle * c1));
        end
        v_n = n_end;
        ended_capacitor = first_capacitor ? 1 : 2;
        if (n_end < n_lowest) n_lowest = n_end;
        if (cathodic) begin
          charge_cathodic = charge_cathodic + current * span;
          time_cathodic = time_cathodic + span;
        end else begin
          charge_anodic = charge_anodic + current * span;
          time_anodic = time_anodic + span;
        end
      end
      SHORTED: begin
        v_c1 = v_c1 * $exp(-span / (r_s3 * c1));
        v_c2 = v_c2 * $exp(-span / (r_s4 * c2));
        v_n = vdd;
      end
      ELECTRODE_SHORT: begin
        v_electrode = v_electrode * $exp(-span / ((r_load + r_short) * c_load));
        v_c1 = v_c1 * $exp(-span / (r_s3 * c1));
        v_c2 = v_c2 * $exp(-span / (r_s4 * c2));
        v_n = vdd;
      end
      default: v_n = vdd;
    endcase
    i_load = !conducting ? 0.0 : cathodic ? current : -current;
    place_pins(current);
    record_hold();
    if (v_c1 > swing_largest) swing_largest = v_c1;
    if (v_c2 > swing_largest) swing_largest = v_c2;
  endtask

  // Map the controller's outputs and the clock level to a bridge configuration
  // Phase 1 (CLK high) charges C1 through S1 and shorts C2, phase 2 the other way round.
  function automatic mode_t configuration(input logic clock_high);
    logic low_side;
    low_side = ls_stim || ls_ret;
    if (sl) return ELECTRODE_SHORT;
    if (!low_side) begin
      if (chop || preset) return FLOATING;
      return SHORTED;
    end
    if (chop && !preset && code_on != 0) begin
      if (ls_stim && clock_high) return CATHODIC_C1;
      if (ls_stim) return CATHODIC_C2;
      if (clock_high) return ANODIC_C1;
      return ANODIC_C2;
    end
    // The tail, the step that opens the low side and the pre-set leave S2 alone on N, so no capacitor moves.
    return FLOATING;
  endfunction

  // Solve each half-period at its closing edge, then decide on N and take the next configuration
  // The decision reaches COMP_LOW 2 ns after the edge, as the latch's output does, so the controller
  // reads at each edge the decision of the edge before.
  always @(posedge clk or negedge clk) begin : half_periods
    real now;
    logic decision;
    now = $realtime * 1e-9;
    advance(now - last_edge);
    last_edge = now;
    decision = conducting && (v_n < n_trip);
    if (decision) low_decisions = low_decisions + 1;
    comp_low <= #2 decision;

    // Let the controller's registers settle before reading them
    #0.001;
    mode = configuration(clk);
    conducting = (mode == CATHODIC_C1) || (mode == CATHODIC_C2) || (mode == ANODIC_C1) || (mode == ANODIC_C2);
    cathodic = (mode == CATHODIC_C1) || (mode == CATHODIC_C2);
    first_capacitor = (mode == CATHODIC_C1) || (mode == ANODIC_C1);
    stim_high = hs_stim;
    ret_high = hs_ret;
    short_closed = sl;
    low_side_open = !(ls_stim || ls_ret);
  end

endmodule

// Model runs: 100-pulse drift and the short window of the transistor run
`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD = 100.0;
  localparam real PULSE_PERIOD = 50.0e6;
  localparam real CATHODIC = 150.0e3;
  localparam real INTERPHASE = 2.0e3;
  localparam real ANODIC = 150.0e3;
  localparam int PULSES = 100;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic rst_n = 1'b0;
  logic [1:0] phase = 2'b00;
  logic [7:0] code = 8'd255;
  logic test = 1'b0;
  wire comply_err, test_done, test_open;

  hfcs_driver_model dut (.*);

  // Bench clock, first rising edge at 50 ns as in the transistor rig
  initial begin
    #(PERIOD / 2);
    forever begin
      if (clock_on) clk = !clk;
      #(PERIOD / 2);
    end
  end

  // Hold the clock low in the gaps between pulses
  // The controller rests in discharge there, and the model solves the whole gap at the next edge.
  task automatic wait_gap(input real resume);
    @(negedge clk);
    clock_on = 1'b0;
    #(resume - $realtime);
    clock_on = 1'b1;
    @(posedge clk);
  endtask

  task automatic request(input logic [1:0] requested, input real span);
    phase = requested;
    #(span);
  endtask

  real before_first, before_last, charge_start, charge_end, span_start;
  integer pulse, flags, ends;
  string scenario;

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "model_tb: no +scenario");
    #200 rst_n = 1'b1;

    if (scenario == "window") begin
      // Short cathodic run, as the transistor deck: armed in interphase, then cathodic
      #(520 - $realtime);
      request(2'b11, 500.0);
      phase = 2'b01;
      #(2050 - $realtime + 0.01);
      charge_start = dut.charge_cathodic;

      // Write N and the swing at the end of each of the window's 20 half-periods
      ends = $fopen("model_ends.txt", "w");
      if (ends == 0) $fatal(1, "model_tb: cannot write model_ends.txt");
      $fdisplay(ends, "time_ns capacitor n_v swing_v");
      repeat (20) begin
        @(clk);
        #0.01;
        if (dut.ended_capacitor == 1) $fdisplay(ends, "%.3f 1 %.9e %.9e", $realtime, dut.v_n, dut.v_c1);
        if (dut.ended_capacitor == 2) $fdisplay(ends, "%.3f 2 %.9e %.9e", $realtime, dut.v_n, dut.v_c2);
      end
      $fclose(ends);
      charge_end = dut.charge_cathodic;
      $display("window_cathodic_a = %.9e", (charge_end - charge_start) / 1.0e-6);
      $display("window_n_v = %.6f", dut.v_n);
      $finish;
    end

    if (scenario != "biphasic" && scenario != "cathodic") $fatal(1, "model_tb: unknown scenario %s", scenario);

    // Pulses at 20 Hz, each started at a rising edge
    flags = 0;
    for (pulse = 0; pulse <= PULSES; pulse++) begin
      if (pulse > 0) wait_gap(pulse * PULSE_PERIOD);
      repeat (3) @(posedge clk);
      if (pulse == 0) before_first = dut.v_electrode;
      if (pulse == PULSES) begin
        before_last = dut.v_electrode;
        break;
      end
      #1;
      request(2'b01, CATHODIC);
      if (scenario == "biphasic") begin
        if (comply_err) flags++;
        request(2'b11, INTERPHASE);
        request(2'b10, ANODIC);
      end
      if (comply_err) flags++;
      phase = 2'b00;
      repeat (10) @(posedge clk);
      if (pulse % 20 == 0) $display("pulse %0d: electrode %.3f mV after the pulse", pulse, dut.v_electrode * 1e3);
    end

    $display("drift_v = %.9e", before_last - before_first);
    $display("before_first_v = %.9e", before_first);
    $display("before_last_v = %.9e", before_last);
    $display("cathodic_mean_a = %.9e", dut.charge_cathodic / dut.time_cathodic);
    if (scenario == "biphasic") $display("anodic_mean_a = %.9e", dut.charge_anodic / dut.time_anodic);
    $display("n_lowest_v = %.6f", dut.n_lowest);
    $display("cap_swing_v = %.6f", dut.swing_largest);
    $display("hold_x_pin_v = %.9e", dut.hold_x_pin);
    $display("hold_intervals = %0d", dut.hold_intervals);
    $display("low_decisions = %0d", dut.low_decisions);
    $display("comply_flags = %0d", flags);
    $finish;
  end

endmodule

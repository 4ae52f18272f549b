// Model hold after one phase
`timescale 1ns / 1ps

module model_hold_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [1:0] phase = 2'b00;
  logic [7:0] code = 8'd255;
  logic test = 1'b0;
  wire comply_err, test_done, test_open;
  string scenario;

  hfcs_driver_model dut (.*);

  always #50 clk = !clk;

  // One 150 us phase on the model's own figures, then the discharge
  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "model_hold_tb: no +scenario");
    #200 rst_n = 1'b1;
    #800;
    if (scenario == "cathodic") phase = 2'b01;
    else if (scenario == "anodic") phase = 2'b10;
    else $fatal(1, "model_hold_tb: unknown scenario %s", scenario);
    #150000 phase = 2'b00;

    // Read the pins after the first interval with the electrode short closed
    wait (dut.short_closed);
    @(posedge clk);
    #1;
    $display("electrode_v = %.9e", dut.v_electrode);
    $display("stim_v = %.9e", dut.v_stim);
    $display("ret_v = %.9e", dut.v_ret);
    $display("hold_x_pin_v = %.9e", dut.hold_x_pin);
    $display("hold_intervals = %0d", dut.hold_intervals);
    $finish;
  end

endmodule

// Controller reset from power-up
`timescale 1ns / 1ps

module drv_ctrl_reset_tb;

  localparam real PERIOD = 100.0;
  localparam int OUTPUTS = 18;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic [1:0] phase = 2'bxx;
  logic [7:0] code = 8'hxx;
  logic test = 1'bx;
  logic comp_low = 1'bx;
  wire [7:0] code_on;
  wire hs_stim, hs_ret, ls_stim, ls_ret, sl, chop, preset, comply_err, test_done, test_open;

  drv_ctrl controller (.*);

  // Bench clock, first rising edge at 50 ns
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = !clk;
      #(PERIOD / 2);
    end
  end

  wire [OUTPUTS-1:0] outputs = {code_on, hs_stim, hs_ret, ls_stim, ls_ret, sl, chop, preset, comply_err, test_done, test_open};

  function automatic string output_name(input int bit_index);
    if (bit_index >= 10) return $sformatf("code_on[%0d]", bit_index - 10);
    case (bit_index)
      9:       return "hs_stim";
      8:       return "hs_ret";
      7:       return "ls_stim";
      6:       return "ls_ret";
      5:       return "sl";
      4:       return "chop";
      3:       return "preset";
      2:       return "comply_err";
      1:       return "test_done";
      default: return "test_open";
    endcase
  endfunction

  logic [OUTPUTS-1:0] unknown_seen = '0;
  logic checking = 1'b0;
  int samples = 0;

  // Look for x or z on every output bit
  task automatic sample(input string when);
    logic [OUTPUTS-1:0] unknown;
    string names;
    int bit_index;
    unknown = '0;
    names = "";
    for (bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknown[bit_index] = 1'b1;
        names = {names, " ", output_name(bit_index)};
      end
    end
    samples++;
    unknown_seen |= unknown;
    if (|unknown)
      $display("FAIL: %0.1f ns: %s: expected every output 0 or 1, saw x or z on%s", $realtime, when, names);
  endtask

  // Sample 10 ns after both clock edges once reset has been applied
  always @(clk) begin
    #10;
    if (checking) sample(rst_n ? "after the release" : "in reset");
  end

  integer seed = 5;
  int cycle;

  initial begin
    $display("== power-up, registers and inputs unknown");
    #340;
    $display("  outputs before reset: %b", outputs);

    $display("== reset with the inputs unknown");
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    sample("1 ns after RST_N fell");
    #600;

    $display("== inputs driven, reset held");
    phase = 2'b00;
    code = 8'd0;
    test = 1'b0;
    comp_low = 1'b0;
    #300;

    $display("== reset released, 300 cycles of driven inputs");
    rst_n = 1'b1;
    for (cycle = 0; cycle < 300; cycle++) begin
      @(posedge clk);
      #30;
      if (cycle % 7 == 0) phase = $random(seed);
      code = $random(seed);
      comp_low = $random(seed);
      test = (cycle % 90) >= 40 && (cycle % 90) < 45;
    end

    $display("  %0d samples", samples);
    $display("reset_unknowns = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule

// Self-checking testbench of the real-number gantank model, with the model's default parameters.
`timescale 1ps / 1fs

module gantank_tb;

  localparam real RELEASE_DELAY = 60.0e-9;  // s
  localparam real RELEASE_PS = RELEASE_DELAY * 1.0e12;
  localparam real PD_FALL_PS = 200.0e3;

  logic       pd = 1'b1;
  logic [2:0] band = 3'd3;
  real        vtune = 0.6;
  real        vdd = 1.2;
  real        temperature = 27.0;
  logic       outip, outin, outqp, outqn;
  real        amplitude, frequency;

  int         failures = 0;
  int         edges = 0;
  bit         checking_unknown = 1'b0;
  realtime    first_i, first_q;
  real        low, middle, high, previous;

  gantank #(.RELEASE_DELAY(RELEASE_DELAY)) dut (.*);

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t ps: %s", $realtime, message);
  endtask

  task automatic measure(output real result);
    realtime start;
    repeat (3) @(posedge outip);
    start = $realtime;
    repeat (16) @(posedge outip);
    result = 16.0 / (($realtime - start) * 1.0e-12);
  endtask

  // OUTPUT MONITORS
  always @(outip or outin or outqp or outqn) begin
    edges++;
    if (checking_unknown && $isunknown({outip, outin, outqp, outqn})) fail("unknown output while running");
  end

  initial begin
    // POWER-DOWN
    #1.0;
    edges = 0;
    #(PD_FALL_PS - 10.0e3);
    if (edges != 0) fail($sformatf("%0d output changes with pd high", edges));
    if ({outip, outin, outqp, outqn} !== 4'b1111) fail("outputs not both high in power-down");
    if (amplitude != 0.0) fail("amplitude with pd high");

    // RELEASE AND PHASE ORDER
    #(10.0e3 - 1.0) pd = 1'b0;
    edges = 0;
    #(RELEASE_PS - 1.0e3);
    if (edges != 0) fail("output moved before the release");
    @(posedge outip) first_i = $realtime;
    checking_unknown = 1'b1;
    @(posedge outqp) first_q = $realtime;
    if (first_q <= first_i) fail("Q rose before I");
    if (first_i < PD_FALL_PS + RELEASE_PS) fail("I rose before the release delay");
    if ((first_q - first_i) * 1.0e-12 * frequency < 0.24 || (first_q - first_i) * 1.0e-12 * frequency > 0.26)
      fail($sformatf("Q lags I by %.3f of a period", (first_q - first_i) * 1.0e-12 * frequency));
    #100.0e3;
    if (amplitude < 0.99 * dut.FINAL_AMPLITUDE * dut.parallel_resistance(2.0 * dut.PI * frequency)
                        / dut.parallel_resistance(2.0 * dut.PI * dut.REFERENCE_FREQUENCY))
      fail("amplitude short of its final value 100 ns after the release");

    // TUNING
    vtune = 0.1; measure(low);
    vtune = 0.6; measure(middle);
    vtune = 1.1; measure(high);
    if (!(low < middle && middle < high)) fail($sformatf("frequency against vtune %g %g %g", low, middle, high));
    vtune = 0.6;
    previous = 1.0e12;
    for (int code = 0; code < 8; code++) begin
      band = code[2:0];
      measure(middle);
      if (middle >= previous) fail($sformatf("code %0d at %g Hz is not below code %0d", code, middle, code - 1));
      if (middle < 2.0e9 || middle > 3.2e9) fail($sformatf("code %0d at %g Hz", code, middle));
      previous = middle;
    end
    band = 3'd3;

    // UNKNOWN AND OUT-OF-RANGE INPUTS
    checking_unknown = 1'b0;
    pd = 1'bx;
    #1.0e3 if (!$isunknown(outip) || amplitude != 0.0) fail("pd unknown not flagged");
    pd = 1'b0;
    band = 3'b1x1;
    #1.0e3 if (!$isunknown(outip)) fail("band bit unknown not flagged");
    band = 3'd3;
    vtune = 1.5;
    #1.0e3 if (!$isunknown(outip)) fail("vtune above its range not flagged");
    vtune = 0.0;
    #1.0e3 if (!$isunknown(outip)) fail("vtune below its range not flagged");
    vtune = 0.6;
    vdd = 1.5;
    #1.0e3 if (!$isunknown(outip)) fail("vdd above its range not flagged");
    vdd = 1.2;
    @(posedge outip);
    checking_unknown = 1'b1;
    measure(middle);
    if (middle <= 0.0) fail("no recovery once the inputs are valid");

    // POWER-DOWN AGAIN
    pd = 1'b1;
    #1.0e3;
    edges = 0;
    #10.0e3;
    if (edges != 0 || {outip, outin, outqp, outqn} !== 4'b1111 || amplitude != 0.0) fail("still running with pd high");

    if (failures == 0) $display("gantank_tb: PASS");
    else $fatal(1, "gantank_tb: %0d failures", failures);
    $finish;
  end

  // A hang is a failure too.
  initial begin
    #5.0e6;
    $fatal(1, "gantank_tb: time-out");
  end

endmodule

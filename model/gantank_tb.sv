// Self-checking testbench of the real-number gantank model, with the model's default parameters.
`timescale 1ps / 1fs

module gantank_tb;

  localparam real RELEASE_DELAY = 60.0e-9;  // s
  localparam real RELEASE_PS = RELEASE_DELAY * 1.0e12;
  localparam real PD_FALL_PS = 200.0e3;
  localparam real RESTART_DELAY = 12.0e-9;  // s
  localparam real RESTART_PS = RESTART_DELAY * 1.0e12;

  logic       pd = 1'b1;
  logic       sb = 1'b0;
  logic       en2f = 1'b0;
  logic [2:0] band = 3'd3;
  real        vtune = 0.6;
  real        vdd = 1.2;
  real        temperature = 27.0;
  logic       outip, outin, outqp, outqn, out2p, out2n;
  real        amplitude, frequency;

  int         failures = 0;
  int         edges = 0;
  int         second_edges = 0;
  bit         checking_unknown = 1'b0;
  realtime    first_i, first_q;
  real        low, middle, high, previous, second;

  gantank #(.RELEASE_DELAY(RELEASE_DELAY), .RESTART_DELAY(RESTART_DELAY)) dut (.*);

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

  task automatic measure_second(output real result);
    realtime start;
    repeat (3) @(posedge out2p);
    start = $realtime;
    repeat (32) @(posedge out2p);
    result = 32.0 / (($realtime - start) * 1.0e-12);
  endtask

  // The outputs must be still, both sides high, from now for the given time.
  task automatic expect_still(input real span_ps, input string state);
    edges = 0;
    second_edges = 0;
    #(span_ps);
    if (edges != 0 || second_edges != 0) fail($sformatf("%0d and %0d output changes in %s", edges, second_edges, state));
    if ({outip, outin, outqp, outqn, out2p, out2n} !== 6'b111111) fail($sformatf("outputs not all high in %s", state));
    if (amplitude != 0.0) fail($sformatf("amplitude in %s", state));
  endtask

  // I must rise first, Q a quarter period later, no sooner than the given time.
  task automatic expect_start(input realtime earliest, input string event_name);
    @(posedge outip) first_i = $realtime;
    @(posedge outqp) first_q = $realtime;
    if (first_i < earliest) fail($sformatf("I rose %0.1f ns before its delay after %s", (earliest - first_i) * 1.0e-3, event_name));
    if ((first_q - first_i) * 1.0e-12 * frequency < 0.24 || (first_q - first_i) * 1.0e-12 * frequency > 0.26)
      fail($sformatf("after %s Q lags I by %.3f of a period", event_name, (first_q - first_i) * 1.0e-12 * frequency));
  endtask

  // OUTPUT MONITORS
  always @(outip or outin or outqp or outqn) begin
    edges++;
    if (checking_unknown && $isunknown({outip, outin, outqp, outqn})) fail("unknown output while running");
  end

  always @(out2p or out2n) begin
    second_edges++;
    if (checking_unknown && $isunknown({out2p, out2n})) fail("unknown second-harmonic output while running");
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

    // SECOND HARMONIC
    second_edges = 0;
    measure(middle);
    if (second_edges != 0) fail("second-harmonic output moved with en2f low");
    en2f = 1'b1;
    measure(middle);
    measure_second(second);
    if (second < 1.99 * middle || second > 2.01 * middle) fail($sformatf("second harmonic at %g Hz against I at %g Hz", second, middle));
    if (out2p === out2n) fail("second-harmonic output not differential");

    // STANDBY WHILE RUNNING, WITH en2f HIGH
    sb = 1'b1;
    #1.0e3;
    expect_still(20.0e3, "standby");
    sb = 1'b0;
    expect_start($realtime + RESTART_PS - 1.0e3, "sb falling");
    @(posedge out2p);
    if (!(frequency > 0.0)) fail("no frequency after the restart");

    // A SHORT sb PULSE
    sb = 1'b1;
    #2.0e3 sb = 1'b0;
    expect_start($realtime + RESTART_PS - 1.0e3, "a 2 ns sb pulse");

    // pd WHILE RUNNING WITH en2f HIGH, AND sb HELD HIGH THROUGH A pd PULSE
    pd = 1'b1;
    #1.0e3;
    expect_still(10.0e3, "power-down from the second-harmonic mode");
    sb = 1'b1;
    expect_still(10.0e3, "power-down with sb high");
    pd = 1'b0;
    expect_still(RELEASE_PS + 20.0e3, "standby entered from power-down");
    sb = 1'b0;
    expect_start($realtime + RESTART_PS - 1.0e3, "sb falling after power-down");

    // sb IN POWER-DOWN AND BEFORE THE RELEASE
    pd = 1'b1;
    #1.0e3 sb = 1'b1;
    #5.0e3 sb = 1'b0;
    expect_still(10.0e3, "power-down after an sb pulse");
    pd = 1'b0;
    #(RELEASE_PS / 2) sb = 1'b1;
    expect_still(RELEASE_PS, "standby before the release");
    pd = 1'b1;
    #1.0e3 pd = 1'b0;
    sb = 1'b0;
    expect_start($realtime + RELEASE_PS - 1.0e3, "pd falling with sb low again");
    en2f = 1'b0;
    #1.0e3;
    second_edges = 0;
    measure(middle);
    if (second_edges != 0 || {out2p, out2n} !== 2'b11) fail("second-harmonic output still running with en2f low");

    // UNKNOWN AND OUT-OF-RANGE INPUTS
    checking_unknown = 1'b0;
    pd = 1'bx;
    #1.0e3 if (!$isunknown(outip) || amplitude != 0.0) fail("pd unknown not flagged");
    pd = 1'b0;
    sb = 1'bx;
    #1.0e3 if (!$isunknown(outip) || !$isunknown(out2p)) fail("sb unknown not flagged");
    sb = 1'b0;
    en2f = 1'bx;
    #1.0e3 if (!$isunknown(outip) || !$isunknown(out2p)) fail("en2f unknown not flagged");
    en2f = 1'b0;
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
    if (edges != 0 || {outip, outin, outqp, outqn, out2p, out2n} !== 6'b111111 || amplitude != 0.0) fail("still running with pd high");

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

// Frequency of the real-number model at every band code over the tuning range, for the model bench.
`timescale 1ps / 1fs
`include "gantank_parameters.svh"

module model_points;

  localparam int TUNE_STEPS = 20;        // 0.05 V apart, from 0.1 to 1.1 V
  localparam int SETTLE_PERIODS = 4;
  localparam int MEASURED_PERIODS = 16;

  logic       pd = 1'b1;
  logic       sb = 1'b0;
  logic       en2f = 1'b0;
  logic [2:0] band = 3'd0;
  real        vtune = 0.1;
  real        vdd = `CORNER_VDD;
  real        temperature = `CORNER_TEMPERATURE;
  logic       outip, outin, outqp, outqn, out2p, out2n;
  real        amplitude, frequency;
  realtime    first_edge;
  real        measured, resonance;

  gantank #(`GANTANK_PARAMETERS) dut (.*);

  task automatic startup(input logic [2:0] code, input real tune);
    realtime fall;
    pd = 1'b1;
    band = code;
    vtune = tune;
    #1000 pd = 1'b0;
    fall = $realtime;
    do @(amplitude); while (!(frequency > 0.0 && amplitude >= 0.9 * dut.final_value));
    $display("startup %0d %.4f %.6e", code, tune, ($realtime - fall) * 1.0e-12);
  endtask

  initial begin
    // start-up from pd falling, at the band edges that the startup bench runs
    startup(3'd7, 0.1);
    startup(3'd0, 1.1);
    @(posedge outip);

    for (int code = 0; code < 8; code++) begin
      for (int step = 0; step <= TUNE_STEPS; step++) begin
        band = code[2:0];
        vtune = 0.1 + step * 1.0 / TUNE_STEPS;
        repeat (SETTLE_PERIODS) @(posedge outip);
        first_edge = $realtime;
        repeat (MEASURED_PERIODS) @(posedge outip);
        measured = MEASURED_PERIODS / (($realtime - first_edge) * 1.0e-12);
        resonance = dut.solve_frequency(dut.tank_capacitance(band, vtune, vdd, temperature), band[2], 0.0);
        $display("point %0d %.4f %.9e %.9e %.9e %.6e", code, vtune, measured, frequency, resonance, amplitude);
      end
    end
    $finish;
  end

  // A model that never starts or stops oscillating must fail here, not hang the bench.
  initial begin
    #5.0e6;
    $fatal(1, "model_points: time-out");
  end

endmodule

// Real-number model of the gantank quadrature LC VCO, with its start-up envelope.
`timescale 1ps / 1fs

module gantank #(
  // The tuning bench sets the inductor, tank, coupling, amplitude and start-up parameters from block runs at
  // its corner. The defaults are round values near the plan's budgets, for the testbench.

  // INDUCTOR
  parameter real INDUCTANCE = 4.0e-9,                  // H, differential
  parameter real INDUCTOR_RESISTANCE = 6.54,           // ohm, series
  parameter real INDUCTOR_CAPACITANCE = 10.0e-15,      // F, winding to substrate, differential

  // TANK CAPACITANCE, DIFFERENTIAL
  // The extracted core cannot be split further, so the off-state bank and the least varactor
  // capacitance are in TANK_CAPACITANCE and each bit is its on-state step.
  parameter real TANK_CAPACITANCE = 0.76e-12,          // F, code 0 at vtune 1.1 V
  parameter real BIT0_CAPACITANCE = 62.0e-15,          // F, on less off
  parameter real BIT1_CAPACITANCE = 124.0e-15,         // F
  parameter real BIT2_CAPACITANCE = 248.0e-15,         // F
  // varactor above its value at vtune 1.1 V, at vtune 0.1, 0.35, 0.6, 0.85 and 1.1 V
  parameter real VARACTOR_CAPACITANCE_0 = 125.0e-15,   // F
  parameter real VARACTOR_CAPACITANCE_1 = 100.0e-15,   // F
  parameter real VARACTOR_CAPACITANCE_2 = 62.0e-15,    // F
  parameter real VARACTOR_CAPACITANCE_3 = 25.0e-15,    // F
  parameter real VARACTOR_CAPACITANCE_4 = 0.0,         // F
  parameter real SUPPLY_COEFFICIENT = 0.0,             // F/V, at fixed vdd - vtune
  parameter real TEMPERATURE_COEFFICIENT = 0.0,        // F/K
  parameter real CHARACTERISED_VDD = 1.2,              // V
  parameter real CHARACTERISED_TEMPERATURE = 27.0,     // C

  // COUPLING
  parameter real COUPLING_TRANSCONDUCTANCE = 1.8e-3,   // S, band2 low, at DRIVE_AMPLITUDE
  parameter real COUPLING_TRANSCONDUCTANCE_BAND2 = 2.1e-3,  // S, band2 high
  parameter real COUPLING_DELAY = 30.0e-12,            // s, gate resistor and gate
  parameter real COUPLING_EXPONENT = 0.5,              // transconductance against amplitude
  parameter real DRIVE_AMPLITUDE = 0.26,               // V, differential peak

  // AMPLITUDE AND START-UP
  // FINAL_AMPLITUDE, REFERENCE_FREQUENCY and GROWTH_RATE hold at REFERENCE_CODE and REFERENCE_VTUNE.
  parameter logic [2:0] REFERENCE_CODE = 3'd3,
  parameter real REFERENCE_VTUNE = 0.6,                // V
  parameter real FINAL_AMPLITUDE = 0.26,               // V, differential peak
  parameter real REFERENCE_FREQUENCY = 2.6e9,          // Hz
  parameter real GROWTH_RATE = 0.5e9,                  // 1/s, envelope while small
  parameter real TAIL_RATIO_BAND2 = 1.3,               // tail current, band2 high over low
  parameter real RELEASE_DELAY = 60.0e-9,              // s, pd falling to pre-charge release
  parameter real RESTART_DELAY = 10.0e-9,              // s, sb falling to 90 % of the final amplitude
  parameter real SEED_AMPLITUDE = 0.3e-3,              // V, differential peak at the release
  parameter real OUTPUT_SHARE = 0.5,                   // of the final amplitude, where the buffers switch fully

  // OPERATING RANGE
  parameter real VTUNE_MIN = 0.1,                      // V
  parameter real VTUNE_MAX = 1.1,                      // V
  parameter real VDD_MIN = 1.08,                       // V
  parameter real VDD_MAX = 1.32,                       // V
  parameter real TEMPERATURE_MIN = -40.0,              // C
  parameter real TEMPERATURE_MAX = 95.0                // C
) (
  input  logic       pd,
  input  logic       sb,
  input  logic       en2f,
  input  logic [2:0] band,
  input  real        vtune,        // V
  input  real        vdd,          // V
  input  real        temperature,  // C
  output logic       outip,
  output logic       outin,
  output logic       outqp,
  output logic       outqn,
  output logic       out2p,
  output logic       out2n,
  output real        amplitude,    // V, differential peak at each tank
  output real        frequency     // Hz
);

  localparam real PI = 3.141592653589793;
  localparam real IDLE_STEP = 10.0;          // ps
  localparam real FREQUENCY_LOW = 1.0e9;     // Hz, bisection bounds
  localparam real FREQUENCY_HIGH = 6.0e9;    // Hz

  // TANK EQUATIONS

  function automatic real varactor_capacitance(input real tune);
    real position, share;
    int below;
    // grid steps of 0.25 V from vtune 0.1 V; straight lines beyond its ends
    position = (tune - 0.1) / 0.25;
    below = (position < 0.0) ? 0 : (position >= 3.0) ? 3 : int'($floor(position));
    share = position - below;
    case (below)
      0: varactor_capacitance = VARACTOR_CAPACITANCE_0 + share * (VARACTOR_CAPACITANCE_1 - VARACTOR_CAPACITANCE_0);
      1: varactor_capacitance = VARACTOR_CAPACITANCE_1 + share * (VARACTOR_CAPACITANCE_2 - VARACTOR_CAPACITANCE_1);
      2: varactor_capacitance = VARACTOR_CAPACITANCE_2 + share * (VARACTOR_CAPACITANCE_3 - VARACTOR_CAPACITANCE_2);
      default: varactor_capacitance = VARACTOR_CAPACITANCE_3 + share * (VARACTOR_CAPACITANCE_4 - VARACTOR_CAPACITANCE_3);
    endcase
  endfunction

  function automatic real tank_capacitance(input logic [2:0] code, input real tune, input real supply, input real celsius);
    real bank;
    bank = (code[0] ? BIT0_CAPACITANCE : 0.0) + (code[1] ? BIT1_CAPACITANCE : 0.0) + (code[2] ? BIT2_CAPACITANCE : 0.0);
    // The varactor gates sit at vdd, so its bias follows vdd - vtune.
    tank_capacitance = TANK_CAPACITANCE + bank + varactor_capacitance(tune - (supply - CHARACTERISED_VDD))
                     + SUPPLY_COEFFICIENT * (supply - CHARACTERISED_VDD)
                     + TEMPERATURE_COEFFICIENT * (celsius - CHARACTERISED_TEMPERATURE);
  endfunction

  function automatic real parallel_resistance(input real omega);
    parallel_resistance = (INDUCTOR_RESISTANCE ** 2 + (omega * INDUCTANCE) ** 2) / INDUCTOR_RESISTANCE;
  endfunction

  // The tails are current-limited, so the amplitude follows the tail current and the inductor's parallel resistance.
  function automatic real final_amplitude(input real omega, input logic band2);
    final_amplitude = FINAL_AMPLITUDE * (band2 ? TAIL_RATIO_BAND2 : 1.0)
                    * parallel_resistance(omega) / parallel_resistance(2.0 * PI * REFERENCE_FREQUENCY);
  endfunction

  // Part of the coupling current that is in quadrature with the tank voltage
  function automatic real coupling_susceptance(input real omega, input logic band2);
    real transconductance;
    transconductance = (band2 ? COUPLING_TRANSCONDUCTANCE_BAND2 : COUPLING_TRANSCONDUCTANCE)
                     * $pow(DRIVE_AMPLITUDE / final_amplitude(omega, band2), COUPLING_EXPONENT);
    coupling_susceptance = transconductance * $cos($atan(omega * COUPLING_DELAY));
  endfunction

  // Imaginary part of the tank admittance less the coupling's. It rises with omega and is zero at the oscillation.
  function automatic real susceptance_balance(input real omega, input real capacitance, input logic band2, input real coupling_share);
    susceptance_balance = omega * (capacitance + INDUCTOR_CAPACITANCE)
                        - omega * INDUCTANCE / (INDUCTOR_RESISTANCE ** 2 + (omega * INDUCTANCE) ** 2)
                        - coupling_share * coupling_susceptance(omega, band2);
  endfunction

  // With coupling_share 0 this is the tank's own resonance, with 1 the locked quadrature frequency.
  function automatic real solve_frequency(input real capacitance, input logic band2, input real coupling_share);
    real low, high, middle;
    low = 2.0 * PI * FREQUENCY_LOW;
    high = 2.0 * PI * FREQUENCY_HIGH;
    repeat (40) begin
      middle = 0.5 * (low + high);
      if (susceptance_balance(middle, capacitance, band2, coupling_share) > 0.0) high = middle;
      else low = middle;
    end
    solve_frequency = 0.5 * (low + high) / (2.0 * PI);
  endfunction

  // INPUT CHECKS

  function automatic logic inputs_valid();
    inputs_valid = !$isunknown(pd) && !$isunknown(sb) && !$isunknown(en2f) && !$isunknown(band)
                && vtune >= VTUNE_MIN && vtune <= VTUNE_MAX
                && vdd >= VDD_MIN && vdd <= VDD_MAX
                && temperature >= TEMPERATURE_MIN && temperature <= TEMPERATURE_MAX;
  endfunction

  always @(pd or sb or en2f or band or vtune or vdd or temperature) begin
    if (!inputs_valid())
      $error("gantank: input out of range or unknown (pd %b, sb %b, en2f %b, band %b, vtune %g V, vdd %g V, temperature %g C)",
             pd, sb, en2f, band, vtune, vdd, temperature);
  end

  // START-UP

  // The pairs' small-signal conductance follows the tail current, and the tank's loss and capacitance
  // set how fast the envelope grows from it.
  function automatic real growth_rate(input real omega, input real capacitance, input logic band2);
    real reference_capacitance, pair_conductance;
    reference_capacitance = tank_capacitance(REFERENCE_CODE, REFERENCE_VTUNE, CHARACTERISED_VDD, CHARACTERISED_TEMPERATURE)
                          + INDUCTOR_CAPACITANCE;
    pair_conductance = 2.0 * GROWTH_RATE * reference_capacitance + 1.0 / parallel_resistance(2.0 * PI * REFERENCE_FREQUENCY);
    growth_rate = (pair_conductance * (band2 ? TAIL_RATIO_BAND2 : 1.0) - 1.0 / parallel_resistance(omega))
                / (2.0 * (capacitance + INDUCTOR_CAPACITANCE));
  endfunction

  function automatic real envelope(input real since_release, input real final_value, input real rate);
    envelope = final_value / $sqrt(1.0 + ((final_value / SEED_AMPLITUDE) ** 2 - 1.0) * $exp(-2.0 * rate * since_release));
  endfunction

  // OSCILLATION
  // Each quarter period moves one output, in the order I rising, Q rising, I falling, Q falling,
  // so I leads Q by 90 degrees, and with en2f high the second-harmonic output as well, so that it
  // runs at twice the frequency. The frequency follows the inputs at every quarter period.

  int quarter;
  logic powered_down, standing_by;
  realtime release_time, restart_time;
  real capacitance, final_value;

  task automatic outputs_off();
    // buffers off, so both sides of each output sit at vdd
    amplitude = 0.0;
    frequency = 0.0;
    {outip, outin, outqp, outqn, out2p, out2n} = 6'b111111;
    quarter = 0;
  endtask

  initial begin
    quarter = 0;
    powered_down = 1'b1;
    standing_by = 1'b0;
    release_time = 0.0;
    restart_time = 0.0;
    amplitude = 0.0;
    frequency = 0.0;
    {outip, outin, outqp, outqn, out2p, out2n} = 6'b111111;
    #0;
    forever begin
      if (!inputs_valid()) begin
        amplitude = 0.0;
        frequency = 0.0;
        {outip, outin, outqp, outqn, out2p, out2n} = 6'bxxxxxx;
        quarter = 0;
        powered_down = 1'b1;
        standing_by = 1'b0;
        #(IDLE_STEP);
      end else if (pd === 1'b1 || powered_down || $realtime < release_time) begin
        // The release is timed from the first valid step with pd low.
        if (pd === 1'b0 && powered_down) release_time = $realtime + RELEASE_DELAY * 1.0e12;
        powered_down = (pd === 1'b1);
        standing_by = 1'b0;
        outputs_off();
        #(IDLE_STEP);
      end else if (sb === 1'b1 || standing_by || $realtime < restart_time) begin
        // Standby holds the reference, the mirror and the loop's state, so the restart is a fixed
        // delay from the first step with sb low, the one a block run at this corner measures.
        if (sb === 1'b0 && standing_by) restart_time = $realtime + RESTART_DELAY * 1.0e12;
        standing_by = (sb === 1'b1);
        outputs_off();
        #(IDLE_STEP);
      end else begin
        capacitance = tank_capacitance(band, vtune, vdd, temperature);
        frequency = solve_frequency(capacitance, band[2], 1.0);
        final_value = final_amplitude(2.0 * PI * frequency, band[2]);
        amplitude = envelope(($realtime - release_time) * 1.0e-12, final_value,
                             growth_rate(2.0 * PI * frequency, capacitance, band[2]));
        if (amplitude >= OUTPUT_SHARE * final_value) begin
          case (quarter)
            0: {outip, outin} = 2'b10;
            1: {outqp, outqn} = 2'b10;
            2: {outip, outin} = 2'b01;
            default: {outqp, outqn} = 2'b01;
          endcase
          {out2p, out2n} = !en2f ? 2'b11 : quarter[0] ? 2'b01 : 2'b10;
          quarter = (quarter + 1) % 4;
        end
        #(0.25e12 / frequency);
      end
    end
  end

endmodule

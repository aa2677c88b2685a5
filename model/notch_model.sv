`timescale 1ps / 1fs

module notch_model (
  input  logic       ck,
  input  logic       ph,
  input  logic       en,
  input  logic [3:0] code_a,
  input  logic [3:0] code_b,
  input  logic       mode_a,
  input  logic       mode_b,
  output logic       start,
  output logic       stop
);

  localparam real PI = 3.14159265358979;
  localparam real PS = 1e12;
  localparam real PULSE = 0.5e-9;

  // frame timing after the phase's own ph edge, in seconds
  real sample_a, sample_b;        // channel 1 sampling instant
  real boost_a, boost_b;          // boost step, start of conversion
  real offset_a, offset_b;        // channel 2 sampling delay at code 0
  real delay_step;                // delay per code

  // supply coupling, seconds per volt
  real line1;                     // channel 1 sampling instant
  real line2;                     // channel 2 sampling delay
  real shift1, shift2;            // crossings of channel 1 and of channel 2

  // crossing time of each half against its held level above common mode:
  // c[0] + c[1] x + c[2] x^2 + c[3] x^3, channel 1 from the boost, channel 2 from channel 1's
  // crossing of the same half; c[0] holds the detector's delay
  real c1p[4], c1n[4], c2p[4], c2n[4];

  // the ip's own supply swing, a Fourier series over the 4 ns frame from phase A's ph edge
  localparam int HARMONICS = 40;
  localparam real FRAME = 4e-9;
  real own_cos[1:HARMONICS], own_sin[1:HARMONICS];
  real origin = 0.0;

  // stimulus: a tone on both channels, channel 2 arriving later, and supply ripple
  real frequency, amplitude1, amplitude2, arrival;
  real ripple, ripple_hz;

  logic start_a, start_b, stop_a, stop_b;

  assign start = start_a | start_b;
  assign stop = stop_a | stop_b;

  initial {start_a, start_b, stop_a, stop_b} = 4'b0;

  // differential inputs, amplitudes peak-to-peak
  function automatic real input1(input real t);
    return amplitude1 / 2 * $sin(2 * PI * frequency * t);
  endfunction

  function automatic real input2(input real t);
    return amplitude2 / 2 * $sin(2 * PI * frequency * (t - arrival));
  endfunction

  function automatic real supply(input real t);
    real swing;
    swing = ripple * $sin(2 * PI * ripple_hz * t);
    for (int k = 1; k <= HARMONICS; k++)
      swing += own_cos[k] * $cos(2 * PI * k * (t - origin) / FRAME) + own_sin[k] * $sin(2 * PI * k * (t - origin) / FRAME);
    return swing;
  endfunction

  function automatic real cubic(input real c0, c1, c2, c3, x);
    return c0 + x * (c1 + x * (c2 + x * c3));
  endfunction

  // one frame of one phase: times in seconds from the frame's ph edge at t0
  task automatic frame(input real t0, input real sample, input real boost, input real offset,
                       input logic [3:0] code, input logic mode, input logic phase_b);
    real sample1, sample2, held1, held2;
    real cross_p, cross_n, edge_p, edge_n;

    // sampling instants
    sample1 = t0 + sample + line1 * supply(t0 + sample);
    sample2 = sample1 + offset + code * delay_step + line2 * supply(sample1);

    // held differential levels; nulling swaps channel 2's halves
    held1 = input1(sample1);
    held2 = mode ? -input2(sample2) : input2(sample2);

    // channel 1 crossings, then channel 2 from each
    cross_p = t0 + boost + cubic(c1p[0], c1p[1], c1p[2], c1p[3], held1 / 2);
    cross_n = t0 + boost + cubic(c1n[0], c1n[1], c1n[2], c1n[3], -held1 / 2);
    cross_p = cross_p + shift1 * supply(cross_p);
    cross_n = cross_n + shift1 * supply(cross_n);
    edge_p = cross_p + cubic(c2p[0], c2p[1], c2p[2], c2p[3], held2 / 2);
    edge_n = cross_n + cubic(c2n[0], c2n[1], c2n[2], c2n[3], -held2 / 2);
    edge_p = edge_p + shift2 * supply(edge_p);
    edge_n = edge_n + shift2 * supply(edge_n);

    // START and STOP edges
    fork
      begin
        #((edge_p - $realtime / PS) * PS);
        if (phase_b) start_b = 1'b1; else start_a = 1'b1;
        #(PULSE * PS);
        if (phase_b) start_b = 1'b0; else start_a = 1'b0;
      end
      begin
        #((edge_n - $realtime / PS) * PS);
        if (phase_b) stop_b = 1'b1; else stop_a = 1'b1;
        #(PULSE * PS);
        if (phase_b) stop_b = 1'b0; else stop_a = 1'b0;
      end
    join
  endtask

  // phase A on rising ph, phase B on falling ph, each with its own code and mode
  // A phase's select and bank act until its channel 1 sampling instant, so its code and mode are
  // read there, after the frame registers have settled from the ph edge.
  always @(posedge ph)
    if (en) begin
      origin = $realtime / PS;
      fork
        begin
          #(sample_a * PS);
          frame($realtime / PS - sample_a, sample_a, boost_a, offset_a, code_a, mode_a, 1'b0);
        end
      join_none
    end

  always @(negedge ph)
    if (en)
      fork
        begin
          #(sample_b * PS);
          frame($realtime / PS - sample_b, sample_b, boost_b, offset_b, code_b, mode_b, 1'b1);
        end
      join_none

endmodule

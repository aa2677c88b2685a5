module sequencer (
  input  logic       ck,
  input  logic       rst_n,
  input  logic [3:0] code,
  input  logic       mode,
  output logic       ph,
  output logic       ph_f,
  output logic       en,
  output logic [3:0] code_a,
  output logic [3:0] code_b,
  output logic       mode_a,
  output logic       mode_b
);

  // reset release
  // One stage is enough here: reset is released once, at power-up, and every state the flops
  // below can wake in is a legal one, so a late release costs at most one clock period.
  logic rst_sync_n;

  always_ff @(posedge ck or negedge rst_n)
    if (!rst_n) rst_sync_n <= 1'b0;
    else        rst_sync_n <= 1'b1;

  // phases
  logic ph_n;

  select_driver driver (.phase(ph), .select(ph_n));

  always_ff @(posedge ck or negedge rst_sync_n)
    if (!rst_sync_n) ph <= 1'b0;
    else             ph <= ph_n;

  always_ff @(negedge ck or negedge rst_sync_n)
    if (!rst_sync_n) ph_f <= 1'b0;
    else             ph_f <= ph;

  // code and mode, one copy a phase
  // Phase A loads at the edge where ph rises. Phase B copies phase A one edge later, where ph
  // falls, so it needs no enable and both phases of a frame pair use the same code.
  always_ff @(posedge ck or negedge rst_sync_n)
    if (!rst_sync_n) {code_a, mode_a} <= '0;
    else if (ph_n)   {code_a, mode_a} <= {code, mode};

  always_ff @(posedge ck or negedge rst_sync_n)
    if (!rst_sync_n) {code_b, mode_b} <= '0;
    else             {code_b, mode_b} <= {code_a, mode_a};

  // hold-off
  // A 7-bit maximal-length shift register (x^7 + x^6 + 1, XNOR feedback) runs 127 clock periods
  // from zero to 7'h40, where en is set. After that it fills with ones, which the XNOR feedback
  // holds, so no flop of the count toggles once the outputs are enabled.
  logic [6:0] count;

  always_ff @(posedge ck or negedge rst_sync_n)
    if (!rst_sync_n) count <= '0;
    else             count <= {count[5:0], !(count[6] ^ count[5]) | en};

  always_ff @(posedge ck or negedge rst_sync_n)
    if (!rst_sync_n)         en <= 1'b0;
    else if (count == 7'h40) en <= 1'b1;

endmodule

// The register selects hang on this inverter rather than on ph, so that ph drives one gate in
// the sequencer and keeps the load that edge_gen was sized for. Synthesis keeps it as a module
// until mapping, because the mapper would otherwise move the selects onto ph.
module select_driver (
  input  logic phase,
  output logic select
);

  assign select = !phase;

endmodule

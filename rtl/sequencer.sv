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

  // reset synchroniser
  logic [1:0] sync;
  logic       rst_sync_n;

  always_ff @(posedge ck or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign rst_sync_n = sync[1];

  // phases
  always_ff @(posedge ck or negedge rst_sync_n)
    if (!rst_sync_n) ph <= 1'b0;
    else             ph <= !ph;

  always_ff @(negedge ck or negedge rst_sync_n)
    if (!rst_sync_n) ph_f <= 1'b0;
    else             ph_f <= ph;

  // A copy of ph enables the registers below, because their enable inputs on ph itself
  // delayed its edges into edge_gen by about 0.15 ns.
  logic frame;

  always_ff @(posedge ck or negedge rst_sync_n)
    if (!rst_sync_n) frame <= 1'b0;
    else             frame <= !frame;

  // frame registers, one copy a phase
  // Phase A's frame starts at the edge where ph rises and phase B's where it falls. Each copy
  // loads only at its own phase's edge, so a code or mode change never reaches the other phase's
  // bank or select while that phase is tracking.
  always_ff @(posedge ck or negedge rst_sync_n)
    if (!rst_sync_n) begin
      code_a <= 4'd0;
      mode_a <= 1'b0;
    end else if (!frame) begin
      code_a <= code;
      mode_a <= mode;
    end

  always_ff @(posedge ck or negedge rst_sync_n)
    if (!rst_sync_n) begin
      code_b <= 4'd0;
      mode_b <= 1'b0;
    end else if (frame) begin
      code_b <= code;
      mode_b <= mode;
    end

  // hold-off of 64 frames
  // 256 ns outlasts the servo's slowest settling after release (about 177 ns at slow_hot). The
  // count stops at zero once en is set, which is the state that the whole-circuit benches preset.
  logic [5:0] frames;

  always_ff @(posedge ck or negedge rst_sync_n)
    if (!rst_sync_n)       {en, frames} <= 7'd0;
    else if (frame && !en) {en, frames} <= {en, frames} + 7'd1;

endmodule

module sequencer (
  input  logic       ck,
  input  logic       rst_n,
  input  logic [3:0] code,
  input  logic       mode,
  output logic       ph,
  output logic       ph_f,
  output logic       en,
  output logic [3:0] code_q,
  output logic       mode_q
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

  // frame register, clocked by ph to save an enable mux on every bit
  always_ff @(posedge ph or negedge rst_sync_n)
    if (!rst_sync_n) begin
      code_q <= 4'd0;
      mode_q <= 1'b0;
    end else begin
      code_q <= code;
      mode_q <= mode;
    end

  // hold-off of 64 frames, rippled from the falling edges of ph
  // 256 ns outlasts the servo's slowest lock after release (about 140 ns at slow_hot).
  // en rises 128 clock periods after release and up to a few ns after its clock edge, so it is
  // never timed against ck
  logic [5:0] frames;

  always_ff @(negedge ph or negedge rst_sync_n)
    if (!rst_sync_n) frames[0] <= 1'b0;
    else             frames[0] <= !frames[0];

  for (genvar stage = 1; stage < 6; stage++) begin : ripple
    always_ff @(negedge frames[stage - 1] or negedge rst_sync_n)
      if (!rst_sync_n) frames[stage] <= 1'b0;
      else             frames[stage] <= !frames[stage];
  end

  always_ff @(negedge frames[5] or negedge rst_sync_n)
    if (!rst_sync_n) en <= 1'b0;
    else             en <= 1'b1;

endmodule

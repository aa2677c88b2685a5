`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 2.0;
  localparam int SYNC = 1;
  localparam int HOLD_OFF = 127;

  logic       ck = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] code = 4'd0;
  logic       mode = 1'b0;
  logic       ph, ph_f, en, mode_a, mode_b;
  logic [3:0] code_a, code_b;

  sequencer dut (.ck, .rst_n, .code, .mode, .ph, .ph_f, .en, .code_a, .code_b, .mode_a, .mode_b);

  always #(PERIOD / 2) ck = !ck;

  int failures = 0;
  int checks = 0;

  task automatic fail(string message);
    failures++;
    if (failures <= 20) $display("%0.2f ns: %s", $realtime, message);
  endtask

  task automatic expect_bit(string name, logic actual, logic wanted);
    checks++;
    if (actual !== wanted) fail($sformatf("%s = %b, expected %b", name, actual, wanted));
  endtask

  // reference model, counting clock edges after release
  int   edges = 0;
  logic ph_model = 1'b0;
  logic ph_f_model = 1'b0;
  logic en_model = 1'b0;
  logic [3:0] code_a_model = '0;
  logic [3:0] code_b_model = '0;
  logic mode_a_model = 1'b0;
  logic mode_b_model = 1'b0;
  realtime edge_a = -1.0;
  realtime edge_b = -1.0;

  always @(posedge ck or negedge rst_n)
    if (!rst_n) begin
      edges        <= 0;
      ph_model     <= 1'b0;
      en_model     <= 1'b0;
      code_a_model <= '0;
      code_b_model <= '0;
      mode_a_model <= 1'b0;
      mode_b_model <= 1'b0;
    end else begin
      edges <= edges + 1;
      if (edges + 1 > SYNC) begin
        ph_model <= !ph_model;
        // phase A's frame edge is the one where ph rises, phase B's the one where it falls,
        // and phase B takes phase A's copy
        if (!ph_model) begin
          edge_a = $realtime;
          code_a_model <= code;
          mode_a_model <= mode;
        end else begin
          edge_b = $realtime;
          code_b_model <= code_a_model;
          mode_b_model <= mode_a_model;
        end
      end
      if (edges + 1 >= SYNC + HOLD_OFF) en_model <= 1'b1;
    end

  always @(negedge ck or negedge rst_n)
    if (!rst_n) ph_f_model <= 1'b0;
    else        ph_f_model <= ph_model;

  // compare a quarter period after every edge
  always @(ck) begin
    #(PERIOD / 4);
    expect_bit("ph", ph, ph_model);
    expect_bit("ph_f", ph_f, ph_f_model);
    expect_bit("en", en, en_model);
    expect_bit("mode_a", mode_a, mode_a_model);
    expect_bit("mode_b", mode_b, mode_b_model);
    for (int i = 0; i < 4; i++) begin
      expect_bit($sformatf("code_a[%0d]", i), code_a[i], code_a_model[i]);
      expect_bit($sformatf("code_b[%0d]", i), code_b[i], code_b_model[i]);
    end
  end

  // each phase's copy moves only at its own frame edge
  always @(code_a or mode_a)
    if (rst_n && $realtime > 0 && $realtime != edge_a)
      fail("code_a or mode_a moved away from phase A's frame edge");

  always @(code_b or mode_b)
    if (rst_n && $realtime > 0 && $realtime != edge_b)
      fail("code_b or mode_b moved away from phase B's frame edge");

  // hold-off length, in clock edges from release to en
  int en_rises = 0;
  int release_edges = 0;
  int en_edge = 0;
  always @(posedge ck) if (rst_n && !en) release_edges++;
  always @(posedge en) begin
    en_rises++;
    en_edge = release_edges;
  end

  task automatic check_hold_off(string when);
    checks++;
    if (en_rises != 1) fail($sformatf("en rose %0d times after the %s release", en_rises, when));
    checks++;
    if (en_edge != SYNC + HOLD_OFF)
      fail($sformatf("en rose at clock edge %0d after the %s release, expected %0d", en_edge, when, SYNC + HOLD_OFF));
  endtask

  // phase B's select and bank stay put through its frame
  bit watch_b = 1'b0;
  logic [3:0] held_code_b;
  logic held_mode_b;

  always @(code_b or mode_b)
    if (watch_b) fail("phase B's bank or select moved inside its frame");

  task automatic phase_b_frame(logic [3:0] first_code, logic first_mode, logic [3:0] next_code, logic next_mode);
    // set up ahead of a phase A edge, so that both copies hold it
    @(negedge ph);
    @(negedge ck);
    code = first_code;
    mode = first_mode;

    // one clock period before phase A's edge
    @(negedge ph);
    #(PERIOD / 4);
    held_code_b = code_b;
    held_mode_b = mode_b;
    expect_bit("mode_b at its frame edge", mode_b, first_mode);
    checks++;
    if (code_b !== first_code) fail($sformatf("code_b = %h at its frame edge, expected %h", code_b, first_code));
    watch_b = 1'b1;
    code = next_code;
    mode = next_mode;

    // through phase A's edge to the end of phase B's frame
    @(posedge ph);
    #(PERIOD / 4);
    checks++;
    if (code_a !== next_code || mode_a !== next_mode) fail("phase A missed the change at its frame edge");
    @(negedge ck);
    #(PERIOD / 4);
    watch_b = 1'b0;
    checks++;
    if (code_b !== held_code_b || mode_b !== held_mode_b) fail("phase B's bank or select moved before its next edge");

    // taken at the next phase B edge
    @(negedge ph);
    #(PERIOD / 4);
    checks++;
    if (code_b !== next_code || mode_b !== next_mode) fail("phase B missed the change at its next frame edge");
  endtask

  task automatic run_from_reset(int frames, bit random_inputs);
    #(0.37 * PERIOD) rst_n = 1'b1;
    repeat (2 * frames) begin
      @(negedge ck);
      if (random_inputs) begin
        #($urandom_range(10, 90) * PERIOD / 200);
        code = 4'($urandom);
        mode = 1'($urandom);
      end
    end
  endtask


  // the analog part as its behavioural model, on the sequencer's outputs
  // A linear converter on a quiet supply, with channel 1 at zero and channel 2 held at +0.25 V,
  // puts STOP 125 ps after START in a nulling frame and 125 ps before it in a beamforming one.
  localparam real PAIR = 0.125;

  logic start, stop;

  notch_model analog (.ck, .ph, .en, .code_a, .code_b, .mode_a, .mode_b, .start, .stop);

  initial begin
    analog.sample_a = 0.3e-9;
    analog.sample_b = 0.3e-9;
    analog.boost_a = 1.5e-9;
    analog.boost_b = 1.5e-9;
    analog.offset_a = 0.1e-9;
    analog.offset_b = 0.1e-9;
    analog.delay_step = 0.1e-9;
    analog.line1 = 0.0;
    analog.line2 = 0.0;
    analog.shift1 = 0.0;
    analog.shift2 = 0.0;
    analog.c1p = '{0.1e-9, 0.5e-9, 0.0, 0.0};
    analog.c1n = '{0.1e-9, 0.5e-9, 0.0, 0.0};
    analog.c2p = '{0.1e-9, 0.5e-9, 0.0, 0.0};
    analog.c2n = '{0.1e-9, 0.5e-9, 0.0, 0.0};
    analog.frequency = 1e3;
    analog.amplitude1 = 0.0;
    analog.amplitude2 = 0.5;
    analog.arrival = -0.25e-3;
    analog.ripple = 0.0;
    analog.ripple_hz = 96e6;
  end

  realtime start_at = -1.0;
  realtime stop_at = -1.0;
  realtime enable_fell = 0.0;
  int starts = 0;
  int stops = 0;
  int edges_held_off = 0;
  int frames_seen = 0;

  always @(negedge en) enable_fell = $realtime;

  always @(posedge start) begin
    starts++;
    start_at = $realtime;
    if (!en && $realtime > enable_fell + PERIOD) edges_held_off++;
  end

  always @(posedge stop) begin
    stops++;
    stop_at = $realtime;
    if (!en && $realtime > enable_fell + PERIOD) edges_held_off++;
  end

  // every frame from the second after the enable gives one pair, ordered by its phase's mode
  realtime frame_at = -1.0;
  logic frame_mode;
  bit enabled_before = 1'b0;

  always @(ph) begin
    if (frame_at >= 0.0 && en && rst_n) begin
      frames_seen++;
      checks++;
      if (starts != 1 || stops != 1)
        fail($sformatf("%0d START and %0d STOP edges in the frame from %0.2f ns", starts, stops, frame_at));
      else if (start_at < frame_at || stop_at < frame_at)
        fail($sformatf("START or STOP before the frame from %0.2f ns", frame_at));
      else if ((stop_at - start_at) * (frame_mode ? 1.0 : -1.0) - PAIR > 0.002
               || (stop_at - start_at) * (frame_mode ? 1.0 : -1.0) - PAIR < -0.002)
        fail($sformatf("STOP - START = %0.4f ns in the frame from %0.2f ns, mode %b", stop_at - start_at, frame_at, frame_mode));
    end
    frame_at = enabled_before && en && rst_n ? $realtime : -1.0;
    enabled_before = en && rst_n;
    starts = 0;
    stops = 0;
    #(PERIOD / 4) frame_mode = ph ? mode_a_model : mode_b_model;
  end

  int seed = 7;

  initial begin
    void'($urandom(seed));

    // from power-up
    #(3.3 * PERIOD);
    run_from_reset(68, 1'b0);
    check_hold_off("first");

    // every code and mode through both copies
    for (int value = 0; value < 32; value++) begin
      @(negedge ck);
      code = value[3:0];
      mode = value[4];
      repeat (3) @(negedge ck);
    end

    // a change just after phase B's edge, every bit both ways
    for (int value = 0; value < 32; value++)
      phase_b_frame(value[3:0], value[4], ~value[3:0], ~value[4]);

    // inputs changing anywhere in the frame
    repeat (200) begin
      @(negedge ck);
      #($urandom_range(10, 90) * PERIOD / 200);
      code = 4'($urandom);
      mode = 1'($urandom);
    end

    // asynchronous reset in mid-frame, then a second hold-off
    #(0.3 * PERIOD) rst_n = 1'b0;
    #0.05;
    expect_bit("ph in reset", ph, 1'b0);
    expect_bit("ph_f in reset", ph_f, 1'b0);
    expect_bit("en in reset", en, 1'b0);
    expect_bit("mode_a in reset", mode_a, 1'b0);
    expect_bit("mode_b in reset", mode_b, 1'b0);
    checks++;
    if (code_a !== 4'd0 || code_b !== 4'd0) fail("code copies not cleared in reset");
    en_rises = 0;
    release_edges = 0;
    #(2.6 * PERIOD);
    run_from_reset(68, 1'b1);
    check_hold_off("second");

    checks++;
    if (edges_held_off != 0) fail($sformatf("%0d START or STOP edges while the outputs were held off", edges_held_off));
    checks++;
    if (frames_seen < 400) fail($sformatf("only %0d frames of the model were checked", frames_seen));
    $display("model_frames = %0d", frames_seen);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #100000 $fatal(1, "sequencer bench timed out");
  end

endmodule

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 2.0;
  localparam int HOLD_OFF = 128;

  logic       ck = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] code = 4'd0;
  logic       mode = 1'b0;
  logic       ph, ph_f, en, mode_q;
  logic [3:0] code_q;

  sequencer dut (.ck, .rst_n, .code, .mode, .ph, .ph_f, .en, .code_q, .mode_q);

  always #(PERIOD / 2) ck = !ck;

  int failures = 0;
  int checks = 0;

  task automatic expect_bit(string name, logic actual, logic wanted);
    checks++;
    if (actual !== wanted) begin
      failures++;
      if (failures <= 20)
        $display("%0.2f ns: %s = %b, expected %b", $realtime, name, actual, wanted);
    end
  endtask

  // reference model, counting clock edges after release
  int   edges = 0;
  logic ph_model = 1'b0;
  logic ph_f_model = 1'b0;
  logic en_model = 1'b0;
  logic [3:0] code_model = '0;
  logic mode_model = 1'b0;

  always @(posedge ck or negedge rst_n)
    if (!rst_n) begin
      edges      <= 0;
      ph_model   <= 1'b0;
      en_model   <= 1'b0;
      code_model <= '0;
      mode_model <= 1'b0;
    end else begin
      edges <= edges + 1;
      // the synchroniser takes the first two edges
      if (edges + 1 > 2) begin
        ph_model <= !ph_model;
        if (!ph_model) begin
          code_model <= code;
          mode_model <= mode;
        end
      end
      if (edges + 1 >= 2 + HOLD_OFF) en_model <= 1'b1;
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
    expect_bit("mode_q", mode_q, mode_model);
    for (int i = 0; i < 4; i++) expect_bit($sformatf("code_q[%0d]", i), code_q[i], code_model[i]);
  end

  // code_q and mode_q move only at the edge where ph rises
  realtime last_ph_rise = -1.0;
  always @(posedge ph) last_ph_rise = $realtime;

  always @(code_q or mode_q) begin
    if (rst_n && $realtime > 0 && !(ph === 1'b1 && $realtime - last_ph_rise < 0.01)) begin
      failures++;
      $display("%0.2f ns: code_q/mode_q moved away from a frame boundary", $realtime);
    end
  end

  // en rises exactly once, at the end of the hold-off
  int en_rises = 0;
  always @(posedge en) en_rises++;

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

  notch_model analog (.ck, .ph, .en, .code_a(code_q), .code_b(code_q), .mode_a(mode_q), .mode_b(mode_q),
                      .start, .stop);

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

  task automatic fail(string message);
    failures++;
    if (failures <= 20) $display("%0.2f ns: %s", $realtime, message);
  endtask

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

  // every frame from the second after the enable gives one pair, ordered by the frame's mode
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
    #(PERIOD / 4) frame_mode = mode_model;
  end

  int seed = 7;

  initial begin
    void'($urandom(seed));

    // from power-up
    #(3.3 * PERIOD);
    run_from_reset(68, 1'b0);
    if (en_rises != 1) begin
      failures++;
      $display("en rose %0d times after the first release", en_rises);
    end

    // every code and mode through the frame register
    for (int value = 0; value < 32; value++) begin
      @(negedge ck);
      code = value[3:0];
      mode = value[4];
      repeat (3) @(negedge ck);
    end

    // inputs changing anywhere in the frame
    run_from_reset(0, 1'b1);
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
    expect_bit("mode_q in reset", mode_q, 1'b0);
    checks++;
    if (code_q !== 4'd0) failures++;
    en_rises = 0;
    #(2.6 * PERIOD);
    run_from_reset(68, 1'b1);
    if (en_rises != 1) begin
      failures++;
      $display("en rose %0d times after the second release", en_rises);
    end

    checks++;
    if (edges_held_off != 0) fail($sformatf("%0d START or STOP edges while the outputs were held off", edges_held_off));
    checks++;
    if (frames_seen < 300) fail($sformatf("only %0d frames of the model were checked", frames_seen));
    $display("model_frames = %0d", frames_seen);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #100000 $fatal(1, "sequencer bench timed out");
  end

endmodule

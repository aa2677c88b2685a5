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

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #100000 $fatal(1, "sequencer bench timed out");
  end

endmodule

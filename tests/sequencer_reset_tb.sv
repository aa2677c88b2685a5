`timescale 1ns / 1ps

module sequencer_reset_tb;

  logic       ck = 1'b0;
  logic       rst_n;
  logic [3:0] code = 4'd9;
  logic       mode = 1'b1;
  logic       ph, ph_f, en, mode_q;
  logic [3:0] code_q;

  sequencer dut (.ck, .rst_n, .code, .mode, .ph, .ph_f, .en, .code_q, .mode_q);

  logic [14:0] outputs;
  logic [14:0] unknown = '0;
  assign outputs = {ph, ph_f, en, code_q, mode_q};

  task automatic check();
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  // reset with the clock stopped, then running
  initial begin
    rst_n = 1'b0;
    #1 check();
    repeat (4) begin
      #1 ck = 1'b1;
      #1 ck = 1'b0;
      check();
    end

    // released
    rst_n = 1'b1;
    repeat (270) begin
      #1 ck = 1'b1;
      #0.5 check();
      #0.5 ck = 1'b0;
      #0.5 check();
      #0.5;
    end

    // asserted again mid-frame
    #0.3 rst_n = 1'b0;
    #0.1 check();

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

  initial begin
    #10000 $fatal(1, "reset bench timed out");
  end

endmodule

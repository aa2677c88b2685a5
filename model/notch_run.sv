`timescale 1ps / 1fs

module notch_run;

  localparam real PERIOD = 2000.0;
  localparam int HARMONICS = 40;
  localparam int NAMES = 37 + 2 * HARMONICS;

  logic ck = 1'b0;
  logic ph = 1'b0;
  logic en = 1'b0;
  logic [3:0] code = 4'd0;
  logic mode = 1'b0;
  logic start, stop;

  notch_model model (
    .ck(ck), .ph(ph), .en(en),
    .code_a(code), .code_b(code), .mode_a(mode), .mode_b(mode),
    .start(start), .stop(stop)
  );

  string parameter_file, edge_file, line, name;
  string names[NAMES];
  string fixed[37] = '{
    "sample_a", "sample_b", "boost_a", "boost_b", "offset_a", "offset_b", "delay_step",
    "line1", "line2", "shift1", "shift2",
    "c1p0", "c1p1", "c1p2", "c1p3", "c1n0", "c1n1", "c1n2", "c1n3",
    "c2p0", "c2p1", "c2p2", "c2p3", "c2n0", "c2n1", "c2n2", "c2n3",
    "frequency", "amplitude1", "amplitude2", "arrival", "ripple", "ripple_hz",
    "code", "mode", "slots", "lead"
  };
  bit found[NAMES];
  real value;
  real slots, lead;
  int file, edges, count, index;

  initial begin
    foreach (fixed[i]) names[i] = fixed[i];
    for (int k = 1; k <= HARMONICS; k++) begin
      names[35 + 2 * k] = $sformatf("own_cos_%0d", k);
      names[36 + 2 * k] = $sformatf("own_sin_%0d", k);
    end
  end

  function automatic int position(string key);
    for (int i = 0; i < NAMES; i++)
      if (names[i] == key) return i;
    return -1;
  endfunction

  task automatic assign_value(int i, real x);
    case (i)
      0: model.sample_a = x;
      1: model.sample_b = x;
      2: model.boost_a = x;
      3: model.boost_b = x;
      4: model.offset_a = x;
      5: model.offset_b = x;
      6: model.delay_step = x;
      7: model.line1 = x;
      8: model.line2 = x;
      9: model.shift1 = x;
      10: model.shift2 = x;
      11, 12, 13, 14: model.c1p[i - 11] = x;
      15, 16, 17, 18: model.c1n[i - 15] = x;
      19, 20, 21, 22: model.c2p[i - 19] = x;
      23, 24, 25, 26: model.c2n[i - 23] = x;
      27: model.frequency = x;
      28: model.amplitude1 = x;
      29: model.amplitude2 = x;
      30: model.arrival = x;
      31: model.ripple = x;
      32: model.ripple_hz = x;
      33: code = 4'(int'(x));
      34: mode = x != 0.0;
      35: slots = x;
      36: lead = x;
      default:
        if (i % 2) model.own_cos[(i - 35) / 2] = x;
        else model.own_sin[(i - 36) / 2] = x;
    endcase
  endtask

  // parameters and stimulus, one "name value" a line
  initial begin
    // the name table is filled by another initial block at time 0, so start after it
    #0;
    if (!$value$plusargs("params=%s", parameter_file) || !$value$plusargs("edges=%s", edge_file))
      $fatal(1, "usage: vvp notch_run.vvp +params=FILE +edges=FILE");
    file = $fopen(parameter_file, "r");
    if (file == 0) $fatal(1, "cannot open %s", parameter_file);
    while (!$feof(file)) begin
      if ($fgets(line, file) == 0) break;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "%s: unreadable line: %s", parameter_file, line);
      index = position(name);
      if (index < 0) $fatal(1, "%s: unknown parameter %s", parameter_file, name);
      if (found[index]) $fatal(1, "%s: %s given twice", parameter_file, name);
      found[index] = 1'b1;
      assign_value(index, value);
    end
    $fclose(file);
    for (int i = 0; i < NAMES; i++)
      if (!found[i]) $fatal(1, "%s: no value for %s", parameter_file, names[i]);

    edges = $fopen(edge_file, "w");
    if (edges == 0) $fatal(1, "cannot write %s", edge_file);
    en = 1'b1;
    #((lead + slots + 4) * PERIOD);
    $fclose(edges);
    $finish;
  end

  // 500 MHz clock and the phase divider
  always #(PERIOD / 2) ck = !ck;
  always @(posedge ck) ph <= !ph;

  always @(posedge start) $fdisplay(edges, "start %.12e", $realtime * 1e-12);
  always @(posedge stop) $fdisplay(edges, "stop %.12e", $realtime * 1e-12);

endmodule

// Self-checking bench of the sequencer against a reference model, for the RTL and the gate netlist.
`timescale 1ns / 1ps

module seq_bench;

  localparam int PERIOD = 25_000;  // 40 kHz, in ns
  localparam int HALF = PERIOD / 2;
  localparam int QUIET = 10;  // compare this long after the last clk or en edge
  localparam int GUARD = 2;  // nearest en edge to a clock edge
  localparam int SHORTEST = 25;  // shortest en pulse or gap
  localparam int PULSES = 300;
  localparam int REPORTED = 20;

  logic clk = 1'b0;
  logic en;
  logic gclk, rst, rst_n;

  livbessel_seq dut (
      .clk  (clk),
      .en   (en),
      .gclk (gclk),
      .rst  (rst),
      .rst_n(rst_n)
  );

  always #(HALF) clk = ~clk;

  // REFERENCE MODEL
  // The model counts rising clock edges seen with en high. The gate opens after the second
  // (first gclk pulse on the third) and the resets release on the sixth, four cycles later.
  // In silicon, an en rise within the recovery time of the synchroniser, or an en fall within
  // the reset-to-output time before a rising edge, can be taken on either side of that edge,
  // so the sequence or the last gclk pulse may come one cycle later than modelled. The model
  // takes en as it stood just before each edge, and the bench keeps every en edge at least
  // GUARD ns from a clock edge, beyond the 1 ns unit delay of the kit models, where both
  // simulations agree with it.
  int model_edges = 0;
  logic model_gate = 1'b0;
  logic model_gclk, model_rst, model_rst_n;

  always @(posedge clk or negedge en)
    if (!en) model_edges <= 0;
    else if (model_edges < 6) model_edges <= model_edges + 1;

  always @(clk or model_edges) if (!clk) model_gate <= model_edges >= 2;

  assign model_gclk  = clk & model_gate;
  assign model_rst   = model_edges < 6;
  assign model_rst_n = !model_rst;

  // EDGE COUNTS
  // Every change of an output is counted, on the netlist and on the model, so a glitch
  // between two comparisons shows up as a count that differs.
  int dut_changes[3];
  int model_changes[3];

  always @(gclk) dut_changes[0]++;
  always @(rst) dut_changes[1]++;
  always @(rst_n) dut_changes[2]++;
  always @(model_gclk) model_changes[0]++;
  always @(model_rst) model_changes[1]++;
  always @(model_rst_n) model_changes[2]++;

  // COMPARISON
  string case_name = "power-up";
  int checks = 0;
  int failures = 0;
  realtime last_event = 0;

  always @(clk or en) last_event = $realtime;

  task automatic clear_changes();
    foreach (dut_changes[i]) begin
      dut_changes[i]   = 0;
      model_changes[i] = 0;
    end
  endtask

  task automatic compare();
    logic [2:0] actual, expected;
    bit same_changes;
    actual = {gclk, rst, rst_n};
    expected = {model_gclk, model_rst, model_rst_n};
    same_changes = 1'b1;
    foreach (dut_changes[i]) if (dut_changes[i] != model_changes[i]) same_changes = 1'b0;
    checks++;
    if (actual !== expected || !same_changes) begin
      failures++;
      if (failures <= REPORTED)
        $display("mismatch at %0d ns (%s): gclk rst rst_n = %b, model %b", $time, case_name,
                 actual, expected, ", changes %0d %0d %0d, model %0d %0d %0d", dut_changes[0],
                 dut_changes[1], dut_changes[2], model_changes[0], model_changes[1],
                 model_changes[2]);
    end
    clear_changes();
  endtask

  // The outputs leave x at the first reset, so changes are counted from the first comparison.
  initial begin
    #(2 * QUIET);
    clear_changes();
    forever begin
      compare();
      @(clk or en);
      #(QUIET);
      while ($realtime - last_event < QUIET) #(QUIET - ($realtime - last_event));
    end
  end

  // STIMULUS HELPERS
  // An en edge that would fall within GUARD of a clock edge is moved to GUARD after it.
  task automatic drive_en(input logic value, input longint delay);
    longint target, phase;
    target = $time + delay;
    phase  = target % HALF;
    if (phase < GUARD) target += GUARD - phase;
    else if (phase > HALF - GUARD) target += HALF - phase + GUARD;
    #(target - $time);
    en = value;
  endtask

  task automatic at_edge(input logic rising, input int offset);
    if (rising) @(posedge clk);
    else @(negedge clk);
    #(offset);
  endtask

  task automatic before_edge(input logic rising, input int lead);
    if (rising) @(negedge clk);
    else @(posedge clk);
    #(HALF - lead);
  endtask

  task automatic disable_near(input logic rising, input logic after, input int offset,
                              input logic reenable);
    en = 1'b1;
    cycles(8);
    if (after) at_edge(rising, offset);
    else before_edge(rising, offset);
    en = 1'b0;
    if (reenable) begin
      #(SHORTEST) en = 1'b1;
      cycles(8);
    end else cycles(3);
  endtask

  task automatic fall_near(input logic rising, input logic after, input int lead);
    start($sformatf("en falls %0d ns %s a %s edge", lead, after ? "after" : "before",
                    rising ? "rising" : "falling"));
    disable_near(rising, after, lead, 1'b0);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #(HALF / 2);
  endtask

  task automatic start(input string name);
    case_name = name;
    en = 1'b0;
    cycles(3);
  endtask

  int seed = 20_240_611;
  longint width, gap;

  initial begin
    // POWER-UP
    // en is x at time 0 and falls 1 ns later, so the asynchronous reset sees an edge.
    #(1) en = 1'b0;

    // DIRECTED CASES
    start("clean start-up");
    en = 1'b1;
    cycles(10);

    start("disable during hold");
    at_edge(0, HALF / 3);
    en = 1'b1;
    cycles(4);
    en = 1'b0;
    cycles(3);

    start("disable during the first gclk pulse");
    at_edge(0, HALF / 3);
    en = 1'b1;
    repeat (3) @(posedge clk);
    #(HALF / 2) en = 1'b0;
    cycles(3);

    start("disable, clk high");
    disable_near(1'b1, 1'b1, HALF / 4, 1'b0);

    start("disable, clk low");
    disable_near(1'b0, 1'b1, HALF / 4, 1'b0);

    start("re-enable after disable, clk high");
    disable_near(1'b1, 1'b1, HALF / 4, 1'b1);

    start("re-enable after disable, clk low");
    disable_near(1'b0, 1'b1, HALF / 4, 1'b1);

    start("en low for long");
    en = 1'b1;
    cycles(8);
    en = 1'b0;
    cycles(40);
    en = 1'b1;
    cycles(8);

    start("pulse within clk low");
    at_edge(0, HALF / 4);
    en = 1'b1;
    #(HALF / 2) en = 1'b0;
    cycles(3);

    start("pulse over one rising edge");
    before_edge(1, 100);
    en = 1'b1;
    #(200) en = 1'b0;
    cycles(3);

    start("pulse over two rising edges");
    at_edge(1, HALF / 2);
    en = 1'b1;
    #(PERIOD) en = 1'b0;
    cycles(3);

    start("shortest pulse over a falling edge");
    before_edge(0, 10);
    en = 1'b1;
    #(SHORTEST) en = 1'b0;
    cycles(3);

    for (int lead = GUARD; lead <= 5; lead += 3) begin
      start($sformatf("en rises %0d ns before a rising edge", lead));
      before_edge(1, lead);
      en = 1'b1;
      cycles(8);

      start($sformatf("en rises %0d ns after a rising edge", lead));
      at_edge(1, lead);
      en = 1'b1;
      cycles(8);

      fall_near(1'b1, 1'b0, lead);
      fall_near(1'b1, 1'b1, lead);
      fall_near(1'b0, 1'b0, lead);
      fall_near(1'b0, 1'b1, lead);
    end

    // RANDOM PULSES
    // A third of the pulses and gaps are shorter than a clock period. The other pulses last
    // one to ten periods and the other gaps one to four, so pulses end at every step.
    start("random pulses");
    for (int pulse = 1; pulse <= PULSES; pulse++) begin
      case_name = $sformatf("random pulse %0d", pulse);
      if ($unsigned($random(seed)) % 3 == 0) width = SHORTEST + $unsigned($random(seed)) % PERIOD;
      else width = PERIOD + $unsigned($random(seed)) % (9 * PERIOD);
      if ($unsigned($random(seed)) % 3 == 0) gap = SHORTEST + $unsigned($random(seed)) % PERIOD;
      else gap = PERIOD + $unsigned($random(seed)) % (3 * PERIOD);
      drive_en(1'b1, gap);
      drive_en(1'b0, width);
    end
    cycles(3);

    // RESULT
    #(QUIET);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

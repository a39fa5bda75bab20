// Reset and start-up sequence test of the sequencer, for the RTL and the gate netlist.
`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD = 25_000.0;  // 40 kHz
  localparam real SETTLE = 1_000.0;  // sample this long after a clock edge

  logic clk = 1'b1;
  logic en = 1'bx;
  logic gclk, rst, rst_n;
  int unknown_outputs = 0;
  int sequence_errors = 0;

  livbessel_seq dut (
      .clk  (clk),
      .en   (en),
      .gclk (gclk),
      .rst  (rst),
      .rst_n(rst_n)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic expect_outputs(input string when, input logic gclk_want, input logic rst_want);
    if (gclk !== gclk_want || rst !== rst_want || rst_n !== ~rst_want) begin
      sequence_errors++;
      $display("%s: gclk=%b rst=%b rst_n=%b, expected gclk=%b rst=%b rst_n=%b", when, gclk, rst,
               rst_n, gclk_want, rst_want, ~rst_want);
    end
  endtask

  logic [2:0] unknown_seen = '0;

  task automatic note_unknowns();
    unknown_seen |= {$isunknown(gclk), $isunknown(rst), $isunknown(rst_n)};
  endtask

  initial begin
    // RESET WITH THE CLOCK RUNNING
    #(0.3 * PERIOD) en = 1'b0;
    repeat (3) @(posedge clk);
    #(SETTLE) note_unknowns();
    expect_outputs("reset, clk high", 1'b0, 1'b1);
    @(negedge clk);
    #(SETTLE) note_unknowns();
    expect_outputs("reset, clk low", 1'b0, 1'b1);
    unknown_outputs = $countones(unknown_seen);
    if (unknown_outputs != 0)
      $display("unknown after reset: gclk=%b rst=%b rst_n=%b", gclk, rst, rst_n);

    // START-UP SEQUENCE
    // en rises away from a clock edge: the gate must open at the second rising edge after it
    // (first gclk pulse on the third) and the reset must release on the sixth.
    #(0.2 * PERIOD) en = 1'b1;
    for (int edge_count = 1; edge_count <= 8; edge_count++) begin
      @(posedge clk);
      #(SETTLE);
      expect_outputs($sformatf("rising edge %0d after en", edge_count), edge_count >= 3,
                     edge_count < 6);
      @(negedge clk);
      #(SETTLE);
      expect_outputs($sformatf("falling edge %0d after en", edge_count), 1'b0, edge_count < 6);
    end

    // ASYNCHRONOUS DISABLE
    // en falls while clk is high: rst must assert at once, and gclk ends with the current pulse.
    @(posedge clk);
    #(0.25 * PERIOD) en = 1'b0;
    #(SETTLE);
    expect_outputs("en low, clk still high", 1'b1, 1'b1);
    @(negedge clk);
    #(SETTLE);
    expect_outputs("en low, clk low", 1'b0, 1'b1);
    repeat (2) begin
      @(posedge clk);
      #(SETTLE);
      expect_outputs("en low, next rising edge", 1'b0, 1'b1);
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("sequence_errors = %0d", sequence_errors);
    $finish;
  end

endmodule

// Enable synchroniser, integrator reset hold and clock gate of the filter.

module livbessel_seq (
    input  logic clk,
    input  logic en,
    output logic gclk,
    output logic rst,
    output logic rst_n
);

  // ENABLE SYNCHRONISER
  logic enable_meta, enable_sync;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end

  // CLOCK GATE
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (clk),
      .GATE(enable_sync),
      .GCLK(gclk)
  );
`else
  logic gate_latched;

  always_latch
    if (!clk) gate_latched = enable_sync;

  assign gclk = clk & gate_latched;
`endif

  // RESET HOLD
  // A shift chain rather than a counter, so rst_n comes straight from a flip-flop and never glitches.
  logic [3:0] hold;

  always_ff @(posedge clk or negedge en)
    if (!en) hold <= '0;
    else hold <= {hold[2:0], enable_sync};

  assign rst_n = hold[3];
  assign rst   = ~hold[3];

endmodule

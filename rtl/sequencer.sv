// The sequencer drives the test-mode walk that lets the production tester read each current
// element slowly. When the synchronised TEST rises, TSEL is asserted and the walk steps through
// all elements off, B0 to B3 alone, U1 to U15 alone (with ONEHOT, so the decoder turns on exactly
// one unary element) and the full code ramp, each step lasting HOLD clocks. TEST falling at any
// point returns the sequencer to idle, and after the ramp it waits for TEST to fall and rise again.
// Everything except the TEST synchroniser runs on a gated clock that stops while TEST is low.
// The sequencer works on CLK's falling edge, half a period away from the input register, which
// samples T on the rising edge through its own clock delay.
module sequencer #(
  parameter int HOLD = 4
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       TEST,
  output logic [7:0] T,
  output logic       TSEL,
  output logic       ONEHOT,
  output logic       BUSY
);

  localparam logic [8:0] BINARY_FIRST = 9'd1;
  localparam logic [8:0] UNARY_FIRST = 9'd5;
  localparam logic [8:0] RAMP_FIRST = 9'd20;
  localparam logic [8:0] LAST_STEP = RAMP_FIRST + 9'd255;
  localparam int HOLD_WIDTH = HOLD > 1 ? $clog2(HOLD) : 1;

  // Falling-edge clock
  logic clock_n;

  assign clock_n = ~CLK;

  // TEST synchroniser
  logic test_meta;
  logic test_sync;

  always_ff @(posedge clock_n or negedge RST_N) begin
    if (!RST_N) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      test_meta <= TEST;
      test_sync <= test_meta;
    end
  end

  // Hold delay
  // The walk registers are clocked through the clock gate, so their clock arrives later than
  // clock_n at the synchroniser (no clock tree is built). We pass test_sync through a delay cell to keep
  // these paths clear of hold.
  logic test_delayed;

  sg13g2_dlygate4sd3_1 u_hold_delay (
    .X(test_delayed),
    .A(test_sync)
  );

  // Clock gate
  // The enable also holds while BUSY or finished is set, so the edge that returns the walk to
  // idle after test_sync falls is still clocked.
  logic finished;
  logic clock_enable;
  logic gated_clk;

  assign clock_enable = test_sync | BUSY | finished;

  sg13g2_lgcp_1 u_clock_gate (
    .GCLK(gated_clk),
    .CLK (clock_n),
    .GATE(clock_enable)
  );

  // Step patterns
  function automatic logic [8:0] pattern(input logic [8:0] step);
    logic [8:0] result;
    result = '0;
    if (step >= RAMP_FIRST) begin
      result[7:0] = 8'(step - RAMP_FIRST);
    end else if (step >= UNARY_FIRST) begin
      result[8] = 1'b1;
      result[7:4] = 4'(step - UNARY_FIRST + 9'd1);
    end else if (step >= BINARY_FIRST) begin
      result[3:0] = 4'b0001 << (step - BINARY_FIRST);
    end
    return result;
  endfunction

  // Walk
  // TSEL and ONEHOT are kept in one register so they always fall on the same edge.
  logic [8:0] step;
  logic [HOLD_WIDTH-1:0] hold;
  logic [1:0] mode;

  assign {TSEL, ONEHOT} = mode;

  always_ff @(posedge gated_clk or negedge RST_N) begin
    if (!RST_N) begin
      step <= '0;
      hold <= '0;
      mode <= 2'b00;
      T <= '0;
      BUSY <= 1'b0;
      finished <= 1'b0;
    end else if (!test_delayed) begin
      mode <= 2'b00;
      T <= '0;
      BUSY <= 1'b0;
      finished <= 1'b0;
    end else if (!BUSY) begin
      if (!finished) begin
        step <= '0;
        hold <= '0;
        mode <= 2'b10;
        T <= '0;
        BUSY <= 1'b1;
      end
    end else if (hold != HOLD_WIDTH'(HOLD - 1)) begin
      hold <= hold + 1'b1;
    end else if (step == LAST_STEP) begin
      mode <= 2'b00;
      T <= '0;
      BUSY <= 1'b0;
      finished <= 1'b1;
    end else begin
      hold <= '0;
      step <= step + 9'd1;
      {mode[0], T} <= pattern(step + 9'd1);
    end
  end

endmodule

`ifndef SYNTHESIS
// Behavioural models of the two kit cells for RTL simulation. Synthesis defines SYNTHESIS and
// keeps the instances as kit cells.
module sg13g2_lgcp_1 (
  output logic GCLK,
  input  logic CLK,
  input  logic GATE
);
  logic enable_latch;

  always_latch begin
    if (!CLK) enable_latch = GATE;
  end

  assign GCLK = CLK & enable_latch;
endmodule

module sg13g2_dlygate4sd3_1 (
  output logic X,
  input  logic A
);
  assign X = A;
endmodule
`endif

// The supplies and IREF are left out: the model takes them to be in range, with IREF at 1.6 uA.
// Switches are ideal and the output settles at once.
module taffeta_model #(
  parameter real UNIT_CURRENT = 50e-9,
  parameter real LOAD_P = 20e3,
  parameter real LOAD_N = 20e3,
  // A text file of the 19 element currents in amps, B0 to B3 then U1 to U15, for a mismatch
  // sample; empty for nominal elements. It is untyped because Icarus cannot bind a string-typed
  // parameter to a value passed down from a parent's parameter.
  parameter CURRENT_FILE = ""
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       TEST,
  input  logic [7:0] D,
  input  logic       PD,
  output logic       BUSY,
  output real        VOUT    // V(OUTN) - V(OUTP)
);

  localparam int ELEMENTS = 19;
  localparam int STEP_CLOCKS = 4;
  localparam logic [8:0] BINARY_FIRST = 9'd1;
  localparam logic [8:0] UNARY_FIRST = 9'd5;
  localparam logic [8:0] RAMP_FIRST = 9'd20;
  localparam logic [8:0] LAST_STEP = RAMP_FIRST + 9'd255;

  // Hold
  // Set by PD, cleared on CLK's second rising edge after PD falls. PD also enters directly, so
  // the output is held from PD's first instant even before the flops have seen a clock.
  logic [1:0] hold_flops;
  logic hold;

  always_ff @(posedge CLK or posedge PD) begin
    if (PD) hold_flops <= 2'b00;
    else hold_flops <= {hold_flops[0], 1'b1};
  end

  assign hold = PD | ~hold_flops[1];

  // Test walk
  // The same state machine as the sequencer, on CLK's falling edge. The sequencer's clock gate
  // only stops a machine that is already idle, so it is left out.
  logic walk_reset_n;
  logic test_meta;
  logic test_sync;
  logic [8:0] step;
  logic [1:0] dwell;
  logic walk_select;
  logic walk_onehot;
  logic [7:0] walk_code;
  logic walk_busy;
  logic finished;

  assign walk_reset_n = RST_N & ~hold;

  function automatic logic [8:0] walk_pattern(input logic [8:0] index);
    logic [3:0] binary;
    if (index >= RAMP_FIRST) return {1'b0, 8'(index - RAMP_FIRST)};
    if (index >= UNARY_FIRST) return {1'b1, 4'(index - UNARY_FIRST + 9'd1), 4'b0000};
    if (index >= BINARY_FIRST) begin
      binary = 4'b0001 << (index - BINARY_FIRST);
      return {5'b00000, binary};
    end
    return '0;
  endfunction

  always_ff @(negedge CLK or negedge walk_reset_n) begin
    if (!walk_reset_n) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      test_meta <= TEST;
      test_sync <= test_meta;
    end
  end

  always_ff @(negedge CLK or negedge walk_reset_n) begin
    if (!walk_reset_n) begin
      step <= '0;
      dwell <= '0;
      {walk_select, walk_onehot} <= 2'b00;
      walk_code <= '0;
      walk_busy <= 1'b0;
      finished <= 1'b0;
    end else if (!test_sync) begin
      {walk_select, walk_onehot} <= 2'b00;
      walk_code <= '0;
      walk_busy <= 1'b0;
      finished <= 1'b0;
    end else if (!walk_busy) begin
      if (!finished) begin
        step <= '0;
        dwell <= '0;
        {walk_select, walk_onehot} <= 2'b10;
        walk_code <= '0;
        walk_busy <= 1'b1;
      end
    end else if (dwell != 2'(STEP_CLOCKS - 1)) begin
      dwell <= dwell + 2'd1;
    end else if (step == LAST_STEP) begin
      {walk_select, walk_onehot} <= 2'b00;
      walk_code <= '0;
      walk_busy <= 1'b0;
      finished <= 1'b1;
    end else begin
      dwell <= '0;
      step <= step + 9'd1;
      {walk_onehot, walk_code} <= walk_pattern(step + 9'd1);
    end
  end

  assign BUSY = walk_busy & ~hold;

  // Code register and latches
  // The register and the latches lose their state in power-down, so they read unknown until CLK
  // has loaded them again.
  logic [7:0] code;
  logic code_onehot;
  logic [7:0] latched_code;
  logic latched_onehot;

  always_ff @(posedge CLK or posedge PD) begin
    if (PD) begin
      code <= 'x;
      code_onehot <= 1'bx;
    end else begin
      code <= walk_select ? walk_code : D;
      code_onehot <= walk_select & walk_onehot;
    end
  end

  always_ff @(negedge CLK or posedge PD) begin
    if (PD) begin
      latched_code <= 'x;
      latched_onehot <= 1'bx;
    end else begin
      latched_code <= code;
      latched_onehot <= code_onehot;
    end
  end

  // Decoder
  function automatic logic [ELEMENTS-1:0] elements_on(input logic [7:0] value, input logic onehot);
    logic [ELEMENTS-1:0] states;
    states[3:0] = value[3:0];
    for (int k = 1; k <= 15; k++) states[3 + k] = onehot ? (value[7:4] == 4'(k)) : (value[7:4] >= 4'(k));
    return states;
  endfunction

  logic [ELEMENTS-1:0] on;

  assign on = elements_on(latched_code, latched_onehot);

  // Element currents
  real element_current [ELEMENTS];
  logic currents_ready = 1'b0;

  initial begin
    int file;
    int found;
    for (int k = 0; k < ELEMENTS; k++) element_current[k] = UNIT_CURRENT * (k < 4 ? 2.0 ** k : 16.0);
    if (CURRENT_FILE != "") begin
      file = $fopen(CURRENT_FILE, "r");
      if (file == 0) $fatal(1, "taffeta_model: cannot open %s", CURRENT_FILE);
      for (int k = 0; k < ELEMENTS; k++) begin
        found = $fscanf(file, "%f", element_current[k]);
        if (found != 1) $fatal(1, "taffeta_model: %s holds fewer than %0d currents", CURRENT_FILE, ELEMENTS);
      end
      $fclose(file);
    end
    currents_ready = 1'b1;
  end

  // Output
  // In power-down no element draws current. Under hold both switches of every pair conduct, so
  // each element splits its current between the loads. An unknown code or hold gives NaN, so
  // that a bench which never loaded the register, or left PD low at power-up, sees it.
  always @(on or hold or PD or currents_ready) begin
    real sink_p;
    real sink_n;
    sink_p = 0.0;
    sink_n = 0.0;
    for (int k = 0; k < ELEMENTS; k++) begin
      if (hold === 1'b1) begin
        sink_p += element_current[k] / 2.0;
        sink_n += element_current[k] / 2.0;
      end else if (on[k] === 1'b1) begin
        sink_p += element_current[k];
      end else begin
        sink_n += element_current[k];
      end
    end
    if (PD === 1'b1) VOUT = 0.0;
    else if (hold === 1'b1 || (hold === 1'b0 && !$isunknown(on))) VOUT = LOAD_P * sink_p - LOAD_N * sink_n;
    else VOUT = $bitstoreal(64'h7ff8_0000_0000_0000);
  end

endmodule

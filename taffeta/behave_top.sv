// Bench top of the behavioural model: three models with their own element currents and loads,
// and the sequencer's RTL as the walk's reference, reset by the bench with RST_N and HOLD.
module behave_top #(
  parameter TAGGED_FILE = "",
  parameter MISMATCH_FILE = "",
  parameter real TAGGED_LOAD_P = 20e3,
  parameter real TAGGED_LOAD_N = 20e3,
  parameter real MISMATCH_LOAD_P = 20e3,
  parameter real MISMATCH_LOAD_N = 20e3
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       TEST,
  input  logic [7:0] D,
  input  logic       PD,
  input  logic       WALK_RST_N,
  output real        VOUT_NOMINAL,
  output real        VOUT_TAGGED,
  output real        VOUT_MISMATCH,
  output logic       BUSY_NOMINAL,
  output logic       BUSY_TAGGED,
  output logic       BUSY_MISMATCH,
  output logic [7:0] WALK_T,
  output logic       WALK_TSEL,
  output logic       WALK_ONEHOT,
  output logic       WALK_BUSY
);

  taffeta_model nominal_model (
    .CLK, .RST_N, .TEST, .D, .PD, .BUSY(BUSY_NOMINAL), .VOUT(VOUT_NOMINAL)
  );

  taffeta_model #(
    .LOAD_P(TAGGED_LOAD_P), .LOAD_N(TAGGED_LOAD_N), .CURRENT_FILE(TAGGED_FILE)
  ) tagged_model (
    .CLK, .RST_N, .TEST, .D, .PD, .BUSY(BUSY_TAGGED), .VOUT(VOUT_TAGGED)
  );

  taffeta_model #(
    .LOAD_P(MISMATCH_LOAD_P), .LOAD_N(MISMATCH_LOAD_N), .CURRENT_FILE(MISMATCH_FILE)
  ) mismatch_model (
    .CLK, .RST_N, .TEST, .D, .PD, .BUSY(BUSY_MISMATCH), .VOUT(VOUT_MISMATCH)
  );

  sequencer reference (
    .CLK, .RST_N(WALK_RST_N), .TEST, .T(WALK_T), .TSEL(WALK_TSEL), .ONEHOT(WALK_ONEHOT), .BUSY(WALK_BUSY)
  );

endmodule

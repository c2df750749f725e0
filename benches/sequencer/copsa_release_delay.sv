`timescale 1ns / 1ps

// copsa_release's two delays, for the sequencer benches
module copsa_release_delay #(
  parameter real RELEASE_NS = 1.2,
  parameter real TAIL_ON_NS = 2.0
) (
  input  logic evaluate,
  output logic eq,
  output logic tail_en
);

  logic released, rested;

  // rise delays only, and inertial, as the cell's ramps restart on every edge
  assign #(RELEASE_NS, 0) released = evaluate;
  assign #(TAIL_ON_NS, 0) rested = !evaluate;

  assign eq = !(evaluate && released);
  assign tail_en = evaluate || rested;

endmodule

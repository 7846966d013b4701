// -----------------------------------------------------------------------------
// epiq_ctrl_icg: integrated clock gate of the controller
// -----------------------------------------------------------------------------
// The kit's latch-based gate: GATE is latched while CLK is low, so GCLK gives
// only whole high phases of CLK. Synthesis keeps the kit cell; the Icarus bench
// defines EPIQ_BEHAVIOURAL and takes the same function from the model below.
module epiq_ctrl_icg (
  input  logic CLK,   // free-running clock, never a gated one
  input  logic GATE,  // enable, sampled while CLK is low
  output logic GCLK   // gated clock
);
`ifdef EPIQ_BEHAVIOURAL
  logic enable;
  always_latch if (!CLK) enable = GATE;
  assign GCLK = CLK & enable;
`else
  sky130_fd_sc_hd__dlclkp_1 u_gate (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));  // smallest gate, 20 devices
`endif
endmodule

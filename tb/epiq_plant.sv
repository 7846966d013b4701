// -----------------------------------------------------------------------------
// epiq_plant: the oscillator's envelope and the amplitude detector, for the
// controller's logic bench
// -----------------------------------------------------------------------------
// Envelope (the model's start-up equation):
//   dA/dt = A * (|Rneg(A, k)| - Rm) / (2 * Lm)
//   |Rneg(A, k)| = Rm * (k / k_crit) * 2 * I1(x) / (x * I0(x)),  x = A / (n * U_T)
// With n*U_T = 34 mV and k_crit = 3.6 the steady levels at k = 7, 8, 9, 10 are
// 109, 129, 149, 169 mV (283 mV at k = 16). A is integrated by Euler steps of
// STEP clock cycles (2 ms, against a relaxation time near 0.27 s).
// Detector: while DET is high, DHI = (A > A_hi) and DLO = (A > A_lo), valid from
// VALID cycles after DET rises and the opposite before, so that a controller
// that samples early steps the wrong way; low while DET is low. The outputs move
// a third of a period after CLK's fall, asynchronous to the rising edges.
`timescale 1ns / 1ps
module epiq_plant #(
  parameter real A_START = 0.2835,   // V, the steady amplitude at k = 16
  parameter real N_UT    = 0.034,    // V
  parameter real K_CRIT  = 3.6,      // half units of IREF at |Rneg| = Rm, small signal
  parameter real RM      = 70.0e3,   // Ohm, bench crystal
  parameter real LM      = 7863.5,   // H
  parameter real A_LO    = 0.11396,  // V, detector thresholds at tt (ampdet bench)
  parameter real A_HI    = 0.16087,
  parameter real F_CLK   = 32768.0,  // Hz
  parameter int  STEP    = 64,       // cycles a step of the envelope
  parameter int  VALID   = 40        // cycles from DET's rise to valid DHI, DLO
) (
  input  logic        CLK,
  input  logic        DET,
  input  logic [12:0] KT,
  output logic        DHI,
  output logic        DLO
);
  real amp = A_START;                // V, XIN amplitude
  int  override = 0;                   // bench override: 1 = A over both thresholds, 2 = under both
  int  cycles = 0, det_cycles = 0;

  // 2*I1(x)/(x*I0(x)) from the two series; x stays under 15 here
  function automatic real bessel_ratio(input real x);
    real q, t0, t1, s0, s1;
    q = x * x / 4.0;
    t0 = 1.0; t1 = 1.0; s0 = 1.0; s1 = 1.0;  // s1 = 2*I1(x)/x
    for (int m = 1; m < 80; m++) begin
      t0 = t0 * q / (m * m);
      t1 = t1 * q / (m * (m + 1));
      s0 += t0;
      s1 += t1;
    end
    return s1 / s0;
  endfunction

  function automatic real rneg(input real a, input int k);
    return RM * (real'(k) / K_CRIT) * bessel_ratio(a / N_UT);
  endfunction

  function automatic int code(input logic [12:0] kt);
    return 7 + $countones(kt);
  endfunction

  always @(posedge CLK) begin
    cycles++;
    if (cycles % STEP == 0)
      amp += (STEP / F_CLK) * amp * (rneg(amp, code(KT)) - RM) / (2.0 * LM);
    det_cycles = DET ? det_cycles + 1 : 0;
  end

  always @(negedge CLK) begin
    #(1.0e9 / F_CLK / 3.0);
    if (!DET) {DHI, DLO} = 2'b00;
    else if (det_cycles < VALID) {DHI, DLO} = {!(amp > A_HI), !(amp > A_LO)};
    else if (override == 1) {DHI, DLO} = 2'b11;
    else if (override == 2) {DHI, DLO} = 2'b00;
    else {DHI, DLO} = {amp > A_HI, amp > A_LO};
  end

  always @(negedge DET) {DHI, DLO} = 2'b00;  // held low at once when DET falls

  initial {DHI, DLO} = 2'b00;
endmodule

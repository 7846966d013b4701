// -----------------------------------------------------------------------------
// epiq_ctrl: amplitude-regulation controller of Epiq
// -----------------------------------------------------------------------------
// The Pierce current is k half units of IREF, k from the floor 7 to
// S = 2N = 8 + 8*GM1 + 4*GM0. The DAC holds 7 half cells on and switches 13 more:
// KT[j] = 1 turns on half cell j+8, so KT is the thermometer KT[j] = (k >= j+8).
//
// Loop (AREG = 1): after the reset's release the first detector window opens
// 16 CLK cycles later, then one every 2^14 cycles. A window holds DET high for
// 64 cycles; at its last edge the synchronised DHI and DLO step k down by one
// (DHI: A > A_hi, not below 7) or up by one (not DLO: A < A_lo, not above S).
//
// Sized for few devices, since ngspice simulates the gates on transistors in
// every whole-IP bench:
// - the code is held as d = S - k in 4 bits, so k <= S at once whatever GM
//   does, and k = S is d = 0, the reset value;
// - one 14-bit ripple down-counter serves both the interval and the window
//   (window: the count's 8 upper bits all zeros); a ripple stage is a flop and
//   an inverter, with no adder, and only its first stage runs at CLK;
// - the synchronisers and the code register run from a second gate enabled by
//   DET alone, so they see 64 edges in 2^14 cycles.
// Flops: 2 reset synchroniser + 14 count + 4 data synchroniser + 4 code = 24.
module epiq_ctrl (
  input  logic        CLK,   // 32.768 kHz from the squarer
  input  logic        RDY,   // squarer ready; 0 resets the loop at once
  input  logic        AREG,  // 1 = regulate, 0 = fixed current S
  input  logic        EN,    // IP enable
  input  logic        GM1,   // start code: S = 8 + 8*GM1 + 4*GM0
  input  logic        GM0,
  input  logic        DHI,   // detector: A > A_hi, low while DET is low
  input  logic        DLO,   // detector: A > A_lo, low while DET is low
  output logic        DET,   // detector window
  output logic [12:0] KT     // DAC thermometer, KT[j] = (k >= j + 8)
);
  // ---- mode and clocks -------------------------------------------------------
  logic run;                 // regulation allowed; 0 is the asynchronous reset
  logic gclk, wclk;          // CLK while run; CLK while DET
  logic gm_same;             // GM as when the loop left its reset
  assign run = AREG & RDY & EN & gm_same;

  epiq_ctrl_icg u_gate_run (.CLK(CLK), .GATE(run), .GCLK(gclk));  // fixed mode clocks nothing
  epiq_ctrl_icg u_gate_det (.CLK(CLK), .GATE(DET), .GCLK(wclk));  // from CLK itself, not cascaded

  // ---- reset synchroniser: asserts with run, releases on the 2nd gclk edge -----
  logic sync_run, rst_n;
  always_ff @(posedge gclk or negedge run)
    if (!run) {rst_n, sync_run} <= 2'b00;
    else      {rst_n, sync_run} <= {sync_run, run};  // run is 1 here: no tie cell

  // ---- start code held while the loop runs ------------------------------------
  // Two latches follow GM while the loop is in reset (both synchroniser flops
  // at 0) and hold it while the loop runs. A GM pin that moves while the loop
  // runs differs from its latch, so run falls and resets the loop at once
  // (k = S by the mask below); with both flops reset the latches take the new
  // code, run rises again, and the reset releases on two edges as after RDY.
  // The latches open only once both flops have reset, so the reset pulse
  // outlasts the flops' own reset.
  logic [1:0] gml;
  always_latch
    if (!rst_n && !sync_run) gml <= {GM1, GM0};
  assign gm_same = (gml == {GM1, GM0});

  // ---- interval and window count -----------------------------------------------
  // Ripple down-counter c: stage i toggles when c[i-1] rises, i.e. when the bits
  // below borrow. The window is c[13:6] = 0, c from 63 down to 0: in a borrow
  // the lower bits rise before the borrowing bit falls, so the upper bits pass no
  // all-zero state on the way and DET has no glitch (all ones would have one).
  // Reset value 79 = 63 + 16: the window opens 16 edges after the release. Bits
  // 0 to 3 and 6 are held inverted (q = ~c) so that every stage resets to 0 (a
  // set flop has 4 devices more than a reset one).
  localparam logic [13:0] INVERTED = 14'd79;
  logic [13:0] q, c;
  assign c = q ^ INVERTED;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) q[0] <= 1'b0;
    else        q[0] <= ~q[0];

  for (genvar i = 1; i < 14; i++) begin : g_stage
    always_ff @(posedge c[i-1] or negedge rst_n)
      if (!rst_n) q[i] <= 1'b0;
      else        q[i] <= ~q[i];
  end

  // window: c from 63 down to 0, 64 cycles; run closes it at once
  assign DET = run & ~|c[13:6];

  logic last;                // the window's last cycle, c = 0
  assign last = ~|c[5:0];

  // ---- detector synchronisers (no reset: read only at a window's last edge) ----
  logic [1:0] hi, lo;
  always_ff @(posedge wclk) begin
    hi <= {hi[0], DHI};
    lo <= {lo[0], DLO};
  end

  // ---- code d = S - k --------------------------------------------------------------
  logic [3:0] d, dm;
  logic       floor_n;       // k > 7
  assign dm = d & {4{run}};  // combinational: d reads 0, k = S, whenever run is 0
  assign floor_n = KT[0];

  // one step a window, at its last edge: inc lowers k (d + 1), dec raises it
  logic inc, dec;
  logic [3:0] flip;
  assign inc = last & hi[1] & floor_n;
  assign dec = last & ~hi[1] & ~lo[1] & (|d);
  assign flip = {inc & (&d[2:0]) | dec & ~(|d[2:0]),
                 inc & (&d[1:0]) | dec & ~(|d[1:0]),
                 inc & d[0]      | dec & ~d[0],
                 inc | dec};

  always_ff @(posedge wclk or negedge rst_n)
    if (!rst_n) d <= 4'd0;
    else        d <= d ^ flip;

  // ---- DAC thermometer: k >= j + 8  <=>  d + j <= S - 8 = 4*g, g = 2*GM1 + GM0 --------
  // With d = 4*dh + dl and j = 4*jh + jl: KT[j] = 4*(g - dh - jh) >= dl + jl, so
  // KT[4jh+1] = P(jh+1), KT[4jh] = P(jh+1) | P(jh) & dl == 0,
  // KT[4jh+2] = P(jh+2) | P(jh+1) & dl != 3, KT[4jh+3] = P(jh+2) | P(jh+1) & !dl[1],
  // where P(n) = (g >= dh + n).
  logic [1:0] g, dh, dl;
  logic [4:0] p;
  assign g  = {GM1, GM0};
  assign dh = dm[3:2];
  assign dl = dm[1:0];
  for (genvar n = 0; n < 5; n++) begin : g_p
    assign p[n] = {1'b0, g} >= {1'b0, dh} + 3'(n);
  end
  for (genvar jh = 0; jh < 4; jh++) begin : g_kt
    assign KT[4*jh] = p[jh+1] | p[jh] & (dl == 2'd0);
    if (jh < 3) begin : g_rest
      assign KT[4*jh+1] = p[jh+1];
      assign KT[4*jh+2] = p[jh+2] | p[jh+1] & (dl != 2'd3);
      assign KT[4*jh+3] = p[jh+2] | p[jh+1] & ~dl[1];
    end
  end
endmodule

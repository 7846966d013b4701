// -----------------------------------------------------------------------------
// epiq_ctrl_tb: self-checking logic bench of the controller around the plant
// -----------------------------------------------------------------------------
// Phases: power-up with RDY low; RDY rises and the loop regulates from S = 16 for
// 14 s; AREG falls inside a window and rises again; GM changes (k to the new S
// at once, and the loop starts again); RDY falls and
// rises; the detector forced under, then over both thresholds (k stays at S,
// then goes down to 7 and stays); EN falls inside a window. Checked all along:
// k in 7..S and KT a thermometer; with AREG, RDY or EN low, k = S and DET = 0 at
// once and no gated clock edge; window timing (first 18 edges after the enable, i.e. 16 after the
// synchroniser's release, 64 cycles long, every 2^14 cycles); every step against
// the rule from the plant's DHI and DLO two edges before the window's last edge;
// the hold within 5 s with no change in the next 10 windows; DET's duty; any x
// or z on DET or KT from the first nanosecond on.
// Prints figures as name = value; ends with $fatal only if the bench itself breaks.
`timescale 1ns / 1ps
module epiq_ctrl_tb;
  localparam real F_CLK  = 32768.0;
  localparam real PERIOD = 1.0e9 / F_CLK;  // ns
  localparam int  WINDOW = 64, INTERVAL = 1 << 14, FIRST = 18;

  logic        CLK = 1'b0, RDY = 1'bx, AREG = 1'b1, EN = 1'b1, GM1 = 1'b1, GM0 = 1'b0;
  logic        DHI, DLO, DET;
  logic [12:0] KT;

  epiq_ctrl  dut   (.CLK, .RDY, .AREG, .EN, .GM1, .GM0, .DHI, .DLO, .DET, .KT);
  epiq_plant plant (.CLK, .DET, .KT, .DHI, .DLO);

  always #(PERIOD / 2.0) CLK = ~CLK;

  // ---- bookkeeping ----------------------------------------------------------
  int  failures = 0, unknown_outputs = 0, checks = 0;
  int  edges = 0;                 // CLK rising edges
  int  run_edge = -1;             // edge count when run last rose
  int  det_rise = -1, last_rise = -1, windows = 0, first_checked = 0;
  real det_high_ns = 0.0, det_rise_ns = 0.0;
  bit  run_prev = 1'b0;
  bit  [1:0] seen [0:2];          // DHI, DLO at the last three rising edges

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0.3f ms: %s", $realtime / 1.0e6, what);
    end
  endtask

  function automatic int code_s();  return 8 + 8 * GM1 + 4 * GM0; endfunction
  function automatic int code_k();  return 7 + $countones(KT);     endfunction
  function automatic bit run_now(); return AREG & RDY & EN;         endfunction
  function automatic bit thermometer(); return ((KT + 13'd1) & KT) == 13'd0; endfunction

  // ---- outputs: never x or z, always in range; forced in fixed mode -------------
  initial begin
    #1;
    forever begin
      if ((^{DET, KT}) === 1'bx) begin
        if (unknown_outputs++ < 3) $display("UNKNOWN at %0.6f ms: DET %b KT %b", $realtime / 1.0e6, DET, KT);
      end
      else begin
        check(thermometer(), $sformatf("KT = %b is no thermometer", KT));
        check(code_k() >= 7 && code_k() <= code_s(), $sformatf("k = %0d outside 7..%0d", code_k(), code_s()));
        if (!run_now()) check(code_k() == code_s() && !DET, "fixed mode: k != S or DET high");
      end
      @(CLK or DET or KT or AREG or RDY or EN or GM1 or GM0) #0.001;
    end
  end

  // ---- no gated clock edge while run is low ------------------------------------
  always @(posedge dut.gclk) check(run_now(), "gated clock edge in fixed mode");
  always @(posedge dut.wclk) check(run_now() && DET, "window clock edge outside a window");

  // ---- window timing and steps ---------------------------------------------------
  always @(posedge CLK) begin
    edges++;
    seen[2] = seen[1]; seen[1] = seen[0]; seen[0] = {DHI, DLO};
  end

  always @(AREG or RDY or EN) begin
    if (run_now() && !run_prev) begin run_edge = edges; last_rise = -1; end
    run_prev = run_now();
  end

  // a GM change while the loop runs restarts it, as an enable does
  always @(GM1 or GM0) if (run_now()) begin run_edge = edges; last_rise = -1; end

  int  k_before;
  bit  [1:0] sample;
  always @(posedge DET) begin
    det_rise = edges;
    det_rise_ns = $realtime;
    windows++;
    if (last_rise < 0) begin
      check(det_rise - run_edge == FIRST,
            $sformatf("first window %0d edges after the enable, not %0d", det_rise - run_edge, FIRST));
      first_checked++;
    end else
      check(det_rise - last_rise == INTERVAL, $sformatf("windows %0d cycles apart", det_rise - last_rise));
    last_rise = det_rise;
  end

  // the window's last edge: the rule, from what the synchronisers hold
  always @(posedge CLK) if (DET && edges - det_rise == WINDOW) begin
    k_before = code_k();
    sample = seen[2];
    #1;
    check(!DET, "DET still high after 64 cycles");
    if (sample[1])      check(code_k() == (k_before > 7 ? k_before - 1 : 7), $sformatf("DHI: k %0d -> %0d", k_before, code_k()));
    else if (!sample[0]) check(code_k() == (k_before < code_s() ? k_before + 1 : k_before), $sformatf("no DLO: k %0d -> %0d", k_before, code_k()));
    else                 check(code_k() == k_before, $sformatf("hold: k %0d -> %0d", k_before, code_k()));
  end

  always @(negedge DET) det_high_ns += $realtime - det_rise_ns;

  // ---- settling log of the main phase -------------------------------------------
  int  held_k = 0, reversals = 0, last_step = 0, changes_after = 0;
  real rdy_ns, last_change_ns = 0.0, held_mv = 0.0;

  task automatic regulate(input real seconds);
    int k_prev, step;
    k_prev = code_k();
    repeat (int'(seconds * F_CLK)) begin
      @(posedge CLK); #1;
      if (code_k() != k_prev) begin
        step = code_k() - k_prev;
        if (last_step != 0 && step != last_step) reversals++;
        last_step = step;
        last_change_ns = $realtime;
        k_prev = code_k();
      end
    end
  endtask

  task automatic wait_inside_window(input int cycles);
    @(posedge DET);
    repeat (cycles) @(posedge CLK);
    #(PERIOD / 4.0);
  endtask

  // ---- phases ---------------------------------------------------------------------
  real duty_start_ns, duty_ns, det_start, duty_pct;
  initial begin
    // power-up: flops unknown, RDY unknown, then low from 0.5 ns
    #0.5 RDY = 1'b0;
    #(PERIOD * 5.3);
    check(code_k() == 16 && !DET, "before RDY: k != S");
    RDY = 1'b1;
    rdy_ns = $realtime;
    duty_start_ns = $realtime;
    det_start = det_high_ns;
    regulate(14.0);
    duty_ns = $realtime - duty_start_ns;
    duty_pct = 100.0 * (det_high_ns - det_start) / duty_ns;
    held_k = code_k();
    held_mv = plant.amp * 1.0e3;
    check(last_change_ns - rdy_ns <= 5.0e9, "no hold within 5 s");
    check(duty_ns - (last_change_ns - rdy_ns) >= 10.0 * INTERVAL * PERIOD, "changes in the 10 windows after the hold");
    check(det_high_ns - det_start >= 0.99 * duty_ns * WINDOW / INTERVAL &&
          det_high_ns - det_start <= 1.01 * duty_ns * WINDOW / INTERVAL + WINDOW * PERIOD, "DET's duty is not 64 / 2^14");
    check(held_k >= 8 && held_k <= 9, $sformatf("held k = %0d, not at the level under A_hi", held_k));

    // AREG falls inside a window, k = S and DET = 0 at once; back to regulation
    wait_inside_window(20);
    AREG = 1'b0;
    #0.001 check(code_k() == code_s() && !DET, "AREG low: k != S at once");
    #(PERIOD * 200.3);
    AREG = 1'b1;
    repeat (INTERVAL + 100) @(posedge CLK);         // first window from S: 16 -> 15
    check(code_k() == 15, $sformatf("after AREG's return k = %0d, not 15", code_k()));

    // GM changes: k returns to the new S at once, and the loop starts again
    #(PERIOD * 0.3);
    {GM1, GM0} = 2'b00;
    #0.001 check(code_k() == 8, "GM = 00: k != S = 8 at once");
    #(PERIOD * 3.0);
    {GM1, GM0} = 2'b11;
    #0.001 check(code_k() == 20, "GM = 11: k != S = 20 at once");
    #(PERIOD * 3.0);
    {GM1, GM0} = 2'b10;
    #0.001 check(code_k() == 16, "GM = 10: k != S = 16 at once");

    // RDY falls inside a window; rises again and the first window follows
    wait_inside_window(10);
    RDY = 1'b0;
    #0.001 check(code_k() == code_s() && !DET, "RDY low: k != S at once");
    #(PERIOD * 50.6);
    RDY = 1'b1;

    // the bounds: a detector that reads A under both thresholds leaves k at S,
    // one that reads A over both takes k down to 7 and no further
    plant.override = 2;
    repeat (3 * INTERVAL) @(posedge CLK);
    check(code_k() == 16, $sformatf("under both thresholds k = %0d, not S", code_k()));
    plant.override = 1;
    repeat (11 * INTERVAL) @(posedge CLK);
    check(code_k() == 7, $sformatf("over both thresholds k = %0d, not 7", code_k()));
    plant.override = 0;

    // EN falls inside a window
    wait_inside_window(30);
    EN = 1'b0;
    #0.001 check(code_k() == code_s() && !DET, "EN low: k != S at once");
    #(PERIOD * 20.0);
    check(first_checked == 4, $sformatf("%0d first windows seen, not 4", first_checked));

    $display("held_k = %0d", held_k);
    $display("held_mv = %0.1f", held_mv);
    $display("time_to_hold_s = %0.3f", (last_change_ns - rdy_ns) / 1.0e9);
    $display("reversals = %0d", reversals);
    $display("windows = %0d", windows);
    $display("det_duty_pct = %0.3f", duty_pct);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(40.0e9);
    $fatal(1, "logic bench: time-out");
  end
endmodule

`timescale 1ns / 1ps

// Self-checking bench for naktu_cal around a behavioural comparator and trim DAC
module naktu_cal_tb;

  localparam real PERIOD = 10.0;
  localparam real SETTLE = 6.0;
  localparam real WAKE_LIMIT = 200.0;
  localparam real BIAS_DELAY = 30.0;
  localparam int WAKE_EDGES = 13;
  localparam int SEARCH_EDGES = 7;

  logic       clk = 1'b0;
  logic       en;
  logic       bias_ok = 1'b0;
  logic       data = 1'b0;
  logic [2:0] thr = 3'd4;
  logic       run;
  logic       ready;
  logic       search;
  logic [5:0] trim;

  naktu_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Analog chain model
  // The comparator reads x = offset + (code - 32) steps at the detector output, positive for
  // carrier. The DAC adds half a step toward data-low while search is high, so the search rounds.
  // data follows the code SETTLE ns late, so sampling on the edge that moved the code reads the
  // old level and fails.
  real offset = 0.0;

  function automatic logic comparator(real off, logic [5:0] code, logic searching);
    return off + ($itor(code) - 32.0) - (searching ? 0.5 : 0.0) > 0.0;
  endfunction

  always @(offset, trim, search) data <= #(SETTLE) comparator(offset, trim, search);

  // Expected code, from the model alone
  function automatic int expected_trim(real off, int step);
    int code;
    code = $rtoi($floor(32.5 - off));
    if (code < 0) code = 0;
    if (code > 63) code = 63;
    code = code - step;
    return (code < 0) ? 0 : code;
  endfunction

  // Checks
  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Edge counts and event times
  int edges = 0;
  int search_start = 0;
  realtime ready_rise = 0.0;
  realtime last_wake = 0.0;

  always @(posedge clk) if (en === 1'b1) edges++;
  always @(posedge search) search_start = edges;
  always @(negedge search)
    if (en === 1'b1)
      check(edges - search_start == SEARCH_EDGES,
            $sformatf("search high for %0d edges, expected %0d", edges - search_start, SEARCH_EDGES));

  // Invariants, mid-cycle
  always @(negedge clk) begin
    check((^{run, ready, search, trim}) !== 1'bx, "no unknown output");
    if (ready === 1'b1) check(run === 1'b1 && search === 1'b0, "ready only with run and after search");
    if (search === 1'b1) check(run === 1'b1, "search only with run");
    if (en === 1'b0)
      check(run === 1'b0 && ready === 1'b0 && search === 1'b0 && trim === 6'd32,
            "reset outputs while en is low");
  end

  // Sequences
  task automatic power_down(input string label);
    en = 1'b0;
    #0.1;
    check(run === 1'b0 && ready === 1'b0 && search === 1'b0 && trim === 6'd32,
          $sformatf("%s: outputs reset at once when en falls", label));
    bias_ok = 1'b0;
    #(3 * PERIOD);
  endtask

  // Raise en phase ns after a rising clk edge, bias_ok bias_delay ns later, then wait for ready.
  task automatic wake(input real phase, input real bias_delay, output realtime start);
    @(posedge clk);
    #(phase);
    en = 1'b1;
    start = $realtime;
    edges = 0;
    ready_rise = 0.0;
    if (bias_delay <= 0.0) bias_ok = 1'b1;
    else begin
      #(bias_delay);
      check(run === 1'b0, "run stays low until bias_ok");
      bias_ok = 1'b1;
    end
    fork
      wait (ready === 1'b1);
      #(1000.0);
    join_any
    disable fork;
    if (ready === 1'b1) ready_rise = $realtime;
  endtask

  task automatic calibrate(input real off, input int step, input real phase, input real bias_delay,
                           input string label);
    realtime start;
    realtime wake_time;
    int expected;
    offset = off;
    thr = step[2:0];
    expected = expected_trim(off, step);
    wake(phase, bias_delay, start);
    wake_time = ready_rise - start;
    last_wake = wake_time;
    check(ready === 1'b1, $sformatf("%s: ready rises", label));
    check(trim == expected, $sformatf("%s: trim %0d, expected %0d", label, trim, expected));
    if (bias_delay <= BIAS_DELAY)
      check(wake_time > 0.0 && wake_time <= WAKE_LIMIT, $sformatf("%s: enable to ready %0.1f ns", label, wake_time));
    else
      check(wake_time > bias_delay && wake_time <= bias_delay + WAKE_EDGES * PERIOD + PERIOD,
            $sformatf("%s: bias_ok to ready %0.1f ns", label, wake_time - bias_delay));
    #(5 * PERIOD);
    check(ready === 1'b1 && run === 1'b1 && trim == expected, $sformatf("%s: result holds", label));
    power_down(label);
  endtask

  real offsets[] = '{-45.0, -31.7, -24.2, -10.3, -3.6, -0.4, 0.2, 0.7, 3.3, 12.9, 23.6, 31.4, 32.3,
                     45.0};
  real phases[] = '{0.2, 2.5, 5.2, 7.5, 9.8};
  real thr_offsets[] = '{1.3, -29.6, 29.6, -45.0};
  realtime start;
  realtime worst_wake = 0.0;

  initial begin
    en <= 1'b0;
    #(4 * PERIOD);

    // Exact cycle count, bias_ok already up
    offset = 2.2;
    thr = 3'd4;
    wake(7.0, 0.0, start);
    check(edges == WAKE_EDGES, $sformatf("enable to ready in %0d edges, expected %0d", edges,
                                         WAKE_EDGES));
    power_down("cycle count");

    // Enable to ready with the bias delay, every clock phase
    foreach (phases[i]) begin
      calibrate(-5.4, 4, phases[i], BIAS_DELAY, $sformatf("wake at phase %0.1f", phases[i]));
      if (last_wake > worst_wake) worst_wake = last_wake;
    end
    $display("worst enable to ready = %0.1f ns", worst_wake);

    // Offsets across and beyond the trim range
    foreach (offsets[i]) calibrate(offsets[i], 4, 3.0, BIAS_DELAY, $sformatf("offset %0.1f",
                                                                            offsets[i]));

    // Every threshold step
    foreach (thr_offsets[i])
      for (int step = 0; step < 8; step++)
        calibrate(thr_offsets[i], step, 6.0, BIAS_DELAY,
                  $sformatf("thr %0d at offset %0.1f", step, thr_offsets[i]));

    // en falls mid-search, then a clean restart
    offset = -7.7;
    thr = 3'd4;
    @(posedge clk);
    #3.0;
    en = 1'b1;
    bias_ok = 1'b1;
    wait (search === 1'b1);
    repeat (3) @(posedge clk);
    #2.0;
    check(search === 1'b1, "abort: still searching");
    power_down("abort mid-search");
    calibrate(-7.7, 4, 3.0, BIAS_DELAY, "restart after abort");

    // en falls during the settle wait and in a short pulse
    @(posedge clk);
    #1.0;
    en = 1'b1;
    bias_ok = 1'b1;
    repeat (4) @(posedge clk);
    power_down("abort before run");
    @(posedge clk);
    #6.0;
    en = 1'b1;
    #3.0;
    power_down("short en pulse");
    calibrate(14.2, 3, 8.0, BIAS_DELAY, "restart after short pulse");

    // No bias_ok: never starts
    @(posedge clk);
    #4.0;
    en = 1'b1;
    repeat (100) begin
      @(negedge clk);
      check(run === 1'b0 && ready === 1'b0 && search === 1'b0 && trim === 6'd32,
            "no bias_ok: held in wait");
    end
    power_down("no bias_ok");

    // Late bias_ok
    calibrate(-18.6, 4, 4.0, 400.0, "bias_ok late");

    // bias_ok lost after ready, then back
    offset = 9.1;
    thr = 3'd4;
    wake(3.0, BIAS_DELAY, start);
    bias_ok = 1'b0;
    repeat (3) @(posedge clk);
    #1.0;
    check(ready === 1'b0 && run === 1'b0 && search === 1'b0 && trim === 6'd32,
          "bias_ok lost: back to wait");
    bias_ok = 1'b1;
    fork
      wait (ready === 1'b1);
      #(1000.0);
    join_any
    disable fork;
    check(ready === 1'b1 && trim == expected_trim(9.1, 4), "bias_ok back: calibrates again");
    power_down("after bias_ok loss");

    $display("logic bench: checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

  initial begin
    #1ms;
    $display("logic bench: watchdog expired");
    $fatal(1);
  end

endmodule

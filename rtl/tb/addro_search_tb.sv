// Self-checking testbench of the trim search, with DIV8 following the code from a table of f.
`timescale 1ns / 1fs
module addro_search_tb;

  localparam real REFCLK_PERIOD = 20.0;   // ns
  localparam real TESTER_LIMIT = 6000.0;  // ns from the later of EN and TEST_FORCE to TRIM_DONE
  localparam int  RUN_LIMIT = 30000;      // REFCLK periods allowed for the whole run
  localparam int  IDLE_PERIODS = 200;     // REFCLK periods watched in each idle state

  logic       refclk = 1'b0;
  logic       div8 = 1'b0;
  logic       ring_dead = 1'b0;          // holds DIV8 still
  logic       en = 1'b0;
  logic       test_force = 1'b0;
  logic [4:0] trim = 5'd0;
  logic [4:0] code;
  logic       trim_done;

  real         freq_ghz [32];
  int          model_wait;
  int          model_window;
  int          model_target;
  int          model_refclk_hz;
  int          expected;
  logic [31:0] accept;
  int          seed;
  string       table_path;

  int      failures = 0;
  string   sequence_name = "setup";
  realtime en_rise = 0.0;
  realtime force_rise = 0.0;
  realtime pin_change = 0.0;
  realtime code_change = 0.0;
  realtime opened = 0.0;
  bit      first_window = 1'b0;
  int      windows = 0;
  logic [4:0] found;

  // Built with its defaults, as the flow builds it
  addro_search dut (.*);

  // CLOCKS
  always #(REFCLK_PERIOD / 2.0) refclk = ~refclk;

  // DIV8 is held low while EN is low, as the divider is, and starts at a random phase.
  // Edges are placed on an absolute time base so that rounding to the time step does not accumulate.
  realtime next_edge;

  initial begin
    forever begin
      div8 = 1'b0;
      wait (en === 1'b1);
      next_edge = $realtime + fraction() * 8.0 / freq_ghz[code];
      while (en === 1'b1) begin
        #(next_edge - $realtime);
        if (en !== 1'b1) break;
        if (!ring_dead) div8 = ~div8;
        next_edge = next_edge + 4.0 / freq_ghz[code];
      end
    end
  end

  // HELPERS
  function automatic real fraction();
    return real'($random(seed) & 32'hffff) / 65536.0;
  endfunction

  function automatic bit accepted(input logic [4:0] value);
    return !$isunknown(value) && (int'(value) == expected || accept[value]);
  endfunction

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (code %b, trim_done %b, at %0.1f ns)", sequence_name, what, code, trim_done,
               $realtime);
    end
  endtask

  task automatic periods(input int count);
    repeat (count) @(posedge refclk);
  endtask

  // Pins change at a random point of the REFCLK period, because they are asynchronous to it.
  task automatic offset();
    #(1.0 + fraction() * (REFCLK_PERIOD - 2.0));
  endtask

  task automatic start(input string name);
    sequence_name = name;
    en = 1'b0;
    test_force = 1'b0;
    trim = 5'(~expected);
    periods(4);
    offset();
  endtask

  function automatic realtime later_rise();
    return en_rise > force_rise ? en_rise : force_rise;
  endfunction

  // The task first steps past the monitors of pins that the sequence has just raised. TRIM_DONE only rises on
  // a REFCLK edge, so the wake on its rise comes first and gives the time. A late TRIM_DONE is still timed, up
  // to twice the tester's limit, so that the trim time shows how late it was.
  task automatic wait_done(output bit ok);
    realtime limit;
    realtime taken;
    #0.001;
    limit = later_rise() + TESTER_LIMIT;
    ok = 1'b0;
    if (trim_done === 1'b1) begin
      check(1'b0, "TRIM_DONE high before the search");
      return;
    end
    while (trim_done !== 1'b1 && $realtime <= limit + TESTER_LIMIT) @(posedge trim_done or negedge refclk);
    taken = $realtime - later_rise();
    ok = trim_done === 1'b1 && $realtime <= limit;
    if (trim_done === 1'b1) begin
      $display("trim time = %0.1f ns in %s", taken, sequence_name);
      check(ok, $sformatf("TRIM_DONE %0.1f ns after the later of EN and TEST_FORCE, past the tester's 6 us", taken));
    end else begin
      check(1'b0, "no TRIM_DONE within twice the tester's 6 us");
    end
  endtask

  task automatic check_result(input string what);
    check(trim_done === 1'b1 && accepted(code), $sformatf("%s ended on code %0d, expected %0d", what,
          code, expected));
  endtask

  task automatic check_pass_through(input string what);
    #1;
    check(trim_done === 1'b0 && code === trim, what);
  endtask

  // MONITORS
  always @(posedge en) en_rise = $realtime;
  always @(posedge test_force) force_rise = $realtime;
  always @(en or test_force) pin_change = $realtime;
  always @(code) code_change = $realtime;
  always @(posedge en or posedge test_force) first_window = 1'b1;

  // The first window of a search must open within 8 periods of the wait's end, which covers the synchronisers.
  // The code is read a step after the gate rises, so that a code change at the same instant is seen.
  always @(posedge dut.gate) begin
    opened = $realtime;
    windows++;
    check(opened >= later_rise() + model_wait * REFCLK_PERIOD, "count window opened before the wait ended");
    if (first_window) check(opened <= later_rise() + (model_wait + 8) * REFCLK_PERIOD,
                            "first count window opened over 8 periods after the wait");
    first_window = 1'b0;
    #0.001;
    check(opened - code_change > REFCLK_PERIOD - 0.1, "count window opened within a period of a code change");
  end

  // A window cut short by EN or TEST_FORCE falling is not a count.
  always @(negedge dut.gate) begin
    if (pin_change < opened)
      check($realtime - opened > (model_window - 0.01) * REFCLK_PERIOD
            && $realtime - opened < (model_window + 0.01) * REFCLK_PERIOD,
            $sformatf("count window of %0.2f periods", ($realtime - opened) / REFCLK_PERIOD));
  end

  always @(posedge refclk) begin
    if (en === 1'b0) check(trim_done === 1'b0 && code === trim, "outputs with EN low");
  end

  // GATED CLOCKS
  // Each edge of a gated clock must come with the same edge of its source, so a gate that cuts a pulse short
  // or starts one late fails. The source's edge is read a step later, since both come at the same instant.
  // The check starts once the first REFCLK edge has reset the design, because until then the latches in the
  // gates hold unknowns.
  realtime refclk_edge = -1.0;
  realtime div8_edge = -1.0;
  int      gated_rises = 0;

  always @(refclk) refclk_edge = $realtime;
  always @(div8) div8_edge = $realtime;

  // Every edge of a gated clock must come with the same edge of its source, read just after both have moved.
  `define GATED_EDGE_CHECK(gated, source, source_edge, what) \
    always @(gated) begin \
      realtime seen; \
      bit      armed; \
      seen = $realtime; \
      armed = !$isunknown(dut.ready); \
      if (gated === 1'b1) gated_rises++; \
      #0.001; \
      if (armed) check(gated === source && source_edge == seen, what); \
    end

  `GATED_EDGE_CHECK(dut.refclk_gated, refclk, refclk_edge, "REFCLK gate edge without a REFCLK edge")
  `GATED_EDGE_CHECK(dut.div8_gated, div8, div8_edge, "DIV8 gate edge without a DIV8 edge")
  `undef GATED_EDGE_CHECK

  // EN low for 19 ns, after which the search must start again from its wait
  task automatic pulse_enable();
    bit      ok;
    realtime restart;
    offset();
    en = 1'b0;
    check_pass_through("pass-through with EN low");
    #19;
    en = 1'b1;
    restart = $realtime;
    wait_done(ok);
    check_result("search after the pulse");
    check($realtime - restart >= (model_wait + 5 * model_window) * REFCLK_PERIOD, "search did not restart");
  endtask

  // An idle state must hold both gated clocks and the outputs still while REFCLK and DIV8 run.
  task automatic check_idle(input string what, input logic done, input logic [4:0] held);
    int earlier;
    int div8_edges;
    earlier = gated_rises;
    div8_edges = 0;
    fork
      periods(IDLE_PERIODS);
      forever @(posedge div8) div8_edges++;
    join_any
    disable fork;
    check(gated_rises == earlier, $sformatf("%0d gated clock edges while %s", gated_rises - earlier, what));
    check(div8_edges > IDLE_PERIODS, $sformatf("DIV8 still while %s", what));
    check(trim_done === done && code === held, $sformatf("outputs moved while %s", what));
  endtask

  initial begin
    periods(RUN_LIMIT);
    check(1'b0, "run limit reached");
    $display("failed checks = %0d", failures);
    $finish;
  end

  // SEQUENCES
  initial begin
    bit ok;
    int handle;
    realtime limit;

    if (!$value$plusargs("table=%s", table_path) || !$value$plusargs("expected=%d", expected)
        || !$value$plusargs("accept=%h", accept) || !$value$plusargs("seed=%d", seed)
        || !$value$plusargs("wait=%d", model_wait) || !$value$plusargs("window=%d", model_window)
        || !$value$plusargs("target=%d", model_target) || !$value$plusargs("refclk_hz=%d", model_refclk_hz)) begin
      $display("FAIL setup: need +table, +expected, +accept, +seed, +wait, +window, +target and +refclk_hz");
      $display("failed checks = 1");
      $finish;
    end

    // Defaults against the model
    check(dut.WAIT == model_wait, $sformatf("WAIT is %0d, the model's is %0d", dut.WAIT, model_wait));
    check(dut.WINDOW == model_window, $sformatf("WINDOW is %0d, the model's is %0d", dut.WINDOW, model_window));
    check(dut.TARGET == model_target, $sformatf("TARGET is %0d, the model's is %0d", dut.TARGET, model_target));
    check(model_refclk_hz * REFCLK_PERIOD == 1.0e9, $sformatf("REFCLK is %0d Hz in the model", model_refclk_hz));

    handle = $fopen(table_path, "r");
    for (int i = 0; i < 32; i++) begin
      if (handle == 0 || $fscanf(handle, "%f", freq_ghz[i]) != 1 || !(freq_ghz[i] > 0.0)) begin
        $display("FAIL setup: cannot read 32 frequencies from %s", table_path);
        $display("failed checks = 1");
        $finish;
      end
    end
    $fclose(handle);

    // Force before enable, with the wait counted from EN
    start("force then enable");
    test_force = 1'b1;
    periods(10);
    offset();
    check_pass_through("pass-through with EN low");
    en = 1'b1;
    windows = 0;
    wait_done(ok);
    found = code;
    check_result("search");
    check(windows >= 5 && windows <= 6, $sformatf("%0d count windows", windows));
    $display("found code = %0d", code);

    // Enable before force, the request coming after an idle wait
    start("enable then force");
    en = 1'b1;
    periods(model_wait + 10);
    offset();
    check_pass_through("pass-through with TEST_FORCE low");
    check_idle("idle with TEST_FORCE low", 1'b0, trim);
    offset();
    test_force = 1'b1;
    wait_done(ok);
    check_result("search");

    // TRIM passed through
    start("trim pass-through");
    for (int value = 0; value < 32; value++) begin
      trim = 5'(value);
      check_pass_through("pass-through with EN low");
    end
    en = 1'b1;
    periods(3);
    for (int value = 31; value >= 0; value--) begin
      trim = 5'(value);
      check_pass_through("pass-through with TEST_FORCE low");
      periods(1);
    end

    // Force falling in the middle of the search
    start("abort");
    en = 1'b1;
    test_force = 1'b1;
    windows = 0;
    wait (windows == 3);
    periods(model_window / 2);
    offset();
    test_force = 1'b0;
    periods(3);
    check_pass_through("no return to TRIM within 3 REFCLK periods");
    for (int i = 0; i < 40; i++) begin
      if (i == 20) trim = 5'(expected);
      if (i == 30) trim = 5'(~expected);
      check_pass_through("pass-through after the abort");
      periods(1);
    end
    offset();
    test_force = 1'b1;
    wait_done(ok);
    check_result("search after the abort");

    // EN pulsed low while counting
    start("enable pulse");
    en = 1'b1;
    test_force = 1'b1;
    windows = 0;
    wait (windows == 2);
    periods(model_window / 2);
    pulse_enable();

    // Latched code held after force falls
    start("hold after done");
    en = 1'b1;
    test_force = 1'b1;
    wait_done(ok);
    check_result("search");
    found = code;
    offset();
    test_force = 1'b0;
    windows = 0;
    for (int i = 0; i < 60; i++) begin
      if (i == 20) trim = found + 5'd1;
      if (i == 40) test_force = 1'b1;
      periods(1);
      check(trim_done === 1'b1 && code === found, "latched code not held");
    end
    check(windows == 0, "count window opened after TRIM_DONE");
    check_idle("idle after TRIM_DONE", 1'b1, found);

    // EN falling while the clocks are gated, then a new search
    sequence_name = "reset while gated";
    offset();
    en = 1'b0;
    check_pass_through("pass-through with EN low");
    periods(3);
    offset();
    check_pass_through("pass-through with EN low");
    en = 1'b1;
    windows = 0;
    wait_done(ok);
    check_result("search after the reset");
    check(windows >= 5 && windows <= 6, $sformatf("%0d count windows", windows));

    // A short EN pulse while gated
    sequence_name = "enable pulse while gated";
    check_idle("idle after TRIM_DONE", 1'b1, code);
    pulse_enable();

    // Dead ring, watched for twice the tester's limit
    start("dead ring");
    ring_dead = 1'b1;
    en = 1'b1;
    test_force = 1'b1;
    limit = $realtime + 2.0 * TESTER_LIMIT;
    while (trim_done !== 1'b1 && $realtime < limit) @(posedge trim_done or negedge refclk);
    check(trim_done === 1'b0, "TRIM_DONE rose on a dead ring");

    // Retest once the ring runs, with TEST_FORCE lowered and raised again
    sequence_name = "retest after a dead ring";
    ring_dead = 1'b0;
    periods(40);
    check(trim_done === 1'b0, "TRIM_DONE rose when the ring started");
    offset();
    test_force = 1'b0;
    periods(3);
    offset();
    test_force = 1'b1;
    wait_done(ok);
    check_result("search");

    $display("failed checks = %0d", failures);
    $finish;
  end

endmodule

// Self-checking testbench of trim_sar closing the offset trim loop around the real-number model of the macro.
`timescale 1ns / 1fs

module trim_sar_tb;

  // The model's 1 ps step is raised to 20 ps so that the whole bench runs in
  // well under a minute. The differential IF level moves by under 10 uV
  // (0.005 LSB) against 1 ps, and the calibration below uses the same step.
  parameter real MODEL_STEP_S = 20e-12;

  localparam real T_LO = 1.0 / 1.2;             // ns
  localparam real MV = 1e-3;
  localparam real EDGE_TOLERANCE_LSB = 0.1;     // ripple and settling at a decision
  localparam integer SEARCH_EDGES = 9;          // from a start event to done
  localparam integer PHASES = 20;               // start events across the 20 ns period

  real        vdd = 1.2;
  real        rf_in = 0.0;                      // RF port terminated
  logic       lo_0, lo_90, lo_180, lo_270;
  logic       trim_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       enable = 1'b0;
  logic       override_en = 1'b0;
  logic [5:0] override_code = 6'd0;
  logic       comp;
  logic [5:0] code, dac;
  logic       done, settle;
  real        if_p, if_n, idd;

  spire_mix_rnm #(.t_step_s(MODEL_STEP_S)) dut (
      .vdd, .rf_in, .lo_0, .lo_90, .lo_180, .lo_270, .trim_clk,
      .c5(dac[5]), .c4(dac[4]), .c3(dac[3]), .c2(dac[2]), .c1(dac[1]), .c0(dac[0]),
      .settle, .comp, .if_p, .if_n, .idd
  );

  trim_sar sar (
      .clk(trim_clk), .rst_n, .enable, .comp, .override_en, .override_code,
      .code, .dac, .done, .settle
  );

  // LO
  quadrature_lo #(.PERIOD_NS(T_LO)) lo (.lo_0, .lo_90, .lo_180, .lo_270);

  // TRIM CLOCK
  // 50 MHz, rising at 5 ns and every 20 ns
  integer rises = 0;
  initial begin
    #5.0;
    forever begin
      trim_clk = 1'b1;
      #10.0;
      trim_clk = 1'b0;
      #10.0;
    end
  end

  always @(posedge trim_clk) rises = rises + 1;

  // BOOKKEEPING
  integer failures = 0;
  integer case_failures;
  string  case_name;
  integer upset_failures = 0;

  task automatic start_case(input string name);
    case_name = name;
    case_failures = 0;
  endtask

  task automatic fail(input string message);
    failures = failures + 1;
    case_failures = case_failures + 1;
    $display("  FAIL %s at %0.1f ns: %s", case_name, $realtime, message);
  endtask

  task automatic end_case(input string summary);
    $display("%s: %s, %0d failed", case_name, summary, case_failures);
  endtask

  // HELD OUTPUTS
  // While watching, any change of code, dac, done or settle is a failure.
  logic   watching = 1'b0;
  always @(code or dac or done or settle)
    if (watching)
      fail($sformatf("held outputs changed to code %0d dac %0d done %b settle %b", code, dac, done, settle));

  integer comp_toggles = 0;
  always @(comp) comp_toggles = comp_toggles + 1;

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // IF LEVEL
  // if_p - if_n averaged over 12 whole LO cycles (10 ns)
  task automatic average_if(output real mean);
    real sum;
    integer n;
    sum = 0.0;
    for (n = 0; n < 1200; n = n + 1) begin
      #(T_LO / 100.0);
      sum = sum + (if_p - if_n);
    end
    mean = sum / 1200.0;
  endtask

  // EXPECTED CODE
  // From the override pins, where settle is high: the search level at code c,
  // with the half cell on if_n, is level_low + lsb (c - 0.5) + offset, and the
  // search ends on the largest code whose level plus the comparator offset is
  // below zero.
  real lsb, level_mid, level_low, level_high, level_reset;

  function automatic real code_position(input real offset, input real comp_offset);
    return 32.0 - (level_mid + offset + comp_offset) / lsb;
  endfunction

  function automatic integer code_below(input real position);
    integer c;
    c = $rtoi($ceil(position)) - 1;
    if (c < 0) c = 0;
    if (c > 63) c = 63;
    return c;
  endfunction

  // Offset that puts the search level of the given code half an LSB below zero
  function automatic real offset_for(input integer target);
    return (32.0 - target - 0.5) * lsb - level_mid;
  endfunction

  // START EVENTS
  // Each event is placed a given time after a rising edge of trim_clk and
  // counts its rising edges from there. The offset is set first, while the
  // DAC holds its code.
  integer first_rise, edges_to_done;

  task automatic at_phase(input real phase);
    @(posedge trim_clk);
    #(phase);
    first_rise = rises;
  endtask

  task automatic reset_start(input real offset, input real comp_offset, input real phase);
    dut.if_offset_v = offset;
    dut.comp_offset_v = comp_offset;
    enable = 1'b1;
    at_phase(phase - 0.5 >= 0.0 ? phase - 0.5 : phase + 19.5);
    rst_n = 1'b0;
    #0.5 rst_n = 1'b1;
    first_rise = rises;
  endtask

  // enable must be seen low on one rising edge before it rises again.
  task automatic enable_start(input real offset, input real comp_offset, input real phase);
    dut.if_offset_v = offset;
    dut.comp_offset_v = comp_offset;
    if (enable !== 1'b0) begin
      @(negedge trim_clk);
      enable = 1'b0;
    end
    at_phase(phase);
    enable = 1'b1;
  endtask

  // Waits for done, and checks that it is low from the start edge on and
  // rises exactly SEARCH_EDGES rising edges after the start event.
  task automatic wait_done();
    edges_to_done = -1;
    while (edges_to_done < 0 && rises - first_rise < SEARCH_EDGES + 3) begin
      @(posedge trim_clk);
      #0.1;
      if (done === 1'b1 && rises - first_rise >= 3) edges_to_done = rises - first_rise;
    end
  endtask

  // Checks the code, the cycle count and settle after a search, and the
  // residual where the offset lies inside the DAC range.
  real residual, worst_residual;

  task automatic check_code(input real offset, input real comp_offset);
    real position;
    integer low, high;
    position = code_position(offset, comp_offset);
    low = code_below(position - EDGE_TOLERANCE_LSB);
    high = code_below(position + EDGE_TOLERANCE_LSB);
    if (edges_to_done != SEARCH_EDGES)
      fail($sformatf("offset %0.3f mV: done after %0d rising edges, expected %0d", offset / MV,
                     edges_to_done, SEARCH_EDGES));
    if ($isunknown(code) || code < low || code > high)
      fail($sformatf("offset %0.3f mV, comparator %0.3f mV: code %0d, expected %0d to %0d",
                     offset / MV, comp_offset / MV, code, low, high));
    if (dac !== code) fail($sformatf("dac %0d is not the held code %0d", dac, code));
    if (settle !== 1'b1) fail("settle is not high after done");
  endtask

  task automatic check_search(input real offset, input real comp_offset);
    real position;
    check_code(offset, comp_offset);
    position = code_position(offset, comp_offset);
    if (position > 0.0 && position < 64.0) begin
      #8.0;
      average_if(residual);
      if (magnitude(residual) > worst_residual) worst_residual = magnitude(residual);
      if (magnitude(residual) > lsb + magnitude(comp_offset))
        fail($sformatf("offset %0.3f mV: residual %0.3f mV, above one LSB plus the comparator offset",
                       offset / MV, residual / MV));
    end
  endtask

  // override_en is raised on a falling edge and released at the phase, so
  // that the release starts the search.
  task automatic override_start(input real offset, input real comp_offset, input real phase);
    override_code = 6'b010101;
    @(negedge trim_clk);
    override_en = 1'b1;
    repeat (3) @(posedge trim_clk);
    #1.0;
    if (dac !== override_code || done !== 1'b0 || settle !== 1'b1)
      fail($sformatf("override before a start: dac %0d done %b settle %b", dac, done, settle));
    dut.if_offset_v = offset;
    dut.comp_offset_v = comp_offset;
    at_phase(phase);
    override_en = 1'b0;
  endtask

  task automatic search(input real offset, input real comp_offset);
    if (trim_clk !== 1'b0) @(negedge trim_clk);
    reset_start(offset, comp_offset, 10.5);
    wait_done();
    check_search(offset, comp_offset);
  endtask

  // Watches the held outputs over a number of rising edges.
  task automatic hold_for(input integer cycles);
    watching = 1'b1;
    repeat (cycles) @(posedge trim_clk);
    #1.0 watching = 1'b0;
  endtask

  // CASES
  // The override acts only with reset released, and only after its two
  // synchroniser edges, so each level is read 60 ns after the pins change.
  task automatic calibration();
    start_case("calibration");
    dut.if_offset_v = 0.0;
    dut.comp_offset_v = 0.0;
    enable = 1'b0;
    rst_n = 1'b0;
    #1.0 rst_n = 1'b1;
    override_en = 1'b1;
    override_code = 6'd0;
    #60.0;
    average_if(level_low);
    override_code = 6'd63;
    #30.0;
    average_if(level_high);
    override_en = 1'b0;
    rst_n = 1'b0;
    #30.0;
    average_if(level_reset);
    lsb = (level_high - level_low) / 63.0;
    level_mid = level_low + 31.5 * lsb;
    if (!(lsb > 0.1 * MV && lsb < 10.0 * MV))
      fail($sformatf("differential LSB of %0.4f mV can't be right", lsb / MV));
    if (magnitude(level_reset - level_mid) > 0.1 * lsb)
      fail($sformatf("in reset the IF level is %0.3f mV, not %0.3f mV of code 32 with settle low",
                     level_reset / MV, level_mid / MV));
    end_case($sformatf("LSB %0.4f mV, code 32 with settle low %0.3f mV, in reset %0.3f mV",
                       lsb / MV, level_mid / MV, level_reset / MV));
  endtask

  // -70 to +70 mV in steps of 0.75 LSB, past both ends of the DAC's range.
  // The searches are started in turn by a reset release, a rising edge of
  // enable and a release of the override, each placed in turn at PHASES times
  // across the trim_clk period, from 0.5 ns after a rising edge to 0.5 ns
  // before the next.
  task automatic offset_sweep();
    real offset, phase;
    integer count, kind, starts [0:2];
    string kinds [0:2];
    kinds[0] = "reset release";
    kinds[1] = "enable";
    kinds[2] = "override release";
    start_case("offset sweep");
    worst_residual = 0.0;
    count = 0;
    for (kind = 0; kind < 3; kind = kind + 1) starts[kind] = 0;
    for (offset = -70.0 * MV; offset <= 70.0 * MV; offset = offset + 0.75 * lsb) begin
      kind = count % 3;
      phase = 0.5 + (starts[kind] % PHASES) * 20.0 / PHASES;
      case (kind)
        0: reset_start(offset, 0.0, phase);
        1: enable_start(offset, 0.0, phase);
        default: override_start(offset, 0.0, phase);
      endcase
      wait_done();
      check_search(offset, 0.0);
      starts[kind] = starts[kind] + 1;
      count = count + 1;
    end
    end_case($sformatf("%0d searches (%0d from a %s, %0d from %s, %0d from an %s, each at %0d phases), worst residual %0.3f mV",
                       count, starts[0], kinds[0], starts[1], kinds[1], starts[2], kinds[2], PHASES,
                       worst_residual / MV));
    if (starts[2] < PHASES) fail("too few searches to cover every phase");
  endtask

  // Well beyond the range the code rails and stays there.
  task automatic rails();
    real offsets [0:3];
    integer k;
    offsets[0] = 100.0 * MV;
    offsets[1] = -100.0 * MV;
    offsets[2] = 400.0 * MV;
    offsets[3] = -400.0 * MV;
    start_case("rails");
    for (k = 0; k < 4; k = k + 1) begin
      search(offsets[k], 0.0);
      if (code !== (offsets[k] > 0.0 ? 6'd0 : 6'd63))
        fail($sformatf("offset %0.1f mV: code %0d is not on the rail", offsets[k] / MV, code));
      hold_for(4);
    end
    end_case("+-100 and +-400 mV");
  endtask

  task automatic comparator_offset();
    real offsets [0:3];
    integer codes [0:3];
    integer k;
    offsets[0] = 2.5 * MV;
    offsets[1] = -2.5 * MV;
    offsets[2] = 1.2 * MV;
    offsets[3] = -1.2 * MV;
    start_case("comparator offset");
    for (k = 0; k < 4; k = k + 1) begin
      search(k < 2 ? 7.0 * MV : -23.0 * MV, offsets[k]);
      codes[k] = code;
    end
    if (!(codes[0] < codes[1] && codes[2] < codes[3]))
      fail($sformatf("a higher comparator offset did not give a lower code (%0d %0d, %0d %0d)",
                     codes[0], codes[1], codes[2], codes[3]));
    end_case($sformatf("+-2.5 mV at 7 mV gave %0d and %0d, +-1.2 mV at -23 mV gave %0d and %0d",
                       codes[0], codes[1], codes[2], codes[3]));
  endtask

  // Comp keeps toggling after done, and nothing may move.
  task automatic hold_after_done();
    real offset;
    integer toggles_before, k;
    start_case("hold after done");
    offset = -11.0 * MV;
    search(offset, 0.0);
    toggles_before = comp_toggles;
    watching = 1'b1;
    for (k = 0; k < 10; k = k + 1) begin
      @(posedge trim_clk);
      dut.if_offset_v = offset + ((k % 2) ? -20.0 : 20.0) * MV;
    end
    @(posedge trim_clk);
    #1.0 watching = 1'b0;
    if (comp_toggles - toggles_before < 8)
      fail($sformatf("comp toggled only %0d times, so the hold was not exercised",
                     comp_toggles - toggles_before));
    dut.if_offset_v = offset;
    end_case($sformatf("code %0d held over %0d comp toggles", code, comp_toggles - toggles_before));
  endtask

  // The override takes the DAC two rising edges after override_en rises, and
  // its release starts a new search, whose code must follow the offset set
  // while the override was on.
  task automatic override_pins();
    real offset, offset_after, level;
    logic [5:0] held, forced [0:2];
    integer k;
    start_case("override");
    offset = -13.3 * MV;
    offset_after = 21.7 * MV;
    search(offset, 0.0);
    held = code;
    forced[0] = ~held;
    forced[1] = 6'd0;
    forced[2] = 6'd63;
    override_code = forced[0];
    at_phase(7.0);
    override_en = 1'b1;
    repeat (2) @(posedge trim_clk);
    #1.0;
    if (dac !== forced[0] || settle !== 1'b1 || done !== 1'b0 || code !== held)
      fail($sformatf("two edges into the override: dac %0d code %0d settle %b done %b", dac, code, settle, done));
    for (k = 0; k < 3; k = k + 1) begin
      override_code = forced[k];
      #1.0;
      if (dac !== forced[k]) fail($sformatf("override %0d: dac %0d", forced[k], dac));
      repeat (2) @(posedge trim_clk);
      #1.0;
      if (dac !== forced[k] || settle !== 1'b1 || done !== 1'b0)
        fail($sformatf("override %0d lost after clock edges: dac %0d settle %b done %b", forced[k], dac,
                       settle, done));
      average_if(level);
      if (magnitude(level - (level_low + forced[k] * lsb + offset)) > 0.1 * lsb)
        fail($sformatf("override %0d: IF level %0.3f mV does not follow the code", forced[k], level / MV));
    end
    dut.if_offset_v = offset_after;
    at_phase(13.0);
    override_en = 1'b0;
    wait_done();
    check_search(offset_after, 0.0);
    hold_for(5);
    end_case($sformatf("held %0d, forced %0d, %0d and %0d, new search on release gave %0d", held, forced[0],
                       forced[1], forced[2], code));
  endtask

  // A release of the override starts a new search with enable low, both in
  // the middle of a search started by a 40 ns enable pulse and after done.
  // The offset moves while the override drives the DAC, so a search that
  // resumed on the decisions made before it would end on the wrong code.
  task automatic release_enable_low();
    real offset_first, offset_second, offset_third;
    integer pulse_code;
    start_case("release with enable low");
    offset_first = offset_for(12);
    offset_second = offset_for(3);
    offset_third = offset_for(41);

    enable_start(offset_first, 0.0, 10.0);
    #40.0 enable = 1'b0;
    #18.0;
    override_code = 6'd8;
    override_en = 1'b1;
    dut.if_offset_v = offset_second;
    #60.0 override_en = 1'b0;
    first_rise = rises;
    wait_done();
    check_search(offset_second, 0.0);
    hold_for(4);
    pulse_code = code;

    override_code = ~code;
    at_phase(7.0);
    override_en = 1'b1;
    repeat (3) @(posedge trim_clk);
    #1.0;
    if (dac !== override_code || done !== 1'b0 || settle !== 1'b1)
      fail($sformatf("override after done: dac %0d done %b settle %b", dac, done, settle));
    dut.if_offset_v = offset_third;
    at_phase(13.0);
    override_en = 1'b0;
    wait_done();
    check_search(offset_third, 0.0);
    hold_for(4);
    end_case($sformatf("a release during a search begun by a 40 ns enable pulse gave %0d, a release after done gave %0d",
                       pulse_code, code));
  endtask

  // Dropping enable neither stops a search nor clears its result, and each
  // rising edge of enable starts a new search.
  task automatic enable_toggle();
    real offset_first, offset_second, offset_third;
    logic [5:0] held;
    start_case("enable");
    offset_first = 19.0 * MV;
    offset_second = -37.0 * MV;
    offset_third = 31.0 * MV;

    @(negedge trim_clk);
    dut.if_offset_v = offset_first;
    enable = 1'b0;
    #1.0 rst_n = 1'b0;
    #1.0 rst_n = 1'b1;
    hold_for(4);
    if (code !== 6'd32 || dac !== 6'd32 || done !== 1'b0 || settle !== 1'b0)
      fail($sformatf("with enable low: code %0d done %b settle %b", code, done, settle));
    enable_start(offset_first, 0.0, 10.0);
    wait_done();
    check_search(offset_first, 0.0);

    enable_start(offset_second, 0.0, 10.0);
    repeat (6) @(posedge trim_clk);
    @(negedge trim_clk);
    enable = 1'b0;
    wait_done();
    check_search(offset_second, 0.0);
    held = code;

    dut.if_offset_v = offset_third;
    hold_for(4);
    if (code !== held || done !== 1'b1)
      fail($sformatf("enable held low after done: code %0d done %b", code, done));
    enable_start(offset_third, 0.0, 10.0);
    wait_done();
    check_search(offset_third, 0.0);
    end_case($sformatf("no search while low, a search kept to %0d through a drop, a second rising edge gave %0d",
                       held, code));
  endtask

  // A second rising edge of enable in the middle of a search starts again.
  task automatic enable_restart();
    real offset_first, offset_second;
    start_case("enable restart");
    offset_first = -29.0 * MV;
    offset_second = 11.0 * MV;
    enable_start(offset_first, 0.0, 10.0);
    repeat (4) @(posedge trim_clk);
    enable_start(offset_second, 0.0, 10.0);
    wait_done();
    check_search(offset_second, 0.0);
    end_case($sformatf("the second search gave %0d", code));
  endtask

  task automatic reset_mid_search();
    real offset_first, offset_second;
    start_case("reset mid-search");
    offset_first = 27.0 * MV;
    offset_second = -31.0 * MV;
    enable_start(offset_first, 0.0, 10.0);
    repeat (6) @(posedge trim_clk);
    @(negedge trim_clk);
    rst_n = 1'b0;
    dut.if_offset_v = offset_second;
    #1.0;
    if (code !== 6'd32 || dac !== 6'd32 || done !== 1'b0 || settle !== 1'b0)
      fail($sformatf("in reset: code %0d done %b settle %b", code, done, settle));
    @(posedge trim_clk);
    #1.0;
    if (code !== 6'd32 || done !== 1'b0) fail("reset did not hold the search");
    @(negedge trim_clk);
    rst_n = 1'b1;
    first_rise = rises;
    wait_done();
    check_search(offset_second, 0.0);
    end_case($sformatf("search after reset gave %0d", code));
  endtask

  // COMPARATOR TIMING
  // A second SAR takes a fixed decision pattern from the testbench, each
  // decision placed a set time after the falling edge that starts its latch
  // evaluation. Up to the next rising edge the decision is used; one that lands
  // just after that edge is taken a cycle late, so the latch must decide within
  // half a clock period.
  logic       rst_n_timed = 1'b1;
  logic       enable_timed = 1'b0;
  logic       comp_timed = 1'b0;
  logic [5:0] code_timed, dac_timed;
  logic       done_timed, settle_timed;

  trim_sar sar_timed (
      .clk(trim_clk), .rst_n(rst_n_timed), .enable(enable_timed), .comp(comp_timed),
      .override_en(1'b0), .override_code(6'd0),
      .code(code_timed), .dac(dac_timed), .done(done_timed), .settle(settle_timed)
  );

  task automatic timed_search(input logic [5:0] decisions, input real arrival, output logic [5:0] result);
    integer k;
    @(negedge trim_clk);
    comp_timed = 1'b0;
    rst_n_timed = 1'b0;
    #0.5 rst_n_timed = 1'b1;
    enable_timed = 1'b1;
    repeat (3) @(posedge trim_clk);
    for (k = 5; k >= 0; k = k - 1) begin
      @(negedge trim_clk);
      comp_timed <= #(arrival) decisions[k];
    end
    repeat (2) @(posedge trim_clk);
    #0.1;
    if (done_timed !== 1'b1) fail($sformatf("arrival %0.1f ns: done not high after six decisions", arrival));
    result = code_timed;
    enable_timed = 1'b0;
  endtask

  task automatic comparator_timing();
    logic [5:0] patterns [0:2];
    logic [5:0] result, late_expected;
    integer k;
    patterns[0] = 6'b101100;
    patterns[1] = 6'b010011;
    patterns[2] = 6'b111000;
    start_case("comparator timing");
    for (k = 0; k < 3; k = k + 1) begin
      // 0.3 ns after the falling edge, and 0.5 ns before the rising edge
      timed_search(patterns[k], 0.3, result);
      if (result !== ~patterns[k])
        fail($sformatf("decisions %b arriving at 0.3 ns gave code %b, expected %b", patterns[k], result, ~patterns[k]));
      timed_search(patterns[k], 9.5, result);
      if (result !== ~patterns[k])
        fail($sformatf("decisions %b arriving at 9.5 ns gave code %b, expected %b", patterns[k], result, ~patterns[k]));

      // 0.2 ns after the rising edge: each decision lands one bit later
      timed_search(patterns[k], 10.2, result);
      late_expected = ~{1'b0, patterns[k][5:1]};
      if (result !== late_expected)
        fail($sformatf("decisions %b arriving at 10.2 ns gave code %b, expected %b", patterns[k], result, late_expected));
    end
    end_case("decisions up to 0.5 ns before the rising edge are used, 0.2 ns after it they slip a bit");
  endtask

  // UPSETS
  // Run on the second SAR beside the offset sweep. Its comparator decides on
  // the DAC code it drives, against a threshold between codes, so a search
  // ends on a known code. Every value of every register is deposited in the
  // middle of a search with enable high, after which done must rise within
  // UPSET_EDGES rising edges, and the next rising edge of enable must give
  // the known code after SEARCH_EDGES. The code that each deposit ends on is
  // printed; it need not be the known code.
  localparam integer UPSET_EDGES = 10;
  localparam integer UPSET_TARGET = 22;
  integer upsets = 0;
  logic   upset_running = 1'b0;
  logic [5:0] upset_value;                      // static, as force needs

  always @(negedge trim_clk)
    if (upset_running) comp_timed <= #0.3 (dac_timed > UPSET_TARGET);

  task automatic upset_fail(input string message);
    upset_failures = upset_failures + 1;
    $display("  FAIL upsets at %0.1f ns: %s", $realtime, message);
  endtask

  task automatic upset_search(input string what);
    integer first, edges;
    @(negedge trim_clk);
    enable_timed = 1'b0;
    @(posedge trim_clk);
    #3.0 enable_timed = 1'b1;
    first = rises;
    edges = -1;
    while (edges < 0 && rises - first < SEARCH_EDGES + 3) begin
      @(posedge trim_clk);
      #0.1;
      if (done_timed === 1'b1 && rises - first >= 3) edges = rises - first;
    end
    if (edges != SEARCH_EDGES || code_timed !== UPSET_TARGET)
      upset_fail($sformatf("%s: search gave code %0d after %0d edges, expected %0d after %0d", what,
                           code_timed, edges, UPSET_TARGET, SEARCH_EDGES));
  endtask

  task automatic upset(input integer register, input integer value);
    string what;
    integer edges;
    upset_search("before the deposit");
    @(negedge trim_clk);
    enable_timed = 1'b0;
    @(posedge trim_clk);
    #3.0 enable_timed = 1'b1;
    repeat (5) @(posedge trim_clk);
    #4.0;
    upset_value = value;
    case (register)
      0: begin what = $sformatf("step %0d", value);        force sar_timed.step = upset_value;        end
      1: begin what = $sformatf("trial %0d", value);       force sar_timed.trial = upset_value;       end
      2: begin what = $sformatf("reset_sync %0d", value);  force sar_timed.reset_sync = upset_value;  end
      3: begin what = $sformatf("enable_sync %0d", value); force sar_timed.enable_sync = upset_value; end
      4: begin what = $sformatf("override_sync %0d", value); force sar_timed.override_sync = upset_value; end
      5: begin what = $sformatf("enable_seen %0d", value); force sar_timed.enable_seen = upset_value; end
      default: begin what = $sformatf("override_seen %0d", value); force sar_timed.override_seen = upset_value; end
    endcase
    #0.5;
    case (register)
      0: release sar_timed.step;
      1: release sar_timed.trial;
      2: release sar_timed.reset_sync;
      3: release sar_timed.enable_sync;
      4: release sar_timed.override_sync;
      5: release sar_timed.enable_seen;
      default: release sar_timed.override_seen;
    endcase
    upsets = upsets + 1;
    edges = 0;
    while (edges < UPSET_EDGES && done_timed !== 1'b1) begin
      @(posedge trim_clk);
      #0.1 edges = edges + 1;
    end
    if (done_timed !== 1'b1 || $isunknown(code_timed))
      upset_fail($sformatf("%s: done %b code %b after %0d rising edges", what, done_timed, code_timed, edges));
    else
      $display("  upset %s: done after %0d rising edges with code %0d", what, edges, code_timed);
    upset_search(what);
  endtask

  task automatic upsets_all();
    integer value;
    upset_running = 1'b1;
    rst_n_timed = 1'b0;
    #1.0 rst_n_timed = 1'b1;
    for (value = 0; value < 8; value = value + 1) upset(0, value);
    upset(1, 6'b111111);
    upset(1, 6'b000000);
    upset(1, 6'b010101);
    for (value = 0; value < 4; value = value + 1) upset(2, value);
    for (value = 0; value < 4; value = value + 1) upset(3, value);
    for (value = 0; value < 4; value = value + 1) upset(4, value);
    for (value = 0; value < 2; value = value + 1) upset(5, value);
    for (value = 0; value < 2; value = value + 1) upset(6, value);
    upset_running = 1'b0;
    enable_timed = 1'b0;
    rst_n_timed = 1'b0;
  endtask

  // SEQUENCE
  initial begin
    calibration();
    fork
      offset_sweep();
      upsets_all();
    join
    $display("upsets: %0d deposits, each cleared within %0d rising edges, %0d failed", upsets, UPSET_EDGES,
             upset_failures);
    failures = failures + upset_failures;
    rails();
    comparator_offset();
    hold_after_done();
    override_pins();
    enable_toggle();
    release_enable_low();
    enable_restart();
    reset_mid_search();
    comparator_timing();
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #60000.0;
    $display("  FAIL time-out at %0.1f ns in %s", $realtime, case_name);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule

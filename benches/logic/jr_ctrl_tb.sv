module jr_ctrl_tb;
  timeunit 1ns;
  timeprecision 1ps;

  localparam int HALF_PERIOD_PS = 5000;
  localparam int RANDOM_CYCLES = 4000;
  localparam int SHOWN_MISMATCHES = 20;

  logic       TCLK = 1'b0;
  logic       STROBE = 1'b0;
  logic       RST_N = 1'b0;
  logic       TEST = 1'b0;
  logic [7:0] TRIM = 8'd128;
  logic [1:0] TSEL_IN = 2'b00;
  logic [7:0] TRIM_Q;
  logic [1:0] TSEL;

  jr_ctrl dut (
    .TCLK(TCLK),
    .STROBE(STROBE),
    .RST_N(RST_N),
    .TEST(TEST),
    .TRIM(TRIM),
    .TSEL_IN(TSEL_IN),
    .TRIM_Q(TRIM_Q),
    .TSEL(TSEL)
  );

  // a stopped clock parks low
  bit clock_running = 1'b1;

  always #(HALF_PERIOD_PS * 1ps) TCLK = clock_running ? ~TCLK : 1'b0;

  // reference model
  // STROBE is taken at every TCLK edge. A sample counts as a rising edge once two more
  // samples have been taken behind it (the synchroniser's two stages), and it steps the
  // register only if TEST is high at that edge and was high at the edge before. An edge
  // after one with TEST low loads the register from TRIM, and so does reset, which also
  // fills the sample history with ones. The output is the register while TEST is high and
  // was high at the last edge, else TRIM. A value of -1 is a state the model does not know.
  int model_code = -1;
  int model_test = -1;
  bit strobe_history [0:2] = '{1'b1, 1'b1, 1'b1};
  int model_steps = 0;
  int model_held = 0;
  int model_ignored = 0;
  int model_entries = 0;
  int model_resets = 0;

  always @(posedge TCLK) begin
    bit rising;
    rising = strobe_history[1] && !strobe_history[2];
    if (!RST_N) begin
      model_code = int'(TRIM);
      strobe_history = '{1'b1, 1'b1, 1'b1};
      model_resets = model_resets + 1;
    end else begin
      if (rising && !TEST)
        model_ignored = model_ignored + 1;
      if (model_test == 0) begin
        model_code = int'(TRIM);
        if (TEST)
          model_entries = model_entries + 1;
      end else if (model_test < 0) begin
        model_code = -1;
      end else if (rising && TEST && model_code >= 0) begin
        if (model_code < 255) begin
          model_code = model_code + 1;
          model_steps = model_steps + 1;
        end else begin
          model_held = model_held + 1;
        end
      end
      strobe_history[2] = strobe_history[1];
      strobe_history[1] = strobe_history[0];
      strobe_history[0] = STROBE;
    end
    model_test = int'(TEST);
  end

  function automatic int model_output();
    if (!TEST || model_test == 0)
      return int'(TRIM);
    if (model_test < 0)
      return -1;
    return model_code;
  endfunction

  // comparison, half a cycle after each edge
  string case_name = "";
  int    checks = 0;
  int    failures = 0;
  int    case_checks = 0;
  int    case_failures = 0;

  function automatic void fail(string what);
    failures = failures + 1;
    case_failures = case_failures + 1;
    if (failures <= SHOWN_MISMATCHES)
      $display("mismatch in %s at %0t: %s", case_name, $realtime, what);
  endfunction

  always @(negedge TCLK) begin
    int code;
    code = model_output();
    if (case_name != "" && code >= 0) begin
      logic [1:0] model_tsel;
      model_tsel = TEST ? TSEL_IN : 2'b00;
      checks = checks + 1;
      case_checks = case_checks + 1;
      if (TRIM_Q !== 8'(code))
        fail($sformatf("TRIM_Q %0d, model %0d", TRIM_Q, code));
      if (TSEL !== model_tsel)
        fail($sformatf("TSEL %b, model %b", TSEL, model_tsel));
    end
  end

  // directed expectations, on top of the model
  task automatic expect_code(int code, string what);
    checks = checks + 1;
    case_checks = case_checks + 1;
    if (TRIM_Q !== 8'(code))
      fail($sformatf("%s: TRIM_Q %0d, expected %0d", what, TRIM_Q, code));
  endtask

  task automatic expect_tsel(logic [1:0] tsel, string what);
    checks = checks + 1;
    case_checks = case_checks + 1;
    if (TSEL !== tsel)
      fail($sformatf("%s: TSEL %b, expected %b", what, TSEL, tsel));
  endtask

  task automatic start_case(string name);
    case_name = name;
    case_checks = 0;
    case_failures = 0;
  endtask

  task automatic end_case();
    $display("case %s: %0d checks, %0d failures", case_name, case_checks, case_failures);
  endtask

  // synchronous stimulus changes 1 ns after the rising edge
  task automatic cycles(int count);
    repeat (count) @(posedge TCLK);
    #1ns;
  endtask

  task automatic reset(logic [7:0] code, int length = 3);
    RST_N = 1'b0;
    TRIM = code;
    cycles(length);
    RST_N = 1'b1;
  endtask

  task automatic pulse(int count, int high = 3, int low = 3);
    repeat (count) begin
      STROBE = 1'b1;
      cycles(high);
      STROBE = 1'b0;
      cycles(low);
    end
  endtask

  // stops the clock low and waits out its last half period
  task automatic stop_clock();
    clock_running = 1'b0;
    wait (TCLK == 1'b0);
    #(HALF_PERIOD_PS * 1ps);
    #1ns;
  endtask

  task automatic start_clock();
    clock_running = 1'b1;
    cycles(1);
  endtask

  // every flip-flop of the design set at once, as a supply loss may leave them
  task automatic scramble(logic [31:0] value);
    dut.code = value[7:0];
    dut.test_q = value[8];
    dut.strobe_sync = value[11:9];
    model_code = -1;
    model_test = -1;
  endtask

  // xorshift32, one state per process so that both simulators draw the same sequence
  function automatic logic [31:0] xorshift(logic [31:0] state);
    state = state ^ (state << 13);
    state = state ^ (state >> 17);
    return state ^ (state << 5);
  endfunction

  logic [31:0] stimulus_state = 32'h2545f491;
  logic [31:0] strobe_state = 32'h9e3779b9;
  logic [31:0] scramble_state = 32'h85ebca6b;
  bit          random_strobe = 1'b0;

  // asynchronous STROBE, each level 0.5 to 40 ns long
  // A change that would land on a TCLK edge is moved 1 ps later, because the order of two
  // events at one time is up to the simulator.
  initial begin
    longint now_ps;
    longint next_ps;
    logic [31:0] level_ps;
    wait (random_strobe);
    now_ps = longint'($realtime / 1ps);
    while (random_strobe) begin
      strobe_state = xorshift(strobe_state);
      level_ps = 32'd500 + strobe_state % 32'd39501;
      next_ps = now_ps + longint'(level_ps);
      if (next_ps % longint'(HALF_PERIOD_PS) == 0)
        next_ps = next_ps + 1;
      #((next_ps - now_ps) * 1ps);
      now_ps = next_ps;
      STROBE = ~STROBE;
    end
  end

  initial begin
    #(20_000 * 2 * HALF_PERIOD_PS * 1ps);
    $display("time-out: the bench did not finish");
    $finish;
  end

  initial begin
    $timeformat(-9, 3, " ns", 0);
    cycles(1);

    start_case("reset_strobe_high");
    TEST = 1'b1;
    STROBE = 1'b1;
    reset(8'd128);
    cycles(8);
    expect_code(128, "STROBE high through reset");
    STROBE = 1'b0;
    cycles(4);
    expect_code(128, "STROBE falling after reset");
    pulse(1);
    expect_code(129, "first rising edge after reset");
    end_case();

    start_case("reset_load");
    TEST = 1'b1;
    reset(8'd37);
    cycles(1);
    expect_code(37, "load of 37");
    TRIM = 8'd200;
    cycles(4);
    expect_code(37, "TRIM pins changed out of reset");
    reset(8'd200, 1);
    cycles(1);
    expect_code(200, "one-cycle reset, load of 200");
    reset(8'd0);
    cycles(1);
    expect_code(0, "load of 0");
    end_case();

    start_case("test_entry_load");
    TEST = 1'b0;
    TRIM = 8'd77;
    cycles(4);
    expect_code(77, "TRIM outside test mode");
    TEST = 1'b1;
    #1ns;
    expect_code(77, "TEST rising, before the next edge");
    cycles(1);
    expect_code(77, "entry edge");
    TRIM = 8'd10;
    cycles(3);
    expect_code(77, "TRIM pins changed in test mode");
    pulse(2);
    expect_code(79, "two steps after entry");
    TEST = 1'b0;
    #1ns;
    expect_code(10, "TEST falling, before the next edge");
    cycles(3);
    expect_code(10, "outside test mode again");
    TEST = 1'b1;
    cycles(1);
    expect_code(10, "second entry loads the pins, not the old register");
    pulse(1);
    expect_code(11, "step after the second entry");
    end_case();

    start_case("walk_to_255");
    TEST = 1'b1;
    reset(8'd250);
    cycles(2);
    for (int code = 251; code <= 255; code++) begin
      pulse(1);
      expect_code(code, "walk");
    end
    pulse(6);
    expect_code(255, "pulses at 255");
    pulse(1, 1, 1);
    expect_code(255, "short pulse at 255");
    end_case();

    start_case("strobe_outside_test");
    TEST = 1'b0;
    TSEL_IN = 2'b11;
    reset(8'd100);
    pulse(8);
    pulse(4, 1, 1);
    expect_code(100, "STROBE outside test mode");
    expect_tsel(2'b00, "TSEL outside test mode");
    TEST = 1'b1;
    cycles(4);
    expect_code(100, "entry after STROBE outside test mode");
    end_case();

    start_case("test_drop_mid_walk");
    TEST = 1'b1;
    TSEL_IN = 2'b01;
    reset(8'd60);
    cycles(2);
    pulse(5);
    expect_code(65, "five steps");
    expect_tsel(2'b01, "TSEL in test mode");
    TEST = 1'b0;
    cycles(1);
    expect_tsel(2'b00, "TSEL after TEST falls");
    expect_code(60, "TRIM after TEST falls");
    pulse(5);
    expect_code(60, "pulses after TEST falls");
    TEST = 1'b1;
    cycles(1);
    pulse(1);
    expect_code(61, "step after TEST returns");
    end_case();

    start_case("tsel_follows");
    TEST = 1'b1;
    reset(8'd128);
    for (int select = 0; select < 4; select++) begin
      TSEL_IN = 2'(select);
      cycles(1);
      expect_tsel(2'(select), "TSEL_IN in test mode");
    end
    TEST = 1'b0;
    for (int select = 0; select < 4; select++) begin
      TSEL_IN = 2'(select);
      cycles(1);
      expect_tsel(2'b00, "TSEL_IN outside test mode");
    end
    expect_code(128, "code through the TSEL case");
    end_case();

    // TRIM_Q must follow the pins with TCLK stopped, whatever the register holds
    start_case("pass_through_idle_clock");
    TEST = 1'b1;
    reset(8'd20);
    cycles(2);
    pulse(3);
    expect_code(23, "three steps in test mode");
    stop_clock();
    TEST = 1'b0;
    #1ns;
    expect_code(20, "TEST falling with TCLK stopped");
    expect_tsel(2'b00, "TSEL with TCLK stopped");
    for (int change = 0; change < 64; change++) begin
      logic [31:0] value;
      scramble_state = xorshift(scramble_state);
      value = scramble_state;
      if (change >= 16)
        scramble(value);
      TRIM = value[19:12];
      RST_N = value[20];
      STROBE = value[21];
      TSEL_IN = value[23:22];
      #3ns;
      expect_code(int'(value[19:12]), change < 16 ? "TRIM, register at 23" : "TRIM, register scrambled");
      expect_tsel(2'b00, "TSEL with TCLK stopped");
    end
    RST_N = 1'b1;
    STROBE = 1'b0;
    TRIM = 8'd90;
    start_clock();
    cycles(4);
    expect_code(90, "clock back, outside test mode");
    TEST = 1'b1;
    cycles(1);
    expect_code(90, "entry after the scramble");
    pulse(1);
    expect_code(91, "step after the scramble");
    end_case();

    // random run: TEST spells of tens of cycles, occasional resets
    start_case("random");
    model_steps = 0;
    model_held = 0;
    model_ignored = 0;
    model_entries = 0;
    model_resets = 0;
    random_strobe = 1'b1;
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      logic [31:0] value;
      stimulus_state = xorshift(stimulus_state);
      value = stimulus_state;
      TSEL_IN = value[1:0];
      if (value[9:4] == 0)
        TEST = ~TEST;
      if (value[31:23] == 0) begin
        reset(value[19:12], 1 + int'(value[21:20]));
      end else begin
        TRIM = value[19:12];
        cycles(1);
      end
    end
    random_strobe = 1'b0;
    $display("random run: %0d steps, %0d edges at 255, %0d edges outside test mode, %0d entries, %0d reset cycles",
             model_steps, model_held, model_ignored, model_entries, model_resets);
    if (model_steps < 100 || model_held == 0 || model_ignored < 100 || model_entries < 10 ||
        model_resets < 5)
      fail("the random run left a rule unexercised");
    end_case();

    $display("summary: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule

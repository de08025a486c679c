module jr_ctrl_reset_tb;
  timeunit 1ns;
  timeprecision 1ps;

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
  bit clock_running = 1'b0;

  always #5ns TCLK = clock_running ? ~TCLK : 1'b0;

  string case_name = "";
  int    checks = 0;
  int    failures = 0;
  int    case_checks = 0;
  int    case_failures = 0;

  task automatic check_known(string what);
    checks = checks + 2;
    case_checks = case_checks + 2;
    if ($isunknown(TRIM_Q)) begin
      failures = failures + 1;
      case_failures = case_failures + 1;
      $display("unknown in %s at %0t: %s: TRIM_Q %b", case_name, $realtime, what, TRIM_Q);
    end
    if ($isunknown(TSEL)) begin
      failures = failures + 1;
      case_failures = case_failures + 1;
      $display("unknown in %s at %0t: %s: TSEL %b", case_name, $realtime, what, TSEL);
    end
  endtask

  task automatic check_code(logic [7:0] code, string what);
    checks = checks + 1;
    case_checks = case_checks + 1;
    if (TRIM_Q !== code) begin
      failures = failures + 1;
      case_failures = case_failures + 1;
      $display("wrong code in %s at %0t: %s: TRIM_Q %b, expected %b", case_name, $realtime, what,
               TRIM_Q, code);
    end
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge TCLK);
    #1ns;
  endtask

  // outputs are checked half a cycle after each edge, for the cycles after reset
  task automatic run_checked(int count, string what);
    repeat (count) begin
      @(negedge TCLK);
      check_known(what);
    end
    @(posedge TCLK);
    #1ns;
  endtask

  task automatic check_pass_through(string what);
    check_known(what);
    check_code(TRIM, what);
  endtask

  task automatic start_case(string name);
    case_name = name;
    case_checks = 0;
    case_failures = 0;
  endtask

  task automatic end_case();
    $display("case %s: %0d checks, %0d failures", case_name, case_checks, case_failures);
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // every register starts unknown; outside test mode the pins alone define the code
    start_case("power_on_pass_through");
    RST_N = 1'b1;
    TSEL_IN = 2'b11;
    #1ns;
    check_pass_through("power on, TCLK stopped");
    TRIM = 8'd37;
    #1ns;
    check_pass_through("TRIM changed, TCLK stopped");
    STROBE = 1'b1;
    RST_N = 1'b0;
    TRIM = 8'd200;
    #1ns;
    check_pass_through("RST_N and STROBE, TCLK stopped");
    RST_N = 1'b1;
    STROBE = 1'b0;
    clock_running = 1'b1;
    run_checked(4, "TCLK running, no reset");
    check_code(8'd200, "TCLK running, no reset");
    TEST = 1'b1;
    run_checked(4, "test mode entered, no reset");
    check_code(8'd200, "test mode entered, no reset");
    end_case();

    // one reset edge must define both outputs, in test mode too
    start_case("power_on_reset_test_mode");
    clock_running = 1'b0;
    #10ns;
    dut.code = 'x;
    dut.test_q = 'x;
    dut.strobe_sync = 'x;
    RST_N = 1'b0;
    TRIM = 8'd128;
    TSEL_IN = 2'b10;
    STROBE = 1'b0;
    clock_running = 1'b1;
    cycles(1);
    check_known("after one reset edge");
    check_code(8'd128, "after one reset edge");
    RST_N = 1'b1;
    run_checked(4, "STROBE low after reset");
    STROBE = 1'b1;
    run_checked(4, "STROBE rising after reset");
    STROBE = 1'b0;
    run_checked(4, "STROBE falling after reset");
    check_code(8'd129, "one step after reset");
    end_case();

    start_case("reset_strobe_high");
    RST_N = 1'b0;
    TRIM = 8'h55;
    STROBE = 1'b1;
    cycles(1);
    check_known("after one reset edge");
    check_code(8'h55, "after one reset edge");
    RST_N = 1'b1;
    run_checked(6, "STROBE high after reset");
    check_code(8'h55, "STROBE high through reset");
    end_case();

    start_case("reset_outside_test_mode");
    TEST = 1'b0;
    RST_N = 1'b0;
    TRIM = 8'hff;
    cycles(2);
    check_known("after two reset edges");
    check_code(8'hff, "after two reset edges");
    RST_N = 1'b1;
    STROBE = 1'b0;
    run_checked(3, "outside test mode");
    STROBE = 1'b1;
    run_checked(3, "STROBE outside test mode");
    end_case();

    // a supply loss leaves every flip-flop unknown, with TCLK stopped and no reset after it
    start_case("vdd_loss");
    TEST = 1'b1;
    STROBE = 1'b0;
    TRIM = 8'd90;
    run_checked(4, "test mode before the loss");
    STROBE = 1'b1;
    run_checked(4, "STROBE rising before the loss");
    check_code(8'd91, "one step before the loss");
    TEST = 1'b0;
    STROBE = 1'b0;
    clock_running = 1'b0;
    #10ns;
    dut.code = 'x;
    dut.test_q = 'x;
    dut.strobe_sync = 'x;
    #1ns;
    check_pass_through("after the loss, TCLK stopped");
    TRIM = 8'd91;
    #1ns;
    check_pass_through("TRIM changed after the loss");
    clock_running = 1'b1;
    run_checked(4, "TCLK back, no reset");
    check_code(8'd91, "TCLK back, no reset");
    end_case();

    $display("summary: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule

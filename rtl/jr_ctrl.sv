module jr_ctrl (
  input  logic       TCLK,
  input  logic       STROBE,
  input  logic       RST_N,
  input  logic       TEST,
  input  logic [7:0] TRIM,
  input  logic [1:0] TSEL_IN,
  output logic [7:0] TRIM_Q,
  output logic [1:0] TSEL
);

  logic [7:0] code;
  logic       test_q;
  logic [2:0] strobe_sync;
  logic       step;

  // STROBE synchroniser and edge detector. Reset presets it high, so that a STROBE held
  // high through reset is not taken as an edge when reset is released.
  assign step = TEST && strobe_sync[1] && !strobe_sync[2];

  // The test register reloads from TRIM on every edge until TEST has been sampled high,
  // the entry edge included. It then already holds the pins' code when TRIM_Q switches
  // over to it, so the DAC sees no glitch from clock-to-output skew.
  always_ff @(posedge TCLK) begin
    test_q <= TEST;
    if (!RST_N) begin
      strobe_sync <= 3'b111;
      code        <= TRIM;
    end else begin
      strobe_sync <= {strobe_sync[1:0], STROBE};
      if (!test_q)
        code <= TRIM;
      else if (step && code != 8'hff)
        code <= code + 8'd1;
    end
  end

  // Outside test mode TRIM_Q is the TRIM pins themselves, whatever the flip-flops hold,
  // so a loss of VDD cannot change the code and no clock or reset is needed after one.
  assign TRIM_Q = (TEST && test_q) ? code : TRIM;

  // test mux select, open outside test mode
  assign TSEL = TEST ? TSEL_IN : 2'b00;

endmodule

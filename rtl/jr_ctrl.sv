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

  // STROBE synchroniser and edge detector. Reset presets it high, so that a STROBE held
  // high through reset is not taken as an edge when reset is released.
  logic [2:0] strobe_sync;
  logic       step;

  assign step = TEST && strobe_sync[1] && !strobe_sync[2];

  // RST_N is sampled on TCLK and loads the stored code from the TRIM pins
  always_ff @(posedge TCLK) begin
    if (!RST_N) begin
      strobe_sync <= 3'b111;
      TRIM_Q      <= TRIM;
    end else begin
      strobe_sync <= {strobe_sync[1:0], STROBE};
      if (step && TRIM_Q != 8'hff)
        TRIM_Q <= TRIM_Q + 8'd1;
    end
  end

  // test mux select, open outside test mode
  assign TSEL = TEST ? TSEL_IN : 2'b00;

endmodule

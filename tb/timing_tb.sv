// Setup and hold checks of the macro model for inputs that change inside the window.
`timescale 1ns/1ps

module timing_tb;

  logic        clk = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic        we = 1'b0;
  logic [15:0] din = 16'h0000;
  logic [15:0] dout;

  always #10 clk = ~clk;

  zamline_model dut (
    .clk, .addr, .we, .din, .dout
  );

  localparam real MARGIN_NS = 0.01;   // sampling distance from the access delay

  `include "model_plusargs.svh"

  integer failures = 0;
  integer boundaries = 0;
  integer reports_expected = 0;
  integer reports_seen = 0;

  task automatic fail(input string text);
    failures = failures + 1;
    $display("FAIL %s", text);
  endtask

  // Inputs change at the falling edge, 10 ns from either rising edge.
  task automatic write_word(input logic [3:0] where, input logic [15:0] data);
    @(negedge clk);
    addr = where;
    we   = 1'b1;
    din  = data;
  endtask

  task automatic read_word(input logic [3:0] where);
    @(negedge clk);
    addr = where;
    we   = 1'b0;
  endtask

  task automatic expect_dout(input string step, input logic [15:0] expected);
    @(negedge clk);
    if (dout !== expected)
      fail($sformatf("%s: dout %h, expected %h", step, dout, expected));
  endtask

  task automatic expect_unknown(input string step);
    @(negedge clk);
    if (!$isunknown(dout))
      fail($sformatf("%s: dout %h, expected X", step, dout));
  endtask

  task automatic expect_counts(input string step, input integer setup, input integer hold);
    if (dut.setup_violations != setup || dut.hold_violations != hold)
      fail($sformatf("%s: %0d setup and %0d hold violations, expected %0d and %0d",
                     step, dut.setup_violations, dut.hold_violations, setup, hold));
  endtask

  // WINDOW BOUNDARIES
  // One input changes once at from_edge ns from a rising edge (negative before it) while word 9
  // is read, and the step expects exactly the given number of new reports.
  task automatic boundary(input string name, input real from_edge, input integer setup,
                          input integer hold);
    integer setup_before;
    integer hold_before;
    integer setup_seen;
    integer hold_seen;

    @(negedge clk);
    addr = 4'd9;
    we   = 1'b0;
    din  = 16'h0000;
    setup_before = dut.setup_violations;
    hold_before  = dut.hold_violations;

    if (from_edge < 0.0) begin
      #(10.0 + from_edge);
    end else begin
      @(posedge clk);
      #(from_edge);
    end
    if (name == "addr")
      addr = 4'd10;
    else if (name == "we")
      we = 1'b1;
    else
      din = 16'hffff;
    @(negedge clk);

    setup_seen       = dut.setup_violations - setup_before;
    hold_seen        = dut.hold_violations - hold_before;
    boundaries       = boundaries + 1;
    reports_expected = reports_expected + setup + hold;
    reports_seen     = reports_seen + setup_seen + hold_seen;
    if (setup_seen != setup || hold_seen != hold)
      fail($sformatf("%s changed %0.1f ns from the edge: %0d setup and %0d hold reports, expected %0d and %0d",
                     name, from_edge, setup_seen, hold_seen, setup, hold));
  endtask

  initial begin
    take_plusargs();

    // CLEAN WRITE AND READ
    write_word(4'd2, 16'ha5a5);
    write_word(4'd3, 16'h1234);
    read_word(4'd2);
    expect_dout("clean read of word 2", 16'ha5a5);
    expect_counts("clean accesses", 0, 0);

    // ACCESS DELAY
    // dout must keep word 2 until the access delay after the edge of the read of word 3.
    read_word(4'd3);
    @(posedge clk);
    if (dut.access_ns <= MARGIN_NS) begin
      fail($sformatf("access delay %0.3f ns is too short to sample around", dut.access_ns));
    end else begin
      #(dut.access_ns - MARGIN_NS);
      if (dout !== 16'ha5a5)
        fail($sformatf("dout %h %0.3f ns after the edge, expected the old word a5a5",
                       dout, dut.access_ns - MARGIN_NS));
      #(2.0 * MARGIN_NS);
      if (dout !== 16'h1234)
        fail($sformatf("dout %h %0.3f ns after the edge, expected the new word 1234",
                       dout, dut.access_ns + MARGIN_NS));
    end
    expect_counts("access delay", 0, 0);

    // DIN CHANGES 1 NS BEFORE THE EDGE OF A WRITE
    write_word(4'd3, 16'h4321);
    #9.0 din = 16'h5678;
    read_word(4'd3);
    expect_counts("late din", 1, 0);
    expect_unknown("read of word 3 after the late din");

    // ADDR CHANGES 0.5 NS AFTER THE EDGE OF A READ
    read_word(4'd2);
    @(posedge clk);
    #0.5 addr = 4'd7;
    expect_unknown("read of word 2 with the early addr");
    expect_counts("early addr", 1, 1);

    // A READ WITH A HOLD VIOLATION LEAVES THE ARRAY INTACT
    read_word(4'd2);
    expect_dout("clean read of word 2 again", 16'ha5a5);
    expect_counts("clean read again", 1, 1);

    // EDGES OF THE SETUP AND HOLD WINDOWS
    boundary("addr", -2.1, 0, 0);
    boundary("addr", -1.9, 1, 0);
    boundary("addr",  0.9, 0, 1);
    boundary("addr",  1.1, 0, 0);
    boundary("we",   -2.1, 0, 0);
    boundary("we",   -1.9, 1, 0);
    boundary("we",    0.9, 0, 1);
    boundary("we",    1.1, 0, 0);
    boundary("din",  -2.1, 0, 0);
    boundary("din",  -1.9, 1, 0);
    boundary("din",   0.9, 0, 1);
    boundary("din",   1.1, 0, 0);

    $display("window boundaries: %0d changes, %0d reports expected, %0d seen",
             boundaries, reports_expected, reports_seen);
    $display("model reports: %0d setup and %0d hold violations",
             dut.setup_violations, dut.hold_violations);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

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

  integer failures = 0;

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

  initial begin
    // CLEAN WRITE AND READ
    write_word(4'd2, 16'ha5a5);
    write_word(4'd3, 16'h1234);
    read_word(4'd2);
    expect_dout("clean read of word 2", 16'ha5a5);
    expect_counts("clean accesses", 0, 0);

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

    $display("setup_violations = %0d", dut.setup_violations);
    $display("hold_violations = %0d", dut.hold_violations);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// Unknown outputs of the March C- controller after a synchronous reset from power-up.
`timescale 1ns/1ps

module reset_tb;

  localparam int RESET_CYCLES = 2;
  localparam int CHECK_CYCLES = 200;   // past done, which comes 161 cycles after reset

  logic        clk = 1'b0;
  logic        rst = 1'b0;
  logic [3:0]  addr;
  logic        we;
  logic [15:0] din;
  logic [15:0] dout;
  logic [15:0] fail_map;
  logic [15:0] column_map;
  logic        done;
  logic        pass;

  always #10 clk = ~clk;

  march_c controller (
    .clk, .rst, .dout, .addr, .we, .din, .fail_map, .column_map, .done, .pass
  );

  // dout comes from the real-number model, so reads return what the controller wrote.
  zamline_model dut (
    .clk, .addr, .we, .din, .dout
  );

  integer unknown_outputs = 0;
  integer edges = 0;
  integer power_up_unknown = 0;

  function automatic int count_unknown(input logic [54:0] outputs);
    int count = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic sample;
    int count;
    count = count_unknown({addr, we, din, fail_map, column_map, done, pass});
    if (count != 0)
      $display("unknown outputs at %0t: %0d bits, addr %b we %b din %b fail_map %b column_map %b done %b pass %b",
               $time, count, addr, we, din, fail_map, column_map, done, pass);
    unknown_outputs = unknown_outputs + count;
    edges = edges + 1;
  endtask

  initial begin
    // POWER-UP
    #5;
    power_up_unknown = count_unknown({addr, we, din, fail_map, column_map, done, pass});
    $display("power-up: %0d of 55 output bits unknown before reset", power_up_unknown);

    // RESET AND CHECKS
    rst = 1'b1;
    repeat (RESET_CYCLES) @(posedge clk);
    #1 rst = 1'b0;

    repeat (CHECK_CYCLES) begin
      @(negedge clk) sample();
      @(posedge clk) sample();
    end

    $display("checked %0d clock edges after reset, done %b, pass %b", edges, done, pass);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

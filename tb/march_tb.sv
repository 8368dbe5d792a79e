// March C- controller against the real-number macro model, with injected array faults.
`timescale 1ns/1ps

module march_tb;

  localparam int CYCLE_LIMIT = 400;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic [3:0]  addr;
  logic        we;
  logic [15:0] din;
  logic [15:0] dout;
  logic [15:0] fail_map;
  logic        done;
  logic        pass;

  always #10 clk = ~clk;

  march_c controller (
    .clk, .rst, .dout, .addr, .we, .din, .fail_map, .done, .pass
  );

  zamline_model dut (
    .clk, .addr, .we, .din, .dout
  );

  // MODEL FIGURES FROM PLUSARGS
  real split_mv;
  real offset_mv;
  real access_ns;

  task automatic take_plusargs;
    if ($value$plusargs("split_mv=%f", split_mv))   dut.split_mv  = split_mv;
    if ($value$plusargs("offset_mv=%f", offset_mv)) dut.offset_mv = offset_mv;
    if ($value$plusargs("access_ns=%f", access_ns)) dut.access_ns = access_ns;
  endtask

  // CHECK BOOKKEEPING
  integer failures = 0;
  integer unknown_reads = 0;
  string  case_name;
  real    split_kept;

  task automatic fail(input string text);
    failures = failures + 1;
    $display("FAIL %s: %s", case_name, text);
  endtask

  // The controller ignores a compare whose dout holds X, so the bench counts those itself.
  always @(negedge clk)
    if (!rst && controller.check && $isunknown(dout))
      unknown_reads = unknown_reads + 1;

  // COUPLING FAULTS
  // A rising transition of the aggressor cell forces the victim cell in another word.
  logic couple_to_zero = 1'b0;
  logic couple_to_one  = 1'b0;
  logic aggressor_zero_was;
  logic aggressor_one_was;

  always @(dut.word[3].column[5].q) begin
    if (couple_to_zero && aggressor_zero_was === 1'b0 && dut.word[3].column[5].q === 1'b1)
      dut.word[9].column[12].q = 1'b0;
    aggressor_zero_was = dut.word[3].column[5].q;
  end

  always @(dut.word[12].column[0].q) begin
    if (couple_to_one && aggressor_one_was === 1'b0 && dut.word[12].column[0].q === 1'b1)
      dut.word[4].column[7].q = 1'b1;
    aggressor_one_was = dut.word[12].column[0].q;
  end

  // ADDRESS FAULTS
  // Decoder outputs that a forced word line follows.
  wire also_line    = dut.wl_on && (dut.row == 4'd6 || dut.row == 4'd10);
  wire instead_line = dut.wl_on && (dut.row == 4'd2 || dut.row == 4'd13);

  // ONE RUN OF THE CONTROLLER FROM RESET
  task automatic run_case(input string name, input logic [15:0] expected_map);
    integer cycles;
    integer violations_before;

    case_name         = name;
    violations_before = dut.violations;
    unknown_reads     = 0;

    rst = 1'b1;
    repeat (2) @(posedge clk);
    rst = 1'b0;

    cycles = 0;
    while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      cycles = cycles + 1;
    end

    if (done !== 1'b1) begin
      fail($sformatf("done not reached within %0d cycles", CYCLE_LIMIT));
    end else begin
      if (fail_map !== expected_map)
        fail($sformatf("fail_map %h, expected %h", fail_map, expected_map));
      if (pass !== (expected_map == 16'h0000))
        fail($sformatf("pass %b with fail_map %h", pass, fail_map));
    end
    if (dut.violations != violations_before)
      fail($sformatf("%0d setup or hold violations in the model", dut.violations - violations_before));
    if (unknown_reads != 0)
      fail($sformatf("%0d compares with X on dout", unknown_reads));

    $display("case %s: fail_map %h after %0d cycles, expected %h", name, fail_map, cycles, expected_map);
  endtask

  // CASES
  // The expected maps follow the March C- elements M0 up w0, M1 up r0 w1, M2 up r1 w0,
  // M3 down r0 w1, M4 down r1 w0, M5 r0, over addresses 0 to 15 (15 to 0 going down).
  initial begin
    take_plusargs();
    $display("model: split %0.2f mV, offset %0.2f mV, access %0.3f ns",
             dut.split_mv, dut.offset_mv, dut.access_ns);

    run_case("clean", 16'h0000);

    // The reads of 1 in M2 and M4 fail at word 5 only.
    force dut.word[5].column[3].q = 1'b0;
    run_case("stuck_at_0", 16'h0020);
    release dut.word[5].column[3].q;

    // The reads of 0 in M1, M3 and M5 fail at word 11 only.
    force dut.word[11].column[14].q = 1'b1;
    run_case("stuck_at_1", 16'h0800);
    release dut.word[11].column[14].q;

    // Aggressor word 3 below victim word 9, rise forces 0. The aggressor rises in M1 before
    // the victim holds 1, then in M3 after the victim was written 1, and M4 visits word 9
    // before word 3, so its r1 at word 9 fails. No other read fails.
    couple_to_zero = 1'b1;
    run_case("coupling_rise_to_0", 16'h0200);
    couple_to_zero = 1'b0;

    // Aggressor word 12 above victim word 4, rise forces 1. M3 runs down, writes 1 to word 12
    // and then reads 0 at word 4, which fails. M1 forces a victim already written 1, and
    // M2 rewrites it to 0 before the aggressor rises again.
    couple_to_one = 1'b1;
    run_case("coupling_rise_to_1", 16'h0010);
    couple_to_one = 1'b0;

    // Address 6 also selects word 10. Writes at 6 land in both words, so the read of word 10
    // in M1 and M2 finds the value last written at 6. Going down, word 10 is written before
    // word 6 is read, so M3 and M4 read two different cells on one column at address 6.
    force dut.word[10].wl = also_line;
    run_case("address_6_also_10", 16'h0440);
    release dut.word[10].wl;

    // Address 13 selects word 2 instead of word 13. Going up, the read at 13 finds the value
    // just written at 2 (M1 and M2); going down, the read at 2 finds the value just written
    // at 13 (M3 and M4). M5 reads 0 at both.
    force dut.word[13].wl = 1'b0;
    force dut.word[2].wl  = instead_line;
    run_case("address_13_selects_2", 16'h2004);
    release dut.word[13].wl;
    release dut.word[2].wl;

    // A split of half the offset lets each column's offset decide, so every read returns a
    // word of alternating bits and every address fails.
    split_kept   = dut.split_mv;
    dut.split_mv = dut.offset_mv / 2.0;
    run_case("split_below_offset", 16'hffff);
    dut.split_mv = split_kept;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

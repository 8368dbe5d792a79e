// March C- controller against the real-number macro model, with injected array faults.
`timescale 1ns/1ps

module march_tb;

  localparam int  CYCLE_LIMIT    = 400;
  localparam int  OPERATIONS     = 160;
  localparam int  DONE_CYCLE     = 161;     // falling edges from reset release to done
  localparam real SPLIT_FLOOR_MV = 100.0;   // least bit-line split at sense enable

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

  `include "model_plusargs.svh"

  // CHECK BOOKKEEPING
  integer failures = 0;
  integer unknown_reads = 0;
  string  case_name;
  real    split_kept;
  real    latch_kept;
  logic   floor_reads;

  task automatic fail(input string text);
    failures = failures + 1;
    $display("FAIL %s: %s", case_name, text);
  endtask

  // REFERENCE MARCH C-
  logic [3:0] reference_addr  [OPERATIONS];
  logic       reference_write [OPERATIONS];
  logic       reference_bit   [OPERATIONS];   // value written, or value a read must return
  integer     reference_element [OPERATIONS];
  integer     operations = 0;

  task automatic march_element(input integer element, input logic down, input string steps);
    logic [3:0] address;

    for (int i = 0; i < 16; i++) begin
      address = down ? 4'd15 - i : i;
      for (int step = 0; step < steps.len(); step += 2) begin
        reference_addr[operations]    = address;
        reference_write[operations]   = steps[step] == "w";
        reference_bit[operations]     = steps[step + 1] == "1";
        reference_element[operations] = element;
        operations = operations + 1;
      end
    end
  endtask

  initial begin
    march_element(0, 1'b0, "w0");
    march_element(1, 1'b0, "r0w1");
    march_element(2, 1'b0, "r1w0");
    march_element(3, 1'b1, "r0w1");
    march_element(4, 1'b1, "r1w0");
    march_element(5, 1'b0, "r0");
  end

  // Cycle in which element reads address, counted like cycle below.
  function automatic integer read_cycle(input integer element, input logic [3:0] address);
    for (int i = 0; i < OPERATIONS; i++)
      if (reference_element[i] == element && reference_addr[i] == address && !reference_write[i])
        return i + 1;
    return 0;
  endfunction

  // SEQUENCE CHECK
  // Cycle n is the n-th falling edge after reset release. The controller launches operation n
  // on it, the model takes that operation at the next rising edge, and the read launched in
  // cycle n is compared in cycle n + 1, so done rises in cycle 161. Unknown reads are counted
  // here from the reference, so a case that expects none fails on any.
  integer cycle = 0;
  integer sequence_errors;
  integer done_cycle;

  always @(negedge clk)
    if (rst) begin
      cycle = 0;
    end else begin
      if (cycle >= 1 && cycle <= OPERATIONS && !reference_write[cycle - 1] && $isunknown(dout))
        unknown_reads = unknown_reads + 1;
      cycle = cycle + 1;
    end

  always @(posedge done)
    if (!rst && done_cycle == 0)
      done_cycle = cycle;

  always @(posedge clk)
    if (!rst && cycle >= 1) begin
      if (cycle <= OPERATIONS) begin
        if (addr !== reference_addr[cycle - 1] || we !== reference_write[cycle - 1] ||
            (we === 1'b1 && din !== {16{reference_bit[cycle - 1]}})) begin
          if (sequence_errors == 0)
            $display("cycle %0d: addr %h we %b din %h, expected addr %h we %b din %h (M%0d)",
                     cycle, addr, we, din, reference_addr[cycle - 1], reference_write[cycle - 1],
                     {16{reference_bit[cycle - 1]}}, reference_element[cycle - 1]);
          sequence_errors = sequence_errors + 1;
        end
      end else if (we !== 1'b0) begin
        sequence_errors = sequence_errors + 1;
      end
    end

  // SOFT ERRORS
  // One cell of a word flips after the falling edge that launches one element's read of that
  // word, and the element's own write restores it, so only that element's compare sees it.
  logic soft_errors = 1'b0;

  always @(negedge clk)
    if (soft_errors && !rst) begin
      #1;
      if (cycle == read_cycle(1, 4'd1))  dut.word[1].column[2].q   = 1'b1;
      if (cycle == read_cycle(2, 4'd14)) dut.word[14].column[9].q  = 1'b0;
      if (cycle == read_cycle(3, 4'd8))  dut.word[8].column[15].q  = 1'b1;
      if (cycle == read_cycle(4, 4'd3))  dut.word[3].column[4].q   = 1'b0;
      if (cycle == read_cycle(5, 4'd7))  dut.word[7].column[11].q  = 1'b1;
    end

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
  task automatic run_case(input string name, input logic [15:0] expected_map,
                          input integer expected_unknown_reads);
    integer cycles;
    integer violations_before;

    case_name         = name;
    violations_before = dut.violations;
    unknown_reads     = 0;
    sequence_errors   = 0;
    done_cycle        = 0;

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
    if (unknown_reads != expected_unknown_reads)
      fail($sformatf("%0d reads with X on dout, expected %0d", unknown_reads, expected_unknown_reads));
    if (sequence_errors != 0)
      fail($sformatf("%0d cycles off the March C- sequence", sequence_errors));
    if (done === 1'b1 && done_cycle != DONE_CYCLE)
      fail($sformatf("done seen in cycle %0d, expected %0d", done_cycle, DONE_CYCLE));

    $display("case %s: fail_map %h after %0d cycles, expected %h", name, fail_map, cycles, expected_map);
  endtask

  // CASES
  // The expected maps follow the March C- elements M0 up w0, M1 up r0 w1, M2 up r1 w0,
  // M3 down r0 w1, M4 down r1 w0, M5 r0, over addresses 0 to 15 (15 to 0 going down).
  initial begin
    take_plusargs();
    $display("model: split %0.2f mV, latch split %0.2f mV, offset %0.2f mV, access %0.3f ns",
             dut.split_mv, dut.latch_mv, dut.offset_mv, dut.access_ns);

    run_case("clean", 16'h0000, 0);

    // The reads of 1 in M2 and M4 fail at word 5 only.
    force dut.word[5].column[3].q = 1'b0;
    run_case("stuck_at_0", 16'h0020, 0);
    release dut.word[5].column[3].q;

    // The reads of 0 in M1, M3 and M5 fail at word 11 only.
    force dut.word[11].column[14].q = 1'b1;
    run_case("stuck_at_1", 16'h0800, 0);
    release dut.word[11].column[14].q;

    // Aggressor word 3 below victim word 9, rise forces 0. The aggressor rises in M1 before
    // the victim holds 1, then in M3 after the victim was written 1, and M4 visits word 9
    // before word 3, so its r1 at word 9 fails. No other read fails.
    couple_to_zero = 1'b1;
    run_case("coupling_rise_to_0", 16'h0200, 0);
    couple_to_zero = 1'b0;

    // Aggressor word 12 above victim word 4, rise forces 1. M3 runs down, writes 1 to word 12
    // and then reads 0 at word 4, which fails. M1 forces a victim already written 1, and
    // M2 rewrites it to 0 before the aggressor rises again.
    couple_to_one = 1'b1;
    run_case("coupling_rise_to_1", 16'h0010, 0);
    couple_to_one = 1'b0;

    // Address 6 also selects word 10. Writes at 6 land in both words, so the read of word 10
    // in M1 and M2 finds the value last written at 6. Going down, word 10 is written before
    // word 6 is read, so M3 and M4 read two different cells on one column at address 6.
    force dut.word[10].wl = also_line;
    run_case("address_6_also_10", 16'h0440, 0);
    release dut.word[10].wl;

    // Address 13 selects word 2 instead of word 13. Going up, the read at 13 finds the value
    // just written at 2 (M1 and M2); going down, the read at 2 finds the value just written
    // at 13 (M3 and M4). M5 reads 0 at both.
    force dut.word[13].wl = 1'b0;
    force dut.word[2].wl  = instead_line;
    run_case("address_13_selects_2", 16'h2004, 0);
    release dut.word[13].wl;
    release dut.word[2].wl;

    // Each of M1 to M5 alone sees one flipped cell, at words 1, 14, 8, 3 and 7 in that order,
    // so a controller that drops the compares of any one element misses one bit of the map.
    soft_errors = 1'b1;
    run_case("soft_errors", 16'h418a, 0);
    soft_errors = 1'b0;

    // An unknown cell makes all five reads of word 12 return X in column 6. Only a compare
    // that treats X as a mismatch flags the word.
    force dut.word[12].column[6].q = 1'bx;
    run_case("unknown_cell", 16'h1000, 5);
    release dut.word[12].column[6].q;

    // At the least bit-line split the latch split shrinks in proportion. It reads correctly
    // only while it exceeds the offset, otherwise every word fails as in split_below_offset.
    split_kept   = dut.split_mv;
    latch_kept   = dut.latch_mv;
    dut.latch_mv = SPLIT_FLOOR_MV * latch_kept / split_kept;
    dut.split_mv = SPLIT_FLOOR_MV;
    floor_reads  = dut.latch_mv > dut.offset_mv;
    $display("split floor: split %0.2f mV, latch split %0.2f mV, offset %0.2f mV, %s expected",
             dut.split_mv, dut.latch_mv, dut.offset_mv, floor_reads ? "correct reads" : "failures");

    run_case("clean_at_split_floor", floor_reads ? 16'h0000 : 16'hffff, 0);

    force dut.word[5].column[3].q = 1'b0;
    run_case("stuck_at_0_at_split_floor", floor_reads ? 16'h0020 : 16'hffff, 0);
    release dut.word[5].column[3].q;

    force dut.word[11].column[14].q = 1'b1;
    run_case("stuck_at_1_at_split_floor", floor_reads ? 16'h0800 : 16'hffff, 0);
    release dut.word[11].column[14].q;

    dut.split_mv = split_kept;
    dut.latch_mv = latch_kept;

    // A latch split of half the offset lets each column's offset decide, so every read
    // returns a word of alternating bits and every address fails.
    latch_kept   = dut.latch_mv;
    dut.latch_mv = dut.offset_mv / 2.0;
    run_case("split_below_offset", 16'hffff, 0);
    dut.latch_mv = latch_kept;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

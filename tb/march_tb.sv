// March C- controller against the real-number macro model, with injected array and controller faults.
`timescale 1ns/1ps

module march_tb;

  localparam int  CYCLE_LIMIT    = 400;
  localparam int  OPERATIONS     = 160;
  localparam int  DONE_CYCLE     = 161;     // falling edges from reset release to done
  localparam int  HOLD_CYCLES    = 32;      // cycles after done in which nothing may move
  localparam int  LONG_HOLD      = 2 * OPERATIONS;
  localparam logic [15:0] GARBAGE = 16'h5a5a;   // no read expects a word of mixed bits
  localparam real SPLIT_FLOOR_MV = 100.0;   // least bit-line split at sense enable

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic [3:0]  addr;
  logic        we;
  logic [15:0] din;
  logic [15:0] dout;
  logic [15:0] fail_map;
  logic [15:0] column_map;
  logic        done;
  logic        pass;

  always #10 clk = ~clk;

  // PERIPHERY FAULTS
  // dout bits stuck between the macro and the controller, and a word of mixed bits on dout
  // while a reset restarts the controller, so that a compare left pending across the reset
  // fails whatever value it expects.
  logic [15:0] stuck_low  = 16'h0000;
  logic [15:0] stuck_high = 16'h0000;
  logic        garbled    = 1'b0;
  wire  [15:0] controller_dout = garbled ? GARBAGE : (dout & ~stuck_low) | stuck_high;

  march_c controller (
    .clk, .rst, .dout(controller_dout), .addr, .we, .din, .fail_map, .column_map, .done, .pass
  );

  zamline_model dut (
    .clk, .addr, .we, .din, .dout
  );

  `include "model_plusargs.svh"

  // CHECK BOOKKEEPING
  // On the synthesised netlist a case given a gate_miss reason still runs, and its map and pass
  // checks print as misses. Every other check of that case still counts as a failure.
  integer failures = 0;
  integer misses = 0;
  integer unknown_reads = 0;
  string  case_name;
  string  miss_reason;
  real    split_kept;
  real    latch_kept;
  logic   floor_reads;

  // Bits that differ from the expected value only by being X or Z.
  function automatic logic only_unknown_differs(input logic [15:0] actual, input logic [15:0] expected);
    for (int b = 0; b < 16; b++)
      if (actual[b] !== expected[b] && (actual[b] === 1'b0 || actual[b] === 1'b1))
        return 1'b0;
    return 1'b1;
  endfunction

  task automatic fail(input string text, input logic may_miss = 1'b0);
    if (may_miss && miss_reason != "") begin
      misses = misses + 1;
      $display("MISS %s: %s", case_name, text);
    end else begin
      failures = failures + 1;
      $display("FAIL %s: %s", case_name, text);
    end
  endtask

  // REFERENCE MARCH C-
  // Every element writes and expects its March C- value XOR addr[0].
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
        reference_bit[operations]     = (steps[step + 1] == "1") ^ address[0];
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

  // Cycle in which element reads or writes address, counted like cycle below.
  function automatic integer op_cycle(input integer element, input logic [3:0] address,
                                      input logic write);
    for (int i = 0; i < OPERATIONS; i++)
      if (reference_element[i] == element && reference_addr[i] == address &&
          reference_write[i] == write)
        return i + 1;
    return 0;
  endfunction

  // SEQUENCE CHECK
  // Cycle n is the n-th falling edge after reset release. The controller launches operation n
  // on it, the model takes that operation at the next rising edge, and the read launched in
  // cycle n is compared at the rising edge of cycle n + 1, so done rises in cycle 161. Unknown
  // reads are counted here from the reference, so a case that expects none fails on any.
  integer cycle = 0;
  integer sequence_errors;
  integer pass_errors;
  integer done_cycle;
  logic   watching = 1'b0;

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
        if (sequence_errors == 0)
          $display("cycle %0d: we %b after the last operation", cycle, we);
        sequence_errors = sequence_errors + 1;
      end
    end

  // pass may only be high with done.
  always @(clk)
    if (watching && !rst && done !== 1'b1 && pass !== 1'b0) begin
      if (pass_errors == 0)
        $display("cycle %0d: pass %b with done %b", cycle, pass, done);
      pass_errors = pass_errors + 1;
    end

  // SOFT ERRORS
  // One cell of a word flips after the falling edge that launches one element's read of that
  // word, and the element's own write restores it, so only that element's compare sees it.
  logic soft_errors = 1'b0;

  task automatic flip(inout logic q);
    q = !q;
  endtask

  always @(negedge clk)
    if (soft_errors && !rst) begin
      #1;
      if (cycle == op_cycle(1, 4'd1, 1'b0))  flip(dut.word[1].column[2].q);
      if (cycle == op_cycle(2, 4'd14, 1'b0)) flip(dut.word[14].column[9].q);
      if (cycle == op_cycle(3, 4'd8, 1'b0))  flip(dut.word[8].column[15].q);
      if (cycle == op_cycle(4, 4'd3, 1'b0))  flip(dut.word[3].column[4].q);
      if (cycle == op_cycle(5, 4'd7, 1'b0))  flip(dut.word[7].column[11].q);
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

  // DEAD READ
  // A read of address 7 leaves dout at the previous read's value.
  logic        dead_read = 1'b0;
  logic [15:0] held_dout;

  always @(posedge clk)
    if (dead_read && addr === 4'd7 && we === 1'b0) begin
      held_dout = dout;
      force dut.dout = held_dout;
    end

  always @(negedge clk)
    if (dead_read)
      release dut.dout;

  // ONE RUN OF THE CONTROLLER FROM RESET
  // With reset_cycle above 0 the bench asserts rst for one cycle right after the rising edge
  // that takes operation reset_cycle, and the run must then start again from its first cycle.
  // The clean case holds for two whole runs after done, so a controller that starts over is seen.
  task automatic run_case(input string name, input logic [15:0] expected_map,
                          input logic [15:0] expected_columns, input integer expected_unknown_reads,
                          input integer reset_cycle = 0, input string gate_miss = "");
    integer cycles;
    integer violations_before;
    integer hold_errors;
    integer misses_before;
    logic [15:0] final_map     = 'x;
    logic [15:0] final_columns = 'x;
    logic        final_pass;

    case_name         = name;
    misses_before     = misses;
    miss_reason       = "";
`ifdef GATE_NETLIST
    miss_reason       = gate_miss;
`endif
    violations_before = dut.violations;
    unknown_reads     = 0;
    sequence_errors   = 0;
    pass_errors       = 0;
    done_cycle        = 0;
    hold_errors       = 0;

    // rst changes 1 ns after the rising edge, as from the rising-edge register the SDC assumes.
    watching = 1'b0;
    #1 rst = 1'b1;
    repeat (2) @(posedge clk);
    #1 rst = 1'b0;
    watching = 1'b1;

    if (reset_cycle > 0) begin
      while (cycle != reset_cycle)
        @(posedge clk);
      #1 rst = 1'b1;
      garbled = 1'b1;
      @(posedge clk);
      #1 rst = 1'b0;
      done_cycle = 0;
      while (cycle != 3)
        @(posedge clk);
      #1 garbled = 1'b0;
    end

    cycles = 0;
    while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      cycles = cycles + 1;
    end

    if (done !== 1'b1) begin
      fail($sformatf("done not reached within %0d cycles", CYCLE_LIMIT));
    end else begin
      @(negedge clk);
      final_map     = fail_map;
      final_columns = column_map;
      final_pass    = pass;
      if (final_map !== expected_map)
        fail($sformatf("fail_map %h, expected %h", final_map, expected_map), 1'b1);
      if (final_columns !== expected_columns)
        fail($sformatf("column_map %h, expected %h", final_columns, expected_columns), 1'b1);
      if (final_pass !== (expected_map == 16'h0000 && expected_columns == 16'h0000))
        fail($sformatf("pass %b with fail_map %h and column_map %h", final_pass, final_map,
                       final_columns), 1'b1);

      // HOLD AFTER DONE
      repeat (name == "clean" ? LONG_HOLD : HOLD_CYCLES) begin
        @(posedge clk);
        if (done !== 1'b1 || pass !== final_pass || fail_map !== final_map ||
            column_map !== final_columns)
          hold_errors = hold_errors + 1;
        @(negedge clk);
        if (done !== 1'b1 || pass !== final_pass || fail_map !== final_map ||
            column_map !== final_columns)
          hold_errors = hold_errors + 1;
      end
      if (hold_errors != 0)
        fail($sformatf("done, pass or a map moved at %0d edges after done", hold_errors));
    end
    watching = 1'b0;

    if (dut.violations != violations_before)
      fail($sformatf("%0d setup or hold violations in the model", dut.violations - violations_before));
    if (unknown_reads != expected_unknown_reads)
      fail($sformatf("%0d reads with X on dout, expected %0d", unknown_reads, expected_unknown_reads));
    if (sequence_errors != 0)
      fail($sformatf("%0d cycles off the March C- sequence", sequence_errors));
    if (pass_errors != 0)
      fail($sformatf("pass high at %0d edges while done was low", pass_errors));
    if (done_cycle != DONE_CYCLE)
      fail($sformatf("done seen in cycle %0d, expected %0d", done_cycle, DONE_CYCLE));

    if (miss_reason != "" && !(only_unknown_differs(final_map, expected_map) &&
                               only_unknown_differs(final_columns, expected_columns))) begin
      failures = failures + 1;
      $display("FAIL %s: the maps differ from the expected ones in known bits", name);
    end
    if (miss_reason != "" && misses == misses_before) begin
      failures = failures + 1;
      $display("FAIL %s: listed as a miss on the netlist but passed", name);
    end
    if (miss_reason != "" && misses != misses_before)
      $display("case %s: listed miss on the netlist, %s", name, miss_reason);

    $display("case %s: fail_map %h column_map %h, done in cycle %0d, expected %h %h", name,
             fail_map, column_map, done_cycle, expected_map, expected_columns);
  endtask

  // CASES
  // The expected maps follow the March C- elements M0 up w0, M1 up r0 w1, M2 up r1 w0,
  // M3 down r0 w1, M4 down r1 w0, M5 r0, over addresses 0 to 15 (15 to 0 going down), with
  // every value inverted at odd addresses.
  initial begin
    take_plusargs();
    $display("model: split %0.2f mV, latch split %0.2f mV, offset %0.2f mV, access %0.3f ns",
             dut.split_mv, dut.latch_mv, dut.offset_mv, dut.access_ns);

    run_case("clean", 16'h0000, 16'h0000, 0);

    // Word 5 holds 1 where M2 and M4 read 0, so the reads of 0 in M1, M3 and M5 fail.
    force dut.word[5].column[3].q = 1'b0;
    run_case("stuck_at_0", 16'h0020, 16'h0008, 0);
    release dut.word[5].column[3].q;

    force dut.word[11].column[14].q = 1'b1;
    run_case("stuck_at_1", 16'h0800, 16'h4000, 0);
    release dut.word[11].column[14].q;

    // Aggressor word 3 below victim word 9, rise forces 0. Words 3 and 9 hold the same values.
    // In M2 the aggressor rises while the victim already holds 0. M4 runs down, writes 1 to
    // word 9 and then raises word 3, and M5 reads the forced 0 at word 9.
    couple_to_zero = 1'b1;
    run_case("coupling_rise_to_0", 16'h0200, 16'h1000, 0);
    couple_to_zero = 1'b0;

    // Aggressor word 12 above victim word 4, rise forces 1. Both hold the same values. M3 runs
    // down, writes 1 to word 12 and then reads 0 at word 4, which fails. M1 forces a victim
    // already written 1, and M2 rewrites it to 0 before the aggressor rises again.
    couple_to_one = 1'b1;
    run_case("coupling_rise_to_1", 16'h0010, 16'h0080, 0);
    couple_to_one = 1'b0;

    // Address 6 also selects word 10. Writes at 6 land in both words, so the read of word 10
    // in M1 and M2 finds the value last written at 6. Going down, word 10 is written before
    // word 6 is read, so M3 and M4 read two different cells on every column at address 6,
    // and each column's offset decides.
    force dut.word[10].wl = also_line;
    run_case("address_6_also_10", 16'h0440, 16'hffff, 0);
    release dut.word[10].wl;

    // Address 13 selects word 2 instead of word 13. Going up, the read at 13 finds the value
    // just written at 2 (M1 and M2); going down, the read at 2 finds the value just written
    // at 13 (M3 and M4). The two addresses hold inverse backgrounds, so M5 fails too.
    force dut.word[13].wl = 1'b0;
    force dut.word[2].wl  = instead_line;
    run_case("address_13_selects_2", 16'h2004, 16'hffff, 0);
    release dut.word[13].wl;
    release dut.word[2].wl;

    // Each of M1 to M5 alone sees one flipped cell, at words 1, 14, 8, 3 and 7 in that order,
    // so a controller that drops the compares of any one element misses one bit of each map.
    soft_errors = 1'b1;
    run_case("soft_errors", 16'h418a, 16'h8a14, 0);
    soft_errors = 1'b0;

    // A read of address 7 that never fires returns the read of word 6 or 8, which holds the
    // inverse background. With solid data it would pass.
    dead_read = 1'b1;
    run_case("read_7_never_fires", 16'h0080, 16'hffff, 0);
    dead_read = 1'b0;

    // An unknown cell makes all five reads of word 12 return X in column 6. Only a compare
    // that treats X as a mismatch flags the word. The synthesised netlist compares with a
    // plain XOR, so its maps take X and pass is X.
    force dut.word[12].column[6].q = 1'bx;
    run_case("unknown_cell", 16'h1000, 16'h0040, 5, 0,
             "synthesis builds !== as !=, so X on dout reaches the maps as X");
    release dut.word[12].column[6].q;

    // DOUT BITS
    // Each dout bit stuck in turn fails every word, and only its own column.
    for (int b = 0; b < 16; b++) begin
      if (b % 2 == 0)
        stuck_low = 16'h0001 << b;
      else
        stuck_high = 16'h0001 << b;
      run_case($sformatf("dout_%0d_stuck_at_%0d", b, b % 2), 16'hffff, 16'h0001 << b, 0);
      stuck_low  = 16'h0000;
      stuck_high = 16'h0000;
    end

    // RESET INSIDE EVERY ELEMENT
    // Reset after the launch of each element's read and write of word 7, with the mixed word
    // on dout from reset until the third cycle after it.
    run_case("reset_in_m0_write", 16'h0000, 16'h0000, 0, op_cycle(0, 4'd7, 1'b1));
    for (int element = 1; element <= 4; element++) begin
      run_case($sformatf("reset_in_m%0d_read", element), 16'h0000, 16'h0000, 0,
               op_cycle(element, 4'd7, 1'b0));
      run_case($sformatf("reset_in_m%0d_write", element), 16'h0000, 16'h0000, 0,
               op_cycle(element, 4'd7, 1'b1));
    end
    run_case("reset_in_m5_read", 16'h0000, 16'h0000, 0, op_cycle(5, 4'd7, 1'b0));

    // SPLIT FLOOR
    // At the least bit-line split the latch split shrinks in proportion. It reads correctly
    // only while it exceeds the offset, otherwise every word fails as in split_below_offset.
    split_kept   = dut.split_mv;
    latch_kept   = dut.latch_mv;
    dut.latch_mv = SPLIT_FLOOR_MV * latch_kept / split_kept;
    dut.split_mv = SPLIT_FLOOR_MV;
    floor_reads  = dut.latch_mv > dut.offset_mv;
    $display("split floor: split %0.2f mV, latch split %0.2f mV, offset %0.2f mV, %s expected",
             dut.split_mv, dut.latch_mv, dut.offset_mv, floor_reads ? "correct reads" : "failures");

    run_case("clean_at_split_floor", floor_reads ? 16'h0000 : 16'hffff,
             floor_reads ? 16'h0000 : 16'hffff, 0);

    force dut.word[5].column[3].q = 1'b0;
    run_case("stuck_at_0_at_split_floor", floor_reads ? 16'h0020 : 16'hffff,
             floor_reads ? 16'h0008 : 16'hffff, 0);
    release dut.word[5].column[3].q;

    force dut.word[11].column[14].q = 1'b1;
    run_case("stuck_at_1_at_split_floor", floor_reads ? 16'h0800 : 16'hffff,
             floor_reads ? 16'h4000 : 16'hffff, 0);
    release dut.word[11].column[14].q;

    dut.split_mv = split_kept;
    dut.latch_mv = latch_kept;

    // A latch split of half the offset lets each column's offset decide, so every read
    // returns a word of alternating bits and every address and column fails.
    latch_kept   = dut.latch_mv;
    dut.latch_mv = dut.offset_mv / 2.0;
    run_case("split_below_offset", 16'hffff, 16'hffff, 0);
    dut.latch_mv = latch_kept;

    $display("misses = %0d", misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

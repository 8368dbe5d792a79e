// Real-number model of the Zamline macro for logic simulation, not for synthesis.
`timescale 1ns/1ps

module zamline_model #(
  parameter real SPLIT_MV  = 347.0,   // bit-line split at sense enable
  parameter real LATCH_MV  = 112.0,   // split that reaches s and sb through the isolation PMOS
  parameter real OFFSET_MV = 11.0,    // sense offset magnitude
  parameter real ACCESS_NS = 1.28,    // rising edge to dout
  parameter real SETUP_NS  = 2.0,
  parameter real HOLD_NS   = 1.0,
  parameter real VDD_MV    = 1800.0
) (
  input  logic        clk,
  input  logic [3:0]  addr,
  input  logic        we,
  input  logic [15:0] din,
  output logic [15:0] dout
);

  localparam int WORDS = 16;
  localparam int BITS  = 16;

  // ELECTRICAL VALUES
  // Benches may overwrite these at time zero, for example from plusargs.
  real split_mv  = SPLIT_MV;
  real latch_mv  = LATCH_MV;
  real offset_mv = OFFSET_MV;
  real access_ns = ACCESS_NS;
  real bl_mv  [BITS];
  real blb_mv [BITS];
  real latch_difference_mv [BITS];
  real sense_mv [BITS];

  // TIMING CHECK COUNTS
  integer setup_violations = 0;
  integer hold_violations  = 0;
  integer violations       = 0;

  // LATCHED ACCESS
  logic [3:0]  row;
  logic        wen;
  logic [15:0] data_in;
  logic        wl_on = 1'b0;
  logic        read_spoiled = 1'b0;
  logic        read_done = 1'b0;
  real         edge_time = -1.0e9;

  // ARRAY
  // Each word line is a scalar net, because Icarus cannot force one bit of a vector net and
  // an address fault is a force on one decoder output.
  wire [WORDS-1:0] word_lines;
  wire [BITS-1:0]  stored [WORDS];

  for (genvar w = 0; w < WORDS; w++) begin : word
    wire wl = wl_on && row == w;
    assign word_lines[w] = wl;

    for (genvar b = 0; b < BITS; b++) begin : column
      logic q;
      assign stored[w][b] = q;

      // An unknown word line or write enable writes X.
      always @*
        if (wen !== 1'b0 && wl !== 1'b0)
          q = (wen === 1'b1 && wl === 1'b1) ? data_in[b] : 1'bx;
    end
  end

  // CORRUPTION OF A VIOLATED ACCESS
  // Any violation leaves X in the written word and on dout. A late we also makes the access
  // itself unknown, so it may write X as well as read it.
  task automatic spoil(input string name);
    data_in = 'x;
    if (name == "we")
      wen = 1'bx;
    read_spoiled = 1'b1;
    if (read_done && wen !== 1'b1)
      dout = 'x;
  endtask

  task automatic report(input string kind, input string name, input real changed);
    $display("zamline_model: %s violation on %s at %0.3f ns, %0.3f ns from the rising edge at %0.3f ns",
             kind, name, changed, changed - edge_time, edge_time);
    violations = violations + 1;
    spoil(name);
  endtask

  // SETUP AND HOLD
  real addr_changed = -1.0e9;
  real we_changed   = -1.0e9;
  real din_changed  = -1.0e9;

  task automatic check_hold(input string name);
    if ($realtime - edge_time < HOLD_NS) begin
      hold_violations = hold_violations + 1;
      report("hold", name, $realtime);
    end
  endtask

  task automatic check_setup(input string name, input real changed);
    if ($realtime - changed < SETUP_NS) begin
      setup_violations = setup_violations + 1;
      report("setup", name, changed);
    end
  endtask

  always @(addr) begin addr_changed = $realtime; check_hold("addr"); end
  always @(we)   begin we_changed   = $realtime; check_hold("we");   end
  always @(din)  begin din_changed  = $realtime; check_hold("din");  end

  // SENSE
  // The latch sees s and sb, which follow the bit lines through the isolation PMOS and carry
  // only latch_mv of every split_mv on them. Column b adds its own offset to that difference:
  // +offset_mv on even columns and -offset_mv on odd ones. A latch split no larger than the
  // offset lets the offset decide, so the column reads wrong whenever its offset opposes the
  // data. An exact tie reads X.
  function automatic real column_offset(input int b);
    return (b % 2 == 0) ? offset_mv : -offset_mv;
  endfunction

  task automatic sense;
    int   pulling_bl;
    int   pulling_blb;
    logic unknown;

    for (int b = 0; b < BITS; b++) begin
      pulling_bl  = 0;
      pulling_blb = 0;
      unknown     = read_spoiled;
      for (int w = 0; w < WORDS; w++)
        if (word_lines[w] === 1'b1) begin
          if (stored[w][b] === 1'b0)
            pulling_bl = pulling_bl + 1;
          else if (stored[w][b] === 1'b1)
            pulling_blb = pulling_blb + 1;
          else
            unknown = 1'b1;
        end else if (word_lines[w] !== 1'b0) begin
          unknown = 1'b1;
        end

      // A cell storing 0 discharges bl by one split, a cell storing 1 discharges blb.
      bl_mv[b]    = VDD_MV - pulling_bl * split_mv;
      blb_mv[b]   = VDD_MV - pulling_blb * split_mv;
      if (bl_mv[b] < 0.0)  bl_mv[b]  = 0.0;
      if (blb_mv[b] < 0.0) blb_mv[b] = 0.0;

      latch_difference_mv[b] = (bl_mv[b] - blb_mv[b]) * latch_mv / split_mv;
      sense_mv[b]            = latch_difference_mv[b] + column_offset(b);

      if (unknown || sense_mv[b] == 0.0)
        dout[b] = 1'bx;
      else
        dout[b] = sense_mv[b] > 0.0;
    end
  endtask

  // ACCESS
  always @(posedge clk) begin
    edge_time    = $realtime;
    read_spoiled = 1'b0;
    read_done    = 1'b0;
    row          = addr;
    wen          = we;
    data_in      = din;

    check_setup("addr", addr_changed);
    check_setup("we", we_changed);
    check_setup("din", din_changed);

    // The word line rises last, so that no cell sees a half-latched access.
    wl_on = 1'b1;

    if (wen !== 1'b1) begin
      #(access_ns);
      sense();
      read_done = 1'b1;
    end
  end

  always @(negedge clk)
    wl_on = 1'b0;

endmodule

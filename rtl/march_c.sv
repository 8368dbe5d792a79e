// March C- self-test controller for the Zamline macro, clocked by the macro's own clk.
module march_c (
  input  logic        clk,
  input  logic        rst,          // synchronous, active high
  input  logic [15:0] dout,
  output logic [3:0]  addr,
  output logic        we,
  output logic [15:0] din,
  output logic [15:0] fail_map,     // failing words
  output logic [15:0] column_map,   // failing dout bits
  output logic        done,
  output logic        pass
);

  // addr, we and din are launched on the falling edge, so they change 10 ns away from the
  // rising edge at which the macro samples them. dout is compared at the next rising edge after
  // its read's own, because at low voltage the read access may take up to 8 ns. dout holds
  // until the next read's access, which comes after that edge.

  // SEQUENCE STATE
  logic [2:0] element;          // 0: up w0, 1: up r0 w1, 2: up r1 w0, 3: down r0 w1, 4: down r1 w0, 5: r0
  logic [3:0] word;
  logic       second;           // write half of a read-write element
  logic       running;

  // LAUNCHED READ
  logic       check;
  logic       check_bit;
  logic [3:0] check_addr;
  logic       check_last;

  // READ IN THE MACRO
  logic       compare;
  logic       compare_bit;
  logic [3:0] compare_addr;
  logic       compare_last;

  // CURRENT OPERATION
  logic       op_read;
  logic       op_bit;           // March C- value read or written, before the background
  logic       op_data;          // value on every bit of the word
  logic [3:0] op_addr;
  logic       op_last;
  logic       element_end;

  always_comb begin
    op_read = 1'b0;
    op_bit  = 1'b0;
    case (element)
      3'd0:    op_read = 1'b0;
      3'd1:    begin op_read = !second; op_bit = second;  end
      3'd2:    begin op_read = !second; op_bit = !second; end
      3'd3:    begin op_read = !second; op_bit = second;  end
      3'd4:    begin op_read = !second; op_bit = !second; end
      default: op_read = 1'b1;
    endcase
    op_addr     = (element == 3'd3 || element == 3'd4) ? ~word : word;
    op_data     = op_bit ^ op_addr[0];
    element_end = (word == 4'd15) && (second || element == 3'd0 || element == 3'd5);
    op_last     = element_end && element == 3'd5;
  end

  // LAUNCH
  always_ff @(negedge clk) begin
    if (rst) begin
      element    <= 3'd0;
      word       <= 4'd0;
      second     <= 1'b0;
      running    <= 1'b1;
      addr       <= 4'd0;
      we         <= 1'b0;
      din        <= 16'd0;
      check      <= 1'b0;
      check_bit  <= 1'b0;
      check_addr <= 4'd0;
      check_last <= 1'b0;
    end else if (running) begin
      addr       <= op_addr;
      we         <= !op_read;
      din        <= {16{op_data}};
      check      <= op_read;
      check_bit  <= op_data;
      check_addr <= op_addr;
      check_last <= op_last;

      if (element == 3'd0 || element == 3'd5 || second) begin
        second <= 1'b0;
        word   <= word + 4'd1;
        if (element_end) begin
          element <= element + 3'd1;
          if (op_last)
            running <= 1'b0;
        end
      end else begin
        second <= 1'b1;
      end
    end else begin
      we         <= 1'b0;
      check      <= 1'b0;
      check_last <= 1'b0;
    end
  end

  // COMPARE
  // X on dout counts as a mismatch in simulation only. Synthesis builds !== as !=, so the
  // netlist passes X through to the maps instead.
  logic [15:0] mismatch;

  always_comb
    for (int b = 0; b < 16; b++)
      mismatch[b] = dout[b] !== compare_bit;

  always_ff @(posedge clk) begin
    if (rst) begin
      compare      <= 1'b0;
      compare_bit  <= 1'b0;
      compare_addr <= 4'd0;
      compare_last <= 1'b0;
      fail_map     <= 16'd0;
      column_map   <= 16'd0;
      done         <= 1'b0;
    end else begin
      if (compare) begin
        if (mismatch != 16'd0)
          fail_map[compare_addr] <= 1'b1;
        column_map <= column_map | mismatch;
      end
      if (compare_last)
        done <= 1'b1;

      compare      <= check;
      compare_bit  <= check_bit;
      compare_addr <= check_addr;
      compare_last <= check_last;
    end
  end

  assign pass = done && fail_map == 16'd0 && column_map == 16'd0;

endmodule

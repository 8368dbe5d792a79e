// March C- self-test controller for the Zamline macro, clocked by the macro's own clk.
module march_c (
  input  logic        clk,
  input  logic        rst,      // synchronous, active high
  input  logic [15:0] dout,
  output logic [3:0]  addr,
  output logic        we,
  output logic [15:0] din,
  output logic [15:0] fail_map,
  output logic        done,
  output logic        pass
);

  // Every register is on the falling edge. The macro samples addr, we and din at the rising
  // edge and needs them held 1 ns after it, so they must change 10 ns away from it. dout is
  // valid 4 ns after the rising edge of its read and is compared at the next falling edge.

  // SEQUENCE STATE
  logic [2:0] element;          // 0: up w0, 1: up r0 w1, 2: up r1 w0, 3: down r0 w1, 4: down r1 w0, 5: r0
  logic [3:0] word;
  logic       second;           // write half of a read-write element
  logic       running;

  // PENDING CHECK
  logic       check;
  logic       expect_one;
  logic [3:0] check_addr;
  logic       last;

  // CURRENT OPERATION
  logic       op_read;
  logic       op_bit;           // value read or written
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
    element_end = (word == 4'd15) && (second || element == 3'd0 || element == 3'd5);
    op_last     = element_end && element == 3'd5;
  end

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
      expect_one <= 1'b0;
      check_addr <= 4'd0;
      last       <= 1'b0;
      fail_map   <= 16'd0;
      done       <= 1'b0;
    end else begin
      // compare the read launched one cycle ago
      if (check && dout !== {16{expect_one}})
        fail_map[check_addr] <= 1'b1;
      if (last)
        done <= 1'b1;

      // launch the next operation
      if (running) begin
        addr       <= op_addr;
        we         <= !op_read;
        din        <= {16{op_bit}};
        check      <= op_read;
        expect_one <= op_bit;
        check_addr <= op_addr;
        last       <= op_last;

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
        we    <= 1'b0;
        check <= 1'b0;
        last  <= 1'b0;
      end
    end
  end

  assign pass = done && fail_map == 16'd0;

endmodule

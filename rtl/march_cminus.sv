module march_cminus (
  input  logic        clk,
  input  logic        rst_n,      // asynchronous, active low
  input  logic        start,      // a pulse or level that starts a test after reset
  output logic        mem_en,
  output logic        mem_we,
  output logic [3:0]  mem_addr,
  output logic [15:0] mem_din,
  input  logic [15:0] mem_dout,
  output logic        busy,
  output logic        done,
  output logic        pass,
  output logic [3:0]  fail_addr
);

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] RUN = 2'd1;
  localparam logic [1:0] FLUSH = 2'd2;

  // march elements: 0 w0, 1 up r0 w1, 2 up r1 w0, 3 down r0 w1, 4 down r1 w0, 5 r0
  function automatic logic downward(input logic [2:0] number);
    return number == 3'd3 || number == 3'd4;
  endfunction

  logic [1:0]  state;
  logic        checkerboard;
  logic [2:0]  element;
  logic        second;
  logic [3:0]  address;
  logic        start_seen;

  logic        check_read;
  logic [15:0] check_data;
  logic [3:0]  check_address;

  // operation decode
  logic        single;
  logic        writing;
  logic        inverse;
  logic        last_address;
  logic [15:0] background;
  logic [15:0] data;

  assign single = element == 3'd0 || element == 3'd5;
  assign writing = element == 3'd0 || second;
  // elements 2 and 4 read the inverse and write the background
  assign inverse = second ^ (element == 3'd2 || element == 3'd4);
  assign last_address = downward(element) ? address == 4'd0 : address == 4'd15;
  assign background = checkerboard ? (address[0] ? 16'haaaa : 16'h5555) : 16'h0000;
  assign data = inverse ? ~background : background;

  // sequence and compare
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      checkerboard <= 1'b0;
      element <= 3'd0;
      second <= 1'b0;
      address <= 4'd0;
      start_seen <= 1'b0;
      check_read <= 1'b0;
      check_data <= 16'h0000;
      check_address <= 4'd0;
      busy <= 1'b0;
      done <= 1'b0;
      pass <= 1'b0;
      fail_addr <= 4'd0;
    end else begin
      start_seen <= start;
      check_read <= mem_en && !mem_we;
      check_data <= mem_din;
      check_address <= mem_addr;

      if (state == IDLE) begin
        if (start && !start_seen) begin
          state <= RUN;
          checkerboard <= 1'b0;
          element <= 3'd0;
          second <= 1'b0;
          address <= 4'd0;
          busy <= 1'b1;
          done <= 1'b0;
          pass <= 1'b0;
          fail_addr <= 4'd0;
        end
      // written so that an unknown mem_dout takes the failing branch in simulation
      end else if (!check_read || mem_dout == check_data) begin
        if (state == FLUSH) begin
          state <= IDLE;
          busy <= 1'b0;
          done <= 1'b1;
          pass <= 1'b1;
        end else if (!single && !second) begin
          second <= 1'b1;
        end else begin
          second <= 1'b0;
          if (!last_address)
            address <= downward(element) ? address - 4'd1 : address + 4'd1;
          else if (element != 3'd5) begin
            element <= element + 3'd1;
            address <= downward(element + 3'd1) ? 4'd15 : 4'd0;
          end else if (!checkerboard) begin
            checkerboard <= 1'b1;
            element <= 3'd0;
            address <= 4'd0;
          end else
            state <= FLUSH;
        end
      end else begin
        state <= IDLE;
        busy <= 1'b0;
        done <= 1'b1;
        pass <= 1'b0;
        fail_addr <= check_address;
      end
    end

  // launch on the falling edge, half a period clear of the macro's setup and hold;
  // reads carry their expected word on mem_din, where the macro ignores it
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      mem_en <= 1'b0;
      mem_we <= 1'b0;
      mem_addr <= 4'd0;
      mem_din <= 16'h0000;
    end else begin
      mem_en <= state == RUN;
      mem_we <= state == RUN && writing;
      mem_addr <= address;
      mem_din <= data;
    end

endmodule

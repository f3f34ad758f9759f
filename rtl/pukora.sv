`timescale 1ns / 1ps

module pukora #(
  parameter real SETUP_NS = 3.0,
  parameter real HOLD_NS = 0.5,
  parameter real DOUT_MIN_NS = 1.0,
  parameter real DOUT_MAX_NS = 8.0,
  // sleep fall to vddp good: the circuit takes 1.16 ns at ss and less elsewhere
  parameter real RAIL_NS = 1.2
) (
  input  logic        clk,
  input  logic        en,
  input  logic        we,
  input  logic        sleep,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  output logic [15:0] dout
);

  localparam real TOLERANCE_NS = 0.001;

  logic [15:0] words [16];
  logic [15:0] latch;
  logic        ready = 1'b0;
  logic        last_en = 1'b0;
  integer      violations = 0;

  // power-up counts as a wake at time 0
  realtime rail_good = RAIL_NS;

  assign dout = sleep ? 16'h0000 : latch;

  function automatic logic too_close(input realtime interval, input realtime window);
    return interval < window - TOLERANCE_NS;
  endfunction

  string path;
  initial path = $sformatf("%m");

  task automatic violation(input string what);
    violations = violations + 1;
    $display("%s: %s at %0.3f ns", path, what, $realtime);
  endtask

  // input changes, indexed as {en, we, addr, din}
  localparam int EN = 3, WE = 2, ADDR = 1, DIN = 0;
  realtime rise = -1.0e9;
  realtime changed [4] = '{-1.0e9, -1.0e9, -1.0e9, -1.0e9};
  logic [3:0] late = 4'b0000;

  task automatic moved(input int input_index);
    late[input_index] = late[input_index] | too_close($realtime - rise, HOLD_NS);
    changed[input_index] = $realtime;
  endtask

  always @(en) moved(EN);
  always @(we) moved(WE);
  always @(addr) moved(ADDR);
  always @(din) moved(DIN);

  // wake
  always @(sleep)
    if (sleep === 1'b0) begin
      rail_good = $realtime + RAIL_NS;
    end else begin
      ready = 1'b0;
      latch = 16'hxxxx;
      if (sleep !== 1'b1)
        violation("sleep unknown");
      else if (last_en !== 1'b0 || en !== 1'b0)
        violation("en not 0 in the cycle before sleep rose");
    end

  // a falling edge before the rail is surely good may or may not set the circuit's ready
  always @(negedge clk)
    if (sleep === 1'b0 && ready !== 1'b1)
      ready = $realtime >= rail_good ? 1'b1 : 1'bx;

  // capture
  logic        awake;
  logic        early_access;
  logic        capture_en;
  logic        capture_we;
  logic [3:0]  capture_addr;
  logic [15:0] capture_din;
  logic [3:0]  early;
  logic [3:0]  used;
  logic [3:0]  unknown;
  logic [3:0]  broken;

  always @(posedge clk) begin
    rise = $realtime;
    late = 4'b0000;
    for (int index = 0; index < 4; index++)
      early[index] = too_close(rise - changed[index], SETUP_NS);
    awake = sleep === 1'b0 && ready === 1'b1;
    early_access = sleep === 1'b0 && ready !== 1'b1 && en !== 1'b0;
    capture_en = en;
    capture_we = we;
    capture_addr = addr;
    capture_din = din;

    if (sleep !== 1'b0 && en !== 1'b0)
      violation("en not 0 in sleep");

    // the latches close at the rise, so an input that moves before the hold ends is captured unknown
    #(HOLD_NS);
    // the macro ignores an access before ready, but no controller may count on it
    if (early_access) begin
      violation("access before ready");
      capture_en = 1'bx;
      access();
    end else if (awake) begin
      used = {1'b1, capture_en !== 1'b0, capture_en !== 1'b0, capture_en !== 1'b0 && capture_we !== 1'b0};
      unknown = {$isunknown(capture_en), $isunknown(capture_we), $isunknown(capture_addr),
                 $isunknown(capture_din)};
      broken = (early | late | unknown) & used;
      if (broken != 4'b0000)
        violation($sformatf("setup, hold or unknown input (en we addr din: %b)", broken));
      if (broken[3]) capture_en = 1'bx;
      if (broken[2]) capture_we = 1'bx;
      if (broken[1]) capture_addr = 4'bxxxx;
      if (broken[0]) capture_din = 16'hxxxx;
      last_en = capture_en;
      access();
    end
  end

  // an access with an unknown or violated input leaves its row and dout unknown
  task automatic access();
    logic sure;
    sure = capture_en === 1'b1 && !$isunknown({capture_we, capture_addr});

    if (capture_en !== 1'b0 && capture_we !== 1'b0) begin
      if (sure)
        words[capture_addr] = capture_din;
      else if (!$isunknown(capture_addr))
        words[capture_addr] = 16'hxxxx;
      else
        for (int word = 0; word < 16; word++)
          words[word] = 16'hxxxx;
    end

    if (capture_en !== 1'b0 && capture_we !== 1'b1) begin
      latch <= #(DOUT_MIN_NS - HOLD_NS) 16'hxxxx;
      latch <= #(DOUT_MAX_NS - HOLD_NS) (sure ? words[capture_addr] : 16'hxxxx);
    end
  endtask

endmodule

`timescale 1ns / 1ps

module bist_tb;

  localparam real PERIOD_NS = 26.04;
  // a whole March C- is 320 operations
  localparam int RUN_CYCLES = 400;
  localparam int BENCH_CYCLES = 6000;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        mem_en;
  logic        mem_we;
  logic [3:0]  mem_addr;
  logic [15:0] mem_din;
  logic [15:0] mem_dout;
  logic        busy;
  logic        done;
  logic        pass;
  logic [3:0]  fail_addr;

  int    failures = 0;
  int    unknown_outputs = 0;
  string good_memory = "none";

  always #(PERIOD_NS / 2) clk = !clk;

  march_cminus controller (
    .clk, .rst_n, .start, .mem_en, .mem_we, .mem_addr, .mem_din, .mem_dout,
    .busy, .done, .pass, .fail_addr
  );

  pukora memory (
    .clk, .en(mem_en), .we(mem_we), .sleep(1'b0), .addr(mem_addr), .din(mem_din), .dout(mem_dout)
  );

  task automatic fail(input string message);
    failures++;
    $display("error %s", message);
  endtask

  // reset test: every controller output known once reset is asserted
  task automatic count_unknown();
    logic [7:0] unknown;
    unknown = {$isunknown(mem_en), $isunknown(mem_we), $isunknown(mem_addr), $isunknown(mem_din),
               $isunknown(busy), $isunknown(done), $isunknown(pass), $isunknown(fail_addr)};
    if (unknown != 8'b0) begin
      if (unknown_outputs < 20)
        $display("error unknown outputs (mem_en mem_we mem_addr mem_din busy done pass fail_addr: %b) at %0.2f ns",
                 unknown, $realtime);
      unknown_outputs += $countones(unknown);
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 count_unknown();
    forever @(posedge clk) count_unknown();
  end

  // planted cell faults, applied to the model's array once it has stored a write
  typedef enum {NONE, STUCK, TRANSITION, RISE_COUPLING, FALL_COUPLING, STATE_COUPLING, NEIGHBOURS}
    fault_kind;

  fault_kind fault = NONE;
  int        victim_word;
  int        victim_bit;
  int        aggressor_word;
  int        aggressor_bit;
  logic      level;

  logic [3:0]  written;
  logic [15:0] previous;

  always @(posedge clk)
    if (fault != NONE && mem_en === 1'b1 && mem_we === 1'b1) begin
      written = mem_addr;
      previous = memory.words[written];
      #1;
      case (fault)
        // the cell holds level whatever is written
        STUCK:
          if (written == victim_word)
            memory.words[victim_word][victim_bit] = level;
        // the cell cannot change to level
        TRANSITION:
          if (written == victim_word && previous[victim_bit] === !level)
            memory.words[victim_word][victim_bit] = !level;
        // a rise of the aggressor sets the victim to level
        RISE_COUPLING:
          if (written == aggressor_word && previous[aggressor_bit] === 1'b0
              && memory.words[aggressor_word][aggressor_bit] === 1'b1)
            memory.words[victim_word][victim_bit] = level;
        // a fall of the aggressor sets the victim to level
        FALL_COUPLING:
          if (written == aggressor_word && previous[aggressor_bit] === 1'b1
              && memory.words[aggressor_word][aggressor_bit] === 1'b0)
            memory.words[victim_word][victim_bit] = level;
        // the victim is forced to level while the aggressor holds level
        STATE_COUPLING:
          if (memory.words[aggressor_word][aggressor_bit] === level)
            memory.words[victim_word][victim_bit] = level;
        // the victim is forced to level while the words on both sides hold level in that bit
        NEIGHBOURS:
          if (memory.words[victim_word - 1][victim_bit] === level
              && memory.words[victim_word + 1][victim_bit] === level)
            memory.words[victim_word][victim_bit] = level;
        default: ;
      endcase
    end

  task automatic plant(input fault_kind kind, input int word, input int bit_index, input logic value,
                       input int other_word = 0, input int other_bit = 0);
    fault = kind;
    victim_word = word;
    victim_bit = bit_index;
    level = value;
    aggressor_word = other_word;
    aggressor_bit = other_bit;
  endtask

  // one test from reset; a level start stays high to show that it starts one test only
  task automatic run(input string name, input logic expect_pass, input int expect_address,
                     input logic start_level);
    int    cycles;
    logic  was_busy;
    string verdict;

    // the array as at power-up, so no run inherits the last one's words
    for (int word = 0; word < 16; word++)
      memory.words[word] = 16'hxxxx;

    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = start_level;

    cycles = 1;
    was_busy = busy === 1'b1;
    while (done !== 1'b1 && cycles < RUN_CYCLES) begin
      @(negedge clk);
      cycles++;
      was_busy |= busy === 1'b1;
    end

    if (done !== 1'b1)
      verdict = "none";
    else if (pass === 1'b1)
      verdict = "pass";
    else
      verdict = $sformatf("fail %0d", fail_addr);
    $display("run %s: %s after %0d cycles", name, verdict, cycles);

    if (done !== 1'b1)
      fail($sformatf("%s: no verdict within %0d cycles", name, RUN_CYCLES));
    else if (!was_busy || busy !== 1'b0)
      fail($sformatf("%s: busy not high during the test and low at done", name));
    else if (expect_pass && pass !== 1'b1)
      fail($sformatf("%s: expected pass", name));
    else if (!expect_pass && (pass !== 1'b0 || fail_addr !== expect_address))
      fail($sformatf("%s: expected fail at %0d", name, expect_address));

    if (start_level) begin
      repeat (20) @(negedge clk);
      if (done !== 1'b1 || busy !== 1'b0)
        fail($sformatf("%s: a start held high began another test", name));
      start = 1'b0;
    end

    if (name == "good memory")
      good_memory = verdict;
  endtask

  // the macro model itself, on a second instance driven from the bench
  logic        probe_en = 1'b0;
  logic        probe_we = 1'b0;
  logic        probe_sleep = 1'b0;
  logic [3:0]  probe_addr = 4'd0;
  logic [15:0] probe_din = 16'h0000;
  logic [15:0] probe_dout;

  pukora probe (
    .clk, .en(probe_en), .we(probe_we), .sleep(probe_sleep), .addr(probe_addr), .din(probe_din),
    .dout(probe_dout)
  );

  task automatic expect_dout(input string what, input logic [15:0] wanted);
    if (probe_dout !== wanted)
      fail($sformatf("model: %s gave %h, expected %h", what, probe_dout, wanted));
  endtask

  // en low from the cycle before, then four cycles asleep
  task automatic sleep_four_cycles();
    @(negedge clk);
    probe_en = 1'b0;
    @(posedge clk);
    #(5.0) probe_sleep = 1'b1;
    #(1.0) expect_dout("dout in sleep", 16'h0000);
    repeat (4) @(posedge clk);
  endtask

  task automatic check_model();
    // write 5 and 6, then read 5
    @(negedge clk);
    {probe_en, probe_we, probe_addr, probe_din} = {2'b11, 4'd5, 16'h1234};
    @(negedge clk);
    {probe_addr, probe_din} = {4'd6, 16'hbeef};
    @(negedge clk);
    {probe_we, probe_addr} = {1'b0, 4'd5};
    @(posedge clk);
    #(1.2) expect_dout("read inside the output window", 16'hxxxx);
    #(7.0) expect_dout("read of word 5", 16'h1234);

    // a write leaves dout alone
    @(negedge clk);
    {probe_we, probe_addr, probe_din} = {1'b1, 4'd7, 16'h0f0f};
    @(posedge clk);
    #(9.0) expect_dout("dout after a write", 16'h1234);

    // read 6: the old word until 1 ns
    @(negedge clk);
    {probe_we, probe_addr} = {1'b0, 4'd6};
    @(posedge clk);
    #(0.8) expect_dout("read before 1 ns", 16'h1234);
    #(7.5) expect_dout("read of word 6", 16'hbeef);

    // hold, then setup, violated on a read
    $display("model check: the next two violations are planted");
    @(negedge clk);
    probe_addr = 4'd5;
    @(posedge clk);
    #(0.2) probe_addr = 4'd6;
    #(8.0) expect_dout("read with the hold violated", 16'hxxxx);
    #(PERIOD_NS - 10.2) probe_addr = 4'd5;
    @(posedge clk);
    #(9.0) expect_dout("read with the setup violated", 16'hxxxx);
    if (probe.violations != 2)
      fail($sformatf("model: %0d violations flagged, expected 2", probe.violations));

    // sleep, then a wake with clk high: the first falling edge sets ready, so the write after it lands
    sleep_four_cycles();
    #(PERIOD_NS / 2 - 2.0) probe_sleep = 1'b0;
    @(negedge clk);
    {probe_en, probe_we, probe_addr, probe_din} = {2'b11, 4'd5, 16'hffff};
    @(negedge clk);
    probe_we = 1'b0;
    @(posedge clk);
    #(9.0) expect_dout("read after a wake with clk high", 16'hffff);

    // a wake with clk low: a write before the first falling edge leaves its word unknown and is flagged
    sleep_four_cycles();
    @(negedge clk);
    #(2.0) probe_sleep = 1'b0;
    $display("model check: the next violation is planted");
    {probe_en, probe_we, probe_addr, probe_din} = {2'b11, 4'd6, 16'h0000};
    @(negedge clk);
    probe_we = 1'b0;
    @(posedge clk);
    #(9.0) expect_dout("read of the word written before ready", 16'hxxxx);
    @(negedge clk);
    probe_addr = 4'd5;
    @(posedge clk);
    #(9.0) expect_dout("read of a word kept through the sleep", 16'hffff);
    @(negedge clk);
    probe_en = 1'b0;

    if (probe.violations != 3)
      fail($sformatf("model: %0d violations flagged, expected 3", probe.violations));
  endtask

  initial begin
    check_model();

    run("good memory", 1'b1, 0, 1'b0);
    run("good memory, start held high", 1'b1, 0, 1'b1);

    plant(STUCK, 0, 0, 1'b1);
    run("stuck-at-1 word 0 bit 0", 1'b0, 0, 1'b0);

    plant(STUCK, 15, 9, 1'b0);
    run("stuck-at-0 word 15 bit 9", 1'b0, 15, 1'b0);

    // seen by r1 of element 2
    plant(TRANSITION, 7, 4, 1'b1);
    run("no rise word 7 bit 4", 1'b0, 7, 1'b0);

    // seen by r0 of element 3, on its way down
    plant(TRANSITION, 8, 11, 1'b0);
    run("no fall word 8 bit 11", 1'b0, 8, 1'b0);

    // aggressor below the victim: seen on the way up, by element 1
    plant(RISE_COUPLING, 12, 2, 1'b1, 3, 2);
    run("rise of word 3 bit 2 sets word 12 bit 2", 1'b0, 12, 1'b0);

    // aggressor above the victim, in a bit whose checkerboard background is 0 in both words
    // so that the second pass acts as the first: seen only on the way down, by element 3
    plant(RISE_COUPLING, 2, 5, 1'b1, 12, 5);
    run("rise of word 12 bit 5 sets word 2 bit 5", 1'b0, 2, 1'b0);

    // the same for a fall, seen only by element 4
    plant(FALL_COUPLING, 4, 9, 1'b0, 14, 9);
    run("fall of word 14 bit 9 clears word 4 bit 9", 1'b0, 4, 1'b0);

    // bits 6 and 7 of a word are equal under the solid background, so only the checkerboard sees it
    plant(STATE_COUPLING, 10, 7, 1'b0, 10, 6);
    run("word 10 bit 7 forced low while bit 6 is low", 1'b0, 10, 1'b0);

    // a march under the solid background never leaves a 0 between two 1s in a column, so only
    // a checkerboard that alternates between words sees it
    plant(NEIGHBOURS, 6, 3, 1'b1);
    run("word 6 bit 3 forced high between two 1s", 1'b0, 6, 1'b0);

    plant(NONE, 0, 0, 1'b0);

    if (memory.violations != 0)
      fail($sformatf("the controller broke the macro's timing %0d times", memory.violations));

    $display("summary failures %0d", failures);
    $display("summary unknown_outputs %0d", unknown_outputs);
    $display("summary good_memory %s", good_memory);
    $finish;
  end

  initial begin
    repeat (BENCH_CYCLES) @(posedge clk);
    $fatal(1, "bench still running after %0d cycles", BENCH_CYCLES);
  end

endmodule

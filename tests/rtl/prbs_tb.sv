`timescale 1ps / 1ps

module prbs_tb;

  localparam int BEFORE_SEED = 32 * 40 + 10;   // PRBS31 bits fed ahead of its run of 31 ones

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pattern = 1'b0;
  logic        generate_enable = 1'b0;
  logic        clear = 1'b0;
  logic [31:0] check_word = '0;
  logic [31:0] generate_word;
  logic        locked;
  logic [31:0] errors;

  prbs dut (.*);

  `include "checks.svh"


  always #1000 clk = ~clk;

  // SERIAL REFERENCE
  // One bit at a time, newest bit in bit 0 of the state, as the model's own PRBS source.
  logic [30:0] state;

  function automatic logic [31:0] serial_word(input bit long_pattern);
    logic [31:0] word;
    logic        bit_next;
    for (int i = 0; i < 32; i++) begin
      bit_next = long_pattern ? state[30] ^ state[27] : state[6] ^ state[5];
      state = {state[29:0], bit_next};
      word[i] = bit_next;
    end
    return word;
  endfunction

  task automatic feed(input logic [31:0] word);
    check_word = word;
    @(posedge clk);
    #1;
  endtask

  task automatic restart(input bit long_pattern);
    @(negedge clk);
    rst_n = 1'b0;
    pattern = long_pattern;
    generate_enable = 1'b0;
    check_word = '0;
    #10;
    rst_n = 1'b1;
  endtask

  // The pattern is selected a cycle ahead, since a change of pattern reseeds the generator.
  task automatic first_words(input string name, input bit long_pattern, input logic [95:0] expected);   // third word first
    bit same;
    restart(long_pattern);
    @(posedge clk);
    #1;
    generate_enable = 1'b1;
    same = 1'b1;
    for (int w = 0; w < 3; w++) begin
      @(posedge clk);
      #1;
      if (generate_word != expected[32*w +: 32]) same = 1'b0;
    end
    check(name, same);
  endtask

  initial begin
    logic [31:0] word;
    bit          stream [];
    int          total;
    bit          held;

    // GENERATOR FIRST WORDS
    first_words("PRBS7 first words", 1'b0, {32'h637b_5b24, 32'h70be_5734, 32'h4f14_3040});
    first_words("PRBS31 first words", 1'b1, {32'h1c70_0000, 32'h3f00_0000, 32'h7000_0000});

    // CHECKER ON CLEAN PRBS7
    restart(1'b0);
    state = 31'h15;
    for (int w = 0; w < 3; w++) feed(serial_word(1'b0));
    check("PRBS7 locks within three words", locked);
    for (int w = 0; w < 200; w++) feed(serial_word(1'b0));
    check("PRBS7 clean", locked && errors == 0);

    // INJECTED ERRORS
    // Seven bits in five words, two of them in one word and one at each end of a word.
    feed(serial_word(1'b0) ^ 32'h0000_0001);
    feed(serial_word(1'b0));
    feed(serial_word(1'b0) ^ 32'h8000_0000);
    feed(serial_word(1'b0) ^ 32'h0001_0100);
    for (int w = 0; w < 10; w++) feed(serial_word(1'b0));
    feed(serial_word(1'b0) ^ 32'h0000_0040);
    feed(serial_word(1'b0) ^ 32'h0100_0002);
    for (int w = 0; w < 10; w++) feed(serial_word(1'b0));
    check("seven injected errors count seven", locked && errors == 7);
    if (errors != 7) $display("  counted %0d", errors);

    clear = 1'b1;
    feed(serial_word(1'b0));
    clear = 1'b0;
    feed(serial_word(1'b0));
    check("clear", errors == 0);

    // INVERTED POLARITY
    restart(1'b0);
    state = 31'h2a;
    for (int w = 0; w < 3; w++) feed(~serial_word(1'b0));
    check("inverted PRBS7 locks", locked);
    for (int w = 0; w < 100; w++) feed(~serial_word(1'b0));
    feed(~serial_word(1'b0) ^ 32'h0000_1000);
    feed(~serial_word(1'b0) ^ 32'h2000_0004);
    for (int w = 0; w < 10; w++) feed(~serial_word(1'b0));
    check("inverted PRBS7 counts three errors", locked && errors == 3);

    restart(1'b1);
    state = 31'h1234_5678;
    for (int w = 0; w < 3; w++) feed(~serial_word(1'b1));
    for (int w = 0; w < 100; w++) feed(~serial_word(1'b1));
    feed(~serial_word(1'b1) ^ 32'h0000_0010);
    for (int w = 0; w < 10; w++) feed(~serial_word(1'b1));
    check("inverted PRBS31 counts one error", locked && errors == 1);

    // PRBS31 RUN OF 31 ONES
    // The bits ahead of the all-ones state come from the recurrence run backwards.
    total = BEFORE_SEED + 32 * 60;
    stream = new[total];
    for (int i = BEFORE_SEED - 31; i < BEFORE_SEED; i++) stream[i] = 1'b1;
    for (int i = BEFORE_SEED - 32; i >= 0; i--) stream[i] = stream[i+31] ^ stream[i+3];
    for (int i = BEFORE_SEED; i < total; i++) stream[i] = stream[i-31] ^ stream[i-28];
    restart(1'b1);
    held = 1'b1;
    for (int w = 0; w < total / 32; w++) begin
      for (int i = 0; i < 32; i++) word[i] = stream[32*w + i];
      feed(word);
      if (w > 3 && !locked) held = 1'b0;
    end
    check("PRBS31 run of 31 ones counts no error", held && errors == 0);

    // RUNS OF 32
    restart(1'b0);
    for (int w = 0; w < 10; w++) feed('0);
    check("stuck low never locks and counts a run a word", !locked && errors == 10);

    restart(1'b0);
    feed(32'h5555_5555);
    feed(32'hffff_fe00);
    feed(32'h0000_00ff);
    feed(32'h5555_5555);
    check("a run of 31 ones across two words counts none", !locked && errors == 0);
    feed(32'hffff_ff00);
    feed(32'h0000_00ff);
    feed(32'h5555_5555);
    check("a run of 32 ones across two words counts one", !locked && errors == 1);
    feed(32'h0000_0000);
    feed(32'h0000_0000);
    feed(32'hffff_fffe);
    check("a run of 65 zeros counts two", !locked && errors == 3);

    report("prbs_tb");
  end

endmodule

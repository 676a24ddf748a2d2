`timescale 1ns / 1ps

// Self-checking testbench for the test-mode controller
module ctrl_tb;

  localparam logic [7:0] KEY = 8'hA7;

  // 10 us of 20 ns clocks
  localparam int HOLD_CYCLES = 500;

  logic       clk;
  logic       rst_n = 1'b0;
  logic       sdi = 1'b0;
  logic [1:0] hyst_in = 2'b00;
  logic       en_in = 1'b1;
  logic [1:0] hyst;
  logic       swap;
  logic       en;
  logic       test_mode;

  int failures = 0;

  ctrl dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .sdi      (sdi),
      .hyst_in  (hyst_in),
      .en_in    (en_in),
      .hyst     (hyst),
      .swap     (swap),
      .en       (en),
      .test_mode(test_mode)
  );

  initial begin
    clk = 1'b0;
    forever #10 clk = ~clk;
  end

  // Watchdog
  initial begin
    #1ms;
    $display("FAIL watchdog: bench did not finish");
    $fatal(1);
  end

  task automatic check(input string name, input logic [1:0] want_hyst, input logic want_swap,
                       input logic want_test, input logic want_en);
    if (hyst !== want_hyst || swap !== want_swap || test_mode !== want_test || en !== want_en)
    begin
      failures++;
      $display("FAIL %s at %0d ns: hyst=%b swap=%b test_mode=%b en=%b, expected %b %b %b %b",
               name, $time, hyst, swap, test_mode, en, want_hyst, want_swap, want_test, want_en);
    end
  endtask

  // Drive sdi away from the rising edge and return just after the edge
  task automatic shift_bit(input logic value);
    @(negedge clk);
    sdi = value;
    @(posedge clk);
    #1;
  endtask

  task automatic send_byte(input logic [7:0] value);
    for (int i = 7; i >= 0; i--) shift_bit(value[i]);
  endtask

  task automatic send_near_miss(input string name, input logic [7:0] value);
    for (int i = 7; i >= 0; i--) begin
      shift_bit(value[i]);
      check(name, hyst_in, 1'b0, 1'b0, en_in);
    end
  endtask

  task automatic hold_sdi(input string name, input logic value, input int cycles,
                          input logic [1:0] want_hyst, input logic want_swap);
    for (int i = 0; i < cycles; i++) begin
      if (i % 7 == 0) hyst_in = hyst_in + 2'd1;
      if (i % 3 == 0) en_in = ~en_in;
      shift_bit(value);
      check(name, want_hyst, want_swap, 1'b1, 1'b1);
    end
  endtask

  initial begin
    // Reset, with en_in high
    #15;
    check("reset", 2'b00, 1'b0, 1'b0, 1'b0);
    @(negedge clk);
    rst_n = 1'b1;

    // Enable and disable
    shift_bit(1'b0);
    check("enable", 2'b00, 1'b0, 1'b0, 1'b1);
    en_in = 1'b0;
    shift_bit(1'b0);
    check("disable", 2'b00, 1'b0, 1'b0, 1'b0);

    // Normal mode
    hyst_in = 2'b10;
    shift_bit(1'b0);
    check("normal hyst 10", 2'b10, 1'b0, 1'b0, 1'b0);
    hyst_in = 2'b01;
    en_in = 1'b1;
    shift_bit(1'b0);
    check("normal hyst 01", 2'b01, 1'b0, 1'b0, 1'b1);
    hyst_in = 2'b11;
    shift_bit(1'b0);
    check("normal hyst 11", 2'b11, 1'b0, 1'b0, 1'b1);

    // Near-miss keys, enabled and disabled
    send_near_miss("near-miss A6", 8'hA6);
    en_in = 1'b0;
    send_near_miss("near-miss 27", 8'h27);

    // Key entry while disabled forces en on the key edge
    for (int i = 7; i >= 1; i--) shift_bit(KEY[i]);
    check("key entry, edge before", hyst_in, 1'b0, 1'b0, 1'b0);
    shift_bit(KEY[0]);
    check("key entry", 2'b00, 1'b0, 1'b1, 1'b1);

    // Command: code 10, swap 1
    send_byte(8'h2E);
    check("command 2E", 2'b10, 1'b1, 1'b1, 1'b1);

    // Idle sdi low, then high, with en_in toggling
    hold_sdi("sdi held low", 1'b0, HOLD_CYCLES, 2'b10, 1'b1);
    hold_sdi("sdi held high", 1'b1, HOLD_CYCLES, 2'b10, 1'b1);

    // Non-command frames
    en_in = 1'b0;
    send_byte(8'h53);
    check("frame 53 ignored", 2'b10, 1'b1, 1'b1, 1'b1);
    send_byte(8'h81);
    check("frame 81 ignored", 2'b10, 1'b1, 1'b1, 1'b1);
    send_byte(8'hA7);
    check("frame A7 ignored", 2'b10, 1'b1, 1'b1, 1'b1);

    // Command: code 01, swap 0
    send_byte(8'h29);
    check("command 29", 2'b01, 1'b0, 1'b1, 1'b1);

    // Exit with swap and code bits set, en_in high
    hyst_in = 2'b10;
    en_in = 1'b1;
    send_byte(8'hAF);
    check("exit AF", 2'b10, 1'b0, 1'b0, 1'b1);
    hyst_in = 2'b01;
    en_in = 1'b0;
    shift_bit(1'b0);
    check("normal after exit", 2'b01, 1'b0, 1'b0, 1'b0);

    // Exit frame A9 with en_in low, followed by idle-high sdi
    send_byte(8'hA7);
    check("key re-entry", 2'b00, 1'b0, 1'b1, 1'b1);
    send_byte(8'hA9);
    check("exit A9", 2'b01, 1'b0, 1'b0, 1'b0);
    for (int i = 0; i < 48; i++) begin
      if (i % 5 == 0) hyst_in = hyst_in + 2'd1;
      if (i % 3 == 0) en_in = ~en_in;
      shift_bit(1'b1);
      check("idle high after A9", hyst_in, 1'b0, 1'b0, en_in);
    end

    // Reset in the middle of a test-mode frame, en_in high at reset
    en_in = 1'b0;
    send_byte(8'hA7);
    send_byte(8'h2F);
    check("command 2F", 2'b11, 1'b1, 1'b1, 1'b1);
    repeat (2) shift_bit(1'b0);
    repeat (2) shift_bit(1'b1);
    en_in = 1'b1;
    #4;
    rst_n = 1'b0;
    #1;
    check("reset mid-frame", 2'b00, 1'b0, 1'b0, 1'b0);
    @(posedge clk);
    #1;
    check("reset held", 2'b00, 1'b0, 1'b0, 1'b0);
    @(negedge clk);
    rst_n = 1'b1;
    hyst_in = 2'b10;
    shift_bit(1'b0);
    check("normal after reset", 2'b10, 1'b0, 1'b0, 1'b1);
    en_in = 1'b0;
    shift_bit(1'b0);
    check("disable after reset", 2'b10, 1'b0, 1'b0, 1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

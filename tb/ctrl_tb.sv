`timescale 1ns / 1ps

// Self-checking testbench for the test-mode controller
module ctrl_tb;

  // 10 us of 20 ns clocks
  localparam int HOLD_CYCLES = 500;

  logic       clk;
  logic       rst_n = 1'b0;
  logic       sdi = 1'b0;
  logic [1:0] hyst_in = 2'b00;
  logic [1:0] hyst;
  logic       swap;
  logic       test_mode;

  int failures = 0;

  ctrl dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .sdi      (sdi),
      .hyst_in  (hyst_in),
      .hyst     (hyst),
      .swap     (swap),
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
                       input logic want_test);
    if (hyst !== want_hyst || swap !== want_swap || test_mode !== want_test) begin
      failures++;
      $display("FAIL %s at %0d ns: hyst=%b swap=%b test_mode=%b, expected %b %b %b", name,
               $time, hyst, swap, test_mode, want_hyst, want_swap, want_test);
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
      check(name, hyst_in, 1'b0, 1'b0);
    end
  endtask

  task automatic hold_sdi(input string name, input logic value, input int cycles,
                          input logic [1:0] want_hyst, input logic want_swap);
    for (int i = 0; i < cycles; i++) begin
      if (i % 7 == 0) hyst_in = hyst_in + 2'd1;
      shift_bit(value);
      check(name, want_hyst, want_swap, 1'b1);
    end
  endtask

  initial begin
    // Reset
    #15;
    check("reset", 2'b00, 1'b0, 1'b0);
    @(negedge clk);
    rst_n = 1'b1;

    // Normal mode
    hyst_in = 2'b10;
    shift_bit(1'b0);
    check("normal hyst 10", 2'b10, 1'b0, 1'b0);
    hyst_in = 2'b01;
    shift_bit(1'b0);
    check("normal hyst 01", 2'b01, 1'b0, 1'b0);
    hyst_in = 2'b11;
    shift_bit(1'b0);
    check("normal hyst 11", 2'b11, 1'b0, 1'b0);

    // Near-miss keys
    send_near_miss("near-miss A6", 8'hA6);
    send_near_miss("near-miss 27", 8'h27);

    // Key entry
    send_byte(8'hA7);
    check("key entry", 2'b00, 1'b0, 1'b1);

    // Command: code 10, swap 1
    send_byte(8'h2E);
    check("command 2E", 2'b10, 1'b1, 1'b1);

    // Idle sdi low, then high
    hold_sdi("sdi held low", 1'b0, HOLD_CYCLES, 2'b10, 1'b1);
    hold_sdi("sdi held high", 1'b1, HOLD_CYCLES, 2'b10, 1'b1);

    // Non-command frames
    send_byte(8'h53);
    check("frame 53 ignored", 2'b10, 1'b1, 1'b1);
    send_byte(8'h81);
    check("frame 81 ignored", 2'b10, 1'b1, 1'b1);
    send_byte(8'hA7);
    check("frame A7 ignored", 2'b10, 1'b1, 1'b1);

    // Command: code 01, swap 0
    send_byte(8'h29);
    check("command 29", 2'b01, 1'b0, 1'b1);

    // Exit with swap and code bits set
    hyst_in = 2'b10;
    send_byte(8'hAF);
    check("exit AF", 2'b10, 1'b0, 1'b0);
    hyst_in = 2'b01;
    shift_bit(1'b0);
    check("normal after exit", 2'b01, 1'b0, 1'b0);

    // Exit frame A9 followed by idle-high sdi
    send_byte(8'hA7);
    check("key re-entry", 2'b00, 1'b0, 1'b1);
    send_byte(8'hA9);
    check("exit A9", 2'b01, 1'b0, 1'b0);
    for (int i = 0; i < 48; i++) begin
      if (i % 5 == 0) hyst_in = hyst_in + 2'd1;
      shift_bit(1'b1);
      check("idle high after A9", hyst_in, 1'b0, 1'b0);
    end

    // Reset in the middle of a frame
    send_byte(8'hA7);
    send_byte(8'h2F);
    check("command 2F", 2'b11, 1'b1, 1'b1);
    repeat (2) shift_bit(1'b0);
    repeat (2) shift_bit(1'b1);
    #4;
    rst_n = 1'b0;
    #1;
    check("reset mid-frame", 2'b00, 1'b0, 1'b0);
    @(posedge clk);
    #1;
    check("reset held", 2'b00, 1'b0, 1'b0);
    @(negedge clk);
    rst_n = 1'b1;
    hyst_in = 2'b10;
    shift_bit(1'b0);
    check("normal after reset", 2'b10, 1'b0, 1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

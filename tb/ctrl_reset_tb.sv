`timescale 1ns / 1ps

// Reset test: every output must be known from reset on, whatever the inputs did before
module ctrl_reset_tb;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       sdi = 1'bx;
  logic [1:0] hyst_in = 2'bxx;
  logic       en_in = 1'bx;
  logic [1:0] hyst;
  logic       swap;
  logic       en;
  logic       test_mode;

  int unknown_outputs = 0;
  integer seed = 7;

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

  task automatic sample(input string name);
    if ((^{hyst, swap, en, test_mode}) === 1'bx) begin
      unknown_outputs++;
      $display("FAIL %s at %0d ns: hyst=%b swap=%b en=%b test_mode=%b", name, $time, hyst, swap,
               en, test_mode);
    end
  endtask

  initial begin
    // Unknown inputs and a stopped clock, then reset alone
    #20;
    rst_n = 1'b0;
    #1;
    sample("reset asserted, clock unknown");

    // Clock runs with sdi, hyst_in and en_in still unknown
    clk = 1'b0;
    repeat (8) begin
      #10 clk = 1'b1;
      #1 sample("reset held, inputs unknown");
      #9 clk = 1'b0;
    end

    // Release with known inputs, then a key and a command
    sdi = 1'b0;
    hyst_in = 2'b00;
    en_in = 1'b0;
    #5 rst_n = 1'b1;
    for (int i = 0; i < 400; i++) begin
      if (i >= 20 && i < 28) sdi = 8'hA7 >> (27 - i);
      else if (i >= 28 && i < 36) sdi = 8'h2D >> (35 - i);
      else sdi = $random(seed) % 2;
      if (i % 13 == 0) hyst_in = $random(seed) % 4;
      if (i % 11 == 0) en_in = $random(seed) % 2;
      #5 clk = 1'b1;
      #1 sample("running");
      #9 clk = 1'b0;
      #5;
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

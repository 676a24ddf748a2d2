`timescale 1ns / 1ps

// This controller sets the hysteresis code, the input swap and the enable of the
// comparator. In normal mode the code follows hyst_in, en follows en_in and swap is
// low. Serial data on sdi is shifted in MSB first, and the key 8'hA7 starts test mode
// with en forced high. There every further 8-bit frame with bits [6:3] == 4'b0101 is
// a command that forces the code and swap or, with bit 7 set, returns to normal mode.
module ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic [1:0] hyst_in,
    input  logic       en_in,
    output logic [1:0] hyst,
    output logic       swap,
    output logic       en,
    output logic       test_mode
);

  localparam logic [7:0] KEY = 8'hA7;
  localparam logic [3:0] COMMAND_TAG = 4'b0101;

  logic [6:0] history;
  logic [7:0] window;
  logic [2:0] bit_count;
  logic       frame_done;
  logic       command;

  assign window = {history, sdi};
  assign frame_done = bit_count == 3'd7;
  assign command = frame_done && window[6:3] == COMMAND_TAG;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history   <= 7'd0;
      bit_count <= 3'd0;
      hyst      <= 2'b00;
      swap      <= 1'b0;
      en        <= 1'b0;
      test_mode <= 1'b0;
    end else if (!test_mode) begin
      history   <= window[6:0];
      bit_count <= 3'd0;
      swap      <= 1'b0;
      if (window == KEY) begin
        hyst      <= 2'b00;
        en        <= 1'b1;
        test_mode <= 1'b1;
      end else begin
        hyst <= hyst_in;
        en   <= en_in;
      end
    end else begin
      history   <= window[6:0];
      bit_count <= bit_count + 3'd1;
      en        <= 1'b1;

      // Clear the history on exit. Otherwise the exit frame 8'hA9 followed by
      // idle-high sdi would show the key two clocks later.
      if (command && window[7]) begin
        history   <= 7'd0;
        hyst      <= hyst_in;
        swap      <= 1'b0;
        en        <= en_in;
        test_mode <= 1'b0;
      end else if (command) begin
        hyst <= window[1:0];
        swap <= window[2];
      end
    end
  end

endmodule

`timescale 1ns / 1ps

module gfsk_tx_reset_tb;

  localparam int WIDTH = 10;
  localparam int SEED = 7;
  localparam int AFTER = 100;          // cycles checked after the last release

  logic clk = 1'b0;
  logic rst = 1'b0;
  logic data = 1'bx;
  logic data_take;
  logic signed [WIDTH-1:0] i_word, q_word;
  logic [2*WIDTH:0] outputs;
  logic checking = 1'b0;
  int unknown = 0;
  int checked = 0;
  int unsigned state = SEED;

  gfsk_tx #(.WIDTH(WIDTH)) dut (
    .clk(clk), .rst(rst), .data(data), .data_take(data_take), .i_word(i_word), .q_word(q_word)
  );

  always #31.25 clk = ~clk;

  // OUTPUT CHECK
  assign outputs = {data_take, i_word, q_word};

  always @(negedge clk) begin
    if (checking) begin
      for (int index = 0; index <= 2 * WIDTH; index++)
        if ($isunknown(outputs[index])) unknown++;
      checked++;
    end
  end

  // STIMULUS
  // Data is random on take cycles and unknown on every other cycle.
  always @(negedge clk) begin
    if (data_take === 1'b1) begin
      state = state * 1103515245 + 12345;
      data = state[16];
    end else begin
      data = 1'bx;
    end
  end

  task automatic hold_reset(input int cycles);
    @(negedge clk) rst = 1'b1;
    @(posedge clk) checking = 1'b1;
    repeat (cycles - 1) @(posedge clk);
    @(negedge clk) rst = 1'b0;
  endtask

  // SEQUENCE
  // The first reset meets registers that were never set, the second comes in the middle of a bit.
  initial begin
    repeat (5) @(negedge clk);
    hold_reset(4);
    repeat (16 * 40 + 9) @(negedge clk);
    hold_reset(3);
    repeat (AFTER) @(negedge clk);

    if (checked < 16 * 40 + AFTER)
      $fatal(1, "checked only %0d cycles", checked);
    $display("checked %0d cycles of data_take, i_word and q_word", checked);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

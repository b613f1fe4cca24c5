// Writes, reads, pulses and stress cycles on one column model with 100 mV steps.
module column_model_ops_tb;
  timeunit 1ns;
  timeprecision 1ps;

  logic clk = 1'b0;
  logic ce = 1'b0, we = 1'b0, ref_row = 1'b0, tm = 1'b0;
  logic [3:0] addr = 4'd0;
  logic din = 1'b0;
  logic dout;
  int errors = 0;

  always #10 clk = ~clk;

  column_model column (.*);

  task automatic cycle(input logic [3:0] op, input logic [3:0] row, input logic data);
    @(negedge clk);
    {ce, we, ref_row, tm} = op;
    addr = row;
    din = data;
  endtask

  // Nine pulses leave the stepped bitline at 0.9 V, below vflip (1.0 V) and above vh (0.6 V).
  task automatic screen(input logic [3:0] row, input logic data, input logic expected);
    cycle(4'b1100, row, data);
    cycle(4'b1110, 4'd0, !data);
    cycle(4'b0001, 4'd0, 1'b0);
    repeat (9) cycle(4'b1011, 4'd0, 1'b0);
    cycle(4'b1001, row, 1'b0);
    cycle(4'b0000, 4'd0, 1'b0);
    cycle(4'b1000, row, 1'b0);
    cycle(4'b0000, 4'd0, 1'b0);
    @(negedge clk);
    if (dout !== expected) begin
      $display("row %0d holding %b read %b after the screen, %b expected", row, data, dout, expected);
      errors++;
    end
  endtask

  initial begin
    column.plant_weak(3);
    screen(4'd3, 1'b1, 1'b0);
    screen(4'd3, 1'b0, 1'b1);
    screen(4'd4, 1'b1, 1'b1);
    screen(4'd4, 1'b0, 1'b0);
    if (column.bl != 1.8 || column.blb != 1.8) begin
      $display("bitlines at %f and %f after an idle cycle", column.bl, column.blb);
      errors++;
    end
    $display("errors = %0d", errors);
    $finish;
  end
endmodule

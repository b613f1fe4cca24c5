// Steps stimulus on two column models, one for each reference polarity.
module column_model_tb;
  timeunit 1ns;
  timeprecision 1ps;

  localparam int PULSES = 63;

  logic clk = 1'b0;
  logic ce = 1'b0, we = 1'b0, ref_row = 1'b0, tm = 1'b0;
  logic [3:0] addr = 4'd0;
  logic dout_a, dout_b;

  always #10 clk = ~clk;

  // Column a takes reference 0 and steps BL, column b takes reference 1 and steps BLB.
  column_model column_a (.clk, .ce, .we, .ref_row, .tm, .addr, .din(1'b0), .dout(dout_a));
  column_model column_b (.clk, .ce, .we, .ref_row, .tm, .addr, .din(1'b1), .dout(dout_b));

  initial begin
    // REFERENCE WRITE
    @(negedge clk);
    {ce, we, ref_row, tm} = 4'b1110;

    // IDLE WITH TM = 1
    @(negedge clk);
    {ce, we, ref_row, tm} = 4'b0001;

    // PULSES
    @(negedge clk);
    {ce, we, ref_row, tm} = 4'b1011;
    for (int code = 0; code <= PULSES; code++) begin
      $display("level_a_%02d = %.6f", code, column_a.bl);
      $display("level_b_%02d = %.6f", code, column_b.blb);
      @(negedge clk);
    end
    $finish;
  end

endmodule

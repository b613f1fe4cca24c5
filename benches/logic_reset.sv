// Reset test of the WLPT sequencer: no output bit may stay unknown after reset.
module logic_reset;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  always #10 if (clock_on) clk = ~clk; else clk = 1'b0;

  logic        rst_n, start;
  logic [5:0]  code;
  logic [15:0] dout;
  logic        ce, we, ref_row, tm, busy, done, fail;
  logic [3:0]  addr, fail_addr;
  logic [15:0] din;

  wlpt_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .start(start), .code(code), .dout(dout),
    .ce(ce), .we(we), .ref_row(ref_row), .tm(tm), .addr(addr), .din(din),
    .busy(busy), .done(done), .fail(fail), .fail_addr(fail_addr)
  );

  logic [30:0] outputs, unknown;
  assign outputs = {ce, we, ref_row, tm, addr, din, busy, done, fail, fail_addr};

  // A bit counts once, however many checks find it unknown.
  task automatic check(input string when);
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    $display("%s: outputs %b", when, outputs);
  endtask

  initial begin
    unknown = '0;
    start = 1'b0;
    code = 6'd12;
    dout = 16'h0000;
    rst_n = 1'b1;

    // ASYNCHRONOUS RESET
    // The clock is stopped, so only the asynchronous reset can clear the flops.
    #5 rst_n = 1'b0;
    #10 check("reset, clock stopped");

    // RELEASE
    clock_on = 1'b1;
    repeat (2) @(posedge clk);
    check("reset, clock running");
    #3 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1 check("released, idle");

    // RESET DURING A SCREEN
    start = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;
    repeat (9) @(posedge clk);
    #4 rst_n = 1'b0;
    #1 check("reset during a screen");
    #10 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1 check("released after the screen's reset");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

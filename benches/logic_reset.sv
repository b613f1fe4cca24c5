// Reset test of the WLPT sequencer, on the RTL or on the flow's final netlist.
`timescale 1ns / 1ps
module logic_reset;

  localparam int IDLE_CYCLES = 80;  // over four passes at code 12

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

  // Every output is 0 while the sequencer is idle after a reset: the macro idles with its
  // pins low, and no screen has run.
  logic [30:0] outputs, unknown, away;
  assign outputs = {ce, we, ref_row, tm, addr, din, busy, done, fail, fail_addr};

  // A bit counts once, however many checks find it.
  task automatic check_known(input string when);
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    $display("%s: outputs %b", when, outputs);
  endtask

  task automatic check_idle(input string when);
    logic [30:0] wrong;
    for (int cycle = 0; cycle < IDLE_CYCLES; cycle++) begin
      @(posedge clk);
      #2;
      wrong = '0;
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] !== 1'b0) wrong[i] = 1'b1;
      if (wrong != 0 && (wrong & ~away) != 0)
        $display("%s, cycle %0d: outputs %b, not idle", when, cycle, outputs);
      away |= wrong;
    end
  endtask

  function automatic logic in_screen();
    return busy === 1'b1 && (ce === 1'b1 || tm === 1'b1);
  endfunction

  // One screen, reset after the given number of edges. A sequencer that has already left
  // idle after a reset may never take the start, and its errors are already counted, so the
  // case is skipped. Without that, a screen that does not run is a broken test.
  task automatic reset_in_screen(input string when, input int edges);
    if (away != 0) begin
      $display("reset %s: skipped, the sequencer did not stay idle", when);
      return;
    end
    @(posedge clk);
    #1 start = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;
    // A sequencer whose pass runs a few cycles long or short is still reset inside its
    // screen: the next edges are searched, a bounded number of them.
    repeat (edges) @(posedge clk);
    #2;
    for (int extra = 0; extra < 8 && !in_screen(); extra++) begin
      @(posedge clk);
      #2;
    end
    if (!in_screen())
      $fatal(1, "logic_reset: no screen running before the reset %s", when);
    #2 rst_n = 1'b0;
    #3 check_known($sformatf("reset %s", when));
    #8 rst_n = 1'b1;
    check_idle($sformatf("released %s", when));
    check_known($sformatf("idle after the reset %s", when));
  endtask

  initial begin
    unknown = '0;
    away = '0;
    start = 1'b0;
    code = 6'd12;
    dout = 16'h0000;
    rst_n = 1'b1;

    // ASYNCHRONOUS RESET
    // The clock is stopped, so only the asynchronous reset can clear the flops.
    #5 rst_n = 1'b0;
    #10 check_known("reset, clock stopped");

    // RELEASE
    clock_on = 1'b1;
    repeat (2) @(posedge clk);
    check_known("reset, clock running");
    #3 rst_n = 1'b1;
    check_idle("released after power-up");
    check_known("released, idle");

    // RESET DURING A SCREEN
    // A pass at code 12 is 18 edges: the phase is PULSE 9 edges after start, STRESS after
    // 15 and READ after 35, in the second pass.
    reset_in_screen("in the pulse cycles", 9);
    reset_in_screen("in the stress cycle", 15);
    reset_in_screen("in a read", 35);

    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset_idle_errors = %0d", $countones(away));
    $finish;
  end

endmodule

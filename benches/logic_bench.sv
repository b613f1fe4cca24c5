// Self-checking testbench of the WLPT sequencer around the real-number model of the macro.
module logic_bench;

  parameter int CODE = 12;
  parameter int WEAK_WORD = 6;          // first planted weak cell
  parameter int WEAK_BIT = 9;
  parameter int SECOND_WEAK_WORD = 11;  // a later word, which must not become fail_addr
  parameter int SECOND_WEAK_BIT = 2;

  localparam int PASSES = 32;
  localparam int LONGEST_SCREEN = PASSES * (63 + 6) + 10;

  typedef enum {IDLE, PRECHARGE, WRITE, READ, NOOP, WRITE_REFERENCE, PULSE, STRESS, UNUSED} op_t;

  // CLOCK AND PINS
  logic clk = 1'b0;
  always #10 clk = ~clk;

  logic        rst_n, start;
  logic [5:0]  code;
  logic        bench_drives;
  logic        bench_ce, bench_we, bench_ref, bench_tm;
  logic [3:0]  bench_addr;
  logic [15:0] bench_din;
  logic        seq_ce, seq_we, seq_ref, seq_tm;
  logic [3:0]  seq_addr;
  logic [15:0] seq_din;
  logic        busy, done, fail;
  logic [3:0]  fail_addr;

  logic        CE, WE, REF, TM;
  logic [3:0]  A;
  logic [15:0] DIN, DOUT;

  assign {CE, WE, REF, TM, A, DIN} = bench_drives
      ? {bench_ce, bench_we, bench_ref, bench_tm, bench_addr, bench_din}
      : {seq_ce, seq_we, seq_ref, seq_tm, seq_addr, seq_din};

  macro_model macro (
    .CLK(clk), .CE(CE), .WE(WE), .REF(REF), .TM(TM), .A(A), .DIN(DIN), .DOUT(DOUT)
  );

  wlpt_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .start(start), .code(code), .dout(DOUT),
    .ce(seq_ce), .we(seq_we), .ref_row(seq_ref), .tm(seq_tm), .addr(seq_addr), .din(seq_din),
    .busy(busy), .done(done), .fail(fail), .fail_addr(fail_addr)
  );

  int failures = 0;

  task automatic miss(input string message);
    failures++;
    $display("FAILED at %0t ns: %s", $time, message);
  endtask

  function automatic op_t decode(input logic ce, we, ref_row, tm);
    if (ce !== 1'b1 && ce !== 1'b0) return UNUSED;
    if (!ce) return tm === 1'b1 ? PRECHARGE : IDLE;
    case ({we, ref_row, tm})
      3'b000:         return READ;
      3'b010:         return NOOP;
      3'b100:         return WRITE;
      3'b110:         return WRITE_REFERENCE;
      3'b011:         return PULSE;
      3'b001:         return STRESS;
      default:        return UNUSED;
    endcase
  endfunction

  // Checkerboard of the macro bench's march: bit b of word w is (w + b) mod 2.
  function automatic logic [15:0] march_data(input int word);
    return word[0] ? 16'h5555 : 16'hAAAA;
  endfunction

  // Checkerboard of the screen: 16'h5555 on even words.
  function automatic logic [15:0] screen_data(input int pass);
    logic [15:0] data;
    data = (pass / 2) % 2 ? 16'hAAAA : 16'h5555;
    return pass % 2 ? ~data : data;
  endfunction

  // MARCH SCOREBOARD
  // Reads are judged at the edge after their own, where DOUT has taken the word. A no-op must
  // leave DOUT as it found it.
  logic [15:0] memory [0:15];
  logic        read_due = 1'b0;
  logic        hold_due = 1'b0;
  logic [15:0] read_expected, hold_expected;
  int          reads_checked = 0;
  int          holds_checked = 0;

  always @(posedge clk) begin
    if (read_due) begin
      reads_checked++;
      if (DOUT !== read_expected)
        miss($sformatf("march read returned %h, expected %h", DOUT, read_expected));
    end
    if (hold_due) begin
      holds_checked++;
      if (DOUT !== hold_expected)
        miss($sformatf("DOUT moved from %h to %h in a no-op", hold_expected, DOUT));
    end
    read_due <= 1'b0;
    hold_due <= 1'b0;
    if (bench_drives) begin
      case (decode(CE, WE, REF, TM))
        WRITE: memory[A] <= DIN;
        READ: begin
          read_due      <= 1'b1;
          read_expected <= memory[A];
        end
        NOOP: begin
          hold_due      <= 1'b1;
          hold_expected <= DOUT;
        end
        default: ;
      endcase
    end
  end

  // PROTOCOL MONITOR
  typedef enum {DISARMED, FIRST_WRITE, EXPECT_WRITE, EXPECT_REFERENCE, EXPECT_PRECHARGE,
                COUNT_PULSES, EXPECT_SETTLE, EXPECT_READ, TRAILING} step_t;

  step_t       step = DISARMED;
  int          pass;
  int          pulses;
  int          screen_code;        // the code on the pins at start
  int          leading_idles;
  logic [15:0] weak_bits [0:15];    // planted weak cells, which must flip
  logic        judging;
  logic        check_due = 1'b0;
  int          check_pass;
  logic [15:0] flipped [0:PASSES-1];

  task automatic arm();
    step = FIRST_WRITE;
    pass = 0;
    leading_idles = 0;
    for (int p = 0; p < PASSES; p++) flipped[p] = 16'h0000;
  endtask

  always @(posedge clk) begin : monitor
    op_t         op;
    int          word;
    logic [15:0] data, wrong;

    if (check_due) begin
      data = screen_data(check_pass);
      wrong = DOUT ^ data;
      if ($isunknown(DOUT))
        miss($sformatf("pass %0d read back %h", check_pass, DOUT));
      else if (judging && (wrong & ~weak_bits[check_pass / 2]))
        miss($sformatf("pass %0d, word %0d: healthy bits %h flipped", check_pass, check_pass / 2,
                       wrong & ~weak_bits[check_pass / 2]));
      flipped[check_pass] = wrong;
      check_due = 1'b0;
    end

    op = decode(CE, WE, REF, TM);
    word = pass / 2;
    data = screen_data(pass);

    if (step == COUNT_PULSES && op != PULSE) begin
      if (pulses != screen_code)
        miss($sformatf("pass %0d: %0d pulses, expected %0d", pass, pulses, screen_code));
      step = EXPECT_SETTLE;
      if (op != STRESS) miss($sformatf("pass %0d: %s in place of the stress cycle", pass, op.name()));
      else if (A !== word[3:0]) miss($sformatf("pass %0d: stress of word %0d", pass, A));
    end else begin
      case (step)
        DISARMED: ;
        FIRST_WRITE:
          if (op == IDLE && leading_idles < 2) leading_idles++;
          else begin
            step = EXPECT_WRITE;
          end
        default: ;
      endcase
      case (step)
        EXPECT_WRITE: begin
          if (op != WRITE) miss($sformatf("pass %0d: %s in place of the word write", pass, op.name()));
          else begin
            if (A !== word[3:0]) miss($sformatf("pass %0d: wrote word %0d, expected %0d", pass, A, word));
            if (DIN !== data) miss($sformatf("pass %0d: wrote %h, expected %h", pass, DIN, data));
          end
          step = EXPECT_REFERENCE;
        end
        EXPECT_REFERENCE: begin
          if (op != WRITE_REFERENCE) miss($sformatf("pass %0d: %s in place of the reference write", pass, op.name()));
          else if (DIN !== ~data) miss($sformatf("pass %0d: reference row written with %h, expected %h", pass, DIN, ~data));
          step = EXPECT_PRECHARGE;
        end
        EXPECT_PRECHARGE: begin
          if (op != PRECHARGE) miss($sformatf("pass %0d: %s in place of the idle cycle with TM = 1", pass, op.name()));
          pulses = 0;
          step = COUNT_PULSES;
        end
        COUNT_PULSES: pulses++;
        EXPECT_SETTLE: begin
          if (op != IDLE) miss($sformatf("pass %0d: %s in place of the idle cycle with TM = 0", pass, op.name()));
          step = EXPECT_READ;
        end
        EXPECT_READ: begin
          if (op != READ) miss($sformatf("pass %0d: %s in place of the read", pass, op.name()));
          else if (A !== word[3:0]) miss($sformatf("pass %0d: read word %0d, expected %0d", pass, A, word));
          check_due = 1'b1;
          check_pass = pass;
          pass++;
          step = pass < PASSES ? EXPECT_WRITE : TRAILING;
        end
        TRAILING:
          if (op != IDLE) miss($sformatf("%s after the last pass", op.name()));
        default: ;
      endcase
    end
  end

  // SCREEN
  // A judged screen must flip exactly the planted cells, in both passes of their words. Any
  // screen must report fail and fail_addr as the reads that the monitor saw.
  // The code pins count up on every edge after start, so a sequencer that does not hold the
  // code taken at start gives wrong pulse counts.
  task automatic screen(input string name, input int taken_code, input logic judged);
    int cycles, limit;
    int flipped_words;
    int first_flipped;

    limit = PASSES * (taken_code + 6) + 10;
    judging = judged;
    @(posedge clk);
    code <= taken_code[5:0];
    start <= 1'b1;
    screen_code = taken_code;
    arm();
    @(posedge clk);
    start <= 1'b0;
    code <= code + 6'd1;

    // done from the screen before is cleared on this edge, so it is read from the next one on.
    cycles = 0;
    do begin
      @(posedge clk);
      cycles++;
      code <= code + 6'd1;
      if (done && step != TRAILING) miss($sformatf("%s: done before the last pass", name));
      if (!busy && !done) miss($sformatf("%s: busy low during the screen", name));
    end while (!done && cycles < limit);
    if (!done) miss($sformatf("%s: no done within %0d cycles", name, limit));
    if (pass != PASSES) miss($sformatf("%s: %0d passes, expected %0d", name, pass, PASSES));
    if (busy !== 1'b0) miss($sformatf("%s: busy still high at done", name));

    flipped_words = 0;
    first_flipped = -1;
    for (int p = 0; p < PASSES; p++) begin
      if (judged && flipped[p] !== weak_bits[p / 2])
        miss($sformatf("%s: pass %0d flipped %h, planted %h", name, p, flipped[p], weak_bits[p / 2]));
      if (flipped[p] != 0) begin
        flipped_words++;
        if (first_flipped < 0) first_flipped = p / 2;
      end
    end
    if (fail !== (first_flipped >= 0)) miss($sformatf("%s: fail is %b", name, fail));
    if (first_flipped >= 0 && fail_addr !== first_flipped[3:0])
      miss($sformatf("%s: fail_addr is %0d, expected %0d", name, fail_addr, first_flipped));
    step = DISARMED;
    $display("%s: code %0d, %0d cycles, fail %b, fail_addr %0d, %0d passes with flips", name,
             taken_code, cycles, fail, fail_addr, flipped_words);
  endtask

  // RUN
  task automatic drive(input logic ce, we, ref_row, tm, input int word, input logic [15:0] data);
    @(posedge clk);
    {bench_ce, bench_we, bench_ref, bench_tm} <= {ce, we, ref_row, tm};
    bench_addr <= word[3:0];
    bench_din <= data;
  endtask

  initial begin
    rst_n = 1'b0;
    start = 1'b0;
    code = 6'd0;
    bench_drives = 1'b1;
    {bench_ce, bench_we, bench_ref, bench_tm, bench_addr, bench_din} = '0;
    for (int word = 0; word < 16; word++) weak_bits[word] = 16'h0000;
    #35 rst_n = 1'b1;

    // A march of the checkerboard: the checkerboard, read and write of the inverse (even words,
    // then odd), then read.
    drive(0, 0, 0, 0, 0, 16'h0000);
    drive(0, 0, 0, 0, 0, 16'h0000);
    for (int word = 0; word < 16; word++) drive(1, 1, 0, 0, word, march_data(word));
    for (int first = 0; first < 2; first++)
      for (int word = first; word < 16; word += 2) begin
        drive(1, 0, 0, 0, word, 16'h0000);
        drive(1, 1, 0, 0, word, ~march_data(word));
      end
    for (int word = 0; word < 16; word++) drive(1, 0, 0, 0, word, 16'h0000);

    // NO-OPS
    // Each no-op (CE = 1, WE = 0, REF = 1, TM = 0) addresses a word that holds the inverse of the
    // last word read, with DIN the inverse of that word, and the read after it checks that
    // nothing was written.
    for (int word = 0; word < 16; word++) begin
      drive(1, 0, 1, 0, word, ~memory[word]);
      drive(1, 0, 0, 0, word, 16'h0000);
    end
    drive(0, 0, 0, 0, 0, 16'h0000);
    drive(0, 0, 0, 0, 0, 16'h0000);
    if (reads_checked != 48) miss($sformatf("march: %0d reads checked, expected 48", reads_checked));
    if (holds_checked != 16) miss($sformatf("march: %0d no-ops checked, expected 16", holds_checked));
    $display("march: %0d reads and %0d no-ops checked", reads_checked, holds_checked);
    @(posedge clk);
    bench_drives <= 1'b0;

    // SCREENS AT THE 1.80 V CODE
    screen("healthy screen", CODE, 1'b1);
    if (fail !== 1'b0) miss("healthy screen reported a weak cell");

    macro.slice[WEAK_BIT].column.plant_weak(WEAK_WORD);
    weak_bits[WEAK_WORD][WEAK_BIT] = 1'b1;
    screen("one weak cell", CODE, 1'b1);
    if (fail !== 1'b1 || fail_addr !== WEAK_WORD) miss("one weak cell: not reported at its word");

    macro.slice[SECOND_WEAK_BIT].column.plant_weak(SECOND_WEAK_WORD);
    weak_bits[SECOND_WEAK_WORD][SECOND_WEAK_BIT] = 1'b1;
    screen("two weak cells", CODE, 1'b1);
    if (fail !== 1'b1 || fail_addr !== WEAK_WORD) miss("two weak cells: not reported at the first");

    // PROTOCOL AT THE ENDS OF THE CODE RANGE
    // Flips are not judged here: code 63 steps the bitline to ground, where every cell flips.
    screen("lowest code", 0, 1'b0);
    screen("one pulse", 1, 1'b0);
    screen("highest code", 63, 1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(20 * (200 + 6 * LONGEST_SCREEN));
    $fatal(1, "logic_bench: the bench did not finish");
  end

endmodule

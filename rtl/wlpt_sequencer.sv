// Self-test sequencer that runs the WLPT weak-cell screen over all 16 words of the macro.
module wlpt_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [5:0]  code,
  input  logic [15:0] dout,
  output logic        ce, we, ref_row, tm,
  output logic [3:0]  addr,
  output logic [15:0] din,
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic [3:0]  fail_addr
);

  typedef enum logic [2:0] {
    IDLE,
    WRITE_WORD,
    WRITE_REFERENCE,
    PRECHARGE,       // idle cycle with TM = 1
    PULSE,
    STRESS,
    SETTLE,          // idle cycle with TM = 0
    READ
  } phase_t;

  phase_t      phase, phase_next;
  logic [3:0]  word, word_next;
  logic        inverse, inverse_next;
  logic [5:0]  pulses, pulses_next;
  logic [5:0]  screen_code;  // code pins taken at start
  logic        accept;
  logic        last_pulse;
  logic        finished;
  logic [15:0] background, pass_data;

  // DOUT changes on the read's own edge, so the word is checked one edge later.
  logic        check;
  logic [15:0] expected;
  logic [3:0]  checked_word;
  logic        mismatch;

  // BACKGROUNDS
  function automatic logic [15:0] checkerboard(logic [3:0] a, logic invert);
    checkerboard = a[0] ? 16'hAAAA : 16'h5555;
    if (invert) checkerboard = ~checkerboard;
  endfunction

  assign background = checkerboard(word_next, inverse_next);
  assign pass_data  = checkerboard(word, inverse);

  // NEXT CYCLE
  // A start during a screen, or on the edge of its last check, is ignored.
  assign accept     = start && phase == IDLE && !busy;
  assign last_pulse = (pulses == screen_code - 6'd1);
  assign finished   = (word == 4'd15) && inverse;

  always_comb begin
    phase_next   = phase;
    word_next    = word;
    inverse_next = inverse;
    pulses_next  = pulses;
    case (phase)
      IDLE:
        if (accept) begin
          phase_next   = WRITE_WORD;
          word_next    = 4'd0;
          inverse_next = 1'b0;
        end
      WRITE_WORD:      phase_next = WRITE_REFERENCE;
      WRITE_REFERENCE: phase_next = PRECHARGE;
      PRECHARGE: begin
        pulses_next = 6'd0;
        if (screen_code == 6'd0) phase_next = STRESS;
        else              phase_next = PULSE;
      end
      PULSE: begin
        pulses_next = pulses + 6'd1;
        if (last_pulse) phase_next = STRESS;
      end
      STRESS:          phase_next = SETTLE;
      SETTLE:          phase_next = READ;
      READ:
        if (finished) begin
          phase_next = IDLE;
        end else begin
          phase_next   = WRITE_WORD;
          inverse_next = ~inverse;
          if (inverse) word_next = word + 4'd1;
        end
      default:         phase_next = IDLE;
    endcase
  end

  // STATE
  // Every register here is cleared by rst_n, so a reset in the middle of a screen leaves the
  // sequencer idle and never resumes the screen's cycles.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      word        <= 4'd0;
      inverse     <= 1'b0;
      pulses      <= 6'd0;
      screen_code <= 6'd0;
    end else begin
      phase   <= phase_next;
      word    <= word_next;
      inverse <= inverse_next;
      pulses  <= pulses_next;
      if (accept) screen_code <= code;
    end
  end

  // MACRO PINS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {ce, we, ref_row, tm} <= 4'b0000;
      addr <= 4'd0;
      din  <= 16'd0;
    end else begin
      case (phase_next)
        WRITE_WORD:      {ce, we, ref_row, tm} <= 4'b1100;
        WRITE_REFERENCE: {ce, we, ref_row, tm} <= 4'b1110;
        PRECHARGE:       {ce, we, ref_row, tm} <= 4'b0001;
        PULSE:           {ce, we, ref_row, tm} <= 4'b1011;
        STRESS:          {ce, we, ref_row, tm} <= 4'b1001;
        READ:            {ce, we, ref_row, tm} <= 4'b1000;
        default:         {ce, we, ref_row, tm} <= 4'b0000;
      endcase
      addr <= word_next;
      case (phase_next)
        WRITE_WORD:      din <= background;
        WRITE_REFERENCE: din <= ~background;
        default:         din <= din;
      endcase
    end
  end

  // READBACK AND STATUS
  assign mismatch = check && (dout != expected);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check        <= 1'b0;
      expected     <= 16'd0;
      checked_word <= 4'd0;
      busy         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      fail_addr    <= 4'd0;
    end else begin
      check <= (phase == READ);
      if (phase == READ) begin
        expected     <= pass_data;
        checked_word <= word;
      end

      if (accept) begin
        busy      <= 1'b1;
        done      <= 1'b0;
        fail      <= 1'b0;
        fail_addr <= 4'd0;
      end else begin
        if (mismatch && !fail) begin
          fail      <= 1'b1;
          fail_addr <= checked_word;
        end
        if (check && phase == IDLE) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule

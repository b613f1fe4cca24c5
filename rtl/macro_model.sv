// Real-number model of the Fenmark macro: 16 column slices on shared control pins.
module macro_model (
  input  logic        CLK,
  input  logic        CE, WE, REF, TM,
  input  logic [3:0]  A,
  input  logic [15:0] DIN,
  output logic [15:0] DOUT
);

  // Each column reads model_params.txt from the working directory. Icarus 13 cannot pass a
  // parameter on to column_model's string-typed PARAMS, only a literal, so none is passed.
  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : slice
    column_model column (
      .clk(CLK),
      .ce(CE), .we(WE), .ref_row(REF), .tm(TM),
      .addr(A),
      .din(DIN[bit_index]),
      .dout(DOUT[bit_index])
    );
  end

endmodule

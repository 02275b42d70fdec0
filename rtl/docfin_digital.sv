// Digit alignment, decoder and output register of docfin.
module docfin_digital (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [14:0] c,
  output logic [6:0]  dout,
  output logic        ovr
);

  logic [14:0] word;
  logic [6:0]  code;
  logic        over;

  docfin_align align (
    .clk  (clk),
    .rst_n(rst_n),
    .c    (c),
    .word (word)
  );

  docfin_decode decode (
    .word(word),
    .code(code),
    .ovr (over)
  );

  // OUTPUT REGISTER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dout <= '0;
      ovr  <= 1'b0;
    end else begin
      dout <= code;
      ovr  <= over;
    end

endmodule

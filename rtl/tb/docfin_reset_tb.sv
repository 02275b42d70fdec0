// Reset of docfin_digital with unknown comparator bits until reset is released.
`timescale 1ps/1ps
module docfin_reset_tb;

  localparam int PERIOD  = 10000;
  localparam int RELEASE = 3 * PERIOD + 2500;  // between CLK edges
  localparam int CYCLES  = 12;                  // checked after release, three times the latency

  logic        clk = 1'b0;
  logic        rst_n;
  logic [14:0] c = 'x;
  logic [6:0]  dout;
  logic        ovr;
  int          unknown = 0;

  docfin_digital dut (.clk(clk), .rst_n(rst_n), .c(c), .dout(dout), .ovr(ovr));

  always #(PERIOD / 2) clk = ~clk;

  // A register left out of reset takes the unknown bits and passes them on within the latency.
  initial begin
    rst_n = 1'b0;
    #RELEASE;
    rst_n = 1'b1;
    c     = 15'h2a5b;
    for (int quarter = 0; quarter < 4 * CYCLES; quarter++) begin
      #1;
      for (int bit_index = 0; bit_index < 7; bit_index++)
        unknown += $isunknown(dout[bit_index]);
      unknown += $isunknown(ovr);
      #(PERIOD / 4 - 1);
      if (quarter % 2 == 1)
        c = {c[13:0], c[14] ^ c[13]};
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

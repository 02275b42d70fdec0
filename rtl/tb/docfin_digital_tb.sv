// Comparator words into docfin_digital with each stage's bits skewed as its latches deliver them.
`timescale 1ps/1ps
module docfin_digital_tb;

  localparam int PERIOD = 10000;
  localparam int HALF   = PERIOD / 2;
  localparam int START  = 8 * PERIOD;  // first sampling edge, after reset
  localparam int LATENCY = 4 * PERIOD;

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic [14:0] c = '0;
  logic [6:0]  dout;
  logic        ovr;

  logic [14:0] words [$];
  int          latch_ps;  // from the strobing CLK edge to the latch outputs
  string       words_path, log_path;

  docfin_digital dut (.clk(clk), .rst_n(rst_n), .c(c), .dout(dout), .ovr(ovr));

  // Rising CLK edges at START + n PERIOD sample word n
  always #HALF clk = ~clk;

  function automatic logic [14:0] stage_mask(input int stage);
    case (stage)
      0:       return 15'h003f;  // lo, m0, hi with stage 0
      1:       return 15'h01c0;
      2:       return 15'h0e00;
      default: return 15'h7000;
    endcase
  endfunction

  // Stage k decides (k + 1) half periods after its sampling edge and holds for one period.
  task automatic drive(input int stage);
    #(START + (stage + 1) * HALF + latch_ps - 3 * PERIOD);
    foreach (words[n]) begin
      c = (c & ~stage_mask(stage)) | (words[n] & stage_mask(stage));
      #PERIOD;
    end
  endtask

  initial begin
    int file, log, status;
    logic [14:0] value;

    if (!$value$plusargs("words=%s", words_path) || !$value$plusargs("log=%s", log_path)
        || !$value$plusargs("latch_ps=%d", latch_ps)) begin
      $display("error: +words=, +log= and +latch_ps= are needed");
      $fatal(1);
    end
    file = $fopen(words_path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", words_path);
      $fatal(1);
    end
    while (!$feof(file)) begin
      status = $fscanf(file, "%h\n", value);
      if (status != 1) begin
        $display("error: %s holds a line that is no hex word", words_path);
        $fatal(1);
      end
      words.push_back(value);
    end
    $fclose(file);
    if (words.size() == 0) begin
      $display("error: %s holds no words", words_path);
      $fatal(1);
    end

    log = $fopen(log_path, "w");
    #(3 * PERIOD) rst_n = 1'b1;

    // STAGE DRIVERS
    fork
      drive(0);
      drive(1);
      drive(2);
      drive(3);
    join_none

    // READ-OUT
    // The output register takes sample n at START + n PERIOD + LATENCY, and it is read half a period later.
    #(START + LATENCY + HALF - 3 * PERIOD);
    foreach (words[n]) begin
      $fdisplay(log, "%0d %h %h %b", n, words[n], dout, ovr);
      #PERIOD;
    end
    $fclose(log);
    $finish;
  end

endmodule

// Half-clock registers that line up the four stages' comparator bits of one sample.
module docfin_align (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [14:0] c,     // SR latch outputs, each held for one period
  output logic [14:0] word   // all bits of one sample, three periods after its sampling edge
);

  // Stages 0 and 2 (and the coarse bits) are strobed by STBA after CLK falls, stages 1 and 3 by
  // STBB after CLK rises. Each group is registered on the opposite CLK edge, in the middle of the
  // period for which its latches hold.
  logic [5:0] stage0, stage0_late;  // lo, m0, hi, then t, m, b of stage 0
  logic [2:0] stage1, stage1_late;
  logic [2:0] stage2;
  logic [2:0] stage3;

  // RISING EDGE: STAGES 0 AND 2
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage0      <= '0;
      stage0_late <= '0;
      stage1_late <= '0;
      stage2      <= '0;
    end else begin
      stage0      <= c[5:0];
      stage0_late <= stage0;
      stage1_late <= stage1;
      stage2      <= c[11:9];
    end

  // FALLING EDGE: STAGES 1 AND 3
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      stage1 <= '0;
      stage3 <= '0;
    end else begin
      stage1 <= c[8:6];
      stage3 <= c[14:12];
    end

  // ALIGNED WORD
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      word <= '0;
    else
      word <= {stage3, stage2, stage1_late, stage0_late};

endmodule

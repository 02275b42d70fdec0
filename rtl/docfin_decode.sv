// Error-tolerant base-3 to binary decoder of one sample's fifteen comparator bits.
module docfin_decode (
  input  logic [14:0] word,  // lo, m0, hi, then t, m, b of stages 0 to 3
  output logic [6:0]  code,
  output logic        ovr
);

  // RESIDUES OF THE JOHNSON PATTERNS {t, m, b}
  // The words 010 and 101 are no Johnson state and read as 000 and 111. The default is reached
  // only by unknown bits in simulation, and passes them on.
  function automatic logic [2:0] residue_first(input logic [2:0] pattern);
    case (pattern)
      3'b000, 3'b010: return 3'd4;
      3'b001:         return 3'd3;
      3'b011:         return 3'd2;
      3'b100:         return 3'd5;
      3'b110:         return 3'd0;
      3'b111, 3'b101: return 3'd1;
      default:        return 'x;
    endcase
  endfunction

  function automatic logic [2:0] residue_later(input logic [2:0] pattern);
    case (pattern)
      3'b000, 3'b010: return 3'd2;
      3'b001:         return 3'd1;
      3'b011:         return 3'd0;
      3'b100:         return 3'd3;
      3'b110:         return 3'd4;
      3'b111, 3'b101: return 3'd5;
      default:        return 'x;
    endcase
  endfunction

  // Each stage picks the interval congruent to its residue that lies nearest the centre 3p + 1
  // predicted by the stage before (ties go up), that is 3p + 4 - below_top, where below_top =
  // (3p + 4 - r) mod 6 depends only on the parity of p. Stage 0 starts from 3 region - 5 alike.
  function automatic logic [2:0] below_top(input logic odd, input logic [2:0] residue);
    logic [3:0] sum;
    sum = 4'd10 + (odd ? 4'd3 : 4'd0) - {1'b0, residue};
    if (sum >= 4'd12)
      return 3'(sum - 4'd12);
    else if (sum >= 4'd6)
      return 3'(sum - 4'd6);
    return sum[2:0];
  endfunction

  // STAGE CHOICES
  // The parity of each chosen interval equals the parity of its stage's residue, because
  // below_top keeps the parity of 3p + 4 - r. Every stage's choice therefore needs only its own
  // residue and the parity of the residue before it.
  logic [1:0] region;
  logic [2:0] residue0, residue1, residue2, residue3;
  logic [2:0] below0, below1, below2, below3;

  assign region   = 2'(word[0]) + 2'(word[1]) + 2'(word[2]);
  assign residue0 = residue_first({word[3], word[4], word[5]});
  assign residue1 = residue_later({word[6], word[7], word[8]});
  assign residue2 = residue_later({word[9], word[10], word[11]});
  assign residue3 = residue_later({word[12], word[13], word[14]});

  assign below0 = below_top(region[0], residue0);
  assign below1 = below_top(residue0[0], residue1);
  assign below2 = below_top(residue1[0], residue2);
  assign below3 = below_top(residue2[0], residue3);

  // CODE
  // interval0 = 3 region - 2 - below0, and the code floor((interval3 + 2) / 3) + 40 unrolls to
  // 9 interval0 + 58 - (3 below1 + below2 + floor((below3 + 2) / 3)).
  logic signed [4:0] interval0;
  logic        [4:0] fine;
  logic signed [7:0] level;

  assign interval0 = 5'sd3 * $signed({3'd0, region}) - 5'sd2 - $signed({2'd0, below0});
  assign fine      = 5'd3 * 5'(below1) + 5'(below2) + (below3 == 3'd0 ? 5'd0 : below3 <= 3'd3 ? 5'd1 : 5'd2);
  assign level     = 8'sd9 * 8'(interval0) + 8'sd58 - $signed({3'd0, fine});

  // OVER-RANGE CLAMP
  logic low, high;

  assign low  = interval0 <= -5'sd6 || (interval0 < 5'sd5 && level < 8'sd0);
  assign high = interval0 >= 5'sd5  || (interval0 > -5'sd6 && level > 8'sd80);
  assign ovr  = low || high;
  assign code = low ? 7'd0 : high ? 7'd80 : level[6:0];

endmodule

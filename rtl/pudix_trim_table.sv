// The pump trim picks the code whose current makes the loop gain at the lock voltage meet the design
// constant. The vlo to vhi count difference D is the secant gain across the force span, while the loop
// follows the local gain where it locks, and the two counts place that point against their midpoint. We
// take D' = D + alpha * (T - (c_lo + c_hi) / 2), with T the window's target, as the local gain, and the
// code is the number of code boundaries that D' falls below.

module pudix_trim_table #(
  // D' of a 128-cycle window at which code 0 meets the design loop gain
  parameter int TRIM_TARGET      = 130,
  // alpha in sixteenths, the relative change of the ring gain across the force span
  parameter int SLOPE_SIXTEENTHS = 6
) (
  input  logic [11:0] count_low,
  input  logic [11:0] count_high,
  input  logic [3:0]  gain_log2,
  output logic [2:0]  code
);

  // Pump DN fins at each code, which the UP side copies
  function automatic int fins(input int k);
    case (k)
      0:       return 11;
      1:       return 13;
      2:       return 16;
      3:       return 19;
      4:       return 23;
      5:       return 29;
      6:       return 35;
      default: return 42;
    endcase
  endfunction

  // Codes k and k+1 are equally far from the design gain where D' = 2 * 11 * TRIM_TARGET / (fins(k) +
  // fins(k+1)). Limits are kept in 1/64 count of a 128-cycle window.
  function automatic int limit(input int k);
    int pair;
    pair = fins(k) + fins(k + 1);
    return (2 * 64 * 22 * TRIM_TARGET + pair) / (2 * pair);
  endfunction

  // Local gain in 1/32 count of the window
  logic signed [13:0] difference;
  logic signed [14:0] offset;
  logic signed [20:0] weighted;

  assign difference = $signed({2'b00, count_high}) - $signed({2'b00, count_low});
  assign offset     = $signed({2'b00, 13'd8 << gain_log2}) - $signed({3'b000, count_low}) -
                      $signed({3'b000, count_high});
  assign weighted   = 21'(difference) * 21'sd32 + 21'(offset) * 21'(SLOPE_SIXTEENTHS);

  // The same in 1/64 count of a 128-cycle window (gain_log2 is 4 to 8)
  logic signed [24:0] scaled;

  assign scaled = 25'(weighted) <<< (4'd8 - gain_log2);

  logic [6:0] below;

  for (genvar k = 0; k < 7; k++) begin : g_limit
    localparam logic signed [24:0] LIMIT = 25'(limit(k));
    assign below[k] = scaled < LIMIT;
  end

  always_comb begin
    code = 3'd0;
    for (int k = 0; k < 7; k++)
      code = code + 3'(below[k]);
  end

endmodule

// Pump trim from the gain count difference

module pudix_trim_table #(
  // Count difference (vhi minus vlo over a 128-cycle window) at which code 0 meets the design loop gain
  parameter int TRIM_TARGET = 130
) (
  input  logic [11:0] difference,
  input  logic [3:0]  gain_log2,
  output logic [2:0]  code
);

  // Code k gives Icp(k) = Icp(0) * 1.21**k, and the design constant is Icp(0) * TRIM_TARGET. For a count
  // difference D, codes k and k+1 are equally far from it where D = 2 * TRIM_TARGET / (2.21 * 1.21**k).
  // The code is the number of these limits that D falls below. Limits are kept in 1/16 count.
  function automatic longint limit(input int k);
    longint scaled;
    scaled = (longint'(TRIM_TARGET) * 3200 * 1024) / 221;
    for (int i = 0; i < k; i++)
      scaled = scaled * 100 / 121;
    return (scaled + 512) >> 10;
  endfunction

  // Difference in 1/16 count of a 128-cycle window (gain_log2 is 4 to 8)
  logic [19:0] scaled;

  assign scaled = {8'd0, difference} << (4'd11 - gain_log2);

  logic [6:0] below;

  for (genvar k = 0; k < 7; k++) begin : g_limit
    localparam logic [19:0] LIMIT = 20'(limit(k));
    assign below[k] = scaled < LIMIT;
  end

  always_comb begin
    code = 3'd0;
    for (int k = 0; k < 7; k++)
      code = code + 3'(below[k]);
  end

endmodule

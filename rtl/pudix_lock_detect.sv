// Lock detector on a running sum of (window count - target), which is the phase gained or lost in FB4
// periods since the sum last started. Before lock the sum and the window tally start again whenever the
// sum leaves -1..1, because the pull-in leaves a lasting offset of a few periods. Lock is asserted once
// the sum has held within -1..1 for LOCK_WINDOWS windows. The sum then starts again from zero, because
// the tail of the pull-in can leave it at +-1 while the phase still creeps. From then on the phase is
// checked at every REF cycle, not only at the window's end: the count so far in the window is held
// against four FB4 periods a cycle, and a phase of +-2 periods, or a REF stall, is a loss of lock. A ring
// that stops for a reference cycle loses four FB4 periods, and the loop wins them back within about ten
// cycles, so a check at the window's end alone would see that slip only when it fell in those cycles.

module pudix_lock_detect #(
  // Three windows of 32 cycles hold the frequency within 1 FB4 period in 384 (0.26%). A fourth cost the
  // cold start 128 ns at 250 MHz, which the 3 us lock time could not spare.
  parameter int LOCK_WINDOWS = 3
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic               window_done,
  input  logic        [11:0] count,        // FB4 periods counted so far in the window
  input  logic        [11:0] target,       // four for each REF cycle so far in the window
  input  logic               ref_stalled,
  output logic               lock,
  output logic               lost,
  output logic signed [12:0] sum,
  output logic        [2:0]  good
);

  logic signed [13:0] next;
  logic               in_range;

  assign next     = sum + $signed({2'b00, count}) - $signed({2'b00, target});
  assign in_range = next >= -14'sd1 && next <= 14'sd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock <= 1'b0;
      lost <= 1'b0;
      sum  <= '0;
      good <= '0;
    end else begin
      lost <= 1'b0;
      if (clear) begin
        lock <= 1'b0;
        sum  <= '0;
        good <= '0;
      end else if (lock && (ref_stalled || !in_range)) begin
        lock <= 1'b0;
        lost <= 1'b1;
        sum  <= '0;
        good <= '0;
      end else if (window_done) begin
        if (lock) begin
          sum <= next[12:0];
        end else if (in_range) begin
          sum  <= next[12:0];
          good <= good + 1'b1;
          if (good == 3'(LOCK_WINDOWS - 1)) begin
            lock <= 1'b1;
            sum  <= '0;
          end
        end else begin
          sum  <= '0;
          good <= '0;
        end
      end
    end

endmodule

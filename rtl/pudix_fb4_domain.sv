// The FB4 domain holds a free-running edge counter with its Gray copy, the REF watchdog and the lock
// output flop. The counter is never cleared, so each window count is the difference of two REF-side
// samples and no edge is lost between windows. The watchdog follows a synchronised REF/2 toggle, which is
// also echoed back to show that FB4 runs. When the toggle stops for STALL_CYCLES cycles, lock is dropped
// and held low until the REF-domain lock flag has been cleared.

module pudix_fb4_domain #(
  parameter int WIDTH        = 12,
  parameter int STALL_CYCLES = 16
) (
  input  logic             fb4,
  input  logic             rst_n,
  input  logic             ref_half,
  input  logic             lock_ref,
  output logic [WIDTH-1:0] gray,
  output logic             ref_half_echo,
  output logic             stalled,
  output logic             lock
);

  logic rst_fb4_n;

  pudix_reset_sync reset_sync (
    .clk       (fb4),
    .rst_n     (rst_n),
    .rst_sync_n(rst_fb4_n)
  );

  // Edge counter and Gray copy
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  assign count_next = count + 1'b1;

  always_ff @(posedge fb4 or negedge rst_fb4_n)
    if (!rst_fb4_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end

  // REF watchdog
  localparam int QUIET_WIDTH = $clog2(STALL_CYCLES + 1);

  logic                   ref_half_sync;
  logic                   ref_half_last;
  logic [QUIET_WIDTH-1:0] quiet;
  logic                   expired;

  pudix_sync ref_half_sync_stage (
    .clk  (fb4),
    .rst_n(rst_fb4_n),
    .d    (ref_half),
    .q    (ref_half_sync)
  );

  assign ref_half_echo = ref_half_sync;
  assign expired       = quiet == QUIET_WIDTH'(STALL_CYCLES);

  always_ff @(posedge fb4 or negedge rst_fb4_n)
    if (!rst_fb4_n) begin
      ref_half_last <= 1'b0;
      quiet         <= '0;
    end else begin
      ref_half_last <= ref_half_sync;
      if (ref_half_sync != ref_half_last)
        quiet <= '0;
      else if (!expired)
        quiet <= quiet + 1'b1;
    end

  // Lock output
  // These flops are cleared asynchronously while the REF-domain lock flag is low (it is itself reset by
  // rst_n), so lock also falls when FB4 has stopped. The flag only rises while REF runs, when expired is
  // low, so at the release only arm[0] sees a 1 on D, and arm[1] resolves it before it reaches lock.
  logic [1:0] arm;

  always_ff @(posedge fb4 or negedge lock_ref)
    if (!lock_ref) begin
      arm     <= 2'b00;
      stalled <= 1'b0;
      lock    <= 1'b0;
    end else begin
      arm     <= {arm[0], 1'b1};
      stalled <= stalled | expired;
      lock    <= arm[1] & !stalled & !expired;
    end

endmodule

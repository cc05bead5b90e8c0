// REF-side view of the FB4 domain: the counter in binary, FB4 activity and a REF stall

module pudix_fb4_sample #(
  parameter int WIDTH        = 12,
  parameter int QUIET_CYCLES = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  input  logic             ref_half_echo,
  input  logic             stalled,
  output logic             ref_half,
  output logic [WIDTH-1:0] count,
  output logic             fb4_alive,
  output logic             ref_stalled
);

  // REF/2 toggle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      ref_half <= 1'b0;
    else
      ref_half <= !ref_half;

  // Counter copy
  logic [WIDTH-1:0] gray_sync;

  pudix_sync #(.WIDTH(WIDTH)) gray_stage (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (gray),
    .q    (gray_sync)
  );

  always_comb
    for (int i = 0; i < WIDTH; i++)
      count[i] = ^(gray_sync >> i);

  // FB4 activity from the echo
  localparam int QUIET_WIDTH = $clog2(QUIET_CYCLES + 1);

  logic                   echo_sync;
  logic                   echo_last;
  logic [QUIET_WIDTH-1:0] quiet;

  pudix_sync echo_stage (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (ref_half_echo),
    .q    (echo_sync)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      echo_last <= 1'b0;
      quiet     <= QUIET_WIDTH'(QUIET_CYCLES);
    end else begin
      echo_last <= echo_sync;
      if (echo_sync != echo_last)
        quiet <= '0;
      else if (fb4_alive)
        quiet <= quiet + 1'b1;
    end

  assign fb4_alive = quiet != QUIET_WIDTH'(QUIET_CYCLES);

  // REF stall seen by the watchdog
  pudix_sync stall_stage (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (stalled),
    .q    (ref_stalled)
  );

endmodule

// The REF domain of the controller holds the sequencer, the lock detector and the register block, and
// the FB4 domain holds only the edge counter, the REF watchdog and the lock output flop. The domains meet
// through a Gray-coded counter copy, a REF/2 toggle and its echo, and the stall flag, each synchronised
// by two flops on the receiving side, while the REF-domain lock flag clears the FB4 lock flops directly.

module pudix_ctrl #(
  parameter int TRIM_TARGET = 130
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb4,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic [3:0]  band,
  output logic [2:0]  trim,
  output logic        cp_en,
  output logic        force_en,
  output logic [1:0]  vsel,
  output logic        pon,
  output logic        lock,
  output logic        irq
);

  logic rst_ref_n;

  pudix_reset_sync reset_sync (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .rst_sync_n(rst_ref_n)
  );

  // Clock-domain crossing
  logic [11:0] gray;
  logic        ref_half;
  logic        ref_half_echo;
  logic        stalled;
  logic        lock_ref;
  logic [11:0] fb4_count;
  logic        fb4_alive;
  logic        ref_stalled;

  pudix_fb4_domain fb4_domain (
    .fb4          (fb4),
    .rst_n        (rst_n),
    .ref_half     (ref_half),
    .lock_ref     (lock_ref),
    .gray         (gray),
    .ref_half_echo(ref_half_echo),
    .stalled      (stalled),
    .lock         (lock)
  );

  pudix_fb4_sample fb4_sample (
    .clk          (ref_clk),
    .rst_n        (rst_ref_n),
    .gray         (gray),
    .ref_half_echo(ref_half_echo),
    .stalled      (stalled),
    .ref_half     (ref_half),
    .count        (fb4_count),
    .fb4_alive    (fb4_alive),
    .ref_stalled  (ref_stalled)
  );

  // Registers
  logic        enable;
  logic        auto_recover;
  logic        manual;
  logic [3:0]  band_manual;
  logic [2:0]  trim_manual;
  logic [3:0]  search_log2;
  logic [3:0]  gain_log2;
  logic [3:0]  lock_log2;
  logic [3:0]  settle_cycles;
  logic [3:0]  state_code;
  logic        cal_fail;
  logic        lost_event;
  logic        timeout_event;
  logic [11:0] last_count;
  logic [11:0] gain;
  logic [3:0]  sum;
  logic [2:0]  good;

  pudix_apb registers (
    .clk          (ref_clk),
    .rst_n        (rst_ref_n),
    .psel         (psel),
    .penable      (penable),
    .pwrite       (pwrite),
    .paddr        (paddr),
    .pwdata       (pwdata),
    .prdata       (prdata),
    .pready       (pready),
    .pslverr      (pslverr),
    .enable       (enable),
    .auto_recover (auto_recover),
    .manual       (manual),
    .band_manual  (band_manual),
    .trim_manual  (trim_manual),
    .search_log2  (search_log2),
    .gain_log2    (gain_log2),
    .lock_log2    (lock_log2),
    .settle_cycles(settle_cycles),
    .band         (band),
    .trim         (trim),
    .lock         (lock_ref),
    .cal_fail     (cal_fail),
    .state_code   (state_code),
    .sum          (sum),
    .good         (good),
    .last_count   (last_count),
    .gain         (gain),
    .lost_event   (lost_event),
    .timeout_event(timeout_event),
    .irq          (irq)
  );

  // Sequencer
  pudix_sequencer #(.TRIM_TARGET(TRIM_TARGET)) sequencer (
    .clk          (ref_clk),
    .rst_n        (rst_ref_n),
    .enable       (enable),
    .auto_recover (auto_recover),
    .manual       (manual),
    .band_manual  (band_manual),
    .trim_manual  (trim_manual),
    .search_log2  (search_log2),
    .gain_log2    (gain_log2),
    .lock_log2    (lock_log2),
    .settle_cycles(settle_cycles),
    .fb4_count    (fb4_count),
    .fb4_alive    (fb4_alive),
    .ref_stalled  (ref_stalled),
    .band         (band),
    .trim         (trim),
    .cp_en        (cp_en),
    .force_en     (force_en),
    .vsel         (vsel),
    .pon          (pon),
    .state_code   (state_code),
    .lock_ref     (lock_ref),
    .cal_fail     (cal_fail),
    .lost_event   (lost_event),
    .timeout_event(timeout_event),
    .last_count   (last_count),
    .gain         (gain),
    .sum_view     (sum),
    .good_view    (good)
  );

endmodule

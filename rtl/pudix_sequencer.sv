// The sequencer settles the bias, searches the band, measures the gain to pick the pump trim, and then
// closes the loop under the lock detector. Each count is the difference of two samples of the
// free-running FB4 counter taken a window apart while the outputs hold still. The search keeps the
// slowest band whose vmid count reaches the target, or the next slower band if its count is nearer,
// and the vlo and vhi counts of that band must bracket the target. The trim comes from their difference,
// corrected to the gain where the two counts place the lock voltage.

module pudix_sequencer #(
  // 320 ns at 275 MHz, which the V2I's mirror gate filter needs at ss to bring the ring current within
  // 0.1% through its bypass before pon rises
  parameter int BIAS_CYCLES     = 88,
  parameter int TRIM_TARGET     = 130,
  parameter int ACQUIRE_WINDOWS = 24
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        enable,
  input  logic        auto_recover,
  input  logic        manual,
  input  logic [3:0]  band_manual,
  input  logic [2:0]  trim_manual,
  input  logic [3:0]  search_log2,
  input  logic [3:0]  gain_log2,
  input  logic [3:0]  lock_log2,
  input  logic [3:0]  settle_cycles,

  input  logic [11:0] fb4_count,
  input  logic        fb4_alive,
  input  logic        ref_stalled,

  output logic [3:0]  band,
  output logic [2:0]  trim,
  output logic        cp_en,
  output logic        force_en,
  output logic [1:0]  vsel,
  output logic        pon,

  output logic [3:0]  state_code,
  output logic        lock_ref,
  output logic        cal_fail,
  output logic        lost_event,
  output logic        timeout_event,
  output logic [11:0] last_count,
  output logic [11:0] gain,
  output logic [3:0]  sum_view,
  output logic [2:0]  good_view
);

  typedef enum logic [3:0] {
    OFF       = 4'd0,
    BIAS      = 4'd1,
    SEARCH    = 4'd2,
    GAIN_LOW  = 4'd3,
    GAIN_HIGH = 4'd4,
    RELEASE   = 4'd5,
    TRACK     = 4'd6,
    LOCKED    = 4'd7,
    FAIL      = 4'd8
  } state_t;

  typedef enum logic [1:0] {
    SETTLE = 2'd0,
    WINDOW = 2'd1,
    AWAIT  = 2'd2
  } phase_t;

  localparam logic [1:0] VMID = 2'b00;
  localparam logic [1:0] VLO  = 2'b01;
  localparam logic [1:0] VHI  = 2'b10;

  // The output register and the two-flop Gray synchroniser put the sampled count three cycles behind the
  // outputs, so each window is sampled three cycles late to keep the full settling time ahead of it.
  localparam int LAG          = 3;
  localparam int AWAIT_CYCLES = 8;

  state_t      state;
  phase_t      phase;
  logic [8:0]  timer;
  logic [11:0] mark;
  logic [11:0] held;

  logic [1:0]  bit_index;
  logic        extra;
  logic [3:0]  trial;
  logic [3:0]  result;
  logic [11:0] kept_count;
  logic [11:0] next_count;
  logic        have_kept;
  logic        have_next;

  logic [3:0]  band_cal;
  logic [2:0]  trim_cal;
  logic [11:0] count_low;
  logic        acquiring;
  logic [4:0]  tries;

  // Window lengths and targets
  logic [8:0]  search_cycles, gain_cycles, lock_cycles, window_cycles;
  logic [11:0] search_target, gain_target;
  logic [4:0]  settle_end;

  assign search_cycles = 9'd1 << search_log2;
  assign gain_cycles   = 9'd1 << gain_log2;
  assign lock_cycles   = 9'd1 << lock_log2;
  assign search_target = {1'b0, search_cycles, 2'b00};
  assign gain_target   = {1'b0, gain_cycles, 2'b00};
  assign window_cycles = state == SEARCH ? search_cycles : gain_cycles;
  assign settle_end    = {1'b0, settle_cycles} + 5'(LAG);

  // Calibration count
  logic [11:0] raw;
  logic        count_done;
  logic [11:0] count_value;
  logic        count_missed;
  logic        measuring;

  assign raw       = fb4_count - mark;
  assign measuring = state == SEARCH || state == GAIN_LOW || state == GAIN_HIGH;

  always_comb begin
    count_done   = 1'b0;
    count_value  = raw;
    count_missed = 1'b0;
    if (measuring)
      case (phase)
        WINDOW:
          count_done = timer >= window_cycles - 9'd1 && fb4_alive;
        AWAIT:
          if (fb4_alive) begin
            count_done  = 1'b1;
            count_value = held;
          end else if (timer == 9'(AWAIT_CYCLES - 1)) begin
            count_done   = 1'b1;
            count_value  = '0;
            count_missed = 1'b1;
          end
        default: ;
      endcase
  end

  // Band search step
  function automatic logic [11:0] distance(input logic [11:0] count, input logic [11:0] target);
    return count >= target ? count - target : target - count;
  endfunction

  logic        passed;
  logic [3:0]  result_new;
  logic [11:0] kept_new, next_new;
  logic        have_kept_new, have_next_new;
  logic [3:0]  chosen;

  always_comb begin
    passed        = count_value >= search_target;
    result_new    = result;
    kept_new      = kept_count;
    next_new      = next_count;
    have_kept_new = have_kept;
    have_next_new = have_next;
    if (extra || passed) begin
      result_new    = trial;
      kept_new      = count_value;
      have_kept_new = 1'b1;
    end else begin
      next_new      = count_value;
      have_next_new = 1'b1;
    end
    // The last trial that failed is always the band after the result, so its count is already here.
    if (have_next_new && distance(next_new, search_target) < distance(kept_new, search_target))
      chosen = result_new + 4'd1;
    else
      chosen = result_new;
  end

  // Gain and trim
  logic        bracketed;
  logic [11:0] difference;
  logic [2:0]  trim_code;

  assign bracketed  = count_low <= gain_target && count_value >= gain_target;
  assign difference = count_value >= count_low ? count_value - count_low : 12'd0;

  pudix_trim_table #(.TRIM_TARGET(TRIM_TARGET)) trim_table (
    .count_low (count_low),
    .count_high(count_value),
    .gain_log2 (gain_log2),
    .code      (trim_code)
  );

  // Lock detector windows
  logic        closed;
  logic        window_done;
  logic [11:0] window_count;
  logic        lock_lost;
  logic signed [12:0] sum;

  logic [11:0] window_target;

  assign closed        = state == TRACK || state == LOCKED;
  assign window_done   = closed && timer >= lock_cycles - 9'd1;
  assign window_count  = fb4_alive ? raw : 12'd0;
  assign window_target = {1'b0, timer + 9'd1, 2'b00};

  pudix_lock_detect lock_detect (
    .clk        (clk),
    .rst_n      (rst_n),
    .clear      (!closed),
    .window_done(window_done),
    .count      (window_count),
    .target     (window_target),
    .ref_stalled(ref_stalled),
    .lock       (lock_ref),
    .lost       (lock_lost),
    .sum        (sum),
    .good       (good_view)
  );

  assign sum_view   = sum[3:0];
  assign lost_event = lock_lost;

  // Output codes
  logic [3:0] band_next;
  logic [2:0] trim_next;
  logic [1:0] vsel_next;

  always_comb begin
    if (manual)
      band_next = band_manual;
    else if (state == SEARCH || state == BIAS)
      band_next = trial;
    else
      band_next = band_cal;
    trim_next = manual ? trim_manual : trim_cal;

    case (state)
      GAIN_LOW:  vsel_next = VLO;
      GAIN_HIGH: vsel_next = VHI;
      default:   vsel_next = VMID;
    endcase
  end

  // Sequence
  logic search_start;
  logic retune;

  assign search_start = !manual && (state == BIAS && timer == 9'(BIAS_CYCLES - 1) ||
                                    state == LOCKED && lock_lost && auto_recover);
  assign retune       = closed && !search_start && (band_next != band || trim_next != trim);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= OFF;
      phase         <= SETTLE;
      timer         <= '0;
      mark          <= '0;
      held          <= '0;
      bit_index     <= 2'd3;
      extra         <= 1'b0;
      trial         <= 4'd8;
      result        <= '0;
      kept_count    <= '0;
      next_count    <= '0;
      have_kept     <= 1'b0;
      have_next     <= 1'b0;
      band_cal      <= 4'd8;
      trim_cal      <= 3'd4;
      count_low     <= '0;
      acquiring     <= 1'b0;
      tries         <= '0;
      gain          <= '0;
      last_count    <= '0;
      timeout_event <= 1'b0;
    end else begin
      timer         <= timer + 9'd1;
      timeout_event <= 1'b0;

      // Count phases
      if (measuring)
        case (phase)
          SETTLE:
            if (timer == 9'(settle_end - 5'd1)) begin
              phase <= WINDOW;
              timer <= '0;
              mark  <= fb4_count;
            end
          WINDOW:
            if (timer >= window_cycles - 9'd1 && !fb4_alive) begin
              phase <= AWAIT;
              timer <= '0;
              held  <= raw;
            end
          default: ;
        endcase

      if (count_done) begin
        phase         <= SETTLE;
        timer         <= '0;
        last_count    <= count_value;
        timeout_event <= count_missed;
      end

      // Lock windows. A loss of lock between window ends starts a new window, so that the tally
      // towards lock counts from the cycle at which the sum started again.
      if (lock_lost) begin
        timer <= '0;
        mark  <= fb4_count;
      end
      if (window_done) begin
        timer         <= '0;
        mark          <= fb4_count;
        last_count    <= window_count;
        timeout_event <= !fb4_alive;
        if (state == TRACK && acquiring && !manual)
          tries <= tries + 5'd1;
      end

      case (state)
        OFF:
          if (enable) begin
            state <= BIAS;
            timer <= '0;
            trial <= 4'd8;
          end

        BIAS:
          if (timer == 9'(BIAS_CYCLES - 1)) begin
            timer <= '0;
            if (manual)
              state <= RELEASE;
            else
              state <= SEARCH;
          end

        SEARCH:
          if (count_done) begin
            result     <= result_new;
            kept_count <= kept_new;
            next_count <= next_new;
            have_kept  <= have_kept_new;
            have_next  <= have_next_new;
            if (!extra && bit_index != 2'd0) begin
              bit_index <= bit_index - 2'd1;
              trial     <= result_new | (4'd1 << (bit_index - 2'd1));
            end else if (!extra && !have_kept_new) begin
              // No trial reached the target, so band 0 has not been counted yet
              extra <= 1'b1;
              trial <= 4'd0;
            end else begin
              band_cal <= chosen;
              state    <= GAIN_LOW;
            end
          end

        GAIN_LOW:
          if (count_done) begin
            count_low <= count_value;
            state     <= GAIN_HIGH;
          end

        GAIN_HIGH:
          if (count_done) begin
            gain <= difference;
            if (bracketed) begin
              trim_cal <= trim_code;
              state    <= RELEASE;
            end else begin
              state <= FAIL;
            end
          end

        RELEASE:
          if (timer == {5'd0, settle_cycles} - 9'd1) begin
            state     <= TRACK;
            timer     <= '0;
            mark      <= fb4_count;
            acquiring <= 1'b1;
            tries     <= '0;
          end

        TRACK:
          if (lock_ref) begin
            state     <= LOCKED;
            acquiring <= 1'b0;
          end else if (acquiring && !manual && tries == 5'(ACQUIRE_WINDOWS)) begin
            state <= FAIL;
          end

        LOCKED:
          if (lock_lost) begin
            if (!auto_recover) begin
              state <= TRACK;
            end else if (manual) begin
              state <= RELEASE;
              timer <= '0;
            end else begin
              state <= SEARCH;
              timer <= '0;
            end
          end

        default: ;
      endcase

      if (search_start) begin
        phase     <= SETTLE;
        bit_index <= 2'd3;
        extra     <= 1'b0;
        trial     <= 4'd8;
        result    <= '0;
        have_kept <= 1'b0;
        have_next <= 1'b0;
      end

      // Manual mode cuts a calibration short
      if (manual && measuring) begin
        state <= RELEASE;
        timer <= '0;
      end

      // A new band or trim on a closed loop (a manual write, or manual mode set or cleared) restarts
      // the loop from the force, as after a calibration, so that lock falls while the loop pulls in
      if (retune) begin
        state <= RELEASE;
        timer <= '0;
      end

      if (!enable)
        state <= OFF;
    end

  // Outputs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band     <= 4'd8;
      trim     <= 3'd4;
      cp_en    <= 1'b0;
      force_en <= 1'b1;
      vsel     <= VMID;
      pon      <= 1'b0;
    end else begin
      band     <= band_next;
      trim     <= trim_next;
      cp_en    <= closed;
      force_en <= !closed;
      vsel     <= vsel_next;
      pon      <= state != OFF && state != BIAS;
    end

  assign state_code = state;
  assign cal_fail   = state == FAIL;

endmodule

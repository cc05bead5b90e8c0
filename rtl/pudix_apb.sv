// APB3 register block, clocked by REF, with wait states only while its reset is asserted

module pudix_apb (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        enable,
  output logic        auto_recover,
  output logic        manual,
  output logic [3:0]  band_manual,
  output logic [2:0]  trim_manual,
  output logic [3:0]  search_log2,
  output logic [3:0]  gain_log2,
  output logic [3:0]  lock_log2,
  output logic [3:0]  settle_cycles,

  input  logic [3:0]  band,
  input  logic [2:0]  trim,
  input  logic        lock,
  input  logic        cal_fail,
  input  logic [3:0]  state_code,
  input  logic [3:0]  sum,
  input  logic [2:0]  good,
  input  logic [11:0] last_count,
  input  logic [11:0] gain,
  input  logic        lost_event,
  input  logic        timeout_event,

  output logic        irq
);

  localparam logic [3:0] CTRL   = 4'd0;
  localparam logic [3:0] BAND   = 4'd1;
  localparam logic [3:0] TRIM   = 4'd2;
  localparam logic [3:0] STATUS = 4'd3;
  localparam logic [3:0] COUNT  = 4'd4;
  localparam logic [3:0] GAIN   = 4'd5;
  localparam logic [3:0] WINDOW = 4'd6;

  // Window lengths are log2 of reference cycles, kept to 16..256 cycles
  function automatic logic [3:0] window_log2(input logic [3:0] value);
    if (value < 4'd4)
      return 4'd4;
    else if (value > 4'd8)
      return 4'd8;
    else
      return value;
  endfunction

  logic known;
  logic access;
  logic write;

  assign known   = paddr <= WINDOW;
  assign access  = psel && penable;
  assign write   = access && pwrite && known;
  // Wait states while the synchronised reset is still asserted, so that an early write is held, not dropped
  assign pready  = rst_n;
  assign pslverr = access && !known;

  logic irq_enable;
  logic irq_enable_next;
  logic lost;
  logic lost_next;
  logic timeout;

  // Sticky flags, a new event wins over a clear
  assign lost_next = lost_event || lost && !(write && paddr == STATUS && pwdata[1]);

  // The interrupt is computed from the next flag and enable, so that it falls on the edge of the write
  // that clears either of them
  assign irq_enable_next = write && paddr == CTRL ? pwdata[3] : irq_enable;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b1;
      auto_recover  <= 1'b1;
      manual        <= 1'b0;
      band_manual   <= 4'd8;
      trim_manual   <= 3'd4;
      search_log2   <= 4'd5;
      gain_log2     <= 4'd7;
      lock_log2     <= 4'd5;
      settle_cycles <= 4'd8;
      irq_enable    <= 1'b0;
      lost          <= 1'b0;
      timeout       <= 1'b0;
      irq           <= 1'b0;
    end else begin
      if (write)
        case (paddr)
          CTRL: begin
            enable       <= pwdata[0];
            auto_recover <= pwdata[1];
            manual       <= pwdata[2];
          end
          BAND: band_manual <= pwdata[3:0];
          TRIM: trim_manual <= pwdata[2:0];
          WINDOW: begin
            search_log2   <= window_log2(pwdata[3:0]);
            gain_log2     <= window_log2(pwdata[7:4]);
            lock_log2     <= window_log2(pwdata[11:8]);
            settle_cycles <= pwdata[15:12] == 4'd0 ? 4'd1 : pwdata[15:12];
          end
          default: ;
        endcase

      irq_enable <= irq_enable_next;
      lost       <= lost_next;

      if (timeout_event)
        timeout <= 1'b1;
      else if (write && paddr == STATUS && pwdata[3])
        timeout <= 1'b0;

      irq <= irq_enable_next && (lost_next || cal_fail);
    end

  always_comb begin
    prdata = '0;
    if (psel)
      case (paddr)
        CTRL:    prdata = {12'd0, irq_enable, manual, auto_recover, enable};
        BAND:    prdata = {12'd0, band};
        TRIM:    prdata = {13'd0, trim};
        STATUS:  prdata = {1'b0, good, sum, state_code, timeout, cal_fail, lost | lost_event, lock};
        COUNT:   prdata = {4'd0, last_count};
        GAIN:    prdata = {4'd0, gain};
        WINDOW:  prdata = {settle_cycles, lock_log2, gain_log2, search_log2};
        default: prdata = '0;
      endcase
  end

endmodule

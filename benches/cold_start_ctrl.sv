// The controller inside ngspice's d_cosim for the cold start on transistors. d_cosim takes one input and
// one output vector, listed most significant bit first on the instance line, so the pins are packed here.
// Each count window, code change and state change is written to cold_start_ctrl.log with its time in fs.

`timescale 1ps/1fs

module pudix_cold_start_ctrl (
  input  logic [2:0]  pins_in,
  output logic [12:0] pins_out
);

  logic        ref_clk, rst_n, fb4;
  logic [3:0]  band;
  logic [2:0]  trim;
  logic        cp_en, force_en, pon, lock, irq;
  logic [1:0]  vsel;
  logic [15:0] prdata;
  logic        pready, pslverr;

  assign {ref_clk, rst_n, fb4} = pins_in;
  assign pins_out = {band, trim, cp_en, force_en, vsel, pon, lock};

  // The bus is idle, so the registers keep their reset values and a cold start follows reset
  pudix_ctrl ctrl (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .fb4     (fb4),
    .psel    (1'b0),
    .penable (1'b0),
    .pwrite  (1'b0),
    .paddr   (4'd0),
    .pwdata  (16'd0),
    .prdata  (prdata),
    .pready  (pready),
    .pslverr (pslverr),
    .band    (band),
    .trim    (trim),
    .cp_en   (cp_en),
    .force_en(force_en),
    .vsel    (vsel),
    .pon     (pon),
    .lock    (lock),
    .irq     (irq)
  );

  // Record
  integer log;

  initial begin
    $timeformat(-15, 0, "", 0);
    log = $fopen("cold_start_ctrl.log", "w");
    $fdisplay(log, "# time_fs kind state band trim cp_en force vsel pon lock count");
  end

  task automatic note(input string kind, input logic [11:0] count);
    $fdisplay(log, "%0t %s %0d %0d %0d %0d %0d %0d %0d %0d %0d", $realtime, kind, ctrl.sequencer.state_code,
              band, trim, cp_en, force_en, vsel, pon, lock, count);
    $fflush(log);
  endtask

  always @(posedge ref_clk)
    if (ctrl.sequencer.count_done)
      note("count", ctrl.sequencer.count_value);

  always @(ctrl.sequencer.state_code or band or trim or cp_en or force_en or vsel or pon or lock)
    note("change", 12'd0);

endmodule

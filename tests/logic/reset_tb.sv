// Reset test: every controller output must be 0 or 1 during and after reset, with FB4 held static

`timescale 1ns / 1ps

module reset_tb;

  localparam int OUTPUTS = 11;

  logic        ref_clk = 1'b0;
  logic        rst_n   = 1'b1;
  logic        fb4     = 1'b0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [3:0]  paddr   = 4'd0;
  logic [15:0] pwdata  = 16'd0;

  logic [15:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [3:0]  band;
  logic [2:0]  trim;
  logic        cp_en;
  logic        force_en;
  logic [1:0]  vsel;
  logic        pon;
  logic        lock;
  logic        irq;

  pudix_ctrl dut (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .fb4     (fb4),
    .psel    (psel),
    .penable (penable),
    .pwrite  (pwrite),
    .paddr   (paddr),
    .pwdata  (pwdata),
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

  // 250 MHz reference
  always #2 ref_clk = !ref_clk;

  logic [OUTPUTS-1:0] unknown = '0;

  task automatic check(input string when);
    logic [OUTPUTS-1:0] now;
    now = {$isunknown(prdata), $isunknown(pready), $isunknown(pslverr), $isunknown(band),
           $isunknown(trim), $isunknown(cp_en), $isunknown(force_en), $isunknown(vsel),
           $isunknown(pon), $isunknown(lock), $isunknown(irq)};
    if (now != '0)
      $display("reset_test %s: unknown %b (prdata pready pslverr band trim cp_en force_en vsel pon lock irq)",
               when, now);
    unknown = unknown | now;
  endtask

  // Register read, checked in its access phase
  task automatic read(input logic [3:0] address);
    psel  = 1'b1;
    paddr = address;
    @(posedge ref_clk);
    #1 penable = 1'b1;
    #1 check($sformatf("reading register %0d", address));
    @(posedge ref_clk);
    #1 psel = 1'b0;
    penable = 1'b0;
  endtask

  // The reset falls after time 0, so every asynchronous reset sees its edge. The run then goes on
  // through the first band counts and reads every register, so that an unknown left in the state can
  // show on the codes or on prdata.
  initial begin
    #1 rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #1 check("in reset");
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 400; cycle += 8) begin
      repeat (8) @(posedge ref_clk);
      #1 check($sformatf("%0d cycles after reset", cycle + 8));
      read(4'((cycle / 8) % 7));
    end
    $display("reset_test unknown_outputs=%0d checked=%0d", $countones(unknown), OUTPUTS);
    $finish;
  end

endmodule

// Gate-level run of the routed controller up to lock and through a window in lock, dumped for its power
`timescale 1ps/1fs

module pudix_power_tb;

  parameter real    REF_PS       = 3636.3636;
  parameter integer RESET_CYCLES = 8;
  parameter integer LOCK_LIMIT   = 2000;
  parameter integer HOLD_CYCLES  = 64;
  parameter integer DUMP_CYCLES  = 1024;

  // Ring stand-in for the calibration. A higher band code slows the ring, and the low and high level
  // selects move it by VSEL_STEP, so the search settles on band 7 and the gain counts bracket the target.
  parameter real BAND_STEP   = 0.05;
  parameter real BAND_CENTRE = 7.4;
  parameter real VSEL_STEP   = 0.08;

  reg         ref_clk = 1'b0;
  reg         rst_n   = 1'b0;
  reg         fb4     = 1'b0;
  reg         psel    = 1'b0;
  reg         penable = 1'b0;
  reg         pwrite  = 1'b0;
  reg  [3:0]  paddr   = 4'd0;
  reg  [15:0] pwdata  = 16'd0;
  wire [15:0] prdata;
  wire        pready, pslverr;
  wire [3:0]  band;
  wire [2:0]  trim;
  wire        cp_en, force_en, pon, lock, irq;
  wire [1:0]  vsel;

  pudix_ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb4(fb4),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .band(band), .trim(trim), .cp_en(cp_en), .force_en(force_en), .vsel(vsel), .pon(pon),
    .lock(lock), .irq(irq)
  );

  always #(REF_PS / 2) ref_clk = ~ref_clk;

  // FB4
  // With the loop open the ring runs free at the stand-in's frequency. Once the loop is closed FB4 is
  // locked at four times REF, its edges a sixteenth of a REF period after REF's own so that neither
  // domain samples on the other's edge.
  wire closed = cp_en === 1'b1 && force_en === 1'b0;
  real ratio = 1.0;

  always @* begin
    ratio = 1.0;
    if (^band !== 1'bx)
      ratio = 1.0 - BAND_STEP * (band - BAND_CENTRE);
    if (vsel === 2'b01)
      ratio = ratio - VSEL_STEP;
    else if (vsel === 2'b10)
      ratio = ratio + VSEL_STEP;
  end

  always begin
    if (closed) begin
      @(posedge ref_clk);
      fb4 = 1'b0;
      #(REF_PS / 16);
      repeat (7) begin
        fb4 = ~fb4;
        #(REF_PS / 8);
      end
      fb4 = ~fb4;
    end else begin
      #(REF_PS / 8 / ratio) fb4 = ~fb4;
    end
  end

  // Sequence
  reg [8*1024-1:0] vcd, sdf;
  integer cycles;
  real start;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd) || !$value$plusargs("sdf=%s", sdf)) begin
      $display("pudix power: the run needs +vcd= and +sdf= files");
      $fatal(1);
    end
    $sdf_annotate(sdf, dut);

    repeat (RESET_CYCLES) @(posedge ref_clk);
    @(negedge ref_clk) rst_n = 1'b1;

    cycles = 0;
    while (lock !== 1'b1 && cycles < LOCK_LIMIT) begin
      @(posedge ref_clk);
      cycles = cycles + 1;
    end
    if (lock !== 1'b1) begin
      $display("pudix power: no lock within %0d REF cycles of the reset release (band %b, trim %b)",
               LOCK_LIMIT, band, trim);
      $fatal(1);
    end
    $display("pudix power: lock %0d REF cycles after the reset release, band %0d, trim %0d", cycles, band, trim);

    repeat (HOLD_CYCLES) @(posedge ref_clk);
    $dumpfile(vcd);
    $dumpvars(0, dut);
    start = $realtime;
    repeat (DUMP_CYCLES) begin
      @(posedge ref_clk);
      if (lock !== 1'b1) begin
        $display("pudix power: lock fell at %0t within the dump", $time);
        $fatal(1);
      end
    end
    $display("pudix power: dumped %0d REF cycles in lock from %.3f ps to %.3f ps", DUMP_CYCLES, start, $realtime);
    $finish;
  end

endmodule

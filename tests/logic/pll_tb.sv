// Cold start of the controller on the analog macro's behavioural view, traced as the model's cold start is

`timescale 1ps / 1fs

module pll_tb;

  // REF edges, reset release and the end of the run as the model's cold start places them
  localparam real PERIOD_PS  = 1e12 / `FREF_HZ;
  localparam real RELEASE_PS = 5.5 * PERIOD_PS;
  localparam real STOP_PS    = RELEASE_PS + 6e6;
  localparam real HOLD_PS    = 1.5e6;

  logic        ref_clk = 1'b0;
  logic        rst_n   = 1'b0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [3:0]  paddr   = 4'd0;
  logic [15:0] pwdata  = 16'd0;

  logic [15:0] prdata;
  logic        pready;
  logic        pslverr;
  wire         out;
  logic        lock;
  logic        irq;

  pudix_pll pll (
    .ref_clk(ref_clk),
    .rst_n  (rst_n),
    .psel   (psel),
    .penable(penable),
    .pwrite (pwrite),
    .paddr  (paddr),
    .pwdata (pwdata),
    .prdata (prdata),
    .pready (pready),
    .pslverr(pslverr),
    .out    (out),
    .lock   (lock),
    .irq    (irq)
  );

  integer file;
  integer out_edges = 0;
  reg     tracing = 1'b1;
  real    first_lock = -1.0;

  function real since_release(input real time_ps);
    since_release = (time_ps - RELEASE_PS) * 1e-12;
  endfunction

  // Reference
  initial begin : reference
    integer k;
    real edge_ps;
    file = $fopen(`RESULT, "w");
    k = 0;
    forever begin
      edge_ps = (k + 1) * PERIOD_PS;
      if (tracing && (edge_ps >= STOP_PS || first_lock >= 0.0 && edge_ps >= RELEASE_PS + first_lock + HOLD_PS))
        tracing = 1'b0;
      #(edge_ps - $realtime);
      ref_clk = 1'b1;

      // Outputs of this edge
      #0.002;
      if (tracing) begin
        if (lock === 1'b1 && first_lock < 0.0)
          first_lock = edge_ps - RELEASE_PS;
        $fdisplay(file, "ref %.15e %0d %0d %0d %0d %0d", since_release(edge_ps), pll.cp_en, pll.force_en,
                  pll.band, pll.trim, out_edges);
      end

      #(edge_ps + PERIOD_PS / 2 - $realtime);
      ref_clk = 1'b0;
      if (edge_ps + PERIOD_PS / 2 > RELEASE_PS - 1.0 && edge_ps + PERIOD_PS / 2 < RELEASE_PS + 1.0)
        rst_n = 1'b1;
      k = k + 1;
    end
  end

  always @(posedge out)
    out_edges = out_edges + 1;

  always @(posedge pll.div)
    if (tracing)
      $fdisplay(file, "div %.15e", since_release($realtime));

  always @(lock)
    if (tracing && (lock === 1'b0 || lock === 1'b1))
      $fdisplay(file, "lock %.15e %0d", since_release($realtime), lock);

  // Registers read over APB once the trace has ended
  task read_register(input [3:0] address, output [15:0] data);
    begin
      @(negedge ref_clk);
      psel = 1'b1;
      penable = 1'b0;
      pwrite = 1'b0;
      paddr = address;
      @(negedge ref_clk);
      penable = 1'b1;
      #1;
      data = pready === 1'b1 && pslverr === 1'b0 ? prdata : 16'hxxxx;
      @(negedge ref_clk);
      psel = 1'b0;
      penable = 1'b0;
    end
  endtask

  initial begin : registers
    reg [15:0] band, trim, status;
    wait (!tracing);
    read_register(4'd1, band);
    read_register(4'd2, trim);
    read_register(4'd3, status);
    $fdisplay(file, "band %0d", band);
    $fdisplay(file, "trim %0d", trim);
    $fdisplay(file, "status %0d", status);
    $fdisplay(file, "end");
    $fclose(file);
    $finish;
  end

endmodule

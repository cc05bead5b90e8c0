import random
import re
import shutil
import subprocess

import numpy as np
import pytest

from pudix import cosim, rtl

FAULT = rtl.ROOT / "tests" / "faults" / "lock_sum_no_restart.patch"


# Synthesis

def test_synthesis_has_flops_and_no_latch(tmp_path):
    cells = rtl.synthesize(tmp_path)
    flops = sum(number for name, number in cells.items() if "DFF" in name)
    assert flops > 150
    # The netlist as Yosys read the sources must also come out of reset clean
    assert rtl.reset_test(tmp_path / "netlist", sources=[tmp_path / "netlist.v"]) == 0


def test_latch_is_caught(tmp_path):
    source = tmp_path / "latch.sv"
    source.write_text(
        "module latch (input logic enable, input logic d, output logic q);\n"
        "  always_latch if (enable) q = d;\n"
        "endmodule\n")
    with pytest.raises(rtl.RtlError, match="latch"):
        rtl.synthesize(tmp_path / "run", sources=[source], top="latch")


def test_synthesis_of_missing_source_fails(tmp_path):
    with pytest.raises(rtl.RtlError, match="missing"):
        rtl.synthesize(tmp_path, sources=[tmp_path / "absent.sv"])


# Reset test

def test_outputs_known_after_reset(tmp_path):
    assert rtl.reset_test(tmp_path) == 0


def test_reset_test_counts_unknown_outputs(tmp_path):
    # A stand-in top that leaves band and lock undriven
    stand_in = tmp_path / "stand_in.sv"
    stand_in.write_text(
        "module pudix_ctrl (input logic ref_clk, rst_n, fb4, psel, penable, pwrite,\n"
        "  input logic [3:0] paddr, input logic [15:0] pwdata, output logic [15:0] prdata,\n"
        "  output logic pready, pslverr, output logic [3:0] band, output logic [2:0] trim,\n"
        "  output logic cp_en, force_en, output logic [1:0] vsel, output logic pon, lock, irq);\n"
        "  assign prdata = '0; assign pready = 1'b1; assign pslverr = 1'b0; assign trim = '0;\n"
        "  assign cp_en = 1'b0; assign force_en = 1'b1; assign vsel = '0; assign pon = 1'b0; assign irq = 1'b0;\n"
        "endmodule\n")
    assert rtl.reset_test(tmp_path / "run", sources=[stand_in]) == 2


def test_garbled_testbench_fails(tmp_path):
    testbench = tmp_path / "reset_tb.sv"
    testbench.write_text(rtl.RESET_TB.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(rtl.RtlError):
        rtl.reset_test(tmp_path / "run", testbench=testbench)


def test_missing_testbench_fails(tmp_path):
    with pytest.raises(rtl.RtlError, match="missing"):
        rtl.reset_test(tmp_path, testbench=tmp_path / "absent.sv")


def test_testbench_without_result_fails(tmp_path):
    testbench = tmp_path / "reset_tb.sv"
    text = re.sub(r'\$display\("reset_test unknown_outputs.*\n', "", rtl.RESET_TB.read_text())
    assert text != rtl.RESET_TB.read_text()
    testbench.write_text(text)
    with pytest.raises(rtl.RtlError, match="no single result"):
        rtl.reset_test(tmp_path / "run", testbench=testbench)


# Register block

APB_TB = r"""
`timescale 1ns / 1ps
module apb_tb;
  logic ref_clk = 0, rst_n = 1, fb4 = 0, psel = 0, penable = 0, pwrite = 0;
  logic [3:0] paddr = 0;
  logic [15:0] pwdata = 0;
  logic [15:0] prdata;
  logic pready, pslverr, cp_en, force_en, pon, lock, irq;
  logic [3:0] band;
  logic [2:0] trim;
  logic [1:0] vsel;
  int checks = 0, failures = 0;

  pudix_ctrl dut (.*);

  always #2 ref_clk = !ref_clk;

  task automatic expect_value(input string what, input logic [15:0] got, input logic [15:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("apb_test FAIL %s: %h, expected %h", what, got, want);
    end
  endtask

  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data,
                        input logic error, output logic [15:0] read);
    @(negedge ref_clk);
    psel = 1; penable = 0; pwrite = write; paddr = address; pwdata = data;
    @(negedge ref_clk);
    penable = 1;
    #1;
    for (int waits = 0; !pready && waits < 8; waits++) begin
      @(negedge ref_clk);
      #1;
    end
    read = prdata;
    expect_value($sformatf("pready at %0d", address), pready, 1);
    expect_value($sformatf("pslverr at %0d", address), pslverr, error);
    @(negedge ref_clk);
    psel = 0; penable = 0;
  endtask

  task automatic expect_register(input logic [3:0] address, input logic [15:0] want);
    logic [15:0] read;
    access(0, address, 0, 0, read);
    expect_value($sformatf("register %0d", address), read, want);
  endtask

  task automatic pulse(input int which);
    @(negedge ref_clk);
    if (which == 0) force dut.sequencer.lock_detect.lost = 1'b1; else force dut.sequencer.timeout_event = 1'b1;
    @(negedge ref_clk);
    if (which == 0) release dut.sequencer.lock_detect.lost; else release dut.sequencer.timeout_event;
  endtask

  logic [15:0] read;

  initial begin
    #1 rst_n = 0;
    #10 rst_n = 1;

    // Reset values
    expect_register(0, 16'h0003);
    expect_register(1, 16'h0008);
    expect_register(2, 16'h0004);
    expect_register(6, 16'h8575);

    // Manual codes with the sequencer stopped
    access(1, 0, 16'h0004, 0, read);
    access(1, 1, 16'h0005, 0, read);
    access(1, 2, 16'h0003, 0, read);
    expect_register(0, 16'h0004);
    expect_register(1, 16'h0005);
    expect_register(2, 16'h0003);
    expect_value("band output", band, 4'h5);
    expect_value("trim output", trim, 3'h3);
    expect_register(3, 16'h0000);

    // Unknown addresses answer an error and change nothing
    for (int address = 7; address < 16; address++) begin
      access(1, address, 16'hffff, 1, read);
      access(0, address, 0, 1, read);
      expect_value("unknown read", read, 16'h0000);
    end
    expect_register(0, 16'h0004);
    expect_register(1, 16'h0005);
    expect_register(2, 16'h0003);
    expect_register(3, 16'h0000);
    expect_register(6, 16'h8575);

    // Window fields are clamped
    access(1, 6, 16'h1f93, 0, read);
    expect_register(6, 16'h1884);
    access(1, 6, 16'h0000, 0, read);
    expect_register(6, 16'h1444);
    access(1, 6, 16'h8575, 0, read);

    // Sticky flags clear on a written 1 only
    pulse(0);
    expect_register(3, 16'h0002);
    access(1, 3, 16'hfff5, 0, read);
    expect_register(3, 16'h0002);
    access(1, 3, 16'h0002, 0, read);
    expect_register(3, 16'h0000);
    pulse(1);
    expect_register(3, 16'h0008);
    access(1, 3, 16'h0008, 0, read);
    expect_register(3, 16'h0000);

    $display("apb_test failures=%0d checks=%0d", failures, checks);
    $finish;
  end
endmodule
"""


def run_result(tmp_path, name, text, top, **options):
    testbench = tmp_path / f"{name}.sv"
    testbench.write_text(text)
    return rtl.simulate(tmp_path / "run", testbench, top, **options)


def test_apb_registers(tmp_path):
    text = run_result(tmp_path, "apb_tb", APB_TB, "apb_tb")
    found = re.findall(r"^apb_test failures=(\d+) checks=(\d+)$", text, re.MULTILINE)
    assert found == [("0", "125")], text


# Stopped and ideal clocks

CLOCKS_TB = r"""
`timescale 1ns / 1ps
module clocks_tb;
  logic ref_clk = 0, rst_n = 1, fb4 = 0, psel = 0, penable = 0, pwrite = 0;
  logic [3:0] paddr = 0;
  logic [15:0] pwdata = 0;
  logic [15:0] prdata;
  logic pready, pslverr, cp_en, force_en, pon, lock, irq;
  logic [3:0] band;
  logic [2:0] trim;
  logic [1:0] vsel;
  logic ref_run = 1, fb4_run = 0;
  int checks = 0, failures = 0;

  pudix_ctrl dut (.*);

  // 250 MHz reference and FB4 at exactly four times it, its edges 0.5 ns away from the REF edges
  always #2 if (ref_run) ref_clk = !ref_clk;
  always #0.5 if (fb4_run) fb4 = !fb4;

  task automatic expect_true(input string what, input logic condition);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("clocks_test FAIL %s", what);
    end
  endtask

  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data,
                        output logic [15:0] read);
    @(negedge ref_clk);
    psel = 1; penable = 0; pwrite = write; paddr = address; pwdata = data;
    @(negedge ref_clk);
    penable = 1;
    #0.1 read = prdata;
    @(negedge ref_clk);
    psel = 0; penable = 0;
  endtask

  logic [15:0] status, value;
  realtime start, fall;
  logic level_seen = 0;

  always @(vsel) if (vsel != 2'b00) level_seen = 1;

  initial begin
    #1 rst_n = 0;
    #10 rst_n = 1;

    // FB4 silent from reset
    do access(0, 3, 0, status); while (!status[2] && $realtime < 4000);
    $display("clocks_test cal_fail_ns=%0.1f", $realtime - 10);
    expect_true("cal_fail within 3 us with FB4 silent", $realtime < 3010);
    expect_true("FAIL state, timeout and cal_fail", status[7:0] == 8'h8c);
    expect_true("no lock with FB4 silent", !lock);

    // Cold start with FB4 at the target
    fb4_run = 1;
    access(1, 0, 16'h0000, value);
    access(1, 3, 16'h000a, value);
    start = $realtime;
    access(1, 0, 16'h0003, value);
    while (!lock && $realtime - start < 4000) #1;
    $display("clocks_test lock_ns=%0.1f", $realtime - start);
    expect_true("lock within 3 us", lock && $realtime - start < 3000);
    access(0, 3, 0, status);
    expect_true("locked, no flag", status[7:0] == 8'h71);
    expect_true("slowest band", band == 4'd15);
    expect_true("highest trim for no gain", trim == 3'd7);
    access(0, 5, 0, value);
    expect_true("no gain difference", value == 16'd0);

    // REF stopped for 1 us
    #300;
    ref_run = 0;
    start = $realtime;
    while (lock && $realtime - start < 1000) #0.1;
    fall = $realtime - start;
    $display("clocks_test ref_stop_lock_low_ns=%0.1f", fall);
    expect_true("lock low within 100 ns of REF stopping", fall < 100);
    #(1000 - fall);
    ref_run = 1;
    #100;
    expect_true("no lock right after REF returns", !lock);
    start = $realtime;
    while (!lock && $realtime - start < 4000) #1;
    expect_true("relock after REF returns", lock);
    access(0, 3, 0, status);
    expect_true("lost after REF stopped", status[1]);

    // FB4 stopped while locked
    access(1, 3, 16'h000a, value);
    #300;
    fb4_run = 0;
    start = $realtime;
    while (lock && $realtime - start < 1000) #0.1;
    fall = $realtime - start;
    $display("clocks_test fb4_stop_lock_low_ns=%0.1f", fall);
    expect_true("lock low within two windows of FB4 stopping", fall < 256);
    access(0, 3, 0, status);
    expect_true("lost after FB4 stopped", status[1]);
    #500;
    access(0, 3, 0, status);
    expect_true("timeout once a count finds FB4 silent", status[3]);

    // Manual codes, set while the band search runs
    fb4_run = 1;
    access(1, 0, 16'h0000, value);
    access(1, 1, 16'h0005, value);
    access(1, 2, 16'h0002, value);
    access(1, 0, 16'h0003, value);
    // Past the 88-cycle bias wait (352 ns) and inside the band search
    #450;
    access(0, 3, 0, status);
    expect_true("band search running", status[7:4] == 4'd2);
    start = $realtime;
    access(1, 0, 16'h0007, value);
    level_seen = 0;
    while (!lock && $realtime - start < 2000) #1;
    $display("clocks_test manual_lock_ns=%0.1f", $realtime - start);
    expect_true("manual lock within 1 us", lock && $realtime - start < 1000);
    expect_true("manual codes on the outputs", band == 4'd5 && trim == 3'd2);
    expect_true("no gain level forced in manual mode", !level_seen);
    access(0, 3, 0, status);
    expect_true("manual mode locked", status[7:4] == 4'd7);

    $display("clocks_test failures=%0d checks=%0d", failures, checks);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("view", ["rtl", "netlist"])
def test_stopped_and_ideal_clocks(tmp_path, view):
    sources = None
    if view == "netlist":
        rtl.synthesize(tmp_path / "synth")
        sources = [tmp_path / "synth" / "netlist.v"]
    text = run_result(tmp_path, "clocks_tb", CLOCKS_TB, "clocks_tb", sources=sources)
    found = re.findall(r"^clocks_test failures=(\d+) checks=(\d+)$", text, re.MULTILINE)
    assert found == [("0", "20")], text


# Interrupt

IRQ_TB = r"""
`timescale 1ns / 1ps
module irq_tb;
  logic ref_clk = 0, rst_n = 1, fb4 = 0, psel = 0, penable = 0, pwrite = 0;
  logic [3:0] paddr = 0;
  logic [15:0] pwdata = 0;
  logic [15:0] prdata;
  logic pready, pslverr, cp_en, force_en, pon, lock, irq;
  logic [3:0] band;
  logic [2:0] trim;
  logic [1:0] vsel;
  logic fb4_run = 0;
  real half = 0.5;
  int checks = 0, failures = 0;

  pudix_ctrl dut (.*);

  always #2 ref_clk = !ref_clk;
  always #(half) if (fb4_run) fb4 = !fb4;

  task automatic expect_true(input string what, input logic condition);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("irq_test FAIL %s", what);
    end
  endtask

  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data,
                        output logic [15:0] read);
    @(negedge ref_clk);
    psel = 1; penable = 0; pwrite = write; paddr = address; pwdata = data;
    @(negedge ref_clk);
    penable = 1;
    #0.1 read = prdata;
    @(negedge ref_clk);
    psel = 0; penable = 0;
  endtask

  // A slip of two FB4 periods, which a locked loop reads as lost
  task automatic slip();
    half = 0.49;
    #100 half = 0.5;
    #200;
  endtask

  // irq is a REF flop, so it may change only at a REF rising edge. The edge of each rise and of the
  // lost event's rise is kept for the lag check.
  realtime edge_at = 0, irq_rose = 0, lost_rose = 0;
  int off_edge = 0, unknown = 0, rises = 0;

  always @(posedge ref_clk) edge_at = $realtime;
  always @(posedge dut.sequencer.lost_event) lost_rose = $realtime;
  always @(irq) begin
    if ($realtime > 12 && $realtime != edge_at) off_edge++;
    if ($realtime > 1 && $isunknown(irq)) unknown++;
    if (irq === 1'b1) begin
      rises++;
      irq_rose = $realtime;
    end
  end

  logic [15:0] status, value;

  initial begin
    #1 rst_n = 0;
    #5 expect_true("irq low in reset", irq === 1'b0);
    #5 rst_n = 1;
    access(0, 0, 0, value);
    expect_true("CTRL reset value with irq_enable clear", value == 16'h0003);

    // cal_fail with FB4 silent from reset, irq_enable clear
    do access(0, 3, 0, status); while (!status[2] && $realtime < 4000);
    expect_true("cal_fail with FB4 silent", status[2]);
    #100;
    expect_true("irq low with cal_fail and irq_enable clear", irq === 1'b0 && rises == 0);
    access(1, 0, 16'h000b, value);
    expect_true("irq on cal_fail once enabled", irq === 1'b1);
    access(0, 0, 0, value);
    expect_true("CTRL reads irq_enable", value == 16'h000b);
    access(1, 3, 16'h000a, value);
    #20;
    expect_true("irq held by cal_fail after the W1C write", irq === 1'b1);
    access(1, 0, 16'h000a, value);
    #8;
    access(0, 3, 0, status);
    expect_true("cal_fail gone with enable clear", !status[2]);
    expect_true("irq low once cal_fail is gone", irq === 1'b0);

    // lost with irq_enable clear, then set
    fb4_run = 1;
    access(1, 0, 16'h0001, value);
    while (!lock && $realtime < 12000) #1;
    expect_true("lock with FB4 at the target", lock);
    rises = 0;
    #300 slip();
    access(0, 3, 0, status);
    expect_true("lost after the slip", status[1]);
    expect_true("irq low with lost and irq_enable clear", irq === 1'b0 && rises == 0);
    access(1, 0, 16'h0009, value);
    expect_true("irq on lost once enabled", irq === 1'b1);
    access(1, 0, 16'h0001, value);
    expect_true("irq low once irq_enable is cleared", irq === 1'b0);
    access(1, 0, 16'h0009, value);
    expect_true("irq again with lost still set", irq === 1'b1);
    access(1, 3, 16'h0000, value);
    expect_true("irq held after writing 0 to STATUS", irq === 1'b1);
    access(1, 3, 16'h0002, value);
    expect_true("irq low after the W1C write", irq === 1'b0);
    access(0, 3, 0, status);
    expect_true("lost cleared", !status[1]);

    // lost with irq_enable set, one REF cycle after the event as the sticky flag
    while (!lock && $realtime < 20000) #1;
    expect_true("lock again", lock);
    rises = 0;
    #300 slip();
    $display("irq_test lag_ns=%0.3f", irq_rose - lost_rose);
    expect_true("one irq rise on lost", rises == 1);
    expect_true("irq one REF cycle after the lost event", irq_rose - lost_rose == 4.0);
    access(1, 3, 16'h0002, value);
    expect_true("irq low after the second W1C write", irq === 1'b0);

    expect_true("irq changes only at REF rising edges", off_edge == 0);
    expect_true("irq never unknown after reset", unknown == 0);
    $display("irq_test failures=%0d checks=%0d", failures, checks);
    $finish;
  end
endmodule
"""


def test_irq_on_lost_and_cal_fail(tmp_path):
    text = run_result(tmp_path, "irq_tb", IRQ_TB, "irq_tb")
    assert re.findall(r"^irq_test lag_ns=(\S+)$", text, re.MULTILINE) == ["4.000"], text
    found = re.findall(r"^irq_test failures=(\d+) checks=(\d+)$", text, re.MULTILINE)
    assert found == [("0", "24")], text


def harness_record(**cycles):
    times = (np.arange(8) * 4e-9).tolist()
    columns = {name: [0] * 8 for name in cosim.Run.COLUMNS}
    columns.update(t=times, **cycles)
    return {"name": "irq", "fref_hz": 250e6, "stop_s": times[-1], "error": None, "cycles": columns,
            "div_edges": [], "lock_edges": [], "apb": [], "status": [], "unknown": [], "fired": []}


def test_harness_irq_edges():
    run = cosim.Run(harness_record(irq=[0, 0, 1, 1, 1, 0, 0, 1]))
    assert run.irq_edges() == [(pytest.approx(8e-9), 1), (pytest.approx(20e-9), 0), (pytest.approx(28e-9), 1)]
    assert cosim.Run(harness_record(irq=[1, 1, 0, 0, 0, 0, 0, 0])).irq_edges() == [(0.0, 1), (pytest.approx(8e-9), 0)]


def test_harness_without_irq_fails_a_check_on_it():
    run = cosim.Run(harness_record())
    with pytest.raises(cosim.CosimError, match="no irq"):
        run.irq_edges()
    with pytest.raises(cosim.CosimError):
        cosim.Run(harness_record(irq=[0, 1]))


# Manual codes written while locked

MANUAL_TB = r"""
`timescale 1ns / 1ps
module manual_tb;
  logic ref_clk = 0, rst_n = 1, fb4 = 0, psel = 0, penable = 0, pwrite = 0;
  logic [3:0] paddr = 0;
  logic [15:0] pwdata = 0;
  logic [15:0] prdata;
  logic pready, pslverr, cp_en, force_en, pon, lock, irq;
  logic [3:0] band;
  logic [2:0] trim;
  logic [1:0] vsel;
  int checks = 0, failures = 0;

  pudix_ctrl dut (.*);

  // FB4 at exactly four times REF on every band, so the loop locks whatever the codes
  always #2 ref_clk = !ref_clk;
  always #0.5 fb4 = !fb4;

  task automatic expect_true(input string what, input logic condition);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("manual_test FAIL %s", what);
    end
  endtask

  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data,
                        output logic [15:0] read);
    @(negedge ref_clk);
    psel = 1; penable = 0; pwrite = write; paddr = address; pwdata = data;
    @(negedge ref_clk);
    penable = 1;
    #0.1 read = prdata;
    @(negedge ref_clk);
    psel = 0; penable = 0;
  endtask

  int falls = 0, forced = 0;
  realtime fell = 0;

  always @(negedge lock) if ($realtime > 12) begin
    falls++;
    fell = $realtime;
  end
  always @(posedge force_en) if ($realtime > 12) forced++;

  // A write, then the time from its end to lock falling and to lock returning
  task automatic write_while_locked(input string what, input logic [3:0] address, input logic [15:0] data,
                                    input logic [3:0] band_after, input logic [2:0] trim_after);
    logic [15:0] value;
    realtime written;
    falls = 0;
    forced = 0;
    access(1, address, data, value);
    written = $realtime;
    #40;
    expect_true({what, ": lock low"}, !lock && falls == 1 && fell - written < 12);
    expect_true({what, ": filter forced again"}, forced == 1);
    expect_true({what, ": codes on the outputs"}, band == band_after && trim == trim_after);
    while (!lock && $realtime - written < 2000) #1;
    $display("manual_test %s fall_ns=%0.1f relock_ns=%0.1f", what, fell - written, $realtime - written);
    expect_true({what, ": lock again"}, lock && $realtime - written > 400 && $realtime - written < 1000);
  endtask

  logic [15:0] status, value;

  initial begin
    #1 rst_n = 0;
    #10 rst_n = 1;

    // Manual codes once the register block is out of reset, set during the bias wait
    #20 access(1, 1, 16'h0005, value);
    access(1, 2, 16'h0002, value);
    access(1, 0, 16'h000d, value);
    while (!lock && $realtime < 3000) #1;
    expect_true("manual lock", lock && band == 4'd5 && trim == 3'd2);
    #300;

    // The value already held
    falls = 0;
    forced = 0;
    access(1, 1, 16'h0005, value);
    access(1, 2, 16'h0002, value);
    #1000;
    expect_true("same band and trim: lock held", lock && falls == 0 && forced == 0);

    write_while_locked("band", 1, 16'h0006, 4'd6, 3'd2);
    #300 write_while_locked("trim", 2, 16'h0003, 4'd6, 3'd3);

    // The second write lands in the settling wait of the first, so the loop restarts once
    #300;
    falls = 0;
    forced = 0;
    access(1, 1, 16'h0005, value);
    access(1, 2, 16'h0002, value);
    #40;
    expect_true("band and trim together: one restart", !lock && falls == 1 && forced == 1);
    expect_true("band and trim together: codes on the outputs", band == 4'd5 && trim == 3'd2);
    while (!lock && $realtime < 8000) #1;
    expect_true("band and trim together: lock again", lock);

    // Leaving manual mode puts the reset codes back, band 8 and trim 4
    #300 write_while_locked("manual cleared", 0, 16'h0009, 4'd8, 3'd4);

    access(0, 3, 0, status);
    expect_true("locked, no lost, no cal_fail", status[3:0] == 4'h1 && status[7:4] == 4'd7);
    expect_true("no irq", irq === 1'b0);
    $display("manual_test failures=%0d checks=%0d", failures, checks);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("view", ["rtl", "netlist"])
def test_manual_write_while_locked_restarts_lock(tmp_path, view):
    sources = None
    if view == "netlist":
        rtl.synthesize(tmp_path / "synth")
        sources = [tmp_path / "synth" / "netlist.v"]
    text = run_result(tmp_path, "manual_tb", MANUAL_TB, "manual_tb", sources=sources)
    writes = re.findall(r"^manual_test (.+) fall_ns=(\S+) relock_ns=\S+$", text, re.MULTILINE)
    # Lock falls two REF edges after the write's edge: one to enter RELEASE, one to clear the detector
    assert writes == [("band", "6.0"), ("trim", "6.0"), ("manual cleared", "6.0")], text
    found = re.findall(r"^manual_test failures=(\d+) checks=(\d+)$", text, re.MULTILINE)
    assert found == [("0", "19")], text


# Trim table

TRIM_TB = r"""
module trim_tb;
  logic [11:0] count_low, count_high;
  logic [3:0] gain_log2;
  logic [2:0] code;

  pudix_trim_table #(.TRIM_TARGET(`TARGET), .SLOPE_SIXTEENTHS(`SLOPE)) dut (.*);

  initial begin
    for (int window = 4; window <= 8; window++)
      for (int low = 0; low <= 4 << window; low += 1 << (window - 4))
        for (int high = 4 << window; high <= (4 << window) + 320; high += 3) begin
          gain_log2 = window;
          count_low = low;
          count_high = high;
          #1 $display("trim %0d %0d %0d %0d", window, low, high, code);
        end
    $finish;
  end
endmodule
"""

FINS = (11, 13, 16, 19, 23, 29, 35, 42)


def local_gain(window, low, high, slope):
    """D + alpha * (T - (low + high) / 2) scaled to a 128-cycle window, in counts."""
    target = 4 << window
    return ((high - low) + slope / 16 * (target - (low + high) / 2)) * 128 / 2 ** window


def table_code(window, low, high, target, slope):
    gain = local_gain(window, low, high, slope)
    return sum(1 for k in range(7) if gain < 22 * target / (FINS[k] + FINS[k + 1]))


def trim_rows(tmp_path, target, slope):
    text = run_result(tmp_path, "trim_tb", TRIM_TB, "trim_tb", sources=[rtl.ROOT / "rtl" / "pudix_trim_table.sv"],
                      defines=[f"TARGET={target}", f"SLOPE={slope}"])
    return {tuple(map(int, row[:3])): int(row[3])
            for row in re.findall(r"^trim (\d+) (\d+) (\d+) (\d+)$", text, re.MULTILINE)}


@pytest.mark.parametrize("target, slope", [(130, 6), (97, 0), (150, 12)])
def test_trim_follows_the_local_gain(tmp_path, target, slope):
    codes = trim_rows(tmp_path, target, slope)
    assert len(codes) > 20000
    limits = [22 * target / (FINS[k] + FINS[k + 1]) for k in range(7)]
    compared = 0
    for (window, low, high), code in codes.items():
        gain = local_gain(window, low, high, slope)
        if any(abs(gain - limit) < 0.02 for limit in limits):
            continue
        assert code == table_code(window, low, high, target, slope), (window, low, high, code)
        compared += 1
    assert compared > 0.99 * len(codes)
    assert set(codes.values()) == set(range(8))


def known_tb(vectors):
    lines = [f"    gain_log2 = {window}; count_low = {low}; count_high = {high};\n"
             f"    #1 $display(\"trim %0d %0d %0d %0d\", gain_log2, count_low, count_high, code);"
             for window, low, high in vectors]
    body = "\n".join(lines)
    return TRIM_TB.replace(TRIM_TB[TRIM_TB.index("    for (int window"):TRIM_TB.index("    $finish")], body + "\n")


def test_trim_known_answers(tmp_path):
    vectors = [(7, 456, 574), (7, 446, 564), (7, 490, 536), (7, 497, 543), (8, 980, 1075), (4, 61, 67),
               (7, 512, 512)]
    text = run_result(tmp_path, "trim_tb", known_tb(vectors), "trim_tb",
                      sources=[rtl.ROOT / "rtl" / "pudix_trim_table.sv"], defines=["TARGET=130", "SLOPE=6"])
    codes = {tuple(map(int, row[:3])): int(row[3])
             for row in re.findall(r"^trim (\d+) (\d+) (\d+) (\d+)$", text, re.MULTILINE)}
    # Limits for 130 are 119.17, 98.62, 81.71, 68.10, 55.00, 44.69 and 37.14 counts of a 128-cycle window.
    # A difference of 118 reads 116.88 with the counts' midpoint above the target and 120.63 below it,
    # and one of 46 reads 45.63 and 43.00 with the midpoint 1 and 8 counts above it.
    assert codes[7, 456, 574] == 1
    assert codes[7, 446, 564] == 0
    assert codes[7, 490, 536] == 5
    assert codes[7, 497, 543] == 6
    # 256- and 16-cycle windows of the same ring
    assert codes[8, 980, 1075] == 5
    assert codes[4, 61, 67] == 5
    assert codes[7, 512, 512] == 7


# Band search

def band_tables(count, seed=7):
    """FB4 frequencies at vmid in MHz, band by band, whose 32-cycle counts at 250 MHz leave every decision
    clear of the one-count quantisation, the first two all faster and all slower than the target."""
    generator = random.Random(seed)
    tables = [[1500 * 0.985 ** band for band in range(16)], [900 * 0.97 ** band for band in range(16)]]
    while len(tables) < count:
        step = generator.uniform(0.03, 0.07)
        start = generator.uniform(1000, 1000 / (1 - step) ** 15)
        table = [start * (1 - step) ** band * generator.uniform(0.995, 1.005) for band in range(16)]
        distances = [abs(frequency * 0.128 - 128) for frequency in table]
        nearest = min(range(15), key=lambda band: distances[band] + distances[band + 1])
        if min(distances) > 1.6 and abs(distances[nearest] - distances[nearest + 1]) > 2.5:
            tables.append(table)
    return tables


def expected_band(table):
    counts = [frequency * 0.128 for frequency in table]
    result = 0
    for bit in (8, 4, 2, 1):
        if counts[result | bit] >= 128:
            result |= bit
    if result < 15 and abs(counts[result + 1] - 128) < abs(counts[result] - 128):
        return result + 1
    return result


def test_band_search_matches_reference(tmp_path):
    tables = band_tables(14)
    cases = "\n".join(f"      {index * 16 + band}: return {frequency:.3f};"
                       for index, table in enumerate(tables) for band, frequency in enumerate(table))
    testbench = f"""
`timescale 1ns / 1ps
module search_tb;
  logic ref_clk = 0, rst_n = 1, fb4 = 0, psel = 0, penable = 0, pwrite = 0;
  logic [3:0] paddr = 0;
  logic [15:0] pwdata = 0;
  logic [15:0] prdata;
  logic pready, pslverr, cp_en, force_en, pon, lock, irq;
  logic [3:0] band;
  logic [2:0] trim;
  logic [1:0] vsel;
  int table_index = 0;

  pudix_ctrl dut (.*);

  function automatic real frequency(input int index);
    case (index)
{cases}
      default: return 1000.0;
    endcase
  endfunction

  always #2 ref_clk = !ref_clk;
  always #(500.0 / frequency(table_index * 16 + band)) fb4 = !fb4;

  initial begin
    for (int index = 0; index < {len(tables)}; index++) begin
      table_index = index;
      #1 rst_n = 0;
      #10 rst_n = 1;
      wait (dut.sequencer.state == 3);
      $display("search %0d %0d", index, dut.sequencer.band_cal);
    end
    $finish;
  end
endmodule
"""
    text = run_result(tmp_path, "search_tb", testbench, "search_tb")
    found = {int(index): int(chosen) for index, chosen in re.findall(r"^search (\d+) (\d+)$", text, re.MULTILINE)}
    assert found == {index: expected_band(table) for index, table in enumerate(tables)}, text
    assert found[0] == 15 and found[1] == 0


# Lock detector and the controller fault

LOCK_TB = r"""
`timescale 1ns / 1ps
module lock_tb;
  logic ref_clk = 0, rst_n = 1, fb4 = 0, psel = 0, penable = 0, pwrite = 0;
  logic [3:0] paddr = 0;
  logic [15:0] pwdata = 0;
  logic [15:0] prdata;
  logic pready, pslverr, cp_en, force_en, pon, lock, irq;
  logic [3:0] band;
  logic [2:0] trim;
  logic [1:0] vsel;
  real half = 0.5;
  realtime start;
  logic lost_seen = 0;

  pudix_ctrl dut (.*);

  // 250 MHz reference, FB4 at four times it unless the test speeds it up
  always #2 ref_clk = !ref_clk;
  always #(half) fb4 = !fb4;

  // lost is sticky, so reading it once at the end is enough
  task automatic read_lost(output logic lost);
    @(negedge ref_clk);
    psel = 1; paddr = 4'd3;
    @(negedge ref_clk);
    penable = 1;
    #0.1 lost = prdata[1];
    @(negedge ref_clk);
    psel = 0; penable = 0;
  endtask

  initial begin
    #1 rst_n = 0;
    #10 rst_n = 1;

    // A pull-in of three FB4 periods right after the loop closes
    wait (cp_en);
    start = $realtime;
    half = 0.485;
    #100 half = 0.5;
    while (!lock && $realtime - start < 3000) #1;
    if (lock)
      $display("lock_test closed_to_lock_ns=%0.1f", $realtime - start);
    else
      $display("lock_test closed_to_lock_ns=none");

    // A slip of two FB4 periods once locked
    if (lock) begin
      #300 half = 0.49;
      #100 half = 0.5;
      #200 read_lost(lost_seen);
    end
    $display("lock_test lost=%0d", lost_seen);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("view", ["rtl", "fault"])
def test_lock_after_pull_in_and_lost_on_slip(tmp_path, view):
    sources = None
    if view == "fault":
        copy = tmp_path / "copy"
        shutil.copytree(rtl.ROOT / "rtl", copy / "rtl")
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULT)], cwd=copy, check=True)
        sources = [copy / "rtl" / source.name for source in rtl.SOURCES]
    text = run_result(tmp_path, "lock_tb", LOCK_TB, "lock_tb", sources=sources)
    found = re.findall(r"^lock_test closed_to_lock_ns=(\S+)$", text, re.MULTILINE)
    lost = re.findall(r"^lock_test lost=(\d)$", text, re.MULTILINE)
    assert len(found) == 1 and len(lost) == 1, text
    if view == "rtl":
        # The sum restarts after the pull-in, then three windows of 128 ns
        assert found[0] != "none" and 384 < float(found[0]) < 1000, text
        assert lost == ["1"], text
    else:
        assert found == ["none"], text


# A reference-cycle slip that the loop wins back between two window ends

SLIP_TB = r"""
`timescale 1ns / 1ps
module slip_tb;
  logic ref_clk = 0, rst_n = 1, fb4 = 0, psel = 0, penable = 0, pwrite = 0;
  logic [3:0] paddr = 0;
  logic [15:0] pwdata = 0;
  logic [15:0] prdata;
  logic pready, pslverr, cp_en, force_en, pon, lock, irq;
  logic [3:0] band;
  logic [2:0] trim;
  logic [1:0] vsel;
  real half = 0.5;
  logic run = 1;
  logic lost_seen = 0;

  pudix_ctrl dut (.*);

  always #2 ref_clk = !ref_clk;
  always #(half) if (run) fb4 = !fb4;

  task automatic read_lost(output logic lost);
    @(negedge ref_clk);
    psel = 1; paddr = 4'd3;
    @(negedge ref_clk);
    penable = 1;
    #0.1 lost = prdata[1];
    @(negedge ref_clk);
    psel = 0; penable = 0;
  endtask

  initial begin
    #1 rst_n = 0;
    #10 rst_n = 1;
    wait (lock);
    #300;

    // FB4 stops for one REF cycle (four periods lost), then runs 10% fast for 36 ns and wins them back:
    // 40 edges in 36 ns. The slip starts START cycles into a 32-cycle window and is over 10 cycles later.
    wait (dut.sequencer.timer == 9'd`START);
    @(posedge fb4);
    run = 0;
    #4 run = 1; half = 0.45;
    #36 half = 0.5;
    #400 read_lost(lost_seen);
    $display("slip_test lost=%0d", lost_seen);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("start", [2, 12])
def test_slip_won_back_within_a_window_is_lost(tmp_path, start):
    text = run_result(tmp_path, "slip_tb", SLIP_TB.replace("`START", str(start)), "slip_tb")
    lost = re.findall(r"^slip_test lost=(\d)$", text, re.MULTILINE)
    assert lost == ["1"], text


# Controller fault

def test_fault_patch_applies_and_compiles(tmp_path):
    subprocess.run(["patch", "-p1", "--dry-run", "--quiet", "-i", str(FAULT)], cwd=rtl.ROOT, check=True)
    copy = tmp_path / "copy"
    shutil.copytree(rtl.ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULT)], cwd=copy, check=True)
    patched = copy / "rtl" / "pudix_lock_detect.sv"
    assert patched.read_text() != (rtl.ROOT / "rtl" / "pudix_lock_detect.sv").read_text()
    sources = [copy / "rtl" / source.name for source in rtl.SOURCES]
    assert rtl.reset_test(tmp_path / "run", sources=sources) == 0

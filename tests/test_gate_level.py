import pytest

from pudix import gate_level
from pudix.gate_level import GateLevelError

SEQUENTIAL = """`timescale 1ns/10ps
`celldefine
module DFFASRHQNx1_ASAP7_75t_R (QN, D, RESETN, SETN, CLK);
	buf (QN, int_fwire_IQN);
	specify
		if ((CLK & SETN))
			(negedge RESETN => (QN+:1'b1)) = 0;
		ifnone (negedge RESETN => (QN+:1'b1)) = 0;
		ifnone (posedge SETN => (QN+:1'b1)) = 0;
		(posedge CLK => (QN+:!D)) = 0;
	endspecify
endmodule
`endcelldefine
"""

COMBINATIONAL = """`timescale 1ns/10ps
module FAx1_ASAP7_75t_R (CON, SN, A, B, CI);
	specify
		ifnone (A => CON) = 0;
	endspecify
endmodule
"""


def kit(tmp_path, sequential=SEQUENTIAL, empty=True):
    folder = tmp_path / "kit"
    folder.mkdir()
    if sequential is not None:
        (folder / "asap7sc7p5t_SEQ_RVT_TT_220101.v").write_text(sequential)
    (folder / "asap7sc7p5t_SIMPLE_RVT_TT_201020.v").write_text(COMBINATIONAL)
    (folder / "asap7sc7p5t_SEQ_SLVT_TT_220101.v").write_text(SEQUENTIAL)
    if empty:
        (folder / "empty.v").write_text("module TAPCELL_ASAP7_75t_R;\nendmodule\n")
    out = tmp_path / "out"
    out.mkdir()
    return folder, out


def test_cell_models_take_the_rvt_cells_with_plain_edge_paths_in_ps(tmp_path):
    folder, out = kit(tmp_path)
    copies = gate_level.cell_models(folder, out)
    assert [copy.name for copy in copies] == ["asap7sc7p5t_SEQ_RVT_TT_220101.v", "asap7sc7p5t_SIMPLE_RVT_TT_201020.v",
                                              "empty.v"]
    assert copies[2] == folder / "empty.v"
    sequential = copies[0].read_text()
    assert "ifnone" not in sequential
    assert "\t\t(RESETN => QN) = 0;\n\t\t(SETN => QN) = 0;\n" in sequential
    assert "\t\t\t(negedge RESETN => (QN+:1'b1)) = 0;" in sequential
    assert "(posedge CLK => (QN+:!D)) = 0;" in sequential
    assert sequential.startswith("`timescale 1ps/1fs\n")
    combinational = copies[1].read_text()
    assert "ifnone (A => CON) = 0;" in combinational
    assert combinational.startswith("`timescale 1ps/1fs\n")


@pytest.mark.parametrize("change", [
    {"sequential": None},
    {"sequential": SEQUENTIAL.replace("`timescale 1ns/10ps\n", "")},
    {"empty": False},
])
def test_cell_models_need_the_sequential_cells_a_timescale_and_the_empty_cells(tmp_path, change):
    folder, out = kit(tmp_path, **change)
    with pytest.raises(GateLevelError):
        gate_level.cell_models(folder, out)


NETLIST = r"""module pudix_ctrl(ref_clk, band);
 wire \sequencer.trim_next[2] ;
 DFFASRHQNx1_ASAP7_75t_R \fb4_domain.arm[0]$_DFF_PN0_  (.CLK(clknet_2_0__leaf_fb4),
    .D(\sequencer.trim_next[2] ),
    .QN(_0001_));
 TIEHIx1_ASAP7_75t_R \fb4_domain.arm[0]$_DFF_PN0__13  (.H(net12));
 INVx1_ASAP7_75t_R _2369_ (.A(_0001_),
    .Y(\sequencer.trim_next[2] ));
endmodule
"""


def test_rename_instances_renames_escaped_instances_only():
    text, renamed = gate_level.rename_instances(NETLIST)
    assert renamed == {"pudix_instance_0": "fb4_domain.arm[0]$_DFF_PN0_",
                       "pudix_instance_1": "fb4_domain.arm[0]$_DFF_PN0__13"}
    assert " DFFASRHQNx1_ASAP7_75t_R pudix_instance_0  (.CLK(clknet_2_0__leaf_fb4)," in text
    assert " TIEHIx1_ASAP7_75t_R pudix_instance_1  (.H(net12));" in text
    assert " wire \\sequencer.trim_next[2] ;" in text
    assert "    .D(\\sequencer.trim_next[2] )," in text
    assert " INVx1_ASAP7_75t_R _2369_ (.A(_0001_)," in text
    with pytest.raises(GateLevelError):
        gate_level.rename_instances(text)


SDF = r"""(DELAYFILE
 (SDFVERSION "3.0")
 (DIVIDER /)
 (VOLTAGE 0.700::0.700)
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ps)
 (CELL
  (CELLTYPE "pudix_ctrl")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT fb4 clkbuf_0_fb4/A (0.36:0.39:0.42) (0.36:0.39:0.42))
    (INTERCONNECT _2369_/Y fb4_domain\.arm\[0\]\$_DFF_PN0_/D (0.05:0.06:0.07) (0.05:0.06:0.07))
  )
 )
 )
 (CELL
  (CELLTYPE "XOR2x2_ASAP7_75t_R")
  (INSTANCE _2378_)
  (DELAY
   (ABSOLUTE
    (COND B
     (IOPATH A Y (40.0:41.0:42.0) (33.0:34.0:35.0)))
    (COND ~B
     (IOPATH A Y (28.0:29.0:30.0) (35.0:36.0:37.0)))
    (IOPATH B Y (20.0:21.0:22.0))
   )
  )
 )
 (CELL
  (CELLTYPE "DFFASRHQNx1_ASAP7_75t_R")
  (INSTANCE fb4_domain\.arm\[0\]\$_DFF_PN0_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK QN (53.0:54.0:55.0) (54.0:55.0:56.0))
    (IOPATH RESETN QN (0.0:0.0:0.0))
    (COND (CLK & SETN)
     (IOPATH RESETN QN (1.0:2.0:3.0)))
   )
  )
  (TIMINGCHECK
   (SETUP D (posedge CLK) (COND ~CLK (4.0:4.0:4.0)))
  )
 )
)
"""

RENAMED = {"pudix_instance_0": "fb4_domain.arm[0]$_DFF_PN0_"}


def cell(text, instance):
    start = text.index(f"(INSTANCE {instance})")
    return text[start:text.index("(CELL", start) if "(CELL" in text[start:] else len(text)]


def test_icarus_sdf_takes_the_largest_delay_a_port_pair_and_plain_names():
    text = gate_level.icarus_sdf(SDF, RENAMED)
    for gone in ("COND", "TIMINGCHECK", "VOLTAGE", "TEMPERATURE", "\\"):
        assert gone not in text
    assert "(TIMESCALE 1ps)" in text
    assert "(INTERCONNECT fb4 clkbuf_0_fb4/A (0.36:0.39:0.42) (0.36:0.39:0.42))" in text
    assert "(INTERCONNECT _2369_/Y pudix_instance_0/D (0.05:0.06:0.07) (0.05:0.06:0.07))" in text
    xor = cell(text, "_2378_")
    assert "(IOPATH A Y (40.000:41.000:42.000) (35.000:36.000:37.000))" in xor
    assert xor.count("IOPATH A Y") == 1
    assert "(IOPATH B Y (20.000:21.000:22.000))" in xor
    flop = cell(text, "pudix_instance_0")
    assert "(IOPATH CLK QN (53.000:54.000:55.000) (54.000:55.000:56.000))" in flop
    assert "(IOPATH RESETN QN (1.000:2.000:3.000))" in flop


def test_icarus_sdf_is_the_same_in_either_order_of_its_conditions():
    first = "(COND B\n     (IOPATH A Y (40.0:41.0:42.0) (33.0:34.0:35.0)))"
    second = "(COND ~B\n     (IOPATH A Y (28.0:29.0:30.0) (35.0:36.0:37.0)))"
    swapped = SDF.replace(first, "FIRST").replace(second, first).replace("FIRST", second)
    assert swapped != SDF
    assert cell(gate_level.icarus_sdf(swapped, RENAMED), "_2378_") == cell(gate_level.icarus_sdf(SDF, RENAMED), "_2378_")


def test_icarus_sdf_spreads_one_delay_over_rise_and_fall():
    text = SDF.replace("(IOPATH B Y (20.0:21.0:22.0))", "(IOPATH B Y (20.0:21.0:22.0))\n"
                       "    (COND A (IOPATH B Y (10.0:11.0:12.0) (30.0:31.0:32.0)))")
    assert "(IOPATH B Y (20.000:21.000:22.000) (30.000:31.000:32.000))" in cell(gate_level.icarus_sdf(text, RENAMED),
                                                                           "_2378_")


@pytest.mark.parametrize("garble", [
    ("(TIMESCALE 1ps)", "(TIMESCALE 1ns)"),
    ("(TIMESCALE 1ps)\n", ""),
    ("(IOPATH B Y (20.0:21.0:22.0))", "(IOPATH B Y (20.0:21.0:22.0)"),
    ("(IOPATH B Y (20.0:21.0:22.0))", "(IOPATH B Y (20.0:21.0:22.0)))"),
    ("(IOPATH B Y (20.0:21.0:22.0))", "(IOPATH B Y (2x:21.0:22.0))"),
    ("(IOPATH B Y (20.0:21.0:22.0))", "(IOPATH B Y (20.0:21.0))"),
    ("(IOPATH B Y (20.0:21.0:22.0))", "(IOPATH B Y)"),
    ("(IOPATH A Y (28.0:29.0:30.0) (35.0:36.0:37.0))", "(IOPATH A Y (1:1:1) (2:2:2) (3:3:3))"),
    ("(DELAYFILE", "(DELAYFILES"),
])
def test_garbled_sdf_fails(garble):
    assert garble[0] in SDF
    with pytest.raises(GateLevelError):
        gate_level.icarus_sdf(SDF.replace(*garble), RENAMED)
    with pytest.raises(GateLevelError):
        gate_level.icarus_sdf("", RENAMED)


DUMP = """$timescale
	1fs
$end
$scope module pudix_power_tb $end
$scope module dut $end
$var wire 1 ! fb4 $end
$scope module pudix_instance_0 $end
$var wire 1 " CLK $end
$upscope $end
$scope module _2369_ $end
$var wire 1 # A $end
$upscope $end
$scope module pudix_instance_1 $end
$var wire 1 $ H $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#100
$dumpvars
0!
$scope module pudix_instance_0 $end
#200
1!
"""


def test_restore_scopes_gives_back_the_original_names(tmp_path):
    source = tmp_path / "run.vcd"
    source.write_text(DUMP)
    renamed = {"pudix_instance_0": "fb4_domain.arm[0]$_DFF_PN0_", "pudix_instance_1": "fb4_domain.arm[0]$_DFF_PN0__13"}
    target = gate_level.restore_scopes(source, tmp_path / "locked.vcd", renamed)
    text = target.read_text()
    head, body = text.split("$enddefinitions $end", 1)
    assert "$scope module fb4_domain.arm[0]$_DFF_PN0_ $end\n$var wire 1 \" CLK $end" in head
    assert "$scope module fb4_domain.arm[0]$_DFF_PN0__13 $end" in head
    assert "$scope module _2369_ $end" in head and "pudix_instance" not in head
    assert body == DUMP.split("$enddefinitions $end", 1)[1]


@pytest.mark.parametrize("text, renamed", [
    (DUMP, {"pudix_instance_0": "a", "pudix_instance_1": "b", "pudix_instance_2": "c"}),
    (DUMP.replace("$scope module _2369_ $end", "$scope module pudix_instance_0 $end"),
     {"pudix_instance_0": "a", "pudix_instance_1": "b"}),
    (DUMP.replace("$enddefinitions $end", ""), {"pudix_instance_0": "a", "pudix_instance_1": "b"}),
    ("", {"pudix_instance_0": "a"}),
])
def test_restore_scopes_fails_on_a_dump_of_another_netlist(tmp_path, text, renamed):
    source = tmp_path / "run.vcd"
    source.write_text(text)
    with pytest.raises(GateLevelError):
        gate_level.restore_scopes(source, tmp_path / "locked.vcd", renamed)

"""The loop and step benches take the block figures of tests/cases only when this run's netlists give their digest."""

import json
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from pudix import spice
from pudix.bench import blocks, transistor
from pudix.blocks import BlocksError

ROOT = spice.ROOT.resolve()
CASES = ROOT / "tests" / "cases"
POINTS = {"tt": (0.7, 25.0), "ss": (0.665, 125.0), "ff": (0.735, -40.0)}


def cells_of(case):
    files = json.loads((CASES / case).read_text())["netlists"]["files"]
    return [Path(name).stem for name in files[2:] if name not in blocks.DECK_PARENTS + blocks.DECKS]


def run_folder(tmp_path, name, wires="nominal", temp=None, cells=None, edit=None):
    """A folder as signoff leaves it for a bench: its header and the cell netlist of the whole IP."""
    vdd, nominal = POINTS[name]
    header = tmp_path / "header.spice"
    header.write_text(f"* {name}\n.include /opt/pdk/asap7/models/ngspice/7nm_{name.upper()}.pm\n"
                      f'.temp {nominal if temp is None else temp}\n.param vdd={vdd}\n'
                      f'.include "{ROOT}/ip/params.sp"\n.include "{ROOT}/ip/wires/{wires}.sp"\n')
    text = "".join((ROOT / "ip" / f"{cell}.sp").read_text() for cell in cells or cells_of(f"blocks_{name}.json"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text if edit is None else edit(text))
    return SimpleNamespace(name=name, process=name, vdd=vdd, temp=nominal if temp is None else temp,
                           folder=tmp_path, header=header, netlist=netlist)


@pytest.mark.parametrize("name", sorted(POINTS))
@pytest.mark.parametrize("wires", ["nominal", "double"])
def test_the_case_of_the_corner_and_wire_load_is_taken(tmp_path, name, wires):
    figures, path = blocks.committed(run_folder(tmp_path, name, wires))
    assert path.name == f"blocks_{name}.json" if wires == "nominal" else f"blocks_{name}_double.json"
    assert (figures.corner, figures.temp) == (name, POINTS[name][1])
    assert f"ip/wires/{wires}.sp" in figures.netlists["files"]


def test_a_changed_device_runs_the_block_benches(tmp_path):
    def wider(text):
        device = re.search(r"^N\S+ .* nfin=(\d+) ", text, re.MULTILINE)
        start, end = device.span(1)
        return text[:start] + str(int(device.group(1)) + 1) + text[end:]

    figures, why = blocks.committed(run_folder(tmp_path, "tt", edit=wider))
    assert figures is None and "blocks_tt.json is stale" in why


def test_a_comment_keeps_the_case(tmp_path):
    figures, path = blocks.committed(run_folder(tmp_path, "ss", edit=lambda text: "* a comment\n" + text))
    assert path.name == "blocks_ss.json"


def test_other_cells_or_an_unlisted_temperature_find_no_case(tmp_path):
    fewer = cells_of("blocks_tt.json")[:-1]
    figures, why = blocks.committed(run_folder(tmp_path, "tt", cells=fewer))
    assert figures is None and "other netlists, wire loads or decks" in why
    figures, why = blocks.committed(run_folder(tmp_path, "ff", temp=25.0))
    assert figures is None and why == "no case file at ff, 25 C"


def test_a_garbled_case_file_fails(tmp_path):
    cases = tmp_path / "cases"
    cases.mkdir()
    shutil.copy(CASES / "blocks_tt.json", cases / "blocks_tt.json")
    (cases / "blocks_zz.json").write_text('{"corner": "tt", "freq": [1, 2')
    with pytest.raises(BlocksError, match="not JSON"):
        blocks.committed(run_folder(tmp_path, "tt"), cases)


def test_the_benches_calibrate_on_the_case_or_run_the_blocks(tmp_path, monkeypatch):
    corner = run_folder(tmp_path, "tt")
    given, printed = [], []
    monkeypatch.setattr(transistor, "calibrate", lambda corner, fref_hz, blocks: given.append(blocks) or "ok")
    monkeypatch.setattr(spice, "progress", printed.append)
    assert transistor.calibrated(corner, 250e6) == "ok"
    assert given[-1].corner == "tt" and "from blocks_tt.json" in printed[-1]

    empty = tmp_path / "none"
    empty.mkdir()
    assert transistor.calibrated(corner, 250e6, cases=empty) == "ok"
    assert given[-1] is None and printed[-1] == "block benches at tt: no case file at tt, 25 C"

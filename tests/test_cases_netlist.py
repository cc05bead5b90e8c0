"""Block figures in tests/cases against today's netlists."""

import re
import shutil
import tomllib
from pathlib import Path

import pytest

from pudix.bench.blocks import DECK_PARENTS, DECKS
from pudix.blocks import Blocks, BlocksError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The ring reference tables come from the ring_table bench and hold no block set
FIGURES = sorted(path for path in CASES.glob("blocks_*.json") if not path.name.startswith("blocks_ring_reference_"))


def made_by_make_cases():
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    found = re.search(r"^CASES\s*:=(.*)$", text, re.MULTILINE)
    assert found, "the Makefile has no CASES list"
    return sorted(f"blocks_{case.split(':')[1]}.json" for case in found.group(1).split())


def bench_files(wires):
    """The ip/ files that the blocks bench includes with one wire variant, and the decks that it completes."""
    config = tomllib.loads((ROOT / "signoff" / "pudix.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "blocks")
    includes = [name.replace("$wires", wires) for name in config["spice"]["include"]]
    return sorted(includes + [f"ip/{cell}.sp" for cell in bench["cell"]] + list(DECK_PARENTS) + list(DECKS))


def check(path, root):
    blocks = Blocks.from_json(path)
    blocks.check_netlists(root)
    wires = [name for name in blocks.netlists["files"] if name.startswith("ip/wires/")]
    assert len(wires) == 1, f"{path.name} names wire loads {wires}"
    assert sorted(blocks.netlists["files"]) == bench_files(Path(wires[0]).stem), \
        f"{path.name} does not list the netlists that the blocks bench includes"


def test_make_cases_writes_every_figure_file():
    assert [path.name for path in FIGURES] == made_by_make_cases()


@pytest.mark.parametrize("path", FIGURES, ids=[path.stem for path in FIGURES])
def test_case_figures_come_from_todays_netlists(path):
    try:
        check(path, ROOT)
    except BlocksError as error:
        pytest.fail(f"{path.name}: {error}. Rerun make cases.")


def test_one_changed_device_fails_the_check(tmp_path):
    shutil.copytree(ROOT / "ip", tmp_path / "ip")
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    ring = tmp_path / "ip" / "ring.sp"
    text = ring.read_text()
    check(CASES / "blocks_tt.json", tmp_path)

    # A comment keeps the figures current
    ring.write_text("* Extra comment line\n" + text.replace("\n.ends", "\n* last device above\n.ends"))
    check(CASES / "blocks_tt.json", tmp_path)

    device = re.search(r"^N\S+ .* nfin=(\d+) ", text, re.MULTILINE)
    start, end = device.span(1)
    ring.write_text(text[:start] + str(int(device.group(1)) + 1) + text[end:])
    with pytest.raises(BlocksError, match="stale"):
        check(CASES / "blocks_tt.json", tmp_path)


def test_one_changed_deck_element_fails_the_check(tmp_path):
    shutil.copytree(ROOT / "ip", tmp_path / "ip")
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    deck = tmp_path / "benches" / "ring.sp"
    text = deck.read_text()
    deck.write_text("* Extra comment line\n" + text)
    check(CASES / "blocks_tt.json", tmp_path)

    deck.write_text(text.replace("Cout out 0 20f", "Cout out 0 40f"))
    assert deck.read_text() != text
    with pytest.raises(BlocksError, match="stale"):
        check(CASES / "blocks_tt.json", tmp_path)


def test_every_deck_that_the_block_benches_complete_is_hashed():
    source = (ROOT / "pudix" / "bench" / "blocks.py").read_text()
    used = {f"benches/blocks_{name}.sp" for name in re.findall(r"(?<![.\w])template\(\"(\w+)\"\)", source)}
    used |= {f"benches/{name}.sp" for name in re.findall(r"spice\.template\(\"(\w+)\"\)", source)}
    assert used and used == set(DECKS)

from pathlib import Path

import numpy as np
import pytest

from pudix import jitter, spice
from pudix.bench import blocks, filter as filter_bench, generator, loads, pump_train, startup

IP = spice.ROOT / "ip"

# Decks that load the bias generator
DECKS = ["generator", "generator_loop", "filter", "blocks_filter", "blocks_charge", "blocks_pump", "pump_train",
         "jitter_pump_noise", "startup"]

# The cell and its pin on each output
CELLS = {"iref": ("cp", "iref"), "iamp": ("cp_amp", "ibias"), "ioff": ("v2i", "ioff")}


def ports(cell):
    line = next(line for line in (IP / f"{cell}.sp").read_text().split("\n") if line.lower().startswith(".subckt"))
    return line.split()[2:]


def instances(text):
    """(cell, {port: net}) of every subcircuit instance at the top of a deck. A probe or loop copy
    (cp_amp_probe, bias_loop) counts as its cell, with its extra ports last."""
    found = []
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        name = words[-1]
        cell = next((cell for cell in ("cp_amp", "cp", "v2i", "bias") if name == cell or name.startswith(f"{cell}_")),
                    None)
        if cell is not None:
            found.append((cell, dict(zip(ports(cell), words[1:-1]))))
    return found


def joined(text, net):
    """The net and every net that 0 V sources join to it, ground aside."""
    shorts = [words[1:3] for words in (line.split() for line in text.split("\n"))
              if len(words) == 4 and words[0][0].lower() == "v" and words[3] == "0" and "0" not in words[1:3]]
    nets = {net}
    while True:
        more = {node for pair in shorts if nets & set(pair) for node in pair} - nets
        if not more:
            return nets
        nets |= more


def held(text, nets):
    """Whether a voltage source to ground other than a 0 V sense holds one of the nets."""
    for words in (line.split() for line in text.split("\n")):
        if len(words) >= 4 and words[0][0].lower() == "v" and words[3] != "0":
            if (words[1] in nets and words[2] == "0") or (words[2] in nets and words[1] == "0"):
                return True
    return False


@pytest.mark.parametrize("name", DECKS)
def test_every_output_feeds_the_ips_own_cell(name):
    text = spice.template(name)
    found = instances(text)
    bias = [nets for cell, nets in found if cell == "bias"]
    assert len(bias) == 1
    for output, (cell, pin) in CELLS.items():
        nets = joined(text, bias[0][output])
        assert any(kind == cell and pins[pin] in nets for kind, pins in found), f"{name}: {output} has no {cell}"

        # No transistor of the deck's own stands on the output
        devices = [line.split() for line in text.split("\n") if line[:1].lower() == "n"]
        assert not [words[0] for words in devices if set(words[1:5]) & nets], f"{name}: a stand-in on {output}"


@pytest.mark.parametrize("name", DECKS)
def test_the_v2i_has_its_ring_place_and_vctrl_held(name):
    text = spice.template(name)
    v2i = [nets for cell, nets in instances(text) if cell == "v2i"]
    assert len(v2i) == 1
    assert held(text, joined(text, v2i[0]["iring"])), f"{name}: iring is not held"
    assert held(text, joined(text, v2i[0]["vctrl"])), f"{name}: vctrl is not held"


# Sources whose current a bench reads, and the cells that must stay off them
MEASURED = {"blocks_charge": (["Vctrl_up", "Vctrl_dn"], ["v2i"]), "blocks_pump": (["Vctrl"], ["v2i"]),
            "pump_train": (["Vsense"], ["v2i"]), "blocks_filter": (["Vac"], ["v2i", "cp", "cp_amp"])}


@pytest.mark.parametrize("name", MEASURED)
def test_the_cells_leave_the_measured_sources_alone(name):
    text = spice.template(name)
    sources, cells = MEASURED[name]
    lines = [line.split() for line in text.split("\n")]
    nodes = {node for words in lines if words and words[0] in sources for node in words[1:3]} - {"0"}
    assert len(nodes) >= len(sources)
    for cell, nets in instances(text):
        if cell in cells:
            assert nets["vctrl"] not in nodes, f"{name}: {cell} on a measured source"


def test_ring_level_by_process():
    assert loads.ring_level("ss") == pytest.approx(0.4559)
    assert loads.ring_level("ff") < loads.ring_level("tt") < loads.ring_level("ss")
    with pytest.raises(spice.SimulationError, match="sf"):
        loads.ring_level("sf")


# Every bench writes the corner's ring level into its decks

SS = spice.Corner("ss", "ss", 0.665, 125, 1.2, 1.2, Path("."), Path("header.spice"), Path("cells.spice"))
LEVEL = f"ring_level={loads.RING_VOLTS['ss']:.12g}"


def test_generator_decks_take_the_ring_level_and_the_mirror_gate():
    text = generator.transient_deck(SS, generator.RUNS[0], {"g": "v(xbias.g)"}, 0.3061)
    assert LEVEL in text and "gate_start=0.3061" in text
    loop = generator.loop_deck(SS, "* copy", 0, 0, "loop.txt")
    assert LEVEL in loop and f"print {generator.GATE}" in loop


def test_filter_deck_takes_the_ring_level():
    assert LEVEL in filter_bench.deck(SS, 250e-9)


def test_block_decks_take_the_ring_level():
    ref, div = blocks.charge_edges(np.zeros(1))
    assert LEVEL in blocks.charge_deck(SS, ref, div, 10e-9, "charge", blocks.PUMP_STARTS[0])


def test_pump_train_deck_takes_the_ring_level_and_the_v2i(tmp_path):
    rows, returns, hold = pump_train.schedule()
    assert LEVEL in pump_train.train_deck(SS, 5, 0.33, rows, returns, hold)
    corner = pump_train.prepare("ss", tmp_path / "ss")
    assert ".subckt v2i" in corner.netlist.read_text()


def test_startup_deck_takes_the_ring_level():
    when = startup.Timing(320e-9, 350e-9, 410e-9)
    assert LEVEL in startup.operating_deck(SS, when)


def test_pump_noise_deck_takes_the_ring_level(monkeypatch):
    seen = {}
    monkeypatch.setattr(jitter, "run_deck", lambda corner, deck, parameters, *rest, **options: seen.update(parameters))
    monkeypatch.setattr(jitter, "_noise_table", lambda *arguments: (_ for _ in ()).throw(RuntimeError("stop")))
    netlist = "\n".join((IP / f"{cell}.sp").read_text() for cell in ("cp", "cp_amp", "bias"))
    with pytest.raises(RuntimeError, match="stop"):
        jitter.run_pump_noise(SS, netlist, 4, 0.33, jitter.offset_grid())
    assert seen["ring_level"] == pytest.approx(loads.RING_VOLTS["ss"])

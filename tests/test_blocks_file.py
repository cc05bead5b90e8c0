import json
from dataclasses import fields, replace
from pathlib import Path

import numpy as np
import pytest

from pudix.blocks import OPTIONAL, Blocks, BlocksError, blend, netlist_digest

INVERTER = """* Inverter
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n   nfin=2 $ pull-down
  Np y a vdd vdd pmos_lvt l=20n nfin=3 ; pull-up

.ends inv
"""

# sha256sum of ".subckt inv a y vdd vss", "Nn y a vss vss nmos_lvt l=20n nfin=2",
# "Np y a vdd vdd pmos_lvt l=20n nfin=3" and ".ends inv", each ended by a newline
INVERTER_SHA256 = "6b10bbcd20e3cbf9f60e6223d475003d7d817e7d73c079231fac7460154a5d92"


def record(**changes):
    vctrl = np.linspace(0.1, 0.6, 6)
    freq = 4.65e9 / 1.042 ** np.arange(16)[:, None] * (1 + 0.3 * (vctrl - 0.35))[None, :]
    error = np.linspace(-150e-12, 150e-12, 31)
    values = dict(
        corner="tt", process="tt", vdd=0.7, temp=25.0, vctrl=vctrl.tolist(), freq=freq.tolist(),
        divider_max_hz=5.5e9, v2i_pole_hz=800e6, icp=(25e-6 * 1.21 ** np.arange(8)).tolist(),
        charge_error=error.tolist(), charge=(50e-6 * error + 1e-17).tolist(), charge_trim=4, leak=2e-9,
        reset=45e-12, skew=0.5e-12, r1=9e3, c1=12e-12, c2=0.4e-12, vlo=0.175, vmid=0.35, vhi=0.525,
        generated_by="test record", netlists={"files": ["ip/inv.sp"], "sha256": INVERTER_SHA256},
    )
    values.update(changes)
    return values


def write(path, values):
    path.write_text(json.dumps(values))
    return path


def test_round_trip(tmp_path):
    blocks = Blocks(**record())
    blocks.to_json(tmp_path / "blocks.json")
    again = Blocks.from_json(tmp_path / "blocks.json")
    for field in fields(Blocks):
        assert np.array_equal(getattr(again, field.name), getattr(blocks, field.name)), field.name
    assert again.freq.shape == (16, 6)
    assert again.charge_trim == 4 and isinstance(again.charge_trim, int)


def test_force_levels_by_code():
    blocks = Blocks(**record())
    assert [blocks.level(code) for code in (0b01, 0b00, 0b10)] == [0.175, 0.35, 0.525]


@pytest.mark.parametrize("name", [field.name for field in fields(Blocks) if field.name not in OPTIONAL])
def test_missing_field_raises(tmp_path, name):
    values = record()
    del values[name]
    with pytest.raises(BlocksError, match=name):
        Blocks.from_json(write(tmp_path / "blocks.json", values))


@pytest.mark.parametrize("changes", [
    {"vdd": "0.7"},
    {"vdd": None},
    {"r1": -9e3},
    {"c2": 0},
    {"temp": float("nan")},
    {"charge_trim": 8},
    {"charge_trim": 4.0},
    {"charge_trim": True},
    {"corner": ""},
    {"generated_by": 3},
    {"icp": [25e-6] * 7},
    {"icp": [25e-6] * 7 + [-1e-6]},
    {"freq": [[4e9] * 6] * 15},
    {"freq": [[4e9 - k for k in range(6)]] * 16},
    {"vctrl": [0.1, 0.3, 0.2, 0.4, 0.5, 0.6]},
    {"vctrl": [0.2, 0.25, 0.3, 0.35, 0.4, 0.45]},
    {"charge_error": np.linspace(-50e-12, 50e-12, 31).tolist()},
    {"charge": [0.0] * 31},
    {"charge": [0.0] * 30},
    {"vlo": 0.4},
    {"freq": "fast"},
    {"netlists": INVERTER_SHA256},
    {"netlists": {"files": [], "sha256": INVERTER_SHA256}},
    {"netlists": {"files": ["ip/inv.sp"], "sha256": INVERTER_SHA256[:40]}},
    {"netlists": {"files": ["ip/inv.sp"], "sha256": INVERTER_SHA256, "wires": "nominal"}},
    {"pushing_hz_per_v": "1e9"},
    {"pushing_hz_per_v": float("inf")},
])
def test_garbled_field_raises(tmp_path, changes):
    with pytest.raises(BlocksError):
        Blocks.from_json(write(tmp_path / "blocks.json", record(**changes)))


def test_pushing_is_optional_and_kept(tmp_path):
    plain = Blocks.from_json(write(tmp_path / "plain.json", record()))
    assert plain.pushing_hz_per_v is None
    plain.to_json(tmp_path / "again.json")
    assert "pushing_hz_per_v" not in json.loads((tmp_path / "again.json").read_text())

    pushed = Blocks.from_json(write(tmp_path / "pushed.json", record(pushing_hz_per_v=-4.02e9)))
    pushed.to_json(tmp_path / "pushed_again.json")
    assert Blocks.from_json(tmp_path / "pushed_again.json").pushing_hz_per_v == -4.02e9


def test_blend_mixes_pushing_only_when_both_hold_it():
    cold, hot = Blocks(**record(pushing_hz_per_v=-4e9)), Blocks(**record(temp=125.0, pushing_hz_per_v=-8e9))
    assert blend(cold, hot, 0.25).pushing_hz_per_v == pytest.approx(-5e9)
    assert blend(cold, Blocks(**record(temp=125.0)), 0.25).pushing_hz_per_v is None


def test_unknown_field_raises(tmp_path):
    with pytest.raises(BlocksError, match="unknown"):
        Blocks.from_json(write(tmp_path / "blocks.json", record(kvco=1.5e9)))


def test_bad_files_raise(tmp_path):
    with pytest.raises(BlocksError):
        Blocks.from_json(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text(json.dumps(record())[:-20])
    with pytest.raises(BlocksError):
        Blocks.from_json(tmp_path / "cut.json")
    with pytest.raises(BlocksError):
        Blocks.from_json(write(tmp_path / "list.json", [record()]))


# Netlist digest

def netlist(folder, text=INVERTER):
    path = folder / "ip" / "inv.sp"
    path.parent.mkdir(exist_ok=True)
    path.write_text(text)
    return path


def test_netlist_digest_known_answer(tmp_path):
    assert netlist_digest([netlist(tmp_path)]) == INVERTER_SHA256


def test_comment_edit_keeps_the_digest(tmp_path):
    text = INVERTER.replace("* Inverter", "* Inverter, 20 fF load").replace("pull-down", "weak") + "* end\n"
    assert netlist_digest([netlist(tmp_path, text)]) == INVERTER_SHA256


def test_fin_count_changes_the_digest(tmp_path):
    assert netlist_digest([netlist(tmp_path, INVERTER.replace("nfin=3", "nfin=4"))]) != INVERTER_SHA256


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(BlocksError, match="does not exist"):
        netlist_digest([netlist(tmp_path), tmp_path / "ip" / "absent.sp"])


def test_netlist_check(tmp_path):
    blocks = Blocks(**record())
    netlist(tmp_path)
    blocks.check_netlists(tmp_path)
    netlist(tmp_path, INVERTER.replace("l=20n nfin=3", "l=40n nfin=3"))
    with pytest.raises(BlocksError, match="stale"):
        blocks.check_netlists(tmp_path)
    (tmp_path / "ip" / "inv.sp").unlink()
    with pytest.raises(BlocksError, match="does not exist"):
        blocks.check_netlists(tmp_path)


def test_figures_without_netlists_load_but_fail_the_check(tmp_path):
    values = record()
    del values["netlists"]
    blocks = Blocks.from_json(write(tmp_path / "blocks.json", values))
    assert blocks.netlists is None
    netlist(tmp_path)
    with pytest.raises(BlocksError, match="no netlist digest"):
        blocks.check_netlists(tmp_path)


def test_blend_interpolates_both_ways():
    cold = Blocks(**record(temp=-40.0, r1=8e3))
    hot_values = record(temp=125.0, r1=10e3)
    hot_values["freq"] = (0.96 * np.array(hot_values["freq"])).tolist()
    hot = Blocks(**hot_values)

    quarter = blend(cold, hot, 0.25)
    assert quarter.temp == pytest.approx(1.25)
    assert quarter.r1 == pytest.approx(8.5e3)
    assert np.allclose(quarter.freq, 0.99 * cold.freq)
    assert np.array_equal(blend(cold, hot, 0.0).freq, cold.freq)
    assert np.allclose(Blocks.blend(hot, cold, 0.25).freq, 0.97 * cold.freq)
    assert quarter.netlists == cold.netlists
    assert blend(cold, replace(hot, netlists=None), 0.25).netlists is None
    with pytest.raises(BlocksError):
        blend(cold, hot, 1.5)


def test_blend_puts_charge_on_one_trim():
    first = Blocks(**record())
    other = replace(first, charge_trim=0, charge=first.charge * first.icp[0] / first.icp[4])
    assert np.allclose(blend(first, other, 1.0).charge, first.charge)


CASES = Path(__file__).parent / "cases"


def lock_on(blocks):
    from pudix import model

    target = 16 * 262.5e6
    reaching = [band for band in range(16) if blocks.freq[band, 0] <= target <= blocks.freq[band, -1]]
    assert reaching, f"no band reaches {target / 1e9:.2f} GHz"
    band = min(reaching, key=lambda band: abs(np.log(target / np.sqrt(blocks.freq[band, 0] * blocks.freq[band, -1]))))
    model.settle(blocks, band, blocks.charge_trim, 262.5e6, cycles=1500)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_benched_case_files(corner):
    blocks = Blocks.from_json(CASES / f"blocks_{corner}.json")
    assert blocks.corner == corner
    lock_on(blocks)


@pytest.mark.parametrize("path", sorted(CASES.glob("blocks_*_*c.json")), ids=lambda path: path.stem)
def test_benched_temperature_files(path):
    blocks = Blocks.from_json(path)
    assert path.stem == f"blocks_{blocks.corner}_{blocks.temp:g}c"
    lock_on(blocks)


def test_charge_curve_may_start_exactly_at_the_span():
    error = np.linspace(-100e-12, 100e-12, 9)
    blocks = Blocks(**record(charge_error=error.tolist(), charge=(50e-6 * error + 1e-17).tolist()))
    assert blocks.charge_error[0] == pytest.approx(-100e-12)
    short = np.linspace(-99e-12, 100e-12, 9)
    with pytest.raises(BlocksError, match="span"):
        Blocks(**record(charge_error=short.tolist(), charge=(50e-6 * short + 1e-17).tolist()))

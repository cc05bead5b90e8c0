import json

import pytest

from pudix import pin_loads, spice

FRAGMENT = """* two inverters and a switch below the macro
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=3
Np y a vdd vdd pmos_lvt l=20n nfin=5
.ends inv

.subckt pair a y vdd vss
Xone a m vdd vss inv
Xtwo m y vdd vss inv
Ns m a vss vss nmos_slvt l=20n nfin=7
.ends pair

.subckt pudix b0 y vdd vss
Xpair b0 y vdd vss pair
Nb y b0 vss vss nmos_lvt l=20n nfin=2
.ends pudix
"""

FIGURES = {"nmos_lvt": 40e-18, "pmos_lvt": 50e-18, "nmos_slvt": 60e-18}

RC = """set_layer_rc -layer M2 -resistance 4.62311E-02 -capacitance 1.84542E-01
set_wire_rc -signal -resistance 3.23151E-02 -capacitance 1.73323E-01
set_wire_rc -clock -resistance 5.13971E-02 -capacitance 1.44549E-01
"""


def netlists(folder, text=FRAGMENT):
    folder.mkdir(exist_ok=True)
    (folder / "pudix.sp").write_text(text)
    return folder


def gates(folder, pin="b0"):
    library, values = pin_loads.read_netlists(folder)
    return pin_loads.pin_gates(library, values, pin)


def test_fragment_fins_through_the_hierarchy(tmp_path):
    found = gates(netlists(tmp_path / "ip"))
    assert sorted((gate.path, gate.model, gate.fins) for gate in found) == [
        ("Nb", "nmos_lvt", 2),
        ("Xpair.Ns", "nmos_slvt", 7),
        ("Xpair.Xone.Nn", "nmos_lvt", 3),
        ("Xpair.Xone.Np", "pmos_lvt", 5),
    ]
    load = pin_loads.PinLoad("b0", "band[0]", "out", tuple(found),
                             sum(gate.fins * FIGURES[gate.model] for gate in found), 0.0)
    assert load.fins() == {"nmos_lvt": 5, "nmos_slvt": 7, "pmos_lvt": 5}
    assert load.gate_f == pytest.approx(5 * 40e-18 + 5 * 50e-18 + 7 * 60e-18)


def test_inner_net_reaches_only_its_own_gates(tmp_path):
    text = FRAGMENT.replace(".subckt pudix b0 y vdd vss", ".subckt pudix b0 y vdd vss m")
    text = text.replace("Xpair b0 y vdd vss pair", "Xpair b0 y vdd vss pair\nXthree m y vdd vss inv")
    found = gates(netlists(tmp_path / "ip", text), "m")
    assert sorted(gate.path for gate in found) == ["Xthree.Nn", "Xthree.Np"]


def test_band_and_pon_fins_of_the_macro():
    library, values = pin_loads.read_netlists(spice.ROOT / "ip")
    fins = {}
    for pin in ("b0", "b1", "b2", "b3", "pon"):
        found = pin_loads.pin_gates(library, values, pin)
        fins[pin] = sum(gate.fins for gate in found)
    assert fins == {"b0": 36, "b1": 72, "b2": 144, "b3": 288, "pon": 168}
    assert {gate.model for gate in pin_loads.pin_gates(library, values, "b3")} == {"nmos_lvt"}


@pytest.mark.parametrize("garble", [
    (".ends pair\n", ""),
    ("Nn y a vss vss nmos_lvt l=20n nfin=3", "Nn y a vss vss nmos_lvt l=20n"),
    ("Nn y a vss vss nmos_lvt l=20n nfin=3", "Nn y a vss nmos_lvt l=20n nfin=3"),
    ("Nn y a vss vss nmos_lvt l=20n nfin=3", "Nn y a vss vss nmos_lvtt l=20n nfin=3"),
    ("Nn y a vss vss nmos_lvt l=20n nfin=3", "Nn y a vss vss nmos_lvt l=40n nfin=3"),
    ("Xpair b0 y vdd vss pair", "Xpair b0 y vdd pair"),
    ("Xpair b0 y vdd vss pair", "Xpair b0 y vdd vss pairs"),
    ("Xpair b0 y vdd vss pair\nNb y b0 vss vss nmos_lvt l=20n nfin=2", "Xpair b1 y vdd vss pair"),
    (".subckt pudix b0 y vdd vss", ".subckt pudix b1 y vdd vss"),
])
def test_garbled_netlist_fails(tmp_path, garble):
    with pytest.raises(pin_loads.PinLoadError):
        gates(netlists(tmp_path / "ip", FRAGMENT.replace(*garble)))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pin_loads.PinLoadError):
        pin_loads.read_netlists(tmp_path / "absent")
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "ring.sp").write_text(FRAGMENT)
    with pytest.raises(pin_loads.PinLoadError):
        pin_loads.read_netlists(tmp_path / "ip")


def test_gate_capacitance_from_the_source_charge():
    # The gate source delivers the charge, so ngspice integrates a negative current
    assert pin_loads.farad_per_fin(-3.22e-16, 0.7, 10) == pytest.approx(4.6e-17)
    assert pin_loads.farad_per_fin(-3.22e-16, 0.7, 5) == pytest.approx(9.2e-17)
    with pytest.raises(pin_loads.PinLoadError):
        pin_loads.farad_per_fin(3.22e-16, 0.7, 10)
    with pytest.raises(pin_loads.PinLoadError):
        pin_loads.farad_per_fin(-3.22e-12, 0.7, 10)


def test_gate_deck_sets_the_device_and_its_rail():
    text = pin_loads.gate_deck("pmos_slvt", 0.7)
    assert "Ndut rail gate rail rail pmos_slvt l={length} nfin={fins}" in text
    assert ".param fins=10 length=2e-08 rail=0.7 edge=20p" in text
    assert ".param fins=10 length=2e-08 rail=0 edge=20p" in pin_loads.gate_deck("nmos_lvt", 0.7)


def figure_file(path, **changes):
    values = {"generated_by": "make gate-capacitance at test", "length_m": 2e-8, "farad_per_fin": dict(FIGURES)}
    values.update(changes)
    path.write_text(json.dumps(values))
    return path


def test_gate_figures_file(tmp_path):
    figures, run = pin_loads.read_gate_figures(figure_file(tmp_path / "good.json"))
    assert figures == FIGURES and run == "make gate-capacitance at test"
    for changes in ({"generated_by": ""}, {"length_m": 4e-8}, {"farad_per_fin": {"nmos_lvt": 4.6e-14}},
                    {"farad_per_fin": {"nmos_lvt": "46a"}}, {"farad_per_fin": []}):
        with pytest.raises(pin_loads.PinLoadError):
            pin_loads.read_gate_figures(figure_file(tmp_path / "bad.json", **changes))
    (tmp_path / "garbled.json").write_text('{"farad_per_fin": {"nmos_lvt": 4.6e-17')
    with pytest.raises(pin_loads.PinLoadError):
        pin_loads.read_gate_figures(tmp_path / "garbled.json")
    with pytest.raises(pin_loads.PinLoadError):
        pin_loads.read_gate_figures(tmp_path / "absent.json")


def test_signal_wire_figure_of_the_rc_settings():
    assert pin_loads.wire_farad_per_um(RC) == pytest.approx(0.173323e-15)
    for garbled in ("", RC + RC, RC.replace("1.73323E-01", "abc"), RC.replace("1.73323E-01", "173.3")):
        with pytest.raises(pin_loads.PinLoadError):
            pin_loads.wire_farad_per_um(garbled)


def test_sdc_loads_only_the_controller_outputs():
    found = (pin_loads.Gate("Xring.Ns3_p1", "nmos_lvt", 48),)
    loads = [pin_loads.PinLoad("b3", "band[3]", "out", found, 2.21e-15, 17.33e-15),
             pin_loads.PinLoad("fb4", "fb4", "in", found, 0.18e-15, 0.0)]
    lines = pin_loads.sdc_text(loads, "python3 -m pudix.pin_loads table").splitlines()
    assert lines[0].startswith("# Generated by python3 -m pudix.pin_loads table")
    assert lines[1:] == ["set_load 19.54 [get_ports {band[3]}]"]


def test_committed_table_and_loads_follow_the_netlists():
    figures, run = pin_loads.read_gate_figures()
    wire = pin_loads.wire_farad_per_um(pin_loads.rc_settings())
    loads = pin_loads.pin_loads(spice.ROOT / "ip", figures, wire)
    assert [load.pin for load in loads] == [pin for pin, _, _ in pin_loads.PINS]
    assert pin_loads.TABLE.read_text() == pin_loads.table_text(loads, run, wire)
    assert pin_loads.LOADS.read_text() == pin_loads.sdc_text(loads)

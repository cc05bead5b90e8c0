"""Long benches print a line as each run starts, and those lines never read as figures."""

import io
import re
import time
from types import SimpleNamespace

import pytest

from pudix import spice
from pudix.bench import blocks, mismatch, model

FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=")


class Stream(io.StringIO):
    def __init__(self):
        super().__init__()
        self.flushed = []

    def flush(self):
        self.flushed.append(self.getvalue())


def test_a_line_is_flushed_as_it_is_printed(monkeypatch):
    stream = Stream()
    monkeypatch.setattr("sys.stdout", stream)
    spice.progress("seed 3 of 40")
    assert stream.getvalue() == "seed 3 of 40\n"
    assert stream.flushed and stream.flushed[-1] == "seed 3 of 40\n"


def test_figures_still_read_as_figures(capsys):
    spice.figures({"lock_error_ps": 8.26, "held_runs": 2})
    assert capsys.readouterr().out == "lock_error_ps = 8.26\nheld_runs = 2\n"


class Stop(Exception):
    pass


def test_the_block_bench_names_each_run_before_it_starts(monkeypatch):
    corner = SimpleNamespace(name="tt")
    printed, seen = [], []
    monkeypatch.setattr(spice, "progress", printed.append)

    def fake(name, result):
        def run(*arguments):
            seen.append((name, f"block bench {name} at tt" in printed))
            if name == "v2i":
                raise Stop
            return result
        return run

    monkeypatch.setattr(blocks, "measure_pump", fake("pump", {"icp": [1e-5] * 8}))
    monkeypatch.setattr(blocks, "measure_charge", fake("charge", {}))
    monkeypatch.setattr(blocks, "measure_filter", fake("filter", {}))
    monkeypatch.setattr(blocks, "measure_ring", fake("ring", {}))
    monkeypatch.setattr(blocks, "measure_v2i", fake("v2i", {}))
    with pytest.raises(Stop):
        blocks.measure_all(corner)
    # The blocks run side by side, so only the charge curve, which takes the pump's current, has an order
    names = [name for name, _ in seen]
    assert sorted(names) == ["charge", "filter", "pump", "ring", "v2i"]
    assert names.index("pump") < names.index("charge")
    assert all(named for _, named in seen)
    assert sorted(printed) == sorted(f"block bench {name} at tt" for name in names)


def test_a_failed_block_is_raised_after_every_other_block_has_ended(monkeypatch):
    corner = SimpleNamespace(name="tt")
    monkeypatch.setattr(spice, "progress", lambda line: None)
    ended = []

    def slow_ring(corner):
        time.sleep(0.2)
        ended.append("ring")
        return {}

    def failing_pump(corner):
        raise Stop

    monkeypatch.setattr(blocks, "measure_pump", failing_pump)
    monkeypatch.setattr(blocks, "measure_filter", lambda corner: ended.append("filter") or {})
    monkeypatch.setattr(blocks, "measure_ring", slow_ring)
    monkeypatch.setattr(blocks, "measure_v2i", lambda corner: ended.append("v2i") or {})
    with pytest.raises(Stop):
        blocks.measure_all(corner)
    assert sorted(ended) == ["filter", "ring", "v2i"]


def test_the_mismatch_bench_names_each_seed_before_its_run(monkeypatch, capsys, tmp_path):
    corner = SimpleNamespace(name="tt", folder=tmp_path, vdd=0.7)
    runs = []

    def run_clean(corner, name, title, body, parents=()):
        runs.append((title, capsys.readouterr().out))
        (tmp_path / "pfd_mid.txt").write_text("")

    monkeypatch.setattr(spice, "corner_from_environment", lambda: corner)
    monkeypatch.setattr(mismatch, "pump_currents", lambda corner, codes: {code: 10e-6 for code in codes})
    monkeypatch.setattr(mismatch, "cells_of", lambda corner: {})
    monkeypatch.setattr(mismatch.pfd, "run_clean", run_clean)
    monkeypatch.setattr(mismatch, "skews", lambda corner, name, icp: (1e-12 * len(runs), -2e-12 * len(runs)))
    mismatch.main()

    assert len(runs) == 1 + len(mismatch.SEEDS)
    assert runs[0] == ("Detector and pump at trim 3, no mismatch",
                       "pump current at VDD/2, tt, trim 3\ntrim 3, seed 0, no mismatch\n")
    for seed, (title, printed) in zip(mismatch.SEEDS, runs[1:]):
        assert title.endswith(f"trim 3, mismatch seed {seed}")
        assert printed == f"trim 3, seed {seed} of 40\n"

    # The figures after the last run are unchanged, one a line
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("misalign_3sigma_ps = ")
    assert all(FIGURE.match(line) for line in lines)


def test_the_model_bench_names_each_reference(monkeypatch, capsys, tmp_path):
    corner = SimpleNamespace(name="ss", folder=tmp_path)
    seen = []

    def measure_point(corner, blocks, fref):
        seen.append(capsys.readouterr().out)
        raise spice.SimulationError("stopped here")

    monkeypatch.setattr(spice, "corner_from_environment", lambda: corner)
    monkeypatch.setattr(model, "measure_blocks", lambda corner: SimpleNamespace(generated_by="a test"))
    monkeypatch.setattr(model, "measure_point", measure_point)
    with pytest.raises(spice.SimulationError):
        model.main()
    assert seen == ["cold start and loop figures at 250 MHz\n", "cold start and loop figures at 262.5 MHz\n",
                    "cold start and loop figures at 275 MHz\n"]


@pytest.mark.parametrize("line", ["block bench pump at tt", "seed 0, no mismatch", "seed 12 of 40",
                                  "pump current at VDD/2, tt", "cold start on the model at 250 MHz",
                                  "cold start and loop figures at 262.5 MHz", "jitter estimate at 250 MHz",
                                  "step run at tt: 60 REF cycles after a 100 ps step",
                                  "locked run at ff: 10 lead-in and 20 measured REF cycles",
                                  "run 7 of 91: Detector and pump, xpump.mp1 at +1 sigma"])
def test_no_line_reads_as_a_figure(line):
    assert not FIGURE.match(line)

from types import SimpleNamespace

import numpy as np
import pytest

from pudix import cosim, jitter, loopgain, model, reference_sweep
from pudix.bench import model as model_bench
from test_recovery import PERIOD, record

SWEEP = reference_sweep


def cold_start(lock_edges=((100, 1),), **changes):
    """A cold start that locks at cycle 100 and settles from cycle 320 (band 3, trim 2 at the end)."""
    return record(lock_edges=lock_edges, lost_from=None, fired=(), **changes)


# Cold start record

def test_locked_start_picks_the_end_codes_and_the_later_time():
    start = SWEEP.locked_start(cold_start())
    assert (start.band, start.trim) == (3, 2)
    assert start.lock_voltage == pytest.approx(0.35)
    assert start.lock_asserted_s == pytest.approx(100 * PERIOD)
    assert start.settled_s == pytest.approx(320 * PERIOD)
    assert start.lock_time_s == pytest.approx(320 * PERIOD)

    late = SWEEP.locked_start(cold_start(lock_edges=((350, 1),)))
    assert late.lock_time_s == pytest.approx(350 * PERIOD)


@pytest.mark.parametrize("changes", [
    {"status": [[0.0, 0x0084]]},                             # cal_fail
    {"status": [[0.0, 0x0079]]},                             # timeout
    {"lock_edges": ((100, 1), (390, 0))},
    {"settled_from": 400},
])
def test_a_start_that_did_not_lock_raises(changes):
    with pytest.raises(SWEEP.SweepError):
        SWEEP.locked_start(cold_start(**changes))


# Ring frequency before lock

def test_output_span_is_taken_up_to_the_first_lock():
    # 6 GHz before lock at cycle 100, 2 GHz after it: only the first counts
    freq = [5e9] * 40 + [6e9] * 20 + [3e9] * 40 + [2e9] * 300
    low, high = SWEEP.output_span(cold_start(cycles=with_cycles(freq=freq)))
    assert (low, high) == (3e9, 6e9)

    # The same values in the other order
    low, high = SWEEP.output_span(cold_start(cycles=with_cycles(freq=freq[:100][::-1] + freq[100:])))
    assert (low, high) == (3e9, 6e9)


def test_output_span_without_lock_or_frequency_raises():
    with pytest.raises(SWEEP.SweepError):
        SWEEP.output_span(cold_start(lock_edges=()))
    with pytest.raises(SWEEP.SweepError):
        SWEEP.output_span(cold_start(cycles=with_cycles(freq=[float("nan")] * 400)))
    with pytest.raises(SWEEP.SweepError):
        SWEEP.output_span(cold_start(cycles=with_cycles(freq=[0.0] * 400)))


def with_cycles(**columns):
    cycles = {name: list(values) for name, values in cold_start().record["cycles"].items()}
    cycles.update(columns)
    return cycles


# Lock range

def outcomes(fails):
    """Cold start outcomes at every corner over 235 to 290 MHz, with the failing (corner, reference) given."""
    references = list(range(235, 250, 5)) + list(range(250, 276)) + list(range(280, 295, 5))
    return {corner: {reference: (corner, reference) not in fails for reference in references}
            for corner in ("tt", "ss", "ff")}


def test_lock_range_ends_before_the_first_failing_step():
    found = SWEEP.lock_range(outcomes({("ss", 240), ("tt", 285)}))
    assert (found.low_mhz, found.high_mhz) == (245, 280)
    assert found.failed_below == (240, ("ss",)) and found.failed_above == (285, ("tt",))

    # Corners the other way round, and a later failure at another corner that the first one hides
    found = SWEEP.lock_range(outcomes({("tt", 240), ("ss", 285), ("ff", 235)}))
    assert (found.low_mhz, found.high_mhz) == (245, 280)
    assert found.failed_below == (240, ("tt",)) and found.failed_above == (285, ("ss",))


def test_lock_range_without_a_failure_reaches_the_last_step():
    found = SWEEP.lock_range(outcomes(set()))
    assert (found.low_mhz, found.high_mhz) == (235, 290)
    assert found.failed_below is None and found.failed_above is None


def test_lock_range_fails_inside_the_specification():
    with pytest.raises(SWEEP.SweepError, match="263 MHz at ff"):
        SWEEP.lock_range(outcomes({("ff", 263)}))


def test_lock_range_needs_every_corner_at_every_reference():
    found = outcomes(set())
    del found["ss"][245]
    with pytest.raises(SWEEP.SweepError, match="ss 245 MHz"):
        SWEEP.lock_range(found)
    with pytest.raises(SWEEP.SweepError):
        SWEEP.lock_range({})
    short = {corner: {reference: True for reference in range(250, 270)} for corner in ("tt", "ss")}
    with pytest.raises(SWEEP.SweepError):
        SWEEP.lock_range(short)


def test_references_of_the_sweep():
    own = SWEEP.Spectra(None, {}, frozenset(), None, 262.5e6, 4.2e9, 1.5e9, 2e-12)
    other = SWEEP.Spectra(None, {}, frozenset(), None, 250e6, 4.0e9, 1.5e9, 2e-12)
    references = SWEEP.spec_references([own, other])
    assert references[0] == 250 and references[-1] == 275 and len(references) == 27 and 262.5 in references
    assert SWEEP.spec_references([other]) == list(range(250, 276))
    assert SWEEP.beyond_references(1) == (245, 280)
    assert SWEEP.beyond_references(3) == (235, 290)


def test_range_text_names_the_bounds():
    text = SWEEP.range_text(SWEEP.LockRange(245, 280, (240, ("ss",)), None))
    assert "from 245 to 280 MHz" in text and "holds the specification" in text
    assert "240 MHz fails at ss" in text and "without a failure" in text
    assert "does not hold" in SWEEP.range_text(SWEEP.LockRange(255, 280, (250, ("tt",)), None))


def test_paths_outside_the_repository_are_refused(tmp_path):
    from pudix.spice import ROOT

    assert str(SWEEP.repository_path(ROOT / "build" / "reference-sweep")) == "build/reference-sweep"
    with pytest.raises(SWEEP.SweepError):
        SWEEP.repository_path(tmp_path)


def test_sweep_paths_give_the_runs_output_and_table_inside_the_repository(tmp_path):
    from pudix.spice import ROOT

    import shutil

    folder = ROOT / "build" / "test-sweep-paths"
    output = folder / "csv"
    arguments = SimpleNamespace(runs=[ROOT / "build" / "run-a", ROOT / "build" / "run-b"], output_csv=output,
                                output_table=folder / "table.rst")
    try:
        runs, made, table = SWEEP.sweep_paths(arguments)
        assert [str(run) for run in runs] == ["build/run-a", "build/run-b"]
        assert made == output and made.is_dir()
        assert table == folder / "table.rst"
        with pytest.raises(SWEEP.SweepError):
            SWEEP.sweep_paths(SimpleNamespace(runs=[tmp_path], output_csv=output, output_table=table))
    finally:
        shutil.rmtree(folder, ignore_errors=True)


# Model bench files, in the formats that the model bench writes

def textbook(bandwidth):
    return jitter.textbook_transfer(bandwidth)


def sampled(bandwidth, freqs=np.geomspace(0.25e6, 110e6, 48)):
    transfer = textbook(bandwidth)
    return model.Transfer(freqs, np.array([transfer(f) for f in freqs]))


def estimate(offsets, names, densities, carrier=4.0e9):
    shaping = {"R1 thermal noise": "filter, Kvco / f, 1 - H"}
    sources = tuple(jitter.Source(name, shaping.get(name, "1 - H"), density,
                                  jitter.rms_jitter(offsets, density, carrier))
                    for name, density in zip(names, densities))
    total = jitter.rms_jitter(offsets, sum(densities), carrier)
    return jitter.Estimate(total, carrier, offsets, sources, {}, None)


def point(fref, band, vctrl, bandwidth):
    start = SimpleNamespace(band=band, trim=3, lock_asserted_s=2.1e-6, settled_s=2.2e-6, lock_time_s=2.2e-6)
    return SimpleNamespace(fref_hz=fref, start=start, lock=SimpleNamespace(loop=SimpleNamespace(vctrl=vctrl),
                                                                           phase_offset=1e-12),
                           figures=loopgain.LoopFigures(bandwidth, bandwidth * 0.6, 68.0), neighbours={})


def model_run(folder, blocks, jitter_at=262.5e6):
    """A model bench folder with its results, transfer, spectra and sources tables."""
    offsets = jitter.offset_grid()
    high_pass = jitter.high_pass(sampled(8e6), offsets)
    names = ["ring devices, white (ISF, 6 stage nodes)", "R1 thermal noise"]
    densities = [1e-9 / offsets ** 2 * high_pass, 1e-11 / offsets ** 2 * high_pass]
    result = estimate(offsets, names, densities)
    points = [point(250e6, 8, 0.30, 10e6), point(262.5e6, 6, 0.40, 8e6), point(275e6, 5, 0.33, 9e6)]
    corner = SimpleNamespace(name="tt")
    (folder / "results.md").write_text(model_bench.results_table(corner, blocks, points, [], jitter_at, result))
    (folder / "jitter_sources.md").write_text(result.table())
    rows = ["fref_hz,frequency_hz,h_real,h_imag"]
    for fref, bandwidth in ((250e6, 10e6), (262.5e6, 8e6), (275e6, 9e6)):
        transfer = sampled(bandwidth)
        rows += [f"{fref:.6g},{f:.6g},{h.real:.8g},{h.imag:.8g}" for f, h in zip(transfer.freqs, transfer.h)]
    (folder / "transfer.csv").write_text("\n".join(rows) + "\n")
    header = ",".join(f'"{name}"' for name in ["offset_hz"] + names + ["total"])
    lines = [header] + [",".join([f"{offset:.6e}"] + [f"{value:.3f}" for value in jitter.dbc(
        [density[index] for density in densities] + [sum(densities)[index]])])
        for index, offset in enumerate(offsets)]
    (folder / "phase_noise.csv").write_text("\n".join(lines) + "\n")
    blocks.to_json(folder / "blocks.json")
    return result


@pytest.fixture
def blocks():
    from pudix.blocks import Blocks
    from pudix.spice import ROOT

    return Blocks.from_json(ROOT / "tests" / "cases" / "blocks_tt.json")


def test_estimate_point_and_header_from_the_bench_formats(tmp_path, blocks):
    result = model_run(tmp_path, blocks)
    assert SWEEP.estimate_point((tmp_path / "results.md").read_text()) == (262.5e6, 6, 3, pytest.approx(0.40))
    total, carrier, shaped = SWEEP.estimate_header((tmp_path / "jitter_sources.md").read_text())
    assert total == pytest.approx(result.jitter, rel=2e-3)
    assert carrier == pytest.approx(4.0e9)
    assert shaped == {"R1 thermal noise"}

    # The row of the estimate's reference, not the first row
    other = model_run(tmp_path, blocks, jitter_at=250e6)
    assert SWEEP.estimate_point((tmp_path / "results.md").read_text())[:2] == (250e6, 8)
    assert other.jitter > 0


@pytest.mark.parametrize("text", ["", "# Model bench at tt\n\nJitter at 250 MHz, the reference.\n",
                                  "| 250 | 8 | 3 | 0.30 |\n"])
def test_results_without_an_estimate_raise(text):
    with pytest.raises(SWEEP.SweepError):
        SWEEP.estimate_point(text)


def test_read_spectra_reproduces_the_bench_estimate(tmp_path, blocks):
    result = model_run(tmp_path, blocks)
    spectra = SWEEP.read_spectra(tmp_path, blocks)
    assert spectra.fref_hz == 262.5e6
    assert spectra.kvco_hz_v == pytest.approx(jitter._kvco(blocks, 6, 0.40)[0])
    same = SWEEP.reshaped_jitter(spectra, spectra.transfer, 262.5e6, spectra.kvco_hz_v)
    assert same == pytest.approx(result.jitter, rel=2e-3)


def test_read_transfer_needs_samples_at_the_reference(tmp_path, blocks):
    model_run(tmp_path, blocks)
    transfer = SWEEP.read_transfer(tmp_path / "transfer.csv", 250e6)
    assert abs(transfer(0.25e6)) == pytest.approx(1, abs=0.05)
    with pytest.raises(SWEEP.SweepError):
        SWEEP.read_transfer(tmp_path / "transfer.csv", 260e6)
    with pytest.raises(SWEEP.SweepError):
        SWEEP.read_transfer(tmp_path / "missing.csv", 250e6)
    (tmp_path / "bad.csv").write_text("fref_hz,frequency_hz,h_real,h_imag\n250e6,1e6,x,0\n")
    with pytest.raises(SWEEP.SweepError):
        SWEEP.read_transfer(tmp_path / "bad.csv", 250e6)


def test_model_folders_are_found_under_a_run(tmp_path, blocks):
    with pytest.raises(SWEEP.SweepError):
        SWEEP.model_folders(tmp_path)
    for name in ("tt", "ss"):
        (tmp_path / "spec" / name).mkdir(parents=True)
        model_run(tmp_path / "spec" / name, blocks)
    assert SWEEP.model_folders(tmp_path) == [tmp_path / "spec" / "ss", tmp_path / "spec" / "tt"]
    (tmp_path / "spec" / "tt" / "blocks.json").unlink()
    assert SWEEP.model_folders(tmp_path) == [tmp_path / "spec" / "ss"]


# Reshaping

def spectra(kvco_shaped):
    offsets = jitter.offset_grid()
    old = sampled(8e6)
    density = 1e-9 / offsets ** 2 * jitter.high_pass(old, offsets)
    names = frozenset({"source"}) if kvco_shaped else frozenset()
    return SWEEP.Spectra(offsets, {"source": density}, names, old, 250e6, 4.0e9, 1.5e9, 0.0)


def test_reshaping_through_a_wider_loop():
    offsets = jitter.offset_grid()
    wider = sampled(16e6)
    expected = jitter.rms_jitter(offsets, 1e-9 / offsets ** 2 * jitter.high_pass(wider, offsets), 4.0e9)
    found = SWEEP.reshaped_jitter(spectra(False), wider, 250e6, 1.5e9)
    assert found == pytest.approx(expected, rel=1e-6)
    assert found < SWEEP.reshaped_jitter(spectra(False), sampled(8e6), 250e6, 1.5e9)


def test_reshaping_scales_with_kvco_only_for_vctrl_sources():
    same = sampled(8e6)
    base = SWEEP.reshaped_jitter(spectra(True), same, 250e6, 1.5e9)
    assert SWEEP.reshaped_jitter(spectra(True), same, 250e6, 3.0e9) == pytest.approx(2 * base)
    assert SWEEP.reshaped_jitter(spectra(False), same, 250e6, 3.0e9) == pytest.approx(base)


def test_reshaping_to_another_carrier():
    same = sampled(8e6)
    base = SWEEP.reshaped_jitter(spectra(False), same, 250e6, 1.5e9)

    # A ring source keeps its timing jitter, a vctrl source keeps its phase noise and so loses timing jitter
    assert SWEEP.reshaped_jitter(spectra(False), same, 500e6, 1.5e9) == pytest.approx(base)
    assert SWEEP.reshaped_jitter(spectra(True), same, 500e6, 1.5e9) == pytest.approx(base / 2)


def test_edge_sources_are_reshaped_through_h():
    offsets = jitter.offset_grid()
    old, wider = sampled(8e6), sampled(16e6)
    timing = np.full(offsets.size, 1e-31)
    density = jitter.reference_phase_noise(offsets, timing, old, 4.0e9)
    edges = SWEEP.Spectra(offsets, {"edges": density}, frozenset(), old, 250e6, 4.0e9, 1.5e9, 0.0,
                          frozenset({"edges"}))
    expected = jitter.rms_jitter(offsets, jitter.reference_phase_noise(offsets, timing, wider, 4.0e9), 4.0e9)
    assert SWEEP.reshaped_jitter(edges, wider, 250e6, 1.5e9) == pytest.approx(expected, rel=1e-6)
    assert SWEEP.reshaped_jitter(edges, wider, 500e6, 3.0e9) == pytest.approx(expected, rel=1e-6)

    # Through 1 - H instead, the same wider loop would pass less of it
    ring = SWEEP.Spectra(offsets, {"edges": density}, frozenset(), old, 250e6, 4.0e9, 1.5e9, 0.0)
    assert SWEEP.reshaped_jitter(ring, wider, 250e6, 1.5e9) < 0.9 * expected


def test_edge_sources_are_found_by_their_shaping():
    table = ("| Source | Shaping | Jitter (ps rms) | Share of the variance |\n|---|---|---|---|\n"
             "| ring devices, white | 1 - H | 0.769 | 40% |\n"
             f"| divider's stages | {jitter.EDGE_SHAPING} | 0.158 | 1.7% |\n")
    assert SWEEP.edge_sources(table) == {"divider's stages"}


def test_own_point_must_give_back_the_estimate():
    own = spectra(False)
    own = SWEEP.Spectra(own.offsets, own.densities, own.kvco_shaped, own.transfer, 250e6, 4.0e9, 1.5e9, 2.0e-12)
    SWEEP.check_own_point([sweep_point("tt", 255e6), point_with(250e6, 2.01e-12)], own)
    for points in ([point_with(250e6, 2.1e-12)], [point_with(250e6, 1.9e-12)], [sweep_point("tt", 255e6)], []):
        with pytest.raises(SWEEP.SweepError):
            SWEEP.check_own_point(points, own)


def point_with(fref, jitter_s):
    return SWEEP.Point("tt", fref, 8, 3, 0.35, 2.1e-6, 2.3e-6, 2.3e-6, 10e6, 6.5e6, 68.0, jitter_s, 3.1e9, 5.2e9)


# Outputs

def sweep_point(corner, fref, bandwidth=10.2e6):
    return SWEEP.Point(corner, fref, 8, 3, 0.3497, 2.1e-6, 2.35e-6, 2.35e-6, bandwidth, 6.5e6, 68.25, 2.494e-12,
                       3.1e9, 5.2e9)


def test_table_orders_corners_and_formats_figures():
    points = [sweep_point("ff", 250e6), sweep_point("tt", 275e6), sweep_point("tt", 250e6, 9.876e6)]
    text = SWEEP.table(points, ["ss 250 MHz: no lock"], "run X", "python3 -m pudix.reference_sweep a", ["Note."])
    assert text.startswith(".. Generated by python3 -m pudix.reference_sweep a from run X.")
    rows = [line for line in text.split("\n") if line.startswith("   * - ") and "Corner" not in line]
    assert rows == ["   * - tt", "   * - tt", "   * - ff"]
    first = text.split("   * - tt\n")[1].split("   * -")[0]
    assert first.split("\n")[:9] == ["     - 250", "     - 8", "     - 3", "     - 0.350", "     - 2.350",
                                     "     - 650", "     - 9.88", "     - 68.2", "     - 2.49"]
    assert "     - Room to 3 us (ns)" in text
    shorter = SWEEP.table(points, [], "run X", "command", ["Note."], limit_s=2.5e-6)
    assert "Room to 2.5 us (ns)" in shorter and "     - 2.350\n     - 150\n" in shorter
    late = SWEEP.table([SWEEP.Point(**(vars(points[0]) | {"lock_time_s": 3.1e-6}))], [], "run X", "command",
                       ["Note."])
    assert "     - 3.100\n     - -100\n" in late
    assert "* ss 250 MHz: no lock" in text
    assert "beyond the lock range" not in text
    beyond = SWEEP.table(points, [], "run X", "command", ["Note."], ["tt 240 MHz: cal_fail"])
    assert "beyond the lock range:\n\n* tt 240 MHz: cal_fail" in beyond and "did not give figures" not in beyond
    with pytest.raises(SWEEP.SweepError):
        SWEEP.table([], [], "run X", "command", [])


def test_csv_round_trip(tmp_path):
    points = [sweep_point("tt", 250e6), sweep_point("ss", 275e6, 8.5e6)]
    SWEEP.write_csv(points, tmp_path / "points.csv")
    back = SWEEP.read_csv(tmp_path / "points.csv")
    assert [(point.corner, point.fref_hz, point.bandwidth_hz) for point in back] == \
           [("tt", 250e6, 10.2e6), ("ss", 275e6, 8.5e6)]
    assert isinstance(back[0].band, int)


@pytest.mark.parametrize("text", ["", "corner,fref_hz\ntt,250e6\n"])
def test_garbled_csv_raises(tmp_path, text):
    (tmp_path / "points.csv").write_text(text)
    with pytest.raises(SWEEP.SweepError):
        SWEEP.read_csv(tmp_path / "points.csv")


def test_csv_with_a_bad_value_raises(tmp_path):
    SWEEP.write_csv([sweep_point("tt", 250e6)], tmp_path / "points.csv")
    text = (tmp_path / "points.csv").read_text().replace("2.494e-12", "nan")
    (tmp_path / "points.csv").write_text(text)
    with pytest.raises(SWEEP.SweepError):
        SWEEP.read_csv(tmp_path / "points.csv")


def test_lock_limit_comes_from_the_locked_row(tmp_path):
    assert SWEEP.lock_limit_s() == pytest.approx(3e-6)
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "lock_time"\nmax = 2500\nunit = "ns"\n')
    assert SWEEP.lock_limit_s(path) == pytest.approx(2.5e-6)


@pytest.mark.parametrize("text", [
    "",
    '[[spec]]\nname = "jitter"\nmax = 5\nunit = "ps"\n',
    '[[spec]]\nname = "lock_time"\nmax = 3\nunit = "us"\n[[spec]]\nname = "lock_time"\nmax = 3\nunit = "us"\n',
    '[[spec]]\nname = "lock_time"\nmax = 3\nunit = "minutes"\n',
    '[[spec]]\nname = "lock_time"\nmin = 3\nunit = "us"\n',
    '[[spec]]\nname = "lock_time"\nmax = -3\nunit = "us"\n',
    '[[spec]\nname = "lock_time"\n',
])
def test_lock_limit_missing_or_garbled_raises(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SWEEP.SweepError):
        SWEEP.lock_limit_s(path)
    with pytest.raises(SWEEP.SweepError):
        SWEEP.lock_limit_s(tmp_path / "absent.toml")

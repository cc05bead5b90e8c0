import numpy as np
import pytest

from pudix import cold_start
from pudix.cold_start import ColdStartError, Record

KIT = """
.SUBCKT INVx1_ASAP7_75t_R A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
.ENDS

.SUBCKT BUFx2_ASAP7_75t_R A VDD VSS Y
MM3 Y AN VSS VSS nmos_rvt w=162.00n l=20n nfin=6
MM2 AN A VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM0 Y AN VDD VDD pmos_rvt w=162.00n l=20n nfin=6
MM1 AN A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
.ENDS
"""


# Kit driver

def test_driver_keeps_the_kit_cells_ports_and_fins():
    text = cold_start.driver_subckt(KIT)
    lines = text.split("\n")
    assert lines[0] == ".subckt driver a vdd vss y"
    assert lines[-1] == ".ends driver"
    assert len(lines) == 6
    assert lines[1].startswith("NM3 Y AN VSS VSS nmos_rvt l=20n nfin=6 ")
    assert "asej={6*ajunc}" in lines[1]
    assert "w=" not in text
    assert "pmos_rvt l=20n nfin=2" in lines[4]


def test_driver_of_a_missing_cell_fails():
    with pytest.raises(ColdStartError, match="no whole subcircuit"):
        cold_start.driver_subckt(KIT, cell="BUFx4_ASAP7_75t_R")


def test_driver_with_a_line_it_cannot_read_fails():
    garbled = KIT.replace("MM2 AN A VSS VSS nmos_rvt w=54.0n l=20n nfin=2", "RR2 AN A 100")
    with pytest.raises(ColdStartError, match="can't read"):
        cold_start.driver_subckt(garbled)


def test_driver_without_a_fin_count_fails():
    with pytest.raises(ColdStartError, match="fin count"):
        cold_start.driver_subckt(KIT.replace("l=20n nfin=6", "l=20n", 1))


def test_kit_netlist_needs_the_kit(tmp_path):
    with pytest.raises(ColdStartError, match="PDK_ROOT"):
        cold_start.kit_netlist({})
    with pytest.raises(ColdStartError, match="missing"):
        cold_start.kit_netlist({"PDK_ROOT": str(tmp_path / "nokit")})


# Rawfile

def write_raw(path, names, values, flags="real"):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(values)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(values, dtype="<f8").tobytes())


def test_raw_reads_each_vector_by_name(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(ref)"], [[0.0, 0.1], [1e-12, 0.2], [2e-12, 0.7]])
    vectors = cold_start.read_raw(path)
    assert vectors["time"].tolist() == [0.0, 1e-12, 2e-12]
    assert vectors["v(ref)"].tolist() == [0.1, 0.2, 0.7]


def test_raw_cut_short_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(ref)"], [[0.0, 0.1], [1e-12, 0.2], [2e-12, 0.7]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(ColdStartError, match="bytes of data"):
        cold_start.read_raw(path)


def test_raw_of_complex_or_ascii_data_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(ref)"], [[0.0, 0.1], [1e-12, 0.2]], flags="complex")
    with pytest.raises(ColdStartError, match="not real"):
        cold_start.read_raw(path)
    path.write_text("Title: test\nValues:\n 0 0.0\n")
    with pytest.raises(ColdStartError, match="not a binary"):
        cold_start.read_raw(path)
    with pytest.raises(ColdStartError, match="not written"):
        cold_start.read_raw(tmp_path / "absent.raw")


# Controller record

LOG = """# time_fs kind state band trim cp_en force vsel pon lock count
0 change 0 8 4 0 1 0 0 x 0
0 change 0 8 4 0 1 0 0 0 0
1000000000 change 2 8 4 0 1 0 1 0 0
2000000000 count 2 8 4 0 1 0 1 0 130
2000000000 change 2 12 4 0 1 0 1 0 0
3000000000 change 6 12 3 1 0 0 1 0 0
4000000000 change 7 12 3 1 0 0 1 1 0
"""


def write_log(tmp_path, text=LOG):
    path = tmp_path / "ctrl.log"
    path.write_text(text)
    return path


def test_controller_log_reads_counts_and_changes(tmp_path):
    records = cold_start.read_controller_log(write_log(tmp_path))
    assert len(records) == 7
    assert records[0].lock is None and records[1].lock == 0
    count = records[3]
    assert (count.kind, count.time_s, count.band, count.count) == ("count", pytest.approx(2e-6), 8, 130)


def test_controller_log_with_a_garbled_line_fails(tmp_path):
    with pytest.raises(ColdStartError, match="line 3"):
        cold_start.read_controller_log(write_log(tmp_path, LOG.replace("0 change 0 8 4 0 1 0 0 0 0", "0 change 0 8")))
    with pytest.raises(ColdStartError, match="line 5"):
        cold_start.read_controller_log(write_log(tmp_path, LOG.replace("count 2 8 4 0 1 0 1 0 130",
                                                                       "count 2 8 4 0 1 0 1 0 1e2")))


def test_controller_log_with_an_unknown_count_fails(tmp_path):
    with pytest.raises(ColdStartError, match="unknown value"):
        cold_start.read_controller_log(write_log(tmp_path, LOG.replace("0 1 0 130", "0 1 0 x")))


def test_controller_log_out_of_order_or_missing_fails(tmp_path):
    with pytest.raises(ColdStartError, match="back in time"):
        cold_start.read_controller_log(write_log(tmp_path, LOG.replace("4000000000 change", "1500000000 change")))
    with pytest.raises(ColdStartError, match="wrote no"):
        cold_start.read_controller_log(tmp_path / "absent.log")
    with pytest.raises(ColdStartError, match="no output"):
        cold_start.read_controller_log(write_log(tmp_path, "# time_fs kind state\n"))
    with pytest.raises(ColdStartError, match="header"):
        cold_start.read_controller_log(write_log(tmp_path, LOG.replace("time_fs", "time_ps")))


def test_levels_and_edges_follow_the_changes(tmp_path):
    records = cold_start.read_controller_log(write_log(tmp_path))
    assert cold_start.levels_at(records, [0.5e-6, 2.5e-6, 5e-6], "band") == [8, 12, 12]
    assert cold_start.levels_at(records, [-1e-9], "band") == [None]
    assert cold_start.edges_of(records, "force", rising=False) == [pytest.approx(3e-6)]
    assert cold_start.edges_of(records, "lock") == [pytest.approx(4e-6)]
    assert cold_start.lock_asserted(records) == pytest.approx(4e-6)
    assert list(cold_start.closed_at(records, [2.5e-6, 3.5e-6])) == [False, True]


def test_lock_that_falls_again_is_not_asserted(tmp_path):
    text = LOG + "5000000000 change 6 12 3 1 0 0 1 0 0\n"
    assert cold_start.lock_asserted(cold_start.read_controller_log(write_log(tmp_path, text))) is None


# Count windows

def test_window_lengths_come_from_the_reset_values():
    text = "      search_log2   <= 4'd5;\n      gain_log2     <= 4'd7;\n"
    assert cold_start.window_lengths(text) == {2: 32, 3: 128, 4: 128}
    with pytest.raises(ColdStartError, match="gain_log2"):
        cold_start.window_lengths("      search_log2   <= 4'd5;\n")


def test_predicted_count_is_a_quarter_of_the_ring_over_the_window():
    assert cold_start.predicted_count(4.2e9, 32, 262.5e6) == pytest.approx(128.0)
    assert cold_start.predicted_count(4.2e9, 128, 262.5e6) == pytest.approx(512.0)
    with pytest.raises(ColdStartError):
        cold_start.predicted_count(0.0, 32, 262.5e6)


def test_count_windows_give_the_difference_with_its_sign():
    records = [Record(2e-6, "count", 2, 8, 4, 0, 1, 0, 1, 0, 130), Record(3e-6, "count", 3, 6, 4, 0, 1, 1, 1, 0, 500)]
    frequency = {(8, 0): 4.2e9, (6, 1): 4.2e9}
    rows = cold_start.count_windows(records, lambda band, vsel: frequency[(band, vsel)], 262.5e6,
                                    {2: 32, 3: 128, 4: 128}, release=1e-6)
    assert rows[0]["after_release_s"] == pytest.approx(1e-6)
    assert rows[0]["difference"] == pytest.approx(2.0)
    assert rows[1]["model_count"] == pytest.approx(512.0)
    assert rows[1]["difference_pct"] == pytest.approx(-12 / 512 * 100)


def test_count_windows_in_another_state_or_none_fail():
    with pytest.raises(ColdStartError, match="state 6"):
        cold_start.count_windows([Record(2e-6, "count", 6, 8, 4, 0, 1, 0, 1, 0, 130)], lambda band, vsel: 4.2e9,
                                 262.5e6, {2: 32})
    with pytest.raises(ColdStartError, match="no count window"):
        cold_start.count_windows([Record(2e-6, "change", 2, 8, 4, 0, 1, 0, 1, 0, 0)], lambda band, vsel: 4.2e9,
                                 262.5e6, {2: 32})


# Phase error and the last cycles

def test_final_window_reads_mean_drift_and_vctrl():
    errors = np.concatenate([np.full(10, 100e-12), np.linspace(2e-12, 3e-12, 20)])
    times = np.arange(errors.size) * 4e-9
    last, drift, vctrl = cold_start.final_window(times, errors, lambda start, stop: (start, stop))
    assert np.mean(last) == pytest.approx(2.5e-12)
    assert drift == pytest.approx(1.0)
    assert vctrl == (times[10], times[-1])
    _, falling, _ = cold_start.final_window(times, errors[::-1][:20][::-1] * 0 + np.linspace(3e-12, 2e-12, 20),
                                            lambda start, stop: 0.0)
    assert falling == pytest.approx(-1.0)


def test_final_window_outside_the_limit_gives_none():
    errors = np.linspace(2e-12, 3e-12, 20)
    errors[5] = 25e-12
    assert cold_start.final_window(np.arange(20) * 4e-9, errors, lambda start, stop: 0.0) == (None, None, None)
    assert cold_start.final_window(np.arange(5) * 4e-9, errors[:5], lambda start, stop: 0.0) == (None, None, None)


def square(time, period, delay, vdd=0.7, edge=20e-12):
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rising - falling)


def synthetic_run(offset):
    period = 1 / 262.5e6
    time = np.arange(0, 200 * period, 1e-12)
    vectors = {"time": time, "v(ref)": square(time, period, 10e-9), "v(div)": square(time, period, 10e-9 + offset),
               "v(xdut.vctrl)": np.full(time.size, 0.33)}
    records = [Record(0.0, "change", 0, 8, 4, 0, 1, 0, 0, 0, 0), Record(100e-9, "change", 6, 6, 3, 1, 0, 0, 1, 0, 0),
               Record(400e-9, "change", 7, 6, 3, 1, 0, 0, 1, 1, 0)]
    return vectors, records


@pytest.mark.parametrize("offset", [5e-12, -5e-12])
def test_analyse_reads_div_minus_ref_with_its_sign(offset):
    vectors, records = synthetic_run(offset)
    start = cold_start.analyse(vectors, records, release=50e-9, vdd=0.7, fref=262.5e6)
    assert np.mean(start.final_errors) == pytest.approx(offset, abs=0.05e-12)
    assert start.final_drift_ps == pytest.approx(0.0, abs=0.05)
    assert start.final_vctrl == pytest.approx(0.33)
    assert start.lock_asserted_s == pytest.approx(350e-9)
    assert start.lock_time_s == pytest.approx(350e-9)
    assert (start.band, start.trim) == (6, 3)
    assert start.force_fall_s == pytest.approx(50e-9)


def test_analyse_of_a_run_that_never_locks_gives_no_lock_time():
    vectors, records = synthetic_run(5e-12)
    start = cold_start.analyse(vectors, records[:2], release=50e-9, vdd=0.7, fref=262.5e6)
    assert start.lock_asserted_s is None and start.lock_time_s is None


def test_analyse_of_a_short_run_fails():
    vectors, records = synthetic_run(5e-12)
    short = {name: values[:40000] for name, values in vectors.items()}
    with pytest.raises(ColdStartError, match="REF edges"):
        cold_start.analyse(short, records, release=50e-9, vdd=0.7, fref=262.5e6)


# Nodes around an event

def test_around_finds_the_kick_and_its_time():
    time = np.arange(0, 400e-9, 0.1e-9)
    values = np.full(time.size, 0.30)
    values[(time >= 105e-9) & (time < 110e-9)] = 0.28
    values[time >= 110e-9] = 0.301
    figures = cold_start.around(time, values, at=100e-9)
    assert figures["before"] == pytest.approx(0.30)
    assert figures["peak_move"] == pytest.approx(-0.02)
    assert figures["peak_after_s"] == pytest.approx(5e-9, abs=0.11e-9)
    assert figures["end"] == pytest.approx(0.301)


def test_around_an_event_the_run_does_not_cover_fails():
    time = np.arange(0, 200e-9, 0.1e-9)
    with pytest.raises(ColdStartError, match="does not cover"):
        cold_start.around(time, np.zeros(time.size), at=100e-9)


# Control block

def test_control_script_runs_in_chunks_to_the_bound():
    text = cold_start.control_script(1 / 262.5e6, bound=4e-6, step=2.2e-12, level=0.35)
    assert "tran 2.2e-12 4.000000e-06 0 2.2e-12 uic" in text
    assert "high - low <= 1.000e-12" in text
    assert text.count("resume") == 1
    assert text.rstrip().endswith(".endc")


def test_deck_saves_only_the_vectors_that_the_numbering_counts():
    text = (cold_start.spice.ROOT / "benches" / "cold_start.sp").read_text()
    assert ".save" not in text.lower()
    assert len(set(cold_start.SAVED)) == len(cold_start.SAVED)


def test_control_script_never_deletes_the_point_bound():
    # Breakpoints are numbered as they are set, after one number for each saved vector: the first chunk's
    # stop, the bound, then each later stop
    lines = cold_start.spice.bounded(cold_start.control_script(1 / 262.5e6, level=0.35)).split("\n")
    order = [line.split()[1] for line in lines if line.strip().startswith("stop ")]
    assert order == ["when", "after", "when"]
    assert f"let mark = {len(cold_start.SAVED) + 1}" in lines
    assert f"let following = {len(cold_start.SAVED) + 3}" in lines
    deleted = lines.index("      delete $&mark")
    assert lines[deleted + 1:deleted + 3] == ["      let mark = following", "      let following = following + 1"]


# Report from a whole record

def synthetic_folders(tmp_path):
    import json
    import shutil

    run = tmp_path / "run" / "spec" / "cold_start" / "tt"
    loop_point = tmp_path / "loop" / "spec" / "cold_start_loop" / "tt"
    run.mkdir(parents=True)
    loop_point.mkdir(parents=True)
    shutil.copy(cold_start.spice.ROOT / "tests" / "cases" / "blocks_tt.json", run / "blocks.json")
    vectors, records = synthetic_run(5e-12)
    names = ["time", "v(ref)", "v(div)", "v(xdut.vctrl)", "v(xdut.vc1)", "v(xdut.iref)", "v(xdut.ioff)",
             "v(b0)", "v(b3)", "v(force)", "v(pon)"]
    columns = [vectors["time"], vectors["v(ref)"], vectors["v(div)"], vectors["v(xdut.vctrl)"]]
    columns += [np.full(vectors["time"].size, value) for value in (0.33, 0.40, 0.30, 0.0, 0.0)]
    time = vectors["time"]
    columns += [0.7 * np.clip(1 - (time - 150e-9) / 100e-12, 0, 1), 0.7 * np.clip((time - 60e-9) / 200e-12, 0, 1)]
    write_raw(run / cold_start.RAW, names, np.column_stack(columns))
    lines = ["# time_fs kind state band trim cp_en force vsel pon lock count", "0 change 0 8 4 0 1 0 0 0 0",
             "60000000 count 2 6 4 0 1 0 1 0 128", "80000000 count 3 6 4 0 1 1 1 0 480",
             "90000000 count 4 6 4 0 1 2 1 0 560", "100000000 change 6 6 3 1 0 0 1 0 0",
             "400000000 change 7 6 3 1 0 0 1 1 0"]
    (run / cold_start.CONTROLLER_LOG).write_text("\n".join(lines) + "\n")
    (run / "cold_start_run.json").write_text(json.dumps({"fref_hz": 262.5e6, "bound_s": 4e-6, "release_s": 50e-9,
                                                          "step_s": 2.2e-12, "cpu_minutes": 1.0}))
    (run / cold_start.MODEL_RECORD).write_text(json.dumps({
        "error": None, "band": 6, "trim": 3, "lock_asserted_s": 0.36e-6, "settled_s": 0.3e-6, "lock_time_s": 0.36e-6,
        "lock_voltage": 0.33, "blocks": "blocks_tt.json", "times": [0.3e-6, 0.31e-6], "phase_error": [4e-12, None]}))
    (loop_point / cold_start.LOOP_RECORD).write_text(json.dumps({
        "phase_offset_ps": 4.8, "static_phase_error_ps": 4.8, "drift_ps": 0.2, "vctrl_v": 0.3301, "band": 6,
        "trim": 3, "fref_hz": 262.5e6}))
    return tmp_path / "run", tmp_path / "loop", run


def test_report_compares_the_run_with_the_model_and_the_loop_bench(tmp_path):
    run, loop_folder, point = synthetic_folders(tmp_path)
    table, plot = tmp_path / "cold_start.rst", tmp_path / "cold_start.png"
    cold_start.report([str(run), str(loop_folder), "--output", str(table), "--plot", str(plot),
                       "--name", "synthetic run"])
    text = table.read_text()
    assert "synthetic run" in text
    assert "   * - lock time (us)\n     - 0.350\n     - 0.360" in text
    assert "     - +5.00\n     - +4.80" in text
    assert "band search" in text and "gain at vhi" in text
    assert "   * - ``force``\n     - none\n     - 80.0\n     - 0 rising, 1 falling" in text
    assert "   * - ``pon``\n     - 160.0\n     - none" in text
    assert plot.stat().st_size > 10000
    assert (point / cold_start.REPORT).is_file()


def test_report_without_the_loop_record_fails(tmp_path):
    run, loop_folder, _ = synthetic_folders(tmp_path)
    (loop_folder / "spec" / "cold_start_loop" / "tt" / cold_start.LOOP_RECORD).unlink()
    with pytest.raises(ColdStartError, match="no loop bench record"):
        cold_start.report([str(run), str(loop_folder), "--output", str(tmp_path / "t.rst"), "--plot",
                           str(tmp_path / "t.png"), "--name", "synthetic run"])


def test_pin_edges_time_the_swing_after_the_release():
    time = np.arange(0, 100e-9, 1e-12)
    values = np.clip((time - 10e-9) / 8e-9, 0, 1) * 0.7
    values = np.where(time > 50e-9, np.clip(1 - (time - 60e-9) / 100e-12, 0, 1) * 0.7, values)
    values = np.where(time > 70e-9, np.clip((time - 80e-9) / 200e-12, 0, 1) * 0.7, values)
    edges = cold_start.pin_edges(time, values, 0.7, after=20e-9)
    assert edges["rise_s"] == pytest.approx(160e-12, abs=2e-12)
    assert edges["fall_s"] == pytest.approx(80e-12, abs=2e-12)
    assert (edges["rise_count"], edges["fall_count"]) == (1, 1)
    still = cold_start.pin_edges(time, np.full(time.size, 0.7), 0.7, after=20e-9)
    assert still["rise_s"] is None and still["fall_count"] == 0


def test_report_of_a_run_that_saved_no_pin_fails(tmp_path):
    run, loop_folder, point = synthetic_folders(tmp_path)
    vectors = cold_start.read_raw(point / cold_start.RAW)
    names = [name for name in vectors if name != "v(pon)"]
    write_raw(point / cold_start.RAW, names, np.column_stack([vectors[name] for name in names]))
    with pytest.raises(ColdStartError, match="saved no v\\(pon\\)"):
        cold_start.report([str(run), str(loop_folder), "--output", str(tmp_path / "t.rst"), "--plot",
                           str(tmp_path / "t.png"), "--name", "synthetic run"])

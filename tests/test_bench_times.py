import json

import pytest

from pudix import bench_times
from pudix.bench_times import TimesError


def run(folder, logs):
    for (bench, point), text in logs.items():
        path = folder / "spec" / bench / point / "command.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


def test_minutes_are_read_per_bench_and_point(tmp_path):
    times = bench_times.collect(run(tmp_path, {("ring", "tt_temp_25"): "f_low_ghz = 3\ncpu_minutes = 1.5\n",
                                               ("ring", "ss_temp_125"): "cpu_minutes = 2.25\n",
                                               ("step", "tt"): "lock_error_ps = 8\ncpu_minutes = 40\n"}))
    assert times == {"ring": {"ss_temp_125": 2.25, "tt_temp_25": 1.5}, "step": {"tt": 40.0}}


def test_table_gives_each_variant_its_own_span_and_total(tmp_path):
    nominal = {"ring": {"a": 1.0, "b": 3.0}, "pfd": {"a": 1.2}}
    double = {"ring": {"a": 1.5, "b": 2.5}}
    text = "\n".join(bench_times.table(nominal, double))
    ring = text.split("* - ring")[1].split("* -")[0]
    assert "- 1 to 3" in ring and "- 4" in ring and "- 1.5 to 2.5" in ring
    pfd = text.split("* - pfd")[1].split("* -")[0]
    assert "not run" in pfd
    assert text.index("* - ring") < text.index("* - pfd")
    assert "- 5.2" in text.split("all benches")[1] and "- 4" in text.split("all benches")[1]


@pytest.mark.parametrize("text", ["f_low_ghz = 3\n", "cpu_minutes = 1\ncpu_minutes = 2\n", "cpu_minutes = fast\n",
                                  "cpu_minutes = 0\n", "cpu_minutes = nan\n"])
def test_a_log_without_one_good_figure_fails(tmp_path, text):
    with pytest.raises(TimesError):
        bench_times.collect(run(tmp_path, {("ring", "tt"): text}))


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(TimesError):
        bench_times.collect(tmp_path / "none")
    assert bench_times.main([str(tmp_path / "none"), str(tmp_path / "none"), "--reference", str(tmp_path / "none"),
                             "--name", "x", "--output", str(tmp_path / "out.rst")]) == 1


def whole_run(folder, spec, faults, seconds):
    run(folder, spec)
    for (fault, bench, point), text in faults.items():
        path = folder / "faults" / fault / "run" / "spec" / bench / point / "command.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    checks = {name: {"status": "pass", "seconds": value} for name, value in seconds.items()}
    (folder / "report.json").write_text(json.dumps({"checks": checks}))
    return folder


def loop_log(cpu, held, lock):
    return f"cpu_minutes = {cpu}\nheld_points = {held}\nlock_points = {lock}\ntime_points = {held + lock}\n"


def step_log(cpu, held, step):
    return f"cpu_minutes = {cpu}\nheld_points = {held}\nstep_points = {step}\ntime_points = {held + step}\n"


def pair(tmp_path):
    nominal = whole_run(tmp_path / "n", {("ring", "tt"): "cpu_minutes = 1\n", ("step", "tt"): step_log(40, 100, 900),
                                         ("loop", "tt"): loop_log(20, 300, 4000)},
                        {("ring_fault", "ring", "tt"): "cpu_minutes = 2\n", ("ring_fault", "ring", "ss"): "cpu_minutes = 3\n",
                         ("flow_fault", "flow", "tt"): "cpu_minutes = 25\n"}, {"spec": 3000, "faults": 1500})
    double = whole_run(tmp_path / "d", {("ring", "tt"): "cpu_minutes = 1.1\n", ("step", "tt"): step_log(30, 150, 950),
                                        ("loop", "tt"): loop_log(22, 320, 4100)},
                       {("pump_fault", "pfd", "tt"): "cpu_minutes = 4\n"}, {"spec": 3600, "faults": 600})
    return nominal, double


def reference(folder, text="reference_cpu_s = 15\nreference_points = 1365\ncpu_minutes = 0.3\n"):
    path = folder / "spec" / "reference_deck" / "tt" / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return folder


def test_document_keeps_the_hand_text(tmp_path):
    nominal, double = pair(tmp_path)
    output = tmp_path / "bench_times.rst"
    output.write_text("old\n" + bench_times.END + "\nWall time notes.\n")
    assert bench_times.main([str(nominal), str(double), "--reference", str(reference(tmp_path / "r")),
                             "--name", "run X", "--output", str(output)]) == 0
    text = output.read_text()
    assert "run X" in text and "old" not in text and text.endswith("Wall time notes.\n")
    assert "15 CPU seconds in this run" in text and "10820 time points" in text


def test_faults_add_up_their_reruns(tmp_path):
    nominal, double = pair(tmp_path)
    assert bench_times.collect_faults(nominal) == {"flow_fault": 25.0, "ring_fault": 5.0}
    text = "\n".join(bench_times.faults_table(bench_times.collect_faults(nominal), bench_times.collect_faults(double)))
    assert "* - pump_fault\n     - not planted\n     - 4" in text
    assert "* - all faults\n     - 30\n     - 4" in text


def test_summary_of_both_variants(tmp_path):
    nominal, double = pair(tmp_path)
    spec = bench_times.collect(nominal), bench_times.collect(double)
    faults = bench_times.collect_faults(nominal), bench_times.collect_faults(double)
    walls = bench_times.wall_minutes(nominal), bench_times.wall_minutes(double)
    figures = bench_times.summary(spec, faults, walls, cores=2)
    assert figures["cpu"] == pytest.approx(61 + 30 + 53.1 + 4)
    assert figures["wall"] == pytest.approx(75.0)
    assert figures["least"] == pytest.approx((61 + 30 + 53.1 + 4) / 2)
    assert bench_times.summary(spec, faults, walls, cores=64)["least"] == pytest.approx(40.0)


def test_a_fault_without_logs_or_a_report_without_times_fails(tmp_path):
    nominal, _ = pair(tmp_path)
    (nominal / "faults" / "empty").mkdir()
    with pytest.raises(TimesError):
        bench_times.collect_faults(nominal)
    (nominal / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 10}}}))
    with pytest.raises(TimesError):
        bench_times.wall_minutes(nominal)
    with pytest.raises(TimesError):
        bench_times.collect_faults(tmp_path / "none")


@pytest.mark.parametrize("order", [0, 1])
def test_a_bench_limit_under_twice_its_worst_point_is_named(order):
    runs = [{"step": {"tt": 38.0, "ff": 46.0}}, {"step": {"tt": 30.0}}]
    if order:
        runs.reverse()
    assert bench_times.short_limits(runs, {"step": 90}) == [("step", 90, 46.0)]
    assert bench_times.short_limits(runs, {"step": 92}) == []


def test_limits_come_from_the_configuration(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[bench]]\nname = "ring"\n\n[[bench]]\nname = "step"\nminutes = 120\n')
    assert bench_times.limits(config) == {"ring": bench_times.DEFAULT_MINUTES, "step": 120}
    with pytest.raises(TimesError):
        bench_times.limits(tmp_path / "none.toml")


def test_units_divide_the_cpu_seconds_by_the_deck(tmp_path):
    assert bench_times.units(1.5, 12.0) == pytest.approx(7.5)
    text = "\n".join(bench_times.units_table({"ring": {"a": 1.0, "b": 2.0}}, {"ring": {"a": 4.0}}, 20.0,
                                             ({"ring_fault": 1.0}, {"pump_fault": 10.0})))
    assert "* - ring\n     - 3 to 6\n     - 9\n     - 12\n     - 12" in text
    assert "* - all benches\n     -\n     - 9\n     -\n     - 12" in text
    assert "* - all faults\n     -\n     - 3\n     -\n     - 30" in text
    assert "* - all with faults\n     -\n     - 12\n     -\n     - 42" in text
    nominal, double = pair(tmp_path)
    spec = bench_times.collect(nominal), bench_times.collect(double)
    faults = bench_times.collect_faults(nominal), bench_times.collect_faults(double)
    assert bench_times.grand_units(*spec, 15.0, faults) == pytest.approx((61 + 30 + 53.1 + 4) * 4)


def test_point_table_gives_each_variant_its_own_held_long_and_total(tmp_path):
    nominal, double = pair(tmp_path)
    points = bench_times.collect_points(nominal), bench_times.collect_points(double)
    assert points[0]["step"]["tt"] == {"held": 100, "long": 900, "total": 1000}
    text = "\n".join(bench_times.points_table(*points))
    assert "* - loop\n     - tt\n     - 300\n     - 4000\n     - 4300\n     - 320\n     - 4100\n     - 4420" in text
    assert "* - step\n     - tt\n     - 100\n     - 900\n     - 1000\n     - 150\n     - 950\n     - 1100" in text
    assert bench_times.all_time_points(*points) == 4300 + 1000 + 4420 + 1100


def test_slowest_host_scales_the_wall_time_by_the_deck(tmp_path):
    assert bench_times.slowest_host_minutes(75.0, 18.0) == pytest.approx(75 * 2.7 * 12 / 18)
    nominal, double = pair(tmp_path)
    spec = bench_times.collect(nominal), bench_times.collect(double)
    faults = bench_times.collect_faults(nominal), bench_times.collect_faults(double)
    walls = bench_times.wall_minutes(nominal), bench_times.wall_minutes(double)
    figures = bench_times.summary(spec, faults, walls, deck=18.0)
    assert figures["slowest"] == pytest.approx(135.0)
    assert "would take 135 minutes" in " ".join(bench_times.summary_text(figures))


@pytest.mark.parametrize("text", ["reference_points = 1365\n", "reference_cpu_s = 15\nreference_cpu_s = 16\n",
                                  "reference_cpu_s = slow\n", "reference_cpu_s = 0\n", "reference_cpu_s = inf\n"])
def test_a_reference_log_without_one_good_figure_fails(tmp_path, text):
    with pytest.raises(TimesError):
        bench_times.deck_seconds(reference(tmp_path, text))


def test_a_missing_reference_fails(tmp_path):
    with pytest.raises(TimesError):
        bench_times.deck_seconds(tmp_path / "none")
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    with pytest.raises(TimesError):
        bench_times.deck_seconds(tmp_path / "empty")
    nominal, double = pair(tmp_path)
    assert bench_times.main([str(nominal), str(double), "--reference", str(tmp_path / "empty"), "--name", "x",
                             "--output", str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()


@pytest.mark.parametrize("bench, text", [
    ("loop", "held_points = 300\nlock_points = 4000\n"),
    ("loop", "held_points = 300\ntime_points = 4300\n"),
    ("loop", "lock_points = 4000\ntime_points = 4300\n"),
    ("step", "held_points = 100\nstep_points = 900\ntime_points = 1000\ntime_points = 1000\n"),
    ("step", "held_points = 100\nlock_points = 900\ntime_points = 1000\n"),
    ("step", "held_points = 100\nstep_points = 900\ntime_points = 2000\n"),
    ("step", "held_points = 100.5\nstep_points = 900\ntime_points = 1000.5\n"),
])
def test_a_loop_or_step_log_without_its_time_points_fails(tmp_path, bench, text):
    nominal, _ = pair(tmp_path)
    (nominal / "spec" / bench / "tt" / "command.log").write_text("cpu_minutes = 20\n" + text)
    with pytest.raises(TimesError):
        bench_times.collect_points(nominal)
    (nominal / "spec" / bench / "tt" / "command.log").unlink()
    with pytest.raises(TimesError):
        bench_times.collect_points(nominal)

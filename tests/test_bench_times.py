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
    assert bench_times.main([str(tmp_path / "none"), str(tmp_path / "none"), "--name", "x",
                             "--output", str(tmp_path / "out.rst")]) == 1


def whole_run(folder, spec, faults, seconds):
    run(folder, spec)
    for (fault, bench, point), text in faults.items():
        path = folder / "faults" / fault / "run" / "spec" / bench / point / "command.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    checks = {name: {"status": "pass", "seconds": value} for name, value in seconds.items()}
    (folder / "report.json").write_text(json.dumps({"checks": checks}))
    return folder


def pair(tmp_path):
    nominal = whole_run(tmp_path / "n", {("ring", "tt"): "cpu_minutes = 1\n", ("step", "tt"): "cpu_minutes = 40\n"},
                        {("ring_fault", "ring", "tt"): "cpu_minutes = 2\n", ("ring_fault", "ring", "ss"): "cpu_minutes = 3\n",
                         ("flow_fault", "flow", "tt"): "cpu_minutes = 25\n"}, {"spec": 3000, "faults": 1500})
    double = whole_run(tmp_path / "d", {("ring", "tt"): "cpu_minutes = 1.1\n", ("step", "tt"): "cpu_minutes = 30\n"},
                       {("pump_fault", "pfd", "tt"): "cpu_minutes = 4\n"}, {"spec": 3600, "faults": 600})
    return nominal, double


def test_document_keeps_the_hand_text(tmp_path):
    nominal, double = pair(tmp_path)
    output = tmp_path / "bench_times.rst"
    output.write_text("old\n" + bench_times.END + "\nWall time notes.\n")
    assert bench_times.main([str(nominal), str(double), "--name", "run X", "--output", str(output)]) == 0
    text = output.read_text()
    assert "run X" in text and "old" not in text and text.endswith("Wall time notes.\n")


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
    assert figures["cpu"] == pytest.approx(41 + 30 + 31.1 + 4)
    assert figures["wall"] == pytest.approx(75.0)
    assert figures["least"] == pytest.approx((41 + 30 + 31.1 + 4) / 2)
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

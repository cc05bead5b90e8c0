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


def test_document_keeps_the_hand_text(tmp_path):
    nominal = run(tmp_path / "n", {("ring", "tt"): "cpu_minutes = 1\n"})
    double = run(tmp_path / "d", {("ring", "tt"): "cpu_minutes = 1.1\n"})
    output = tmp_path / "bench_times.rst"
    output.write_text("old\n" + bench_times.END + "\nWall time notes.\n")
    assert bench_times.main([str(nominal), str(double), "--name", "run X", "--output", str(output)]) == 0
    text = output.read_text()
    assert "run X" in text and "old" not in text and text.endswith("Wall time notes.\n")

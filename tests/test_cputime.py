import pytest

from si_dsm import cputime


def write_log(folder, bench, run, seconds=None, extra=""):
    path = folder / bench / run / "run.log"
    path.parent.mkdir(parents=True)
    lines = ["Circuit: bench", "supply_current_ma = 0.47"]
    if seconds is not None:
        lines.append(f"Total analysis time (seconds) = {seconds}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_runs_of_each_bench_are_added(tmp_path):
    write_log(tmp_path, "top", "tt", 600)
    write_log(tmp_path, "top", "ss", 900)
    write_log(tmp_path, "loops", "tt", 30)
    benches = cputime.collect(tmp_path)
    assert benches["top"]["runs"] == 2
    assert benches["top"]["seconds"] == pytest.approx(1500)
    assert benches["top"]["longest"] == pytest.approx(900)
    assert benches["loops"]["seconds"] == pytest.approx(30)


def test_longest_run_in_either_order(tmp_path):
    write_log(tmp_path, "a", "tt", 5)
    write_log(tmp_path, "a", "ss", 50)
    write_log(tmp_path, "b", "tt", 50)
    write_log(tmp_path, "b", "ss", 5)
    benches = cputime.collect(tmp_path)
    assert benches["a"]["longest"] == benches["b"]["longest"] == pytest.approx(50)


def test_growing_analysis_time_counts_once(tmp_path):
    log = write_log(tmp_path, "top", "tt", 10, extra="Total analysis time (seconds) = 25\n")
    assert cputime.analysis_seconds(log) == pytest.approx(25)


@pytest.mark.parametrize("first, second", [(30, 20), (20, 30)])
def test_analysis_time_after_a_reset_is_added(tmp_path, first, second):
    extra = f"Total analysis time (seconds) = 0\nTotal analysis time (seconds) = {second}\n"
    log = write_log(tmp_path, "supply_step", "ss", first, extra=extra)
    assert cputime.analysis_seconds(log) == pytest.approx(first + second)


def test_log_with_no_time_is_counted_as_untimed(tmp_path, capsys):
    write_log(tmp_path, "top", "tt", 600)
    write_log(tmp_path, "top", "ff")
    assert cputime.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| top | 2 | 10.0 | 10.0 | 1 |" in out


def test_garbled_time_fails(tmp_path):
    write_log(tmp_path, "top", "tt", "ten")
    assert cputime.main([str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    assert cputime.main([str(tmp_path / "absent")]) == 1


def write_command_log(folder, bench, run, text):
    path = folder / bench / run / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_command_bench_time_is_its_last_figure(tmp_path):
    write_command_log(tmp_path, "model_dc", "tt", "model_error_pct = 0.2\ncommand_cpu_seconds = 120\n")
    write_command_log(tmp_path, "model_dc", "ss", "command_cpu_seconds = 30\ncommand_cpu_seconds = 300\n")
    write_log(tmp_path, "top", "tt", 60)
    benches = cputime.collect(tmp_path)
    assert benches["model_dc"]["runs"] == 2
    assert benches["model_dc"]["seconds"] == pytest.approx(420)
    assert benches["model_dc"]["longest"] == pytest.approx(300)
    assert benches["top"]["seconds"] == pytest.approx(60)


def test_command_bench_without_time_is_untimed(tmp_path):
    write_command_log(tmp_path, "logic_bench", "tt", "failures = 0\n")
    assert cputime.collect(tmp_path)["logic_bench"]["untimed"] == 1


def test_garbled_command_time_fails(tmp_path):
    write_command_log(tmp_path, "model_dc", "tt", "command_cpu_seconds = lots\n")
    assert cputime.main([str(tmp_path)]) == 1

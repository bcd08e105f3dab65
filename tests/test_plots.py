import pytest

from si_dsm import plots
from si_dsm.tracking import TrackingError


def write_supply_run(folder, run, clocks=25):
    log = folder / "supply_step" / run / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"clock {k} edges 0 shift_pct {0.01 * k}\n" for k in range(1, clocks + 1)))


def test_supply_step_plot_of_every_sample(tmp_path):
    write_supply_run(tmp_path, "ss_sample_1")
    write_supply_run(tmp_path, "ff_sample_1")
    output = tmp_path / "supply.png"
    plots.supply_step_plot(tmp_path, output)
    assert output.read_bytes()[:4] == b"\x89PNG"


def test_supply_step_plot_needs_every_clock(tmp_path):
    write_supply_run(tmp_path, "ss_sample_1", clocks=24)
    with pytest.raises(TrackingError):
        plots.supply_step_plot(tmp_path, tmp_path / "supply.png")


def test_supply_step_plot_needs_runs(tmp_path):
    with pytest.raises(TrackingError):
        plots.supply_step_plot(tmp_path, tmp_path / "supply.png")


def test_wakeup_plot_needs_the_release_time(tmp_path):
    samples = tmp_path / "top_tran.txt"
    samples.write_text("time clk bit ready mark sp sn y yb dac\n"
                       + "".join(f"{k}e-7 0 0 0 2.6 0 0 0 1.8 1e-6\n" for k in range(5)))
    log = tmp_path / "run.log"
    log.write_text("ready_delay_us = 17.7\n")
    assert plots.main(["wakeup", str(samples), str(log), str(tmp_path / "w.png")]) == 1

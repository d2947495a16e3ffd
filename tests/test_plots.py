"""Fine-step table and plot"""
import numpy as np
import pytest

from clamon import bench_interp, monitor, plots

F_OUT = 4e9
PERIOD = 1 / F_OUT


def step_table(folder, name, stretch=0.0):
    # Even instants with code 5 stretched and code 6 shortened by the same amount
    instants = np.arange(monitor.PHASES) * PERIOD / monitor.PHASES
    instants[6:] += stretch * PERIOD / monitor.PHASES
    instants[7:] -= stretch * PERIOD / monitor.PHASES
    steps = monitor.fine_steps(instants, F_OUT)
    path = folder / name
    bench_interp.write_steps(path, instants, steps)
    return path


def test_step_table_keeps_each_code(tmp_path):
    print("plots: step table of a known pattern")
    path = step_table(tmp_path, "steps.csv", stretch=0.3)
    names, values = plots.read_csv(path)
    assert names == ["code", "instant_ps", "step_ratio"]
    assert values[:, 0].tolist() == list(range(32))
    assert values[5, 2] == pytest.approx(1.3, abs=1e-4)
    assert values[6, 2] == pytest.approx(0.7, abs=1e-4)
    assert values[31, 2] == pytest.approx(1.0, abs=1e-4)
    assert values[1, 1] == pytest.approx(PERIOD / 32 * 1e12, rel=1e-4)


def test_fine_step_plot_draws_every_table(tmp_path):
    first = step_table(tmp_path, "a.csv")
    second = step_table(tmp_path, "b.csv", stretch=0.15)
    output = tmp_path / "steps.png"
    plots.main(["fine_steps", str(first), str(second), str(output), "--label", "a", "--label", "b"])
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_fine_step_plot_rejects_bad_tables(tmp_path):
    good = step_table(tmp_path, "good.csv")
    output = tmp_path / "steps.png"

    # Missing table
    with pytest.raises(SystemExit):
        plots.fine_steps([tmp_path / "missing.csv"], ["a"], output, "")

    # Table of another bench
    other = tmp_path / "other.csv"
    other.write_text("cycle,error_s,model_s\n" + "".join(f"{k},0,0\n" for k in range(32)))
    with pytest.raises(SystemExit):
        plots.fine_steps([other], ["a"], output, "")

    # Codes missing or out of order
    short = tmp_path / "short.csv"
    short.write_text("\n".join(good.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(SystemExit):
        plots.fine_steps([short], ["a"], output, "")
    lines = good.read_text().splitlines()
    swapped = tmp_path / "swapped.csv"
    swapped.write_text("\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n")
    with pytest.raises(SystemExit):
        plots.fine_steps([swapped], ["a"], output, "")

    # A label for each table
    with pytest.raises(SystemExit):
        plots.fine_steps([good, good], ["a"], output, "")
    assert not output.exists()


def test_single_table_plots_take_one_table(tmp_path):
    table = step_table(tmp_path, "steps.csv")
    with pytest.raises(SystemExit):
        plots.main(["response", str(table), str(table), str(tmp_path / "out.png")])
    with pytest.raises(SystemExit):
        plots.main(["response", str(tmp_path / "out.png")])

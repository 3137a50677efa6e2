import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from threshold_spread import NOMINAL_MV, SpreadError, case_summary, main, read_runs, spread  # noqa: E402


def write_run(spec, corner, sample, errors=None, extra=""):
    folder = spec / "comparator" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    errors = errors or {}
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for name, nominal in NOMINAL_MV.items():
        lines.append(f"threshold_{name}_mv = {nominal + errors.get(name, 0.0):g}")
    lines.append("error_mv = 0")
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)
    return folder


def test_known_mean_sigma_and_worst(tmp_path):
    # errors of +10, +20 and +30 mV on the stage-1 upper threshold: mean 20, sigma 10
    for sample, error in enumerate((10.0, 20.0, 30.0), start=1):
        write_run(tmp_path, "tt", sample, {"stage1_high": error, "flash_low": -2.0 * sample})
    table = spread(read_runs(tmp_path))
    row = table["tt"]["stage1_high"]
    assert row["samples"] == 3
    assert row["mean"] == pytest.approx(20.0)
    assert row["sigma"] == pytest.approx(10.0)
    assert row["mean_4sigma"] == pytest.approx(60.0)
    assert row["worst"] == pytest.approx(30.0)

    # a threshold that lies low: the error keeps its sign and the figure takes its magnitude
    low = table["tt"]["flash_low"]
    assert low["mean"] == pytest.approx(-4.0)
    assert low["mean_4sigma"] == pytest.approx(4.0 + 4 * 2.0)
    assert low["worst"] == pytest.approx(6.0)


def test_nominal_thresholds_read_as_zero_error(tmp_path):
    write_run(tmp_path, "ss", 1)
    write_run(tmp_path, "ss", 2)
    table = spread(read_runs(tmp_path))
    for row in table["ss"].values():
        assert row["mean"] == 0.0 and row["sigma"] == 0.0 and row["worst"] == 0.0


@pytest.mark.parametrize("larger", ["stage1_high", "stage1_low"])
def test_case_takes_the_larger_threshold_in_either_order(tmp_path, larger):
    smaller = "stage1_low" if larger == "stage1_high" else "stage1_high"
    write_run(tmp_path, "ff", 1, {larger: 12.0, smaller: 3.0})
    write_run(tmp_path, "ff", 2, {larger: -8.0, smaller: 5.0})
    summary = case_summary(spread(read_runs(tmp_path)))
    name, figure, worst = summary["ff"]["stage1"]
    assert name == larger
    assert figure == pytest.approx(2.0 + 4 * 14.142136, rel=1e-6)
    assert worst == pytest.approx(12.0)


def test_corners_are_kept_apart(tmp_path):
    write_run(tmp_path, "tt", 1, {"backend_low": 1.0})
    write_run(tmp_path, "tt", 2, {"backend_low": 3.0})
    write_run(tmp_path, "ss_cold", 1, {"backend_low": 21.0})
    write_run(tmp_path, "ss_cold", 2, {"backend_low": 23.0})
    table = spread(read_runs(tmp_path))
    assert table["tt"]["backend_low"]["mean"] == pytest.approx(2.0)
    assert table["ss_cold"]["backend_low"]["mean"] == pytest.approx(22.0)


def test_nominal_runs_are_not_samples(tmp_path):
    write_run(tmp_path, "tt", 1)
    write_run(tmp_path, "tt", 2)
    (tmp_path / "comparator" / "tt").mkdir()
    assert len(read_runs(tmp_path)["tt"]) == 2


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "tt", 1)
    folder = write_run(tmp_path, "tt", 2)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("threshold_flash_mid_mv", "threshold_flash_mdi_mv"))
    with pytest.raises(SpreadError, match="no figure for flash_mid"):
        read_runs(tmp_path)


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, "tt", 1)
    folder = write_run(tmp_path, "tt", 2)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("threshold_stage1_low_mv = -125", "threshold_stage1_low_mv = -12x5"))
    with pytest.raises(SpreadError, match="not a number"):
        read_runs(tmp_path)


def test_stuck_comparator_fails(tmp_path):
    write_run(tmp_path, "tt", 1)
    write_run(tmp_path, "tt", 2, extra="error: a flash comparator kept one decision over its whole search\n")
    with pytest.raises(SpreadError, match="kept one decision"):
        read_runs(tmp_path)


def test_run_without_log_fails(tmp_path):
    write_run(tmp_path, "tt", 1)
    (tmp_path / "comparator" / "tt_sample_2").mkdir()
    with pytest.raises(SpreadError, match="no log"):
        read_runs(tmp_path)


def test_single_sample_fails(tmp_path):
    write_run(tmp_path, "tt", 1)
    with pytest.raises(SpreadError, match="at least 2"):
        read_runs(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such folder"):
        main([str(tmp_path / "none")])


def test_table_printed(tmp_path, capsys):
    write_run(tmp_path, "tt", 1, {"flash_high": 30.0})
    write_run(tmp_path, "tt", 2, {"flash_high": 10.0})
    main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "flash at tt: mean + 4 sigma 76.6 mV (flash_high), worst sample 30.0 mV" in out

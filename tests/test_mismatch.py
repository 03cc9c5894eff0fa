import pytest

from bench import VALUES_HEADER, study_script, values_file

mismatch = study_script("mismatch")


def margins(count, low, high):
    return [f"phase_margin_mismatch,ss_hot_0v84_clow sample {index},{low if index % 2 else high},deg,layout"
            for index in range(1, count + 1)]


def test_samples_are_grouped_by_row_and_corner_and_the_nominal_left_out(tmp_path, capsys):
    folder = values_file(tmp_path, ["phase_margin_mismatch,ss_hot_0v84_clow,40,deg,layout"]
                         + margins(10, 48.0, 52.0))
    assert mismatch.main([str(folder)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("phase_margin_mismatch at ss_hot_0v84_clow: 10 samples, mean 50 deg")
    # sigma 2.108 deg, and 5 deg over the 45 deg limit is 2.37 sigma
    assert "sigma 2.11 deg" in out and "2.37 sigma from the limit" in out


def test_a_mean_under_the_limit_prints_a_negative_margin(tmp_path, capsys):
    folder = values_file(tmp_path, margins(10, 43.0, 45.0))
    assert mismatch.main([str(folder)]) == 0
    assert "-0.95 sigma from the limit" in capsys.readouterr().out


def test_a_run_without_samples_fails(tmp_path, capsys):
    folder = values_file(tmp_path, ["phase_margin,tt,50,deg,layout"])
    assert mismatch.main([str(folder)]) == 1
    assert "no mismatch sample" in capsys.readouterr().err


def test_a_row_without_limit_fails(tmp_path, capsys):
    folder = values_file(tmp_path, [line.replace("phase_margin_mismatch", "nothing")
                                    for line in margins(10, 48.0, 52.0)])
    assert mismatch.main([str(folder)]) == 1
    assert "no limit for row 'nothing'" in capsys.readouterr().err


def test_too_few_samples_fail(tmp_path, capsys):
    folder = values_file(tmp_path, margins(9, 48.0, 52.0))
    assert mismatch.main([str(folder)]) == 1
    assert "10 or more" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "row,where\nx,y\n", VALUES_HEADER + "phase_margin_mismatch,tt sample 1,abc,deg,layout\n"])
def test_garbled_or_missing_tables_fail(tmp_path, capsys, text):
    if text:
        (tmp_path / "spec").mkdir()
        (tmp_path / "spec" / "values.csv").write_text(text)
    assert mismatch.main([str(tmp_path)]) == 1
    assert "mismatch:" in capsys.readouterr().err


# samples printed in the run logs

def logs(tmp_path, printed, bench="offset", corner="tt"):
    for index, text in enumerate(printed, 1):
        run = tmp_path / "spec" / bench / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        if text is not None:
            (run / "run.log").write_text(f"No. of Data Rows : 1\n{text}\nNote: Simulation executed\n")
    return tmp_path


def offsets(count, low, high):
    return [f"vos_mv = {low if index % 2 else high}" for index in range(1, count + 1)]


def test_logged_samples_give_sigma_and_its_interval(tmp_path, capsys):
    folder = logs(tmp_path, offsets(10, -4.0, 6.0))
    assert mismatch.main(["--figure", "offset.vos_mv", str(folder)]) == 0
    out = capsys.readouterr().out
    # mean 1, sigma 5 * sqrt(10 / 9) = 5.270
    assert out.startswith("offset.vos_mv at tt: 10 samples, mean 1, sigma 5.27 (95 % ")
    assert out.rstrip().endswith("-4 to 6")


def test_logged_corners_are_kept_apart(tmp_path, capsys):
    logs(tmp_path, offsets(10, 0.0, 2.0), corner="tt")
    logs(tmp_path, offsets(10, 0.0, 4.0), corner="ff")
    assert mismatch.main(["--figure", "offset.vos_mv", str(tmp_path)]) == 0
    first, second = capsys.readouterr().out.splitlines()
    assert first.startswith("offset.vos_mv at ff: 10 samples, mean 2, sigma 2.11")
    assert second.startswith("offset.vos_mv at tt: 10 samples, mean 1, sigma 1.05")


@pytest.mark.parametrize("printed, message", [
    (offsets(9, 0.0, 2.0) + [None], "cannot read"),
    (offsets(9, 0.0, 2.0) + ["vos_mv = 1\nvos_mv = 2"], "prints vos_mv 2 times"),
    (offsets(9, 0.0, 2.0) + ["idd_ua = 18"], "prints vos_mv 0 times"),
    (offsets(9, 0.0, 2.0) + ["vos_mv = abc"], "prints vos_mv = abc"),
    (offsets(9, 0.0, 2.0) + ["vos_mv = nan"], "prints vos_mv = nan"),
    (offsets(9, 0.0, 2.0), "10 or more"),
])
def test_garbled_or_missing_logs_fail(tmp_path, capsys, printed, message):
    folder = logs(tmp_path, printed)
    assert mismatch.main(["--figure", "offset.vos_mv", str(folder)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("figure, message", [("offset", "is not BENCH.NAME"), ("loop.pm_deg", "no mismatch sample of loop")])
def test_a_figure_without_samples_fails(tmp_path, capsys, figure, message):
    folder = logs(tmp_path, offsets(10, 0.0, 2.0))
    assert mismatch.main(["--figure", figure, str(folder)]) == 1
    assert message in capsys.readouterr().err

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

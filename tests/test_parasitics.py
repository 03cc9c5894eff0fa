import pytest

from bench import ROOT
from elect.parasitics import ParasiticsError, farad, main, read

SMALL = ROOT / "tests" / "cases" / "parasitics_small.spice"


def test_pieces_count_to_their_net_and_coupling_to_both():
    nets, total = read(SMALL)
    assert nets["O2"] == pytest.approx(3.8e-15, rel=1e-9, abs=0)
    assert nets["OUT"] == pytest.approx(501e-15, rel=1e-9, abs=0)
    assert nets["VSS"] == pytest.approx(502.5e-15, rel=1e-9, abs=0)
    assert total == pytest.approx(503.8e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("text, value", [("2.5f", 2.5e-15), ("1e-15", 1e-15), ("0.5p", 5e-13),
                                         ("300a", 3e-16), ("3F", 3e-15), (".2f", 2e-16)])
def test_values_in_every_form(text, value):
    assert farad(text) == pytest.approx(value, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["", "f", "1.2x", "1..2f", "nan", "-1f", "1e-15ff"])
def test_garbled_values_fail(text):
    with pytest.raises(ParasiticsError, match="cannot read the capacitance"):
        farad(text)


def test_missing_file_or_no_capacitor_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="no such file"):
        read(tmp_path / "none.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt x A\n.ends\n")
    with pytest.raises(ParasiticsError, match="no capacitor"):
        read(empty)


def test_continued_capacitor_line_counts(tmp_path):
    path = tmp_path / "continued.spice"
    path.write_text("C0 o1__a_1 VSS\n+ 2f\nC1 o1 VSS 1f\n")
    nets, total = read(path)
    assert nets["O1"] == pytest.approx(3e-15, rel=1e-9, abs=0)
    assert total == pytest.approx(3e-15, rel=1e-9, abs=0)


def test_short_capacitor_line_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text("C0 A 2f\n")
    with pytest.raises(ParasiticsError, match="two nodes and a value"):
        read(path)


def test_command_prints_the_nets_asked_for(capsys):
    assert main([str(SMALL), "o2", "OUT"]) == 0
    assert capsys.readouterr().out.splitlines() == ["O2 = 3.80 fF", "OUT = 501.00 fF", "total = 503.80 fF"]


def test_command_fails_on_a_net_without_capacitance(capsys):
    assert main([str(SMALL), "G34"]) == 2
    assert "no capacitor on G34" in capsys.readouterr().err

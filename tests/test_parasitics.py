import pytest

from bench import ROOT
from elect.parasitics import (ParasiticsError, couplings, farad, main, read, read_couplings,
                               write_couplings)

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


# capacitance between the kept nets

def test_couplings_fold_other_nets_into_ground_and_drop_a_net_to_itself():
    found = couplings(SMALL, ("VSS", "O2", "OUT"), "VSS")
    # C0 (o2 to VSS) 2.5 fF, C1 (o2 to OUT) 1 fF, C2 (OUT to VSS) 500 fF; Cw3 lies within o2
    assert found == {("O2", "OUT"): pytest.approx(1e-15), ("O2", "VSS"): pytest.approx(2.5e-15),
                     ("OUT", "VSS"): pytest.approx(500e-15)}


def test_couplings_of_a_net_that_is_not_kept_go_to_ground():
    found = couplings(SMALL, ("VSS", "O2"), "VSS")
    assert found == {("O2", "VSS"): pytest.approx(3.5e-15)}


def test_couplings_fail_on_a_kept_net_without_capacitance_or_a_ground_not_kept():
    with pytest.raises(ParasiticsError, match="no capacitor on G34"):
        couplings(SMALL, ("VSS", "O2", "G34"), "VSS")
    with pytest.raises(ParasiticsError, match="ground net VDD must be one of the kept"):
        couplings(SMALL, ("VSS", "O2"), "VDD")


def test_couplings_round_trip_through_the_file(tmp_path):
    path = tmp_path / "wiring.csv"
    found = couplings(SMALL, ("VSS", "O2", "OUT"), "VSS")
    write_couplings(found, path, "the small case")
    assert path.read_text().splitlines()[0] == "# capacitance between the nets of the small case"
    assert read_couplings(path) == tuple((first, second, pytest.approx(value))
                                         for (first, second), value in found.items())


@pytest.mark.parametrize("text, words", [
    ("", "header"), ("net_a,net_b,farad\n", "no coupling"), ("net_a,net_b,farad\nO1,O2\n", "row 2"),
    ("net_a,net_b,farad\nO1,O1,1e-15\n", "two different nets"),
    ("net_a,net_b,farad\nO1,O2,1x\n", "cannot read the capacitance"),
    ("net_a,net_b,farad\nO1,O2,-1e-15\n", "cannot read the capacitance")])
def test_garbled_couplings_file_fails(tmp_path, text, words):
    path = tmp_path / "wiring.csv"
    path.write_text(text)
    with pytest.raises(ParasiticsError, match=words):
        read_couplings(path)
    with pytest.raises(ParasiticsError, match="no such file"):
        read_couplings(tmp_path / "none.csv")


def test_command_writes_the_couplings(tmp_path, capsys):
    path = tmp_path / "wiring.csv"
    assert main([str(SMALL), "VSS", "O2", "OUT", "--couplings", str(path), "--source", "x"]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "O2 OUT = 1.00 fF"
    assert len(read_couplings(path)) == 3


def test_command_needs_a_ground_and_another_net_for_couplings(tmp_path):
    with pytest.raises(SystemExit):
        main([str(SMALL), "VSS", "--couplings", str(tmp_path / "wiring.csv")])

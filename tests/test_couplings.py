import pytest

from layout import couplings
from layout.couplings import CouplingError, read_couplings, report, twin_rows

# xp and tp each with twins on xn and tn; Cw2 and Cw3 are split as Magic sometimes splits them
NETLIST = """\
* lna_core, extracted by Magic
.subckt lna_core inp inn xp xn tp tn outp outn tail dp dn vss
X0 xp inp cap_cmim l=11.5u w=11.5u
Cw0 tail xp 2.0e-13
Cw1 tail xn 2.0e-13
Cw2 inp xp 4.0e-14
Cw3 xp inp 1.0e-14
Cw4 inn xn 50f
Cw5 xn xp 3.0e-15
Cw6 vss xp 2.0e-14
Cw7 vss xn 2.0e-14
Cw8 tp outn 8.0e-15
Cw9 tn outp 8.0e-15
Cw10 tp vss 1.5e-14
Cw11 tn vss 1.5e-14
Cw12 tp tn 0.006p
Cw13 dp dp 1.0e-15
.ends lna_core
"""


def write(tmp_path, text, name="lna_core.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def rows_of(couplings_found, net):
    return {other: (value, twin, twin_value) for other, value, twin, twin_value in twin_rows(couplings_found, net)}


def test_twins_side_by_side(tmp_path):
    found = read_couplings(write(tmp_path, NETLIST))
    rows = rows_of(found, "xp")
    assert rows["inp"] == pytest.approx((50e-15, "inn", 50e-15))
    assert rows["tail"] == pytest.approx((200e-15, "tail", 200e-15))
    assert rows["xn"] == pytest.approx((3e-15, "xp", 3e-15))
    assert rows_of(found, "tp")["tn"] == pytest.approx((6e-15, "tp", 6e-15))


def test_totals_and_no_difference(tmp_path, capsys):
    assert couplings.main([str(write(tmp_path, NETLIST)), "--limit", "0.1"]) == 0
    out = capsys.readouterr().out
    assert "total      273.000              273.000       0.000" in out
    assert "total       29.000               29.000       0.000" in out
    assert "largest difference on the nets that move (tail, outp, outn, inp, inn): 0.000 fF" in out


def test_twins_that_differ(tmp_path, capsys):
    text = NETLIST.replace("Cw9 tn outp 8.0e-15", "Cw9 tn outp 7.5e-15")
    lines, worst = report(read_couplings(write(tmp_path, text)))
    assert worst == pytest.approx(0.5)
    assert any(line.split() == ["outn", "8.000", "outp", "7.500", "0.500"] for line in lines)
    assert couplings.main([str(tmp_path / "lna_core.spice"), "--limit", "0.3"]) == 1
    assert "differ by 0.500 fF" in capsys.readouterr().err


def test_coupling_on_one_side_only(tmp_path):
    text = NETLIST + "Cw14 xp outp 1.0e-15\n"
    rows = rows_of(read_couplings(write(tmp_path, text)), "xp")
    assert rows["outp"] == pytest.approx((1e-15, "outn", 0.0))


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(CouplingError, match="no such file"):
        read_couplings(tmp_path / "absent.spice")
    assert couplings.main([str(tmp_path / "absent.spice")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, NETLIST.replace("Cw6 vss xp 2.0e-14", "Cw6 vss xp two"))
    with pytest.raises(CouplingError, match=r":10: not a capacitance: two"):
        read_couplings(path)


def test_truncated_line_fails(tmp_path):
    path = write(tmp_path, NETLIST.replace("Cw6 vss xp 2.0e-14", "Cw6 vss xp"))
    with pytest.raises(CouplingError, match="two nets and a value"):
        read_couplings(path)


def test_no_capacitors_fails(tmp_path):
    with pytest.raises(CouplingError, match="no capacitors"):
        read_couplings(write(tmp_path, "* empty\n.subckt lna_core xp xn\n.ends\n"))


def test_net_without_twin_fails(tmp_path):
    text = "\n".join(line for line in NETLIST.splitlines() if " xn " not in f" {line} ")
    with pytest.raises(CouplingError, match="xn has no coupling"):
        report(read_couplings(write(tmp_path, text)))

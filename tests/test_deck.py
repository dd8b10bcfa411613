import pytest

from meas import deck
from meas.waveform import MeasurementError


def test_unit_becomes_its_core_with_sizes_in_place():
    text = deck.plain_capacitors("xc1p xp inp cap_cmim w=10u l=20u m=50 $ C1\n")
    assert text.strip() == "cxc1p xp inp cmim_core l=20 w=10 m=50"


def test_single_unit_keeps_plates_in_order():
    text = deck.plain_capacitors("X7 tn outp cap_cmim l=11.5u w=11.5u\n")
    assert text.strip() == "cX7 tn outp cmim_core l=11.5 w=11.5 m=1"


def test_other_lines_are_kept():
    text = "* cap_cmim in a comment\nxm1 d g s b sg13_lv_nmos w=1u l=1u\n"
    assert deck.plain_capacitors(text) == text


def test_size_as_parameter_fails():
    with pytest.raises(MeasurementError, match="not in microns"):
        deck.plain_capacitors("xc1 a b cap_cmim w={wide} l=1u\n")


def test_unknown_parameter_fails():
    with pytest.raises(MeasurementError, match="not understood"):
        deck.plain_capacitors("xc1 a b cap_cmim w=1u l=1u mm_ok=1\n")


def test_garbled_line_fails():
    with pytest.raises(MeasurementError, match="not understood"):
        deck.plain_capacitors("xc1 a cap_cmim\n")


def test_listed_cells_are_left_to_the_netlist(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "leaf.spice").write_text(".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
    (tmp_path / "cells" / "parent.spice").write_text(
        ".subckt parent a\nxl a 0 leaf\nxc a 0 cap_cmim w=2u l=3u\n.ends parent\n")
    bench = tmp_path / "benches" / "bench.sp"
    bench.write_text("title line\n.include ../cells/leaf.spice\n.include ../cells/parent.spice\nx1 n parent\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt leaf a b\nxc a b cap_cmim w=4u l=5u\n.ends leaf\n")
    text = deck.compose(bench, "/kit/header.spice", netlist)
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == ".include /kit/header.spice"
    assert text.count(".subckt leaf") == 1
    assert "cxc a b cmim_core l=5 w=4 m=1" in text
    assert "cxc a 0 cmim_core l=3 w=2 m=1" in text
    assert "r1 a b 1k" not in text


def test_missing_include_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.include absent.sp\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(FileNotFoundError):
        deck.compose(bench, "header.spice", netlist)


def test_outside_signoff_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_DIR is not set"):
        deck.main([str(tmp_path / "bench.sp"), "--figure", "drift_mv"])


def test_defaults_stand_ahead_of_the_header(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\nr1 a 0 {record}\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    lines = deck.compose(bench, "header.spice", netlist, [("record", "0.5"), ("tenfold", "1")]).splitlines()
    assert lines[:4] == ["title", ".param record=0.5", ".param tenfold=1", ".include header.spice"]


def test_garbled_default_fails(tmp_path):
    with pytest.raises(SystemExit):
        deck.main([str(tmp_path / "bench.sp"), "--figure", "drift_mv", "--default", "record"])

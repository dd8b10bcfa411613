import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cells"

# the kit's range: shortest L by device, and the width of one finger
SHORTEST = {
    "sg13_lv_nmos": 0.13e-6, "sg13_lv_pmos": 0.13e-6,
    "sg13_hv_nmos": 0.45e-6, "sg13_hv_pmos": 0.40e-6,
}
NARROWEST = {
    "sg13_lv_nmos": 0.15e-6, "sg13_lv_pmos": 0.15e-6,
    "sg13_hv_nmos": 0.30e-6, "sg13_hv_pmos": 0.30e-6,
}
LONGEST = 10e-6
WIDEST_FINGER = 10e-6

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([munp]?)$", re.IGNORECASE)


class CellError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise CellError(f"{where}: size '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def statements(path):
    # ngspice joins a line that starts with + to the one before it
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def devices(path):
    found = []
    for number, line in enumerate(statements(path), 1):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word in SHORTEST), None)
        if model is None:
            continue
        where = f"{path.name}: {words[0]}"
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        for key in ("w", "l"):
            if key not in sizes:
                raise CellError(f"{where}: no {key}")
        fingers = value(sizes.get("ng", "1"), where)
        if fingers < 1 or fingers != int(fingers):
            raise CellError(f"{where}: ng={sizes.get('ng')} is not a whole number of fingers")
        found.append((where, model, value(sizes["w"], where), value(sizes["l"], where), int(fingers)))
    return found


def faults(path):
    found = []
    for where, model, width, length, fingers in devices(path):
        finger = width / fingers
        if not SHORTEST[model] * (1 - 1e-9) <= length <= LONGEST * (1 + 1e-9):
            found.append(f"{where}: L {length * 1e6:g} um outside {SHORTEST[model] * 1e6:g} um to 10 um")
        if not NARROWEST[model] * (1 - 1e-9) <= finger <= WIDEST_FINGER * (1 + 1e-9):
            found.append(f"{where}: {finger * 1e6:g} um a finger outside {NARROWEST[model] * 1e6:g} um to 10 um")
    return found


# every cell of the channel

CELLS = sorted((ROOT / "cells").glob("*.spice"))


def test_cells_are_found():
    assert len(CELLS) >= 9


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_cell_inside_kit_range(path):
    assert faults(path) == []


def test_leaf_cells_hold_devices():
    for name in ("bias", "lna_core", "ota1", "pseudores", "lpf", "ota2"):
        assert devices(ROOT / "cells" / f"{name}.spice"), name


# planted cases

def test_out_of_range_case_is_rejected():
    found = faults(CASES / "out_of_range.spice")
    assert len(found) == 5
    assert any("xlong" in fault and "L 12 um" in fault for fault in found)
    assert any("xwide" in fault and "25 um a finger" in fault for fault in found)
    assert any("xshort" in fault and "L 0.3 um" in fault for fault in found)
    assert any("xnarrow" in fault and "0.2 um a finger" in fault for fault in found)
    assert any("xjoined" in fault for fault in found)
    assert not any("xgood" in fault for fault in found)


def test_unreadable_size_fails():
    with pytest.raises(CellError, match="not a number"):
        faults(CASES / "unreadable.spice")


def test_missing_length_fails(tmp_path):
    path = tmp_path / "nolength.spice"
    path.write_text(".subckt nolength a b\nxm1 a b b b sg13_lv_nmos w=1u\n.ends\n")
    with pytest.raises(CellError, match="no l"):
        faults(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        faults(tmp_path / "absent.spice")

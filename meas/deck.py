"""A bench deck run on signoff's cells with every cap_cmim taken as its capacitor core."""

import argparse
import os
import re
import subprocess
from pathlib import Path

from meas.waveform import MeasurementError, emit, run

# The kit's cap_cmim puts 55 mOhm in series with its cmim_core capacitor. Over a long transient the
# solver's round-off on each of those internal nodes leaves a charge on the teraohm nodes, and the
# extracted core has one such node for every unit cell, so a record of seconds drifts by millivolts
# that the circuit does not make. The core alone is the same capacitance at every corner.
INSTANCE = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+cap_cmim((?:\s+\S+)*)\s*$", re.IGNORECASE)
MICRONS = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)u$", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def plain_capacitors(text):
    """The netlist with each cap_cmim instance written as a cmim_core capacitor of the same size."""
    lines = []
    for line in text.splitlines():
        match = INSTANCE.match(line.strip())
        if not match:
            if re.search(r"\bcap_cmim\b", line, re.IGNORECASE) and not line.lstrip().startswith("*"):
                raise MeasurementError(f"cap_cmim line not understood: {line.strip()}")
            lines.append(line)
            continue
        name, plus, minus, rest = match.groups()
        sizes = dict(word.lower().split("=", 1) for word in rest.split() if "=" in word)
        if set(sizes) - {"l", "w", "m"} or not {"l", "w"} <= set(sizes):
            raise MeasurementError(f"cap_cmim sizes not understood: {line.strip()}")
        microns = {}
        for key in ("l", "w"):
            found = MICRONS.match(sizes[key])
            if not found:
                raise MeasurementError(f"cap_cmim {key}={sizes[key]} is not in microns: {line.strip()}")
            microns[key] = found.group(1)
        multiple = sizes.get("m", "1")
        if not re.fullmatch(r"[0-9]+", multiple):
            raise MeasurementError(f"cap_cmim m={multiple} is not a whole number: {line.strip()}")
        lines.append(f"c{name} {plus} {minus} cmim_core l={microns['l']} w={microns['w']} m={multiple}")
    return "\n".join(lines) + "\n"


def defined(text):
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def compose(deck, header, netlist, defaults=()):
    """The deck's includes inlined, less the cells that the netlist already holds, after header and netlist.

    Each default is a parameter set ahead of the header, so that a value that signoff passes takes over."""
    cells = netlist.read_text()
    present = defined(cells)
    lines = deck.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{deck} is empty")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if not match:
            body.append(line)
            continue
        path = (deck.parent / match.group(1)).resolve()
        text = path.read_text()
        if defined(text) and defined(text) <= present:
            continue
        body += [f"* {match.group(1)}", text]
    params = [f".param {name}={value}" for name, value in defaults]
    return "\n".join([lines[0], *params, f".include {header}", plain_capacitors(cells),
                      plain_capacitors("\n".join(body))])


def default(text):
    name, _, value = text.partition("=")
    if not re.fullmatch(r"[a-z_]\w*", name, re.IGNORECASE) or not value:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=VALUE")
    return name, value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--figure", action="append", required=True, help="a figure that the deck prints once")
    parser.add_argument("--default", action="append", type=default, default=[], metavar="NAME=VALUE",
                        help="a parameter of the deck, unless signoff passes it")
    options = parser.parse_args(argv)

    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise MeasurementError(f"{missing.args[0]} is not set; the bench runs under signoff") from None
    try:
        text = compose(options.deck.resolve(), header, netlist, options.default)
    except OSError as error:
        raise MeasurementError(str(error)) from None
    path = directory / "run.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (directory / "run.log").write_text(output)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} (see {directory / 'run.log'})")
    for line in output.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "simulation interrupted" in line.lower():
            raise MeasurementError(line.strip())
    for name in options.figure:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"the deck printed {name} {len(found)} times")
        try:
            emit(name, float(found[0]))
        except ValueError:
            raise MeasurementError(f"{name} is not a number: {found[0]}") from None


if __name__ == "__main__":
    run(main)

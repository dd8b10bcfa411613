"""Reading the recorded results that the datasheet and its plots are made from."""

import csv
import io
import json
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from meas.waveform import MeasurementError, read_table

CHANNEL_CONFIG = "signoff/channel.toml"
CORE_CONFIG = "signoff/lna_core.toml"
CROSSINGS_CONFIG = "crossings/crossings.toml"
CHANNEL_RUN = "build/signoff/channel"
CORE_RUN = "build/signoff/lna_core"
CROSSINGS_RECORD = "doc/records/crossings.csv"
MODEL_RECORDS = "doc/records"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CROSSINGS_HEADER = ["crossing", "bench", "row", "value", "unit", "netlist"]
RESPONSE_COLUMNS = ["frequency_hz", "gain_db", "phase_deg"]

# files the generators write themselves, left out of the dirty-tree check
GENERATED = {"doc/datasheet.md", "doc/response_corners.png", "doc/noise_ss_hot.png", "doc/startup.png"}


class RecordError(Exception):
    pass


def number_text(value):
    """Four significant digits, without an exponent between 1e-3 and 1e5."""
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude < 1e-3 or magnitude >= 1e5:
        return f"{value:.3e}".replace("e-0", "e-").replace("e+0", "e")
    decimals = max(0, 3 - math.floor(math.log10(magnitude)))
    return f"{value:.{decimals}f}"


# configuration

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float | None = None
    maximum: float | None = None
    corners: list = field(default_factory=list)
    samples: int = 0
    stretch: bool = False
    at: dict = field(default_factory=dict)
    cell: str | None = None
    reason: str | None = None

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def description(self):
        return self.about or self.name

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}{unit}"
        if self.maximum is not None:
            return f"at most {self.maximum:g}{unit}"
        return "(printed)"

    def margin(self, value):
        """Distance to the nearer limit, negative outside; the worst value has the least."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        if not margins:
            raise RecordError(f"row {self.name} has no limit to rank its values by")
        return min(margins)

    def holds(self, value):
        return self.margin(value) >= 0


@dataclass
class Config:
    path: str
    corners: list
    rows: list
    own_corners: list

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        return None

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        return None


def read_config(root, path):
    """Corners and rows of a configuration, its included file's first, as signoff lists them."""
    file = Path(root) / path
    if not file.is_file():
        raise RecordError(f"{path}: no such file")
    try:
        document = tomllib.loads(file.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not TOML: {error}") from None
    corners, rows = [], []
    if "include" in document:
        included = read_config(root, document["include"])
        corners += included.corners
        rows += included.rows
    own_corners = [_corner(path, entry) for entry in document.get("corner", [])]
    corners += own_corners
    names = [corner.name for corner in corners]
    # a sampled row without its own corners is judged at the typical corner alone
    typical = [corner.name for corner in corners if corner.process == "tt"]
    for entry in document.get("spec", []):
        rows.append(_row(path, entry, typical if entry.get("samples") else names))
    return Config(path, corners, rows, own_corners)


def _corner(path, entry):
    try:
        passives = entry.get("res", "typ")
        return Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), passives)
    except KeyError as error:
        raise RecordError(f"{path}: a [[corner]] has no {error.args[0]}") from None


def _row(path, entry, corner_names):
    for key in ("name", "figure"):
        if key not in entry:
            raise RecordError(f"{path}: a [[spec]] has no {key}")
    row = Row(
        name=entry["name"],
        figure=entry["figure"],
        unit=entry.get("unit", ""),
        about=entry.get("about", ""),
        minimum=entry.get("min"),
        maximum=entry.get("max"),
        corners=list(entry.get("corners", corner_names)),
        samples=int(entry.get("samples", 0)),
        stretch=bool(entry.get("stretch", False)),
        at=dict(entry.get("at", {})),
        cell=entry.get("cell"),
        reason=entry.get("reason"),
    )
    return row


# signoff's records of a run

@dataclass
class Value:
    row: str
    corner: str
    sample: int | None
    at: str | None
    value: float
    unit: str
    netlist: str


WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?: sample (?P<sample>[0-9]+))?(?: (?P<at>[A-Za-z0-9_]+=[^ ]+))?$")


def parse_where(text, corner_names, where):
    match = WHERE.match(text)
    if not match or match["corner"] not in corner_names:
        raise RecordError(f"{where}: '{text}' names no configured corner")
    sample = int(match["sample"]) if match["sample"] else None
    return match["corner"], sample, match["at"]


def read_csv(path, header, where=None):
    """Lines of a CSV record under an exact header; lines starting with # before the header are returned apart."""
    path = Path(path)
    where = where or str(path)
    if not path.is_file():
        raise RecordError(f"{where}: no such file")
    lines = path.read_text().splitlines()
    comments = []
    while lines and lines[0].startswith("#"):
        comments.append(lines.pop(0).lstrip("#").strip())
    if not lines:
        raise RecordError(f"{where}: no header line")
    found = next(csv.reader([lines[0]]))
    if found != header:
        missing = [name for name in header if name not in found]
        detail = f"missing column {', '.join(missing)}" if missing else f"header reads {','.join(found)}"
        raise RecordError(f"{where}: {detail}, expected {','.join(header)}")
    entries = []
    first = len(comments) + 2
    for number, words in enumerate(csv.reader(io.StringIO("\n".join(lines[1:]))), start=first):
        if not words:
            continue
        if len(words) != len(header):
            raise RecordError(f"{where}:{number}: {len(words)} fields under {len(header)} columns")
        entries.append((number, dict(zip(header, words))))
    return comments, entries


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: '{text}' is not finite")
    return value


def read_values(root, path, config):
    corner_names = [corner.name for corner in config.corners]
    _, entries = read_csv(Path(root) / path, VALUES_HEADER, path)
    values = {}
    for number, entry in entries:
        where = f"{path}:{number}"
        row = config.row(entry["row"])
        if row is None:
            raise RecordError(f"{where}: row {entry['row']} is not in {config.path}")
        corner, sample, at = parse_where(entry["where"], corner_names, where)
        figure = finite(entry["value"], where)
        if entry["unit"] != row.unit:
            raise RecordError(f"{where}: unit '{entry['unit']}', the row's is '{row.unit}'")
        value = Value(row.name, corner, sample, at, figure, entry["unit"], entry["netlist"])
        values.setdefault(row.name, []).append(value)
    return values


STATUS = re.compile(r"^(?P<state>met|missed|not measured)(?: on the (?:schematic|layout))?"
                    r"(?P<stretch> \(stretch\))?$")


def read_status_table(root, path, config):
    """State of each row (met, missed, not measured) from signoff's table, in the configuration's order."""
    file = Path(root) / path
    if not file.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line for line in file.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if not cells or cells[0] != TABLE_HEADER:
        raise RecordError(f"{path}: first line is not signoff's table header")
    body = cells[2:]
    if len(body) != len(config.rows):
        raise RecordError(f"{path}: {len(body)} rows, {config.path} has {len(config.rows)}")
    states = {}
    for number, (row, line) in enumerate(zip(config.rows, body), start=3):
        if len(line) != len(TABLE_HEADER):
            raise RecordError(f"{path}:{number}: {len(line)} cells under {len(TABLE_HEADER)} columns")
        if line[0] != row.description:
            raise RecordError(f"{path}:{number}: reads '{line[0][:50]}', {config.path} has row {row.name} there")
        match = STATUS.match(line[7])
        if not match:
            raise RecordError(f"{path}:{number}: status '{line[7]}' is not met, missed or not measured")
        if bool(match["stretch"]) != row.stretch:
            raise RecordError(f"{path}:{number}: row {row.name} is {'' if row.stretch else 'not '}a stretch row")
        states[row.name] = match["state"]
    return states


@dataclass
class Run:
    label: str
    folder: str
    command: str
    report: dict
    time: datetime
    netlists: dict

    @property
    def values_where(self):
        return f"{self.folder}/spec/values.csv"

    @property
    def stamp(self):
        return self.time.strftime("%Y-%m-%d %H:%M UTC")

    @property
    def title(self):
        return f"{self.command}, report of {self.stamp}"


def read_run(root, folder, config_path, label):
    report_path = Path(root) / folder / "report.json"
    where = f"{folder}/report.json"
    if not report_path.is_file():
        raise RecordError(f"{where}: no such file")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{where}: not JSON: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or "checks" not in report:
        raise RecordError(f"{where}: no verdict or checks")
    # the report holds no time of its own, so the run is dated by the file
    time = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc)
    netlists = read_netlists(root, Path(root) / folder / "netlists")
    return Run(label, folder, f"signoff run {config_path}", report, time, netlists)


def read_netlists(root, folder):
    """How the run simulated each cell: CELL.spice is extracted, CELL.schematic.spice its schematic."""
    if not folder.is_dir():
        raise RecordError(f"{folder.relative_to(root)}: no such folder")
    kinds = {}
    for file in sorted(folder.glob("*.spice")):
        if file.name.endswith(".schematic.spice"):
            kinds[file.name.removesuffix(".schematic.spice")] = "schematic"
        else:
            kinds[file.name.removesuffix(".spice")] = "extracted"
    if not kinds:
        raise RecordError(f"{folder.relative_to(root)}: holds no netlist")
    return kinds


def source_text(netlists, cell=None):
    if cell is not None:
        if cell not in netlists:
            raise RecordError(f"the run's netlists hold no {cell}")
        # a row on one cell of a run that holds several is simulated by a bench of that block alone
        if len(netlists) > 1:
            return f"{cell} {netlists[cell]} (block bench)"
    extracted = [name for name, kind in netlists.items() if kind == "extracted"]
    schematic = [name for name, kind in netlists.items() if kind == "schematic"]
    if not extracted:
        return "schematic"
    text = "extracted " + ", ".join(extracted)
    if schematic:
        text += ", other blocks schematic"
    return text


def git_state(root):
    """Short commit of the tree, with a mark when files other than the generated ones differ from it."""
    try:
        commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(root), "status", "--porcelain"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        raise RecordError(f"{root}: not a git work tree with a commit") from None
    changed = [line[3:].strip('"') for line in status.splitlines()]
    changed = [path for path in changed if path not in GENERATED]
    return commit + (" + uncommitted changes" if changed else "")


# crossings

@dataclass
class Crossings:
    notes: list
    corners: list
    figures: dict
    time: str


def read_crossings(root, config, channel):
    path = Path(root) / CROSSINGS_RECORD
    comments, entries = read_csv(path, CROSSINGS_HEADER, CROSSINGS_RECORD)
    names = [corner.name for corner in config.own_corners]
    figures = {}
    for number, entry in entries:
        where = f"{CROSSINGS_RECORD}:{number}"
        corner, sample, at = parse_where(entry["crossing"], names, where)
        if sample is not None:
            raise RecordError(f"{where}: a crossing holds no mismatch sample")
        key = (entry["row"], at)
        if (key, corner) in figures:
            raise RecordError(f"{where}: {entry['row']} at {entry['crossing']} appears twice")
        row = channel.row(entry["row"])
        if row is not None and entry["unit"] != row.unit:
            raise RecordError(f"{where}: unit '{entry['unit']}', the row's is '{row.unit}'")
        figures[(key, corner)] = (finite(entry["value"], where), entry["unit"], entry["bench"])
    for name in names:
        if not any(corner == name for _, corner in figures):
            raise RecordError(f"{CROSSINGS_RECORD}: no figure at the crossing {name}")
    return Crossings(comments, config.own_corners, figures, commit_time(root, CROSSINGS_RECORD))


def commit_time(root, path):
    """When the committed record was last changed, or a note that it is not committed as it stands."""
    try:
        status = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--", path],
                                capture_output=True, text=True, check=True).stdout
        stamp = subprocess.run(["git", "-C", str(root), "log", "-1", "--format=%ct", "--", path],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise RecordError(f"{root}: not a git work tree") from None
    if status.strip() or not stamp:
        return "not committed"
    return datetime.fromtimestamp(int(stamp), timezone.utc).strftime("committed %Y-%m-%d %H:%M UTC")


# the model

def model_folder(root, corner):
    return Path(root) / CHANNEL_RUN / "spec" / "model" / corner


def read_params(root, corner):
    path = model_folder(root, corner.name) / "params.json"
    where = str(path.relative_to(root))
    if not path.is_file():
        raise RecordError(f"{where}: no such file")
    try:
        document = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{where}: not JSON: {error}") from None
    for key in ("corner", "process", "vdd", "temp", "run", "generator", "parameters"):
        if not isinstance(document, dict) or key not in document:
            raise RecordError(f"{where}: no field {key}")
    if document["corner"] != corner.name or document["process"] != corner.process \
            or document["vdd"] != corner.vdd or document["temp"] != corner.temp:
        raise RecordError(f"{where}: made at {document['corner']} ({document['process']}, {document['vdd']} V, "
                          f"{document['temp']} C), not at {corner.name}")
    parameters = document["parameters"]
    if not isinstance(parameters, dict) or not parameters:
        raise RecordError(f"{where}: parameters is not a table of names")
    for name, value in parameters.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"{where}: parameter {name} = {value!r} is not a finite number")
    return document


def read_columns(path, required, root):
    """A numeric CSV with a header, by column; the first column must rise."""
    where = str(Path(path).relative_to(root))
    if not Path(path).is_file():
        raise RecordError(f"{where}: no such file")
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{where}: empty")
    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in required if name not in header]
    if missing:
        raise RecordError(f"{where}: missing column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        if len(words) != len(header):
            raise RecordError(f"{where}:{number}: {len(words)} fields under {len(header)} columns")
        rows.append([finite(word, f"{where}:{number}") for word in words])
    if len(rows) < 2:
        raise RecordError(f"{where}: fewer than two rows of data")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{where}: {header[0]} does not rise")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_response(root, corner):
    return read_columns(model_folder(root, corner) / "channel_ac.csv", RESPONSE_COLUMNS, root)


def read_noise(root, corner):
    path = model_folder(root, corner) / "noise_density.csv"
    table = read_columns(path, ["frequency_hz", "total"], root)
    parts = [name for name in table if name not in ("frequency_hz", "total")]
    where = str(path.relative_to(root))
    if not parts:
        raise RecordError(f"{where}: no contribution besides the total")
    # the total is the root of the sum of squares of the contributions
    total = np.sqrt(sum(table[name] ** 2 for name in parts))
    if np.any(np.abs(total - table["total"]) > 0.01 * np.abs(table["total"])):
        raise RecordError(f"{where}: total is not the root of the sum of squares of the contributions")
    return table, parts


@dataclass
class ModelRecord:
    corner: str
    fit_run: str
    generator: str
    frequency: np.ndarray
    gain: np.ndarray
    thd_input_mvpp: float
    field_potential: dict


def read_model_records(root, corner_names):
    folder = Path(root) / MODEL_RECORDS
    records = []
    for path in sorted(folder.glob("model_*.json")):
        where = f"{MODEL_RECORDS}/{path.name}"
        corner = path.stem.removeprefix("model_")
        try:
            document = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise RecordError(f"{where}: not JSON: {error}") from None
        for key in ("corner", "fit_run", "generator", "response", "thd_1pct_input_mvpp", "field_potential"):
            if not isinstance(document, dict) or key not in document:
                raise RecordError(f"{where}: no field {key}")
        if document["corner"] != corner or corner not in corner_names:
            raise RecordError(f"{where}: corner {document['corner']} does not fit its name")
        response = document["response"]
        try:
            frequency = np.array(response["frequency_hz"], dtype=float)
            gain = np.array(response["gain_db"], dtype=float)
        except (KeyError, TypeError, ValueError):
            raise RecordError(f"{where}: response needs frequency_hz and gain_db lists of numbers") from None
        if frequency.ndim != 1 or len(frequency) < 2 or frequency.shape != gain.shape \
                or not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain)):
            raise RecordError(f"{where}: response lists are not of equal length and finite")
        thd = document["thd_1pct_input_mvpp"]
        if isinstance(thd, bool) or not isinstance(thd, (int, float)) or not math.isfinite(thd):
            raise RecordError(f"{where}: thd_1pct_input_mvpp is not a number")
        field_potential = document["field_potential"]
        if not isinstance(field_potential, dict) or "duration_s" not in field_potential:
            raise RecordError(f"{where}: field_potential has no duration_s")
        for picture in (f"doc/model_response_{corner}.png", f"doc/model_field_potential_{corner}.png"):
            if not (Path(root) / picture).is_file():
                raise RecordError(f"{picture}: no such file")
        records.append(ModelRecord(corner, str(document["fit_run"]), str(document["generator"]),
                                   frequency, gain, float(thd), field_potential))
    if not records:
        raise RecordError(f"{MODEL_RECORDS}/model_CORNER.json: no such file for any corner")
    return records


# start-up

def read_startup(root, corner):
    """The start-up table, and the supply ramp and settle release read from the deck that made it."""
    folder = Path(root) / CHANNEL_RUN / "spec" / "startup" / corner
    where = folder.relative_to(root)
    try:
        table = read_table(folder / "startup.dat")
    except MeasurementError as error:
        raise RecordError(str(error).replace(str(root) + "/", "")) from None
    for name in ("time", "supply", "supply_ref", "outcm", "outcm_ref", "xcm", "xcm_ref", "x2cm", "x2cm_ref"):
        if name not in table:
            raise RecordError(f"{where}/startup.dat: missing column {name}")
    deck = folder / "run.sp"
    if not deck.is_file():
        raise RecordError(f"{where}/run.sp: no such file")
    parameters = {}
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                parameters[name] = value
    timing = {}
    for name in ("tramp", "tsettle"):
        if name not in parameters:
            raise RecordError(f"{where}/run.sp: no .param {name}")
        timing[name] = spice_number(parameters[name], f"{where}/run.sp")
    return table, timing


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise RecordError(f"{where}: '{text}' is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)

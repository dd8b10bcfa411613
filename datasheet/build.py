"""Datasheet of the channel, written into doc/datasheet.md from the recorded results."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from datasheet import records
from datasheet.records import RecordError, number_text

OUTPUT = "doc/datasheet.md"
PICTURES = ["doc/lna_core.png", "doc/response_corners.png", "doc/noise_ss_hot.png", "doc/startup.png"]

NORMAL = "normal"
SETTLE = "settle"
STABILITY = "stability"
CORNERS = "corners"
MODEL = "model"

# section of each bench's rows, in the order the rows are listed there
BENCH_SECTIONS = [
    ("ac", NORMAL), ("noise", NORMAL), ("thd", NORMAL), ("psrr", NORMAL), ("power", NORMAL), ("function", NORMAL),
    ("startup", SETTLE), ("commonmode", SETTLE), ("artefact", SETTLE), ("pseudores", SETTLE),
    ("loops", STABILITY), ("headroom", STABILITY),
    ("mismatch", CORNERS),
    ("model", MODEL),
]

# the last sentence of the first paragraph holds while the records read are of the circuit before its rebuild;
# it goes when `make datasheet` is run on the rebuilt circuit
DESCRIPTION = """\
fieldpotential-amp is a fully differential recording channel for the electrode inputs of an implantable
seizure-detection processor, delivered as hard IP in IHP SG13G2. It amplifies the field potential between two
cortical electrodes by about 43 dB over a band from a fraction of a hertz to 10 kHz, and drives the processor's
sampling ADC. It runs from the processor's 1.2 V supply (1.08 V to 1.32 V, 0 C to 70 C) with the logic ripple
on it, and its input-referred noise stays under 6 uVrms. The figures of this datasheet are of the circuit before
its rebuild inside the kit's device range and do not hold for the circuit in `cells/`, whose figures are in
the README.

Stage 1 is a capacitively coupled amplifier whose feedback is a T-capacitor network, so a large gain comes from
a small input capacitance. A PMOS source follower on each side sets the upper corner with the current into
ilpf, and stage 2 adds about 12 dB. Pseudo-resistors of teraohms set the lower corner. Beside each of them sits
a reset switch that settle closes, which brings those nodes to their operating points after power-up and after
a stimulation artefact."""

PORTS = """\
| port | direction | at tt | notes |
|---|---|---|---|
| inp, inn | input | electrode potential | ac-coupled by C1 |
| outp, outn | output | common mode 0.45 V to 0.55 V | each drives a 2 pF sampling capacitor to vss; this window needs a settle pulse that ends with the inputs quiet, otherwise the common mode rises above it |
| iref | input | 500 nA into the pin | bias reference from the chip's generator |
| ilpf | input | 10 nA into the pin | sets the low-pass corner, 8.05 kHz (ss_hot) to 10.13 kHz (ss_cold) at 10 nA (ac bench of the run at 169e039, extracted core) |
| settle | input | 1.2 V CMOS, high resets | closes the reset switches; hold it high for at least 700 us x (10 nA / ilpf) after the supply ramp and after a stimulation artefact; a signal at the inputs when settle falls stays at the outputs as a differential offset of the gain times its value then, which decays with the high-pass corner |
| vdd, vss | supply | 1.2 V | shared with the processor's logic |"""


class Records:
    """Every record the datasheet reads; a record that can't be read is noted and the rest are still read."""

    def __init__(self, root):
        self.root = Path(root)
        self.problems = []

        self.channel = self.attempt(records.read_config, root, records.CHANNEL_CONFIG)
        self.core_config = self.attempt(records.read_config, root, records.CORE_CONFIG)
        self.crossings_config = self.attempt(records.read_config, root, records.CROSSINGS_CONFIG)
        self.diagram = self.attempt(block_diagram, root)
        self.commit = self.attempt(records.git_state, root)

        self.run = self.attempt(records.read_run, root, records.CHANNEL_RUN, records.CHANNEL_CONFIG, "channel")
        self.core_run = self.attempt(records.read_run, root, records.CORE_RUN, records.CORE_CONFIG, "lna_core")

        spec = f"{records.CHANNEL_RUN}/spec"
        core_spec = f"{records.CORE_RUN}/spec"
        self.states = self.values = self.core_states = self.core_values = None
        self.params = self.startup = self.model_records = self.crossings = None
        if self.channel:
            self.states = self.attempt(records.read_status_table, root, f"{spec}/table.md", self.channel)
            self.values = self.attempt(records.read_values, root, f"{spec}/values.csv", self.channel)
            self.params = {}
            for corner in self.channel.corners:
                self.params[corner.name] = self.attempt(records.read_params, root, corner)
            self.startup = self.attempt(records.read_startup, root, self.channel.corners[0].name)
            self.model_records = self.attempt(records.read_model_records, root,
                                              [corner.name for corner in self.channel.corners])
        if self.core_config:
            self.core_states = self.attempt(records.read_status_table, root, f"{core_spec}/table.md",
                                            self.core_config)
            self.core_values = self.attempt(records.read_values, root, f"{core_spec}/values.csv", self.core_config)
        if self.crossings_config and self.channel:
            self.crossings = self.attempt(records.read_crossings, root, self.crossings_config, self.channel)
        for picture in PICTURES:
            if not (self.root / picture).is_file():
                self.problems.append(f"{picture}: no such file")
        if self.problems:
            raise RecordError("\n".join(self.problems))

    def attempt(self, read, *arguments):
        try:
            return read(*arguments)
        except RecordError as error:
            self.problems.append(str(error))
            return None


def block_diagram(root):
    readme = Path(root) / "README.md"
    if not readme.is_file():
        raise RecordError("README.md: no such file")
    match = re.search(r"^```\n(.*?)^```", readme.read_text(), re.S | re.M)
    if not match:
        raise RecordError("README.md: no block diagram")
    return match[1].rstrip("\n")


# figures of a row

def section_of(row):
    if row.at:
        return CORNERS
    for bench, section in BENCH_SECTIONS:
        if bench == row.bench:
            return section
    raise RecordError(f"row {row.name}: bench {row.bench} has no section in the datasheet")


def ordered(rows, section):
    benches = [bench for bench, _ in BENCH_SECTIONS]
    chosen = [row for row in rows if section_of(row) == section]
    return sorted(chosen, key=lambda row: benches.index(row.bench))


def at_text(row):
    return " ".join(f"{name}={value}" for name, value in row.at.items())


def worst(row, values):
    return min(values, key=lambda value: row.margin(value.value))


def corner_cells(row, values, state, corners, where):
    """The figure at each corner: one value, or the worst sample with its number."""
    cells = []
    judged = True
    for corner in corners:
        here = [value for value in values if value.corner == corner]
        if corner not in row.corners:
            if here:
                raise RecordError(f"{where}: row {row.name} has a value at {corner}, where it is not judged")
            cells.append("")
            continue
        if not here:
            if state != "not measured":
                raise RecordError(f"{where}: row {row.name} has no value at {corner}, yet signoff says {state}")
            cells.append("not measured")
            continue
        if state == "not measured":
            raise RecordError(f"{where}: row {row.name} has values, yet signoff says not measured")
        for value in here:
            if not same_at(value.at, row.at):
                raise RecordError(f"{where}: row {row.name} at '{value.at}', configured at '{at_text(row)}'")
        if row.samples:
            numbers = sorted(value.sample or 0 for value in here)
            if numbers != list(range(1, row.samples + 1)):
                raise RecordError(f"{where}: row {row.name} has {len(here)} samples at {corner}, "
                                  f"not samples 1 to {row.samples}")
            pick = worst(row, here)
            cells.append(f"{number_text(pick.value)} (sample {pick.sample})")
        else:
            if len(here) != 1 or here[0].sample is not None:
                raise RecordError(f"{where}: row {row.name} has {len(here)} values at {corner}")
            pick = here[0]
            cells.append(number_text(pick.value) + (f" at {pick.at}" if pick.at else ""))
        judged = judged and all(row.holds(value.value) for value in here)
    if state in ("met", "missed") and judged != (state == "met"):
        raise RecordError(f"{where}: row {row.name}: signoff says {state}, but its values "
                          f"{'hold' if judged else 'break'} the limit")
    return cells


def same_at(text, at):
    if not text:
        return not at
    name, _, value = text.partition("=")
    try:
        return list(at) == [name] and float(value) == float(at[name])
    except ValueError:
        return False


def status_text(row, state):
    text = state + (" (stretch)" if row.stretch else "")
    return text if state == "met" else f"**{text}**"


def row_source(row, run):
    if row.bench == "model":
        return "model against " + records.source_text(run.netlists)
    return records.source_text(run.netlists, row.cell)


def row_label(row, rows):
    if row.about:
        return f"`{row.name}` {row.about}"
    if row.stretch:
        for other in rows:
            if other.figure == row.figure and not other.stretch and other.corners == row.corners:
                return f"`{row.name}` stretch goal of `{other.name}`"
    return f"`{row.name}`"


def row_table(rows, corners, states, values, run, everything):
    names = [corner.name for corner in corners]
    lines = [
        "| row | limit | " + " | ".join(names) + " | status | source | run |",
        "|---|---|" + "---|" * len(names) + "---|---|---|",
    ]
    for row in rows:
        cells = corner_cells(row, values.get(row.name, []), states[row.name], names, run.values_where)
        lines.append(f"| {row_label(row, everything)} | {row.limit_text()} | " + " | ".join(cells)
                     + f" | {status_text(row, states[row.name])} | {row_source(row, run)} | {run.label} |")
    return "\n".join(lines)


def reasons(rows, corners):
    names = [corner.name for corner in corners]
    chosen = [row for row in rows if row.reason and row.corners != names]
    if not chosen:
        return ""
    lines = [f"- `{row.name}` at {', '.join(row.corners)}: {row.reason}." for row in chosen]
    return "Rows judged at chosen corners:\n\n" + "\n".join(lines)


# sections

def channel_table(data, rows):
    return row_table(rows, data.channel.corners, data.states, data.values, data.run, data.channel.rows)


def runs_section(data):
    lines = [
        "| run | command or record | made | verdict |",
        "|---|---|---|---|",
        f"| channel | `{data.run.command}` | report of {data.run.stamp} | {data.run.report['verdict']} |",
        f"| lna_core | `{data.core_run.command}` | report of {data.core_run.stamp} | "
        f"{data.core_run.report['verdict']} |",
        f"| crossings | `{records.CROSSINGS_RECORD}` | {data.crossings.time} | |",
    ]
    for record in data.model_records:
        path = f"{records.MODEL_RECORDS}/model_{record.corner}.json"
        lines.append(f"| model records | `{path}` | {records.commit_time(data.root, path)} | |")
    source = records.source_text(data.run.netlists)
    cells = ", ".join(f"{name} {kind}" for name, kind in data.run.netlists.items())
    text = (
        f"This datasheet was generated at commit {data.commit}, and every figure in it is read from the records "
        f"of these runs. The channel run simulated {source}, as its netlists folder shows ({cells}). signoff's "
        "values.csv labels those rows schematic all the same, so the source column below follows the netlists "
        "folder. A row judged at some corners only leaves the others empty, and a mismatch row gives its worst "
        "sample at each corner with the sample's number. Every limit is given with its unit, and the figures "
        "under the corners are in that unit."
    )
    return "\n".join(lines) + "\n\n" + text + "\n\n" + open_rows(data)


def open_rows(data):
    rows = data.channel.rows
    missed = [row for row in rows if data.states[row.name] == "missed"]
    unmeasured = [row for row in rows if data.states[row.name] == "not measured"]
    text = f"The channel run ended SIGNOFF {data.run.report['verdict']}."
    if missed:
        text += " Missed: " + ", ".join(f"`{row.name}`" + (" (stretch)" if row.stretch else "")
                                        for row in missed) + "."
    if unmeasured:
        text += " Not measured: " + ", ".join(f"`{row.name}`" for row in unmeasured) + "."
    not_run = data.run.report.get("not_run") or []
    if not_run:
        text += " Not run: " + ", ".join(str(item) for item in not_run) + "."
    return text


def normal_section(data, rows):
    corners = ", ".join(corner.name for corner in data.channel.corners)
    return "\n\n".join(part for part in [
        channel_table(data, rows),
        reasons(rows, data.channel.corners),
        "![Transistor frequency response at the four corners](response_corners.png)",
        f"Differential response of the transistor channel at {corners}, from the model bench's channel_ac.csv "
        f"in {data.run.title}.",
        "![Input-referred noise density at ss_hot](noise_ss_hot.png)",
        "Input-referred noise density at ss_hot with each block's contribution, from the model bench's "
        f"noise_density.csv in {data.run.title}.",
    ] if part)


def settle_section(data, rows):
    _, timing = data.startup
    corner = data.channel.corners[0].name
    artefact = data.root / records.CHANNEL_RUN / "spec" / "artefact"
    waveforms = sorted(artefact.glob("*/*.dat")) if artefact.is_dir() else []
    text = (
        "The channel powers up with settle high, which closes the reset switch beside every pseudo-resistor. "
        f"In the start-up bench the supply ramps in {timing['tramp'] * 1e6:g} us and settle falls at "
        f"{timing['tsettle'] * 1e6:g} us (deck of the {corner} run). The startup row takes the time from the "
        "ramp until the supply current and the common modes of the output, X and X2 stay within their band "
        "around the operating point, averaged over whole ripple periods. After a stimulation artefact the "
        "processor raises settle again for the same time."
    )
    if not waveforms:
        text += (" The artefact run keeps its deck and its log but no waveform, so its recovery is given by its "
                 "row alone.")
    return "\n\n".join([
        text,
        channel_table(data, rows),
        "![Supply current and common modes from power-up](startup.png)",
        f"Power-up and settle at tt and ss_cold, from {data.run.title}.",
    ])


def stability_section(data, rows):
    text = ("Each loop's phase margin is taken with its real loads. The stage-2 loops are judged with the "
            "sampling capacitors connected and disconnected, and the worse of the two counts. The headroom row "
            "covers every current source and cascode.")
    return text + "\n\n" + channel_table(data, rows)


def corner_table(data):
    lines = ["| corner | transistors | supply | temperature | passives | judged in |", "|---|---|---|---|---|---|"]
    configs = [("channel", data.channel), ("lna_core", data.core_config)]
    crossing_names = [corner.name for corner in data.crossings_config.own_corners]
    for corner in data.channel.corners + data.crossings_config.own_corners:
        users = [label for label, config in configs if config.corner(corner.name)]
        if corner.name in crossing_names:
            users.append("crossings")
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:g} V | {corner.temp:g} C | "
                     f"{corner.passives} | {', '.join(users)} |")
    return "\n".join(lines)


def crossings_table(data):
    crossings = data.crossings
    names = [corner.name for corner in crossings.corners]
    keys = []
    for key, _ in crossings.figures:
        if key not in keys:
            keys.append(key)
    order = [row.name for row in data.channel.rows]
    keys.sort(key=lambda key: (order.index(key[0]) if key[0] in order else len(order), key[0]))
    lines = ["| figure | limit | " + " | ".join(names) + " | bench |", "|---|---|" + "---|" * len(names) + "---|"]
    for key in keys:
        name, at = key
        row = data.channel.row(name)
        cells, benches = [], set()
        for corner in names:
            if (key, corner) not in crossings.figures:
                cells.append("")
                continue
            value, _, bench = crossings.figures[(key, corner)]
            benches.add(bench)
            cell = number_text(value)
            if row is not None and not row.holds(value):
                cell += " **missed**" + (" (stretch)" if row.stretch else "")
            cells.append(cell)
        label = f"`{name}`" + (f" at {at}" if at else "")
        limit = row.limit_text() if row is not None else "(printed)"
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + f" | {', '.join(sorted(benches))} |")
    return "\n".join(lines)


def corners_section(data, at_rows, mismatch_rows):
    parts = [
        "The channel and the drawn core are judged at four corners. The crossings of the specification's ranges, "
        "where fast transistors meet a low supply or a cold die and the passives lean the other way, are run "
        f"outside CI from `{records.CROSSINGS_CONFIG}`.",
        corner_table(data),
    ]
    if at_rows:
        parts.append("Rows judged away from a corner's own supply or temperature:")
        parts.append(channel_table(data, at_rows))
    parts.append("### Crossings")
    parts.append(
        f"The crossings record (`{records.CROSSINGS_RECORD}`, {data.crossings.time}) is judged here against the "
        "channel's limits, and a figure without a row is printed only. The record's notes read:"
    )
    parts.append("\n".join(f"> {note}  " for note in data.crossings.notes) or "> (none)")
    parts.append(crossings_table(data))
    parts.append("### Mismatch")
    sampled = [row for row in data.channel.rows if row.samples and row not in mismatch_rows]
    text = ("Each mismatch row draws fixed-seed samples of the kit's device mismatch at every corner it is "
            "judged at, and signoff judges every sample.")
    if sampled:
        text += (" The " + ", ".join(f"`{row.name}`" for row in sampled) + " rows are sampled too, and stand "
                 "with normal operation.")
    parts.append(text)
    parts.append(channel_table(data, mismatch_rows))
    parts.append(reasons(at_rows + mismatch_rows, data.channel.corners))
    return "\n\n".join(part for part in parts if part)


def gain_at(frequency, gain, target):
    if not frequency[0] <= target <= frequency[-1]:
        return None
    return float(np.interp(np.log10(target), np.log10(frequency), gain))


def model_section(data, rows):
    parts = [
        "The real-number SystemVerilog model is the channel's view for chip simulation. Its parameters are fitted "
        "to the transistor benches at each corner, and its row holds the model's midband gain against the "
        "transistors at the same corner.",
        channel_table(data, rows),
    ]
    corners = [corner.name for corner in data.channel.corners]
    names = []
    for corner in corners:
        for name in data.params[corner]["parameters"]:
            if name not in names:
                names.append(name)
    lines = ["| parameter | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name in names:
        cells = []
        for corner in corners:
            value = data.params[corner]["parameters"].get(name)
            cells.append("" if value is None else number_text(value))
        lines.append(f"| `{name}` | " + " | ".join(cells) + " |")
    parts.append("The fitted parameters are read from each corner's params.json:")
    parts.append("\n".join(lines))
    runs = ["| corner | fit run | generator |", "|---|---|---|"]
    runs += [f"| {corner} | `{data.params[corner]['run']}` | `{data.params[corner]['generator']}` |"
             for corner in corners]
    parts.append("\n".join(runs))

    lines = ["| corner | fit run | generator | gain at 1 kHz | peak gain | input for 1 % THD | field potential |",
             "|---|---|---|---|---|---|---|"]
    for record in data.model_records:
        at_khz = gain_at(record.frequency, record.gain, 1e3)
        field = ", ".join(f"{name} {int(value) if float(value).is_integer() else number_text(value)}"
                          for name, value in record.field_potential.items()
                          if isinstance(value, (int, float)) and not isinstance(value, bool))
        lines.append(f"| {record.corner} | `{record.fit_run}` | `{record.generator}` | "
                     f"{'' if at_khz is None else number_text(at_khz) + ' dB'} | "
                     f"{number_text(float(np.max(record.gain)))} dB | "
                     f"{number_text(record.thd_input_mvpp)} mVpp | {field} |")
    parts.append("The model's long records, committed under `doc/records/`, hold what would take too long on "
                 "transistors. The gains below are read from each record's response. The model's only "
                 "nonlinearity is the clip of each output at the levels that stage 2 reached when it was "
                 "overdriven (`OUTPUT_LOW`, `OUTPUT_HIGH`), so the input for 1 % THD marks where the output "
                 "clips. The transistor THD row at 2 mVpp stays the measure of linearity below that.")
    parts.append("\n".join(lines))
    for record in data.model_records:
        parts.append(f"![Model response at {record.corner}](model_response_{record.corner}.png)\n"
                     f"![Model field potential at {record.corner}](model_field_potential_{record.corner}.png)")
        parts.append(f"Model response and field-potential record at {record.corner}, from "
                     f"`{records.MODEL_RECORDS}/model_{record.corner}.json` (fit run `{record.fit_run}`).")
    return "\n\n".join(parts)


def check_lines(report, names):
    lines = ["| check | status | result |", "|---|---|---|"]
    checks = report["checks"]
    for name in names:
        if name not in checks:
            raise RecordError(f"{records.CORE_RUN}/report.json: no {name} section")
        items = checks[name].get("items") or []
        if not items:
            raise RecordError(f"{records.CORE_RUN}/report.json: {name} section holds no result")
        for item in items:
            lines.append(f"| {name.upper()} {item['name']} | {item['status']} | {item['text']} |")
    return "\n".join(lines)


def core_section(data):
    run = data.core_run
    parts = [
        "The first-stage core (`lna_core`, the input pair and the T-capacitor array) is drawn by a KLayout script "
        f"and signed off alone by `{run.command}`, which ended SIGNOFF {run.report['verdict']}. Its gain row "
        "simulates the channel with the core extracted.",
        check_lines(run.report, ["drc", "lvs", "pex"]),
        row_table(data.core_config.rows, data.core_config.corners, data.core_states, data.core_values, run,
                  data.core_config.rows),
        "![lna_core as drawn](lna_core.png)",
    ]
    return "\n\n".join(parts)


def render(data):
    sections = {name: ordered(data.channel.rows, name) for name in (NORMAL, SETTLE, STABILITY, CORNERS, MODEL)}
    at_rows = [row for row in sections[CORNERS] if row.at]
    mismatch_rows = [row for row in sections[CORNERS] if not row.at]
    return "\n\n".join([
        "<!-- generated by python3 -m datasheet.build from the recorded results; edit the generator, not this "
        "file -->\n# fieldpotential-amp",
        DESCRIPTION,
        f"```\n{data.diagram}\n```",
        "## Ports",
        PORTS,
        "## Runs",
        runs_section(data),
        "## Normal operation",
        normal_section(data, sections[NORMAL]),
        "## Settle sequence, start-up and artefact recovery",
        settle_section(data, sections[SETTLE]),
        "## Stability and bias margins",
        stability_section(data, sections[STABILITY]),
        "## Corners, crossings and mismatch",
        corners_section(data, at_rows, mismatch_rows),
        "## Model",
        model_section(data, sections[MODEL]),
        "## Drawn first-stage core",
        core_section(data),
        f"Generated by `python3 -m datasheet.build` at commit {data.commit}.\n",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="project root holding signoff/, build/ and doc/")
    options = parser.parse_args(argv)
    root = Path(options.root).resolve()
    try:
        data = Records(root)
        text = render(data)
    except RecordError as error:
        print("error: datasheet not written:\n  " + str(error).replace("\n", "\n  "), file=sys.stderr)
        sys.exit(1)
    (root / OUTPUT).write_text(text)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()

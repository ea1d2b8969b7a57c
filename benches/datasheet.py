#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py      datasheet of kurbel-tx from a sign-off run
# ------------------------------------------------------------------------------
import argparse
import csv
import itertools
import json
import math
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simrun      # noqa: E402
import wireload2x  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

RUN     = "build/signoff/kurbel_tx"
CONFIG  = "signoff/kurbel_tx.toml"
PENDING = "signoff/pending"
OUTPUT  = "doc/datasheet.md"
CORNER  = "ss"
GENERATOR = "benches/datasheet.py"

# ------------------------------------------------------------------------------
# Sources of the figures
# ------------------------------------------------------------------------------

SCHEMATIC = "schematic"
MODEL     = "model"
ESTIMATE  = "model estimate"
BOTH      = "model against schematic"
RTL       = "RTL"
LAYOUT    = "layout"

SOURCE_MEANING = [
    (SCHEMATIC, "ngspice on the hand-written netlists with the ASAP7 BSIM-CMG cards, "
                "no layout extracted"),
    (MODEL,     "real-number SystemVerilog model with the logic in Verilator, from block runs "
                "on the schematic at the corner"),
    (ESTIMATE,  "statistical eye of the model's pulse response, an estimate under the jitter "
                "and noise of section 2.4"),
    (BOTH,      "the model's far-end eye against the transistor lane's at the same taps and "
                "corner"),
    (RTL,       "the logic's RTL in a self-checking simulation, with no transistor corner"),
    (LAYOUT,    "the logic's routed layout from the OpenROAD flow"),
]

# Keyed by figure, because every row of a figure shares its bench and its
# source. A figure missing here is reported, never guessed.
SOURCES = {
    "lane.prbs_bits":                SCHEMATIC,
    "lane.prbs_errors":              SCHEMATIC,
    "lane.far_eye_mv":               SCHEMATIC,
    "lane.eye_agree_pct":            BOTH,
    "lane.energy_pj_bit":            SCHEMATIC,
    "loopback.prbs_bits":            SCHEMATIC,
    "loopback.prbs_errors":          SCHEMATIC,
    "loopback.sample_offset_ui":     SCHEMATIC,
    "loopback.lbdes_setup_ps":       SCHEMATIC,
    "loopback.lbdes_hold_ps":        SCHEMATIC,
    "loopback.word_setup_ps":        SCHEMATIC,
    "loopback.word_hold_ps":         SCHEMATIC,
    "lbstart.start_bits":            SCHEMATIC,
    "lbstart.start_errors":          SCHEMATIC,
    "lbstart.start_slips":           SCHEMATIC,
    "model.zout_ohm":                SCHEMATIC,
    "model.deemph_range_db":         SCHEMATIC,
    "model.deemph_step_db":          SCHEMATIC,
    "model.return_loss_db":          SCHEMATIC,
    "model.far_eye_mv":              MODEL,
    "model.wake_cycles":             MODEL,
    "model.bringup_us":              MODEL,
    "model.ber_log10":               ESTIMATE,
    "model.stat_eye_height_1e12_mv": ESTIMATE,
    "model.stat_eye_width_1e12_ui":  ESTIMATE,
    "zcomp.offset_mv":               SCHEMATIC,
    "zcomp.zout_offset_min_ohm":     SCHEMATIC,
    "zcomp.zout_offset_max_ohm":     SCHEMATIC,
    "zcomp.trim_failures":           SCHEMATIC,
    "zcal.zout_ohm":                 MODEL,
    "zloop.zout_ohm":                SCHEMATIC,
    "driver.predrv_skew_ps":         SCHEMATIC,
    "ser84duty.dcd_47_ps":           SCHEMATIC,
    "ser84duty.dcd_53_ps":           SCHEMATIC,
    "channel.loss_db":               SCHEMATIC,
    "precursor.eye_agree_pct":       BOTH,
    "precursor.prbs_bits":           BOTH,
    "logic.failures":                RTL,
    "logic.cases":                   RTL,
    "reset.unknown_bits":            RTL,
    "reset.checked_bits":            RTL,
    "flow.route_violations":         LAYOUT,
    "flow.setup_slack_slow_ns":      LAYOUT,
    "flow.hold_slack_slow_ns":       LAYOUT,
    "flow.setup_slack_fast_ns":      LAYOUT,
    "flow.hold_slack_fast_ns":       LAYOUT,
    "flow.derate_pct":               LAYOUT,
}

VERDICTS = {
    "PASS":    "every check passed or had nothing to judge",
    "OPEN":    "every item that failed stands in the pending list",
    "PARTIAL": "the run left checks out",
    "FAIL":    "an item failed that the pending list does not hold",
    "ERROR":   "the configuration could not be read",
}


class RunError(Exception):
    """The run folder, its report or the configuration can't be read."""


class PlotError(Exception):
    """A plot's data is there but unreadable or disagrees with the run's figures."""


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

@dataclass
class Row:
    name:    str
    figure:  str
    low:     float | None
    high:    float | None
    unit:    str
    about:   str
    stretch: bool
    wheres:  list
    locked:  bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


def where_names(corner, at):
    """Where strings of a row at one corner, as signoff writes them."""
    if not at:
        return [corner]
    keys = list(at)
    choices = [value if isinstance(value, list) else [value] for value in at.values()]
    return [" ".join([corner] + [f"{key}={value}" for key, value in zip(keys, combination)])
            for combination in itertools.product(*choices)]


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None


def load_config(config, root=ROOT):
    """Corner names, rows in file order (included files first) and file names."""
    root = Path(root)
    top = read_toml(root / config)
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else list(includes)
    files = [(name, True) for name in includes] + [(config, False)]

    corners = []
    rows = []
    for name, included in files:
        data = top if name == config else read_toml(root / name)
        corners += [corner["name"] for corner in data.get("corner", [])]
        for spec in data.get("spec", []):
            rows.append(spec | {"_included": included})
    if not corners:
        raise RunError(f"{config} and its includes name no corner")

    result = []
    for spec in rows:
        try:
            wheres = []
            for corner in spec.get("corners", corners):
                wheres += where_names(corner, spec.get("at"))
            result.append(Row(name=spec["name"], figure=spec["figure"], low=spec.get("min"),
                              high=spec.get("max"), unit=spec.get("unit", ""),
                              about=spec.get("about", ""), stretch=bool(spec.get("stretch")),
                              wheres=wheres, locked=spec["_included"]))
        except KeyError as error:
            raise RunError(f"a [[spec]] row of {config} has no {error.args[0]}") from None
    return corners, result, [name for name, _ in files]


def columns(corners, rows):
    """Where columns: each corner, followed by its variants."""
    found = []
    for row in rows:
        for where in row.wheres:
            if where not in found:
                found.append(where)

    def order(where):
        base = where.split(" ", 1)[0]
        position = corners.index(base) if base in corners else len(corners)
        return (position, where != base, where)
    return sorted(found, key=order)


def folder_name(where):
    """Folder of a bench run at a where, as signoff names it (ss wl=2 is ss_wl_2)."""
    return re.sub(r"[ =]", "_", where)


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

@dataclass
class Report:
    verdict:  str
    version:  str
    name:     str
    items:    dict
    stretch:  dict
    notes:    list
    checks:   list
    not_run:  list
    inputs:   int
    date:     str | None = None


STRETCH = re.compile(r"^stretch row (?P<name>[\w.-]+), (?P<status>[^:]+):")


def load_report(run):
    path = Path(run) / "report.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise RunError(f"no report {path}: the folder holds no finished sign-off run") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise RunError(f"{path} is garbled: {error}") from None

    def need(condition, what):
        if not condition:
            raise RunError(f"{path} is garbled: {what}")

    need(isinstance(data, dict), "not an object")
    need(isinstance(data.get("verdict"), str), "no verdict")
    need(isinstance(data.get("checks"), dict), "no checks")
    spec = data["checks"].get("spec")
    need(isinstance(spec, dict) and isinstance(spec.get("items"), list), "no spec items")
    notes = spec.get("notes", [])
    need(isinstance(notes, list) and all(isinstance(note, str) for note in notes),
         "spec notes are not text")

    items = {}
    for item in spec["items"]:
        need(isinstance(item, dict) and isinstance(item.get("name"), str)
             and isinstance(item.get("status"), str), "a spec item without name or status")
        need(item["name"] not in items, f"spec item {item['name']} given twice")
        items[item["name"]] = item

    stretch = {}
    for note in notes:
        match = STRETCH.match(note)
        if match:
            stretch[match["name"]] = match["status"]

    # the spec notes are one a row and stay out of the checks table
    checks = []
    for name, check in data["checks"].items():
        need(isinstance(check, dict) and isinstance(check.get("status"), str),
             f"check {name} has no status")
        check_notes = check.get("notes", [])
        need(isinstance(check_notes, list), f"notes of check {name} are not a list")
        note = "" if name == "spec" else "; ".join(str(text) for text in check_notes)
        checks.append((name, check["status"], len(check.get("items", [])), note))

    not_run = data.get("not_run", [])
    need(isinstance(not_run, list), "not_run is not a list")
    return Report(verdict=data["verdict"], version=str(data.get("version", "")),
                  name=str(data.get("name", "")), items=items, stretch=stretch, notes=notes,
                  checks=checks, not_run=[str(entry) for entry in not_run],
                  inputs=len(data.get("inputs", {}) or {}), date=data.get("date"))


def load_values(run):
    """{row: {where: [values]}} and {row: unit} from spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RunError(f"no {path}: the run wrote no specification values") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"cannot read {path}: {error}") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise RunError(f"{path} is garbled: header is {reader.fieldnames}")
    values = {}
    units = {}
    for number, line in enumerate(reader, start=2):
        if None in line.values() or None in line:
            raise RunError(f"{path}:{number} is garbled")
        try:
            value = float(line["value"])
        except ValueError:
            raise RunError(f"{path}:{number}: value '{line['value']}' is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: value is not finite")
        values.setdefault(line["row"], {}).setdefault(line["where"], []).append(value)
        units[line["row"]] = line["unit"]
    return values, units


def bench_figures(path):
    """Figures of a bench's command.log: {name: [values]}; None when missing."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    try:
        return simrun.figures(text)
    except simrun.AnswerError as error:
        raise PlotError(f"{path}: {error}") from None


def load_pending(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    entries = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries.append((key, reason.strip()))
    return entries


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def margin(value, low, high):
    """Distance to the limit, positive inside it."""
    distance = wireload2x.margin(value, low, high)
    if distance is None:
        raise ValueError("a row without a limit has no margin")
    return distance


def worst(cells, low, high):
    """(margin, where) of the smallest margin over {where: [values]}; None if empty."""
    found = None
    for where, values in cells.items():
        for value in values:
            distance = margin(value, low, high)
            if found is None or distance < found[0]:
                found = (distance, where)
    return found


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def signed(value):
    return "0" if value == 0 else ("+" if value > 0 else "") + number(value)


def limit_text(low, high):
    if low is None and high is None:
        return "none"
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    return f"at most {number(high)}"


def cell_text(values):
    least, greatest = min(values), max(values)
    if least == greatest:
        return number(least)
    return f"{number(least)} to {number(greatest)}"


# ------------------------------------------------------------------------------
# Table of rows
# ------------------------------------------------------------------------------

@dataclass
class Line:
    row:      Row
    cells:    dict
    margin:   str
    status:   str
    source:   str
    measured: bool
    met:      bool = False
    pending:  bool = False


def status_of(row, report, measured):
    """Status words and (met, pending) of a row from the report."""
    if row.name in report.stretch:
        words = report.stretch[row.name]
        met = words.startswith("met")
        return ("met (stretch)" if met else f"{words} (stretch)"), met, False
    item = report.items.get(row.name)
    if item is None:
        return "not in the report", False, False
    pending = bool(item.get("pending"))
    if item["status"] == "pass":
        return "met", True, False
    if item["status"] == "fail":
        if not measured:
            return ("not measured, pending" if pending else "not measured, failed"), False, pending
        return ("open, pending" if pending else "failed"), False, pending
    return item["status"], False, pending


def build_lines(rows, report, values, units, problems):
    lines = []
    for row in rows:
        measured_cells = {where: values.get(row.name, {}).get(where, [])
                          for where in row.wheres}
        measured_cells = {where: found for where, found in measured_cells.items() if found}
        cells = {where: cell_text(measured_cells[where]) if where in measured_cells
                 else "not measured" for where in row.wheres}
        stray = set(values.get(row.name, {})) - set(row.wheres)
        if stray:
            problems.append(f"row {row.name} has values at {', '.join(sorted(stray))}, "
                            f"where the configuration does not state it")
        if row.name in units and units[row.name] != row.unit:
            problems.append(f"row {row.name} is in {units[row.name]} in the run and in "
                            f"{row.unit} in the configuration")

        measured = bool(measured_cells)
        if row.low is None and row.high is None:
            margin_text = "no limit"
        else:
            found = worst(measured_cells, row.low, row.high)
            margin_text = "not measured" if found is None else f"{signed(found[0])} at {found[1]}"
        if measured and len(measured_cells) < len(row.wheres):
            missing = [where for where in row.wheres if where not in measured_cells]
            problems.append(f"row {row.name} has no value at {', '.join(missing)}")

        status, met, pending = status_of(row, report, measured)
        if status == "not in the report":
            problems.append(f"row {row.name} of the configuration is not in the report")
        source = SOURCES.get(row.figure)
        if source is None:
            problems.append(f"row {row.name}: the source of figure {row.figure} is not known "
                            f"to {GENERATOR}")
            source = "unknown"
        lines.append(Line(row=row, cells=cells, margin=margin_text, status=status,
                          source=source, measured=measured, met=met, pending=pending))
    return lines


def unknown_rows(rows, report, values):
    """Rows of the run that the configuration does not hold."""
    known = {row.name for row in rows}
    found = set(report.items) | set(report.stretch) | set(values)
    return sorted(found - known)


def markdown_table(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |"
              for row in body]
    return "\n".join(lines)


def rows_table(lines, wheres):
    header = ["Row", "Limit", "Unit"] + wheres + ["Margin", "Bench", "Source", "Status"]
    body = []
    for line in lines:
        row = line.row
        body.append([f"`{row.name}` {row.about}".strip(), limit_text(row.low, row.high), row.unit]
                    + [line.cells.get(where, "") for where in wheres]
                    + [line.margin, row.bench, line.source, line.status])
    return markdown_table(header, body)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

UI = 62.5e-12
MASK_UI = 0.40
MASK_V = 40e-3
EYE_TOLERANCE_MV = 0.05
BOUNCE_TOLERANCE_MV = 0.01


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path, run_label):
    """PNG on a palette of 64 colours, which keeps a plot to a few tens of kB."""
    import io

    from PIL import Image, PngImagePlugin

    buffer = io.BytesIO()
    figure.tight_layout()
    figure.savefig(buffer, format="png", dpi=90)
    pyplot().close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", f"Generated by {GENERATOR} from the sign-off run in {run_label}")
    image.save(path, optimize=True, pnginfo=info)


def single(figures, name, path):
    found = figures.get(name)
    if not found or len(found) != 1:
        raise PlotError(f"{path} prints {name} {len(found or [])} times, not once")
    return found[0]


def transistor_eye(folder):
    """Far-end samples of the compared bits on transistors, as the lane bench cuts them.

    Returns (t, v, start, height in V, centre in UI, index of the first compared bit).
    """
    import lane
    import txmeas

    folder = Path(folder)
    try:
        t, (vp, vn) = txmeas.read_wrdata(folder / "far.txt", 2)
        sent = np.array([int(bit) for bit in (folder / "stimulus.txt").read_text().strip()],
                        dtype=np.uint8)
    except (txmeas.MeasureError, ValueError, OSError) as error:
        raise PlotError(f"{folder}: {error}") from None
    # the cut of the lane bench's analyse_lane, which the callers check against its figures
    v = vp - vn
    settled = t > lane.DATA_START + 3e-9
    found = [crossing for crossing, _ in txmeas.crossings(t[settled], v[settled], 0.0)]
    if len(found) < 20:
        raise PlotError(f"{folder}/far.txt shows {len(found)} crossings")
    phase = np.angle(np.mean(np.exp(2j * np.pi * np.array(found) / UI))) / (2 * np.pi)
    first_centre = (np.floor(lane.DATA_START / UI) + phase % 1.0 + 0.5) * UI
    count = int((t[-1] - first_centre - UI) / UI)
    try:
        received = txmeas.slice_bits(t, v, first_centre, UI, count)
        _, first, offset, compared = lane.compare_stream(sent, received)
        start = first_centre - UI / 2 + (first - offset) * UI
        height, centre = txmeas.eye_height(t, v, start, UI, sent[first:first + compared])
    except (lane.BenchError, txmeas.MeasureError) as error:
        raise PlotError(f"{folder}: {error}") from None
    return t, v, start, height, centre, first


def model_eye(folder, taps):
    import model
    import txmeas

    name = "pre{}_post{}_swing{}".format(*taps)
    try:
        blocks = model.read_blocks(str(Path(folder) / "eye_final.txt"))
        if name not in blocks:
            raise PlotError(f"{folder}/eye_final.txt has no block {name}")
        t, v = blocks[name]
        eye = model.far_eye(t, v)
    except (model.ModelError, txmeas.MeasureError) as error:
        raise PlotError(str(error)) from None
    return t, v, eye["start_s"], eye["height_v"], eye["centre_ui"]


def check_close(what, computed, printed, tolerance):
    if abs(computed - printed) > tolerance:
        raise PlotError(f"{what} comes out at {computed:.4g} here and at {printed:.4g} in the run")


def fold(axes, t, v, start, bits, colour):
    keep = (t >= start) & (t <= start + bits * UI)
    t, v = t[keep], v[keep]
    phase = ((t - start) / UI) % 2.0
    traces = np.floor((t - start) / (2 * UI))
    for trace in np.unique(traces):
        chosen = traces == trace
        axes.plot(phase[chosen], 1e3 * v[chosen], color=colour, linewidth=0.4, alpha=0.5)


def mask(axes, centre):
    for offset in (0.0, 1.0):
        left = centre + offset - MASK_UI / 2
        axes.add_patch(pyplot().Rectangle((left, -MASK_V / 2 * 1e3), MASK_UI, MASK_V * 1e3,
                                          fill=False, edgecolor="C3", linewidth=1.0))


def plot_eyes(run, corner, path, run_label):
    """Far-end eyes on transistors and on the model at one corner; returns the caption."""
    import lane

    folder = Path(run) / "spec" / "lane" / folder_name(corner)
    printed = bench_figures(folder / "command.log")
    if printed is None:
        raise FileNotFoundError(f"{folder}/command.log")
    for name in ("far.txt", "stimulus.txt", "model/eye_final.txt"):
        if not (folder / name).is_file():
            raise FileNotFoundError(f"{folder}/{name}")
    taps = tuple(int(single(printed, name, folder / "command.log"))
                 for name in ("pre", "post", "swing"))
    t, v, start, height, centre, _ = transistor_eye(folder)
    check_close("the transistor far eye (mV)", height * 1e3,
                single(printed, "far_eye_mv", folder / "command.log"), EYE_TOLERANCE_MV)
    t_model, v_model, start_model, height_model, centre_model = model_eye(folder / "model", taps)
    check_close("the model's far eye (mV)", height_model * 1e3,
                single(printed, "model_far_eye_mv", folder / "command.log"), EYE_TOLERANCE_MV)

    plt = pyplot()
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    bits = lane.COMPARED
    fold(panels[0], t, v, start, bits, "C0")
    mask(panels[0], centre)
    panels[0].set_title(f"Schematic, {bits} bits, eye {height * 1e3:.1f} mV", fontsize=9)
    fold(panels[1], t_model, v_model, start_model, bits, "C1")
    mask(panels[1], centre_model)
    panels[1].set_title(f"Model, {bits} bits, eye {height_model * 1e3:.1f} mV", fontsize=9)
    panels[0].set_ylabel("Far-end differential voltage (mV)")
    for axes in panels:
        axes.set_xlabel("Time (UI)")
        axes.set_xlim(0, 2)
        axes.grid(True, linewidth=0.5, alpha=0.5)
    figure.suptitle(f"Far-end eye at {corner}, pre {taps[0]} post {taps[1]} swing {taps[2]}, "
                    f"lane bench", fontsize=9)
    save(figure, path, run_label)
    return (f"Far-end eyes of the lane bench at {corner} with the taps of the model's search "
            f"(pre {taps[0]}, post {taps[1]}, swing {taps[2]}), folded over 2 UI. The left panel "
            f"is the transistor lane on the schematic, whose {bits} compared PRBS7 bits give "
            f"{height * 1e3:.1f} mV over 0.40 UI, and the right panel is the model's final run, "
            f"{height_model * 1e3:.1f} mV over its {bits} bits. The red boxes are the limit of "
            f"{MASK_V * 1e3:.0f} mV over {MASK_UI:.2f} UI at the centre of each eye.")


def plot_bounce(run, wheres, path, run_label):
    """Supply across the IP rails over the compared bits at every corner of the lane bench."""
    import lane
    import txmeas

    found = []
    missing = []
    for where in wheres:
        folder = Path(run) / "spec" / "lane" / folder_name(where)
        printed = bench_figures(folder / "command.log")
        if printed is None or not all((folder / name).is_file()
                                      for name in ("supply.txt", "far.txt", "stimulus.txt")):
            missing.append(where)
            continue
        _, _, start, _, _, first = transistor_eye(folder)
        try:
            t, (_, v_vdd, v_vss, _) = txmeas.read_wrdata(folder / "supply.txt",
                                                         len(lane.SUPPLY_PROBES))
        except txmeas.MeasureError as error:
            raise PlotError(str(error)) from None
        t0 = lane.DATA_START + first * UI
        t1 = start + lane.COMPARED * UI
        across, _, _ = txmeas.supply_bounce(t, v_vdd, v_vss, t0, t1)
        check_close(f"the supply bounce at {where} (mV)", across * 1e3,
                    single(printed, "supply_bounce_mv", folder / "command.log"),
                    BOUNCE_TOLERANCE_MV)
        keep = (t >= t0) & (t <= t1)
        rail = v_vdd[keep] - v_vss[keep]
        found.append((where, (t[keep] - t0) * 1e9, (rail - rail.mean()) * 1e3, across * 1e3))
    if not found:
        raise FileNotFoundError(f"{Path(run) / 'spec' / 'lane'}/CORNER/supply.txt")
    drawn = [where for where, _, _, _ in found]

    plt = pyplot()
    figure, panels = plt.subplots(len(found), 1, figsize=(6, 1.2 + 1.1 * len(found)),
                                  sharex=True, sharey=True, squeeze=False)
    for index, (where, time_ns, deviation_mv, across_mv) in enumerate(found):
        axes = panels[index, 0]
        axes.plot(time_ns, deviation_mv, linewidth=0.6, color=f"C{index}")
        axes.text(0.01, 0.08, f"{where}, {across_mv:.2f} mV peak to peak", fontsize=7,
                  transform=axes.transAxes)
        axes.grid(True, linewidth=0.5, alpha=0.5)
    panels[0, 0].set_title("VDD - VSS at the IP less its mean (mV), lane bench, schematic",
                           fontsize=9)
    panels[-1, 0].set_xlabel("Time from the first compared bit (ns)")
    save(figure, path, run_label)
    caption = (f"Supply across the IP's inner rails, behind the package and decap network, from "
               f"the launch of the first compared bit to the end of the last, at "
               f"{', '.join(drawn)} (lane bench, schematic). Each trace is drawn about its own "
               f"mean and labelled with the bench's peak-to-peak figure.")
    if missing:
        caption += (f" The run holds no lane output at {', '.join(missing)}, so those corners "
                    f"are not drawn.")
    return caption


def read_trace(path):
    """Calibration trace: array of (time_ns, zsel, trim, pu, pd, input_mv, cmp)."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 7:
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path}:{number}: expected 'time_ns zsel trim zcode_pu zcode_pd "
                            f"input_mv cmp'") from None
    if not rows:
        raise PlotError(f"{path} holds no decisions")
    return np.array(rows)


def trace_codes(trace):
    """(trim, zcode_pu, zcode_pd) that the trace ends the calibration with."""
    pull_up = trace[trace[:, 1] == 0]
    pull_down = trace[trace[:, 1] == 1]
    if not len(pull_up) or not len(pull_down):
        raise PlotError("the trace holds no pull-up or no pull-down decision")
    return int(pull_up[-1, 2]), int(pull_up[-1, 3]), int(pull_down[-1, 4])


def plot_calibration(run, corner, path, run_label):
    folder = Path(run) / "spec" / "lane" / folder_name(corner)
    trace_path = folder / "model" / "calibration_trace.txt"
    if not trace_path.is_file():
        raise FileNotFoundError(str(trace_path))
    trace = read_trace(trace_path)
    printed = bench_figures(folder / "command.log")
    if printed is None:
        raise FileNotFoundError(f"{folder}/command.log")
    codes = trace_codes(trace)

    # the lane bench prints the impedance codes it ran with, not the trim
    expected = tuple(int(single(printed, name, folder / "command.log"))
                     for name in ("zcode_pu", "zcode_pd"))
    if codes[1:] != expected:
        raise PlotError(f"the trace ends with codes {codes[1:]} and the run printed {expected}")

    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    time_us = trace[:, 0] * 1e-3
    upper.step(time_us, trace[:, 2], where="post", label="trim")
    upper.step(time_us, trace[:, 3], where="post", label="zcode_pu")
    upper.step(time_us, trace[:, 4], where="post", label="zcode_pd")
    upper.set_ylabel("Code")
    upper.set_ylim(-2, 66)
    upper.legend(fontsize=7, loc="upper left")
    upper.set_title(f"Calibration on the model at {corner}, lane bench, "
                    f"{len(trace)} decisions", fontsize=9)
    ones = trace[:, 6] > 0.5
    lower.plot(time_us[ones], trace[ones, 5], "^", markersize=3, label="answer 1")
    lower.plot(time_us[~ones], trace[~ones, 5], "v", markersize=3, label="answer 0")
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.set_ylabel("Comparator input (mV)")
    lower.set_xlabel("Time (us)")
    lower.legend(fontsize=7, loc="upper right")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.5, alpha=0.5)
    save(figure, path, run_label)
    return (f"Every comparator decision of the logic's calibration on the model at {corner}, "
            f"from the lane bench's model step: the offset trim against vref, then the "
            f"pull-up code against Rref and the pull-down code against the pull-up replica. "
            f"It ends at trim {codes[0]}, pull-up {codes[1]} and pull-down {codes[2]}, the "
            f"codes that the transistor lane ran with.")


def plot_search(run, corner, path, run_label):
    import model

    folder = Path(run) / "spec" / "lane" / folder_name(corner)
    search = folder / "model" / "eye_search.txt"
    printed = bench_figures(folder / "command.log")
    if printed is None or not search.is_file():
        raise FileNotFoundError(str(search))
    try:
        chosen, eyes = model.choose_taps(model.read_blocks(str(search)))
    except model.ModelError as error:
        raise PlotError(str(error)) from None
    expected = tuple(int(single(printed, name, folder / "command.log"))
                     for name in ("pre", "post", "swing"))
    if chosen != expected:
        raise PlotError(f"the search picks {chosen} here and {expected} in the run")

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for pre in sorted({setting[0] for setting in eyes}):
        posts = sorted(setting[1] for setting in eyes if setting[0] == pre)
        heights = [eyes[(pre, post, 0)] * 1e3 for post in posts]
        heights = [height if math.isfinite(height) else np.nan for height in heights]
        axes.plot(posts, heights, marker=".", markersize=3, linewidth=0.8, label=f"pre {pre}")
    axes.plot([chosen[1]], [eyes[chosen] * 1e3], "o", markersize=8, fillstyle="none",
              color="black", label="chosen")
    axes.axhline(MASK_V * 1e3, color="C3", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Post-cursor (half-units)")
    axes.set_ylabel("Far-end eye over 0.40 UI (mV)")
    axes.set_title(f"FIR search on the model at {corner}, lane bench, {len(eyes)} settings",
                   fontsize=9)
    axes.grid(True, linewidth=0.5, alpha=0.5)
    axes.legend(fontsize=7, ncol=3)
    save(figure, path, run_label)
    return (f"The model's far-end eye at each of the {len(eyes)} settings of the FIR search at "
            f"{corner} (swing 0, 127 bits a setting), from the lane bench's model step. The "
            f"search keeps the largest eye, pre {chosen[0]} and post {chosen[1]} at "
            f"{eyes[chosen] * 1e3:.1f} mV, and the dashed line is the 40 mV limit.")


# What a run needs for a plot that older runs lack
NEEDS = {
    "calibration_trace.png": "The model's final run writes the trace (`+cal_trace` of the lane "
                             "testbench, passed by `benches/model.py`), so a sign-off run made "
                             "with that testbench is needed.",
}

# Plots drawn elsewhere, by file name under doc/, with the target that draws them
REFERENCED = {
    "channel_loss.png": ("Channel loss", "`benches/channel.py --plot` (schematic of the channel "
                         "ladder)"),
    "bathtub.png":      ("Bathtub", "`make margin-scan` (model estimate)"),
    "margin_map.png":   ("Margin map", "`make margin-scan` (model)"),
    "layout.png":       ("Layout of the logic", "`make layout-png` from the GDS of the routed "
                         "tx_logic that `make flow` left, the flow run of the design notes, "
                         "section 21 (layout)"),
}


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def plain_path(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def estimate_table(run, wheres, problems):
    """Jitter, noise and estimates of the model bench at each where; None if no run."""
    names = [("dj_dcd_ps", "Duty-cycle distortion (ps, dual-Dirac)"),
             ("dj_skew_ps", "Window skew (ps, dual-Dirac)"),
             ("stat_rj_ps", "Random jitter (ps rms, assumed)"),
             ("stat_noise_mv", "Receiver-referred noise (mV rms, assumed)"),
             ("stat_eye_height_1e12_mv", "Eye height at 1e-12 (mV)"),
             ("stat_eye_height_1e15_mv", "Eye height at 1e-15 (mV)"),
             ("stat_eye_width_1e12_ui", "Eye width at 1e-12 (UI)"),
             ("ber_log10", "BER estimate at the eye centre (log10)")]
    found = {}
    for where in wheres:
        try:
            printed = bench_figures(Path(run) / "spec" / "model" / folder_name(where)
                                    / "command.log")
        except PlotError as error:
            problems.append(str(error))
            continue
        if printed is not None:
            found[where] = printed
    if not found:
        return None
    body = []
    for name, label in names:
        line = [label]
        for where in found:
            values = found[where].get(name)
            line.append(cell_text(values) if values else "not printed")
        body.append(line)
    return markdown_table(["Figure"] + list(found), body)


def bit_counts(lines):
    """Least bits a run compared, by figure, over the rows that count them."""
    counts = {}
    for line in lines:
        if line.row.figure in ("lane.prbs_bits", "loopback.prbs_bits", "lbstart.start_bits",
                               "precursor.prbs_bits") and line.measured:
            values = [float(text.split(" to ")[0]) for text in line.cells.values()
                      if text != "not measured"]
            counts[line.row.figure] = min(values + [counts.get(line.row.figure, math.inf)])
    return counts


def render(context):
    report = context["report"]
    lines = context["lines"]
    wheres = context["wheres"]
    run_label = context["run_label"]
    out = []

    def section(text):
        out.extend(["", text, ""])

    out.append(f"<!-- Generated by {GENERATOR} (make datasheet) from the sign-off run in "
               f"{run_label}. Edit the generator, not this file. -->")
    out.append("")
    out.append("# kurbel-tx datasheet")
    out.append("")
    out.append("kurbel-tx is a 16 Gb/s NRZ transmitter slice on the ASAP7 predictive FinFET kit "
               "at 0.7 V ±5% from -40 to 125 °C. It takes a 32-bit word at 500 MHz and drives a "
               "differential pad pair through a source-series-terminated (SST) driver with a "
               "three-tap FIR, with quarter-rate clocking from four 4 GHz phases. The slice "
               "calibrates its own output impedance and carries a near-end serial loopback. "
               "Every figure of sections 1 to 3 comes from one sign-off run, and each row says "
               "whether the model, the schematic or the layout made it.")
    if any("no layout extracted" in note for note in report.notes):
        out.append("")
        out.append("The report notes that every transistor block was simulated from its SPICE "
                   "netlist, with no layout extracted.")

    # run
    section("## 1 Sign-off run")
    met = sum(line.met for line in lines)
    stretch_met = sum(line.met and line.row.stretch for line in lines)
    stretch_rows = sum(line.row.stretch for line in lines)
    pending = sum(line.pending for line in lines)
    unmeasured = sum(not line.measured for line in lines)
    verdict = report.verdict
    config_files = context["config_files"]
    config_text = f"`{config_files[-1]}`"
    if len(config_files) > 1:
        config_text += ", which includes " + ", ".join(f"`{name}`" for name in config_files[:-1])
    out.append("The run that every figure comes from is described in the table below.")
    out.append("")
    out.append(markdown_table(["Item", "Value"], [
        ["Run folder", f"`{run_label}`"],
        ["Run", context["note"] or "not described when the datasheet was written"],
        ["Configuration", config_text],
        ["Report", f"`report.json` of signoff {report.version}, design {report.name}, "
                   f"with the hashes of {report.inputs} input files"],
        ["Date", report.date or "not recorded in the report"],
        ["Verdict", f"SIGNOFF {verdict}"],
        ["Rows met", f"{met} of {len(lines)}"],
        ["Stretch rows met, which gate nothing", f"{stretch_met} of {stretch_rows}"],
        ["Rows open on the pending list", str(pending)],
        ["Rows not measured", str(unmeasured)],
        ["Checks not run", ", ".join(report.not_run) or "none"],
    ]))
    out.append("")
    meaning = VERDICTS.get(verdict, "a verdict that this generator does not know")
    out.append(f"The verdict SIGNOFF {verdict} means that {meaning}. Only SIGNOFF PASS as the "
               f"last line of `signoff run` is signed off.")
    out.append("")
    out.append("The checks of the report are listed below.")
    out.append("")
    out.append(markdown_table(["Check", "Status", "Items", "Note"],
                              [[name, status, items, note or ""]
                               for name, status, items, note in report.checks]))

    # specification
    section("## 2 Specification")
    out.append("Each row gives its value at every corner where it is stated, its margin to the "
               "limit at the worst corner, the bench that measured it and the source of the "
               "figure. A margin is positive where the limit is met and is given in the row's "
               "unit. A cell reads \"not measured\" where the row is stated but the run printed "
               "no figure, and is empty where the row is not stated. Where a bench printed "
               "several values at one corner, the cell gives their range. Each bench kept its "
               "files in `spec/BENCH/CORNER` of the run folder.")
    if any("wl=2" in where for where in wheres):
        out.append("")
        out.append("A column whose corner carries wl=2 holds the runs at that corner with the "
                   "wire load of every local net doubled.")
    out.append("")
    out.append("The sources are listed below.")
    out.append("")
    out.append(markdown_table(["Source", "Meaning"], [list(pair) for pair in SOURCE_MEANING]))

    section("### 2.1 Locked rows")
    locked = [line for line in lines if line.row.locked]
    out.append("The rows of the locked specification are listed below.")
    out.append("")
    out.append(rows_table(locked, wheres))

    section("### 2.2 Own rows")
    own = [line for line in lines if not line.row.locked]
    out.append("The project's own rows are listed below.")
    out.append("")
    out.append(rows_table(own, wheres) if own else "The configuration holds no own rows.")

    section("### 2.3 Bits compared on transistors")
    counts = bit_counts(lines)
    labels = {"lane.prbs_bits": "a far-end lane", "loopback.prbs_bits": "a near-end loopback",
              "lbstart.start_bits": "each loopback start",
              "precursor.prbs_bits": "each eye of the pre-cursor comparison"}
    if counts:
        listed = [f"{int(counts[figure])} PRBS7 bits in {labels[figure]}"
                  for figure in labels if figure in counts]
        if len(listed) > 1:
            listed = ", ".join(listed[:-1]) + " and " + listed[-1]
        else:
            listed = listed[0]
        out.append(f"At every corner where they ran, the transistor runs compared at least "
                   f"{listed}. A run of so few bits shows the path working and proves no low "
                   f"error rate.")
    else:
        out.append("The run printed no count of compared bits.")

    section("### 2.4 Error-rate estimates")
    out.append("The error-rate rows come from a statistical eye of the model's pulse response. "
               "It takes the duty-cycle distortion and the window skew, measured on transistors "
               "at the corner by the model bench's jitter deck, as dual-Dirac terms, and adds "
               "random jitter and receiver-referred noise that are assumed. Every rate here is "
               "an estimate that holds only for this jitter and noise.")
    table = estimate_table(context["run"], wheres, context["problems"])
    out.append("")
    if table is None:
        out.append("The run holds no model bench output (`spec/model/CORNER/command.log`), so "
                   "the jitter and noise behind the estimates can't be listed.")
    else:
        out.append("The terms and the estimates that the model bench printed are listed below.")
        out.append("")
        out.append(table)

    if context["unknown"] or context["problems"]:
        section("### 2.5 Rows the datasheet could not place")
        out.append("The generator met the problems below, so it exits with an error.")
        out.append("")
        for name in context["unknown"]:
            out.append(f"- Row {name} is in the run but not in the configuration.")
        for problem in context["problems"]:
            out.append(f"- {problem[0].upper()}{problem[1:]}.")

    # pending
    section("## 3 Pending items")
    out.append("The items below stand in `signoff/pending`. A key with colons names a row or "
               "check of the run, and a key without one a part that is not built yet.")
    out.append("")
    out.append(markdown_table(["Key", "Reason"], context["pending"]))

    # plots
    section("## 4 Plots")
    out.append("The plots below are drawn by the generator from the files of the run, except "
               "where a section names another source.")
    for number_, (title, caption, image) in enumerate(context["plots"], start=1):
        section(f"### 4.{number_} {title}")
        out.append(caption)
        if image:
            out.append("")
            out.append(f"![{title}]({image})")
    out.append("")
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def draw_plots(run, lane_wheres, corner, folder, run_label, problems):
    """(title, caption, image) of every plot, in the order of the datasheet."""
    drawn = {
        "far_eye.png":           ("Far-end eyes", plot_eyes, (run, corner)),
        "calibration_trace.png": ("Calibration trace", plot_calibration, (run, corner)),
        "fir_search.png":        ("FIR search", plot_search, (run, corner)),
        "supply_bounce.png":     ("Supply bounce", plot_bounce, (run, lane_wheres)),
    }
    lane = f"spec/lane/{folder_name(corner)}"
    sources = {
        "far_eye.png":           f"far-end waveforms in `{lane}` (command.log, far.txt, "
                                 f"stimulus.txt, model/eye_final.txt)",
        "calibration_trace.png": f"calibration trace `{lane}/model/calibration_trace.txt`",
        "fir_search.png":        f"search blocks `{lane}/model/eye_search.txt`",
        "supply_bounce.png":     "lane run with `supply.txt`, `far.txt` and `stimulus.txt` at "
                                 "any corner",
    }
    order = ["channel_loss.png", "far_eye.png", "bathtub.png", "margin_map.png",
             "calibration_trace.png", "fir_search.png", "supply_bounce.png", "layout.png"]
    plots = []
    for name in order:
        path = Path(folder) / name
        if name in REFERENCED:
            title, maker = REFERENCED[name]
            if path.is_file():
                plots.append((title, f"`doc/{name}` is drawn by {maker}, not from this run.",
                              name))
            else:
                plots.append((title, f"`doc/{name}` is missing, so this section has no plot. "
                              f"It is drawn by {maker}.", None))
            continue
        title, function, arguments = drawn[name]
        try:
            caption = function(*arguments, path, run_label)
            plots.append((title, caption, name))
        except FileNotFoundError as error:
            if path.exists():
                path.unlink()
            plots.append((title, f"The run holds no {sources[name]}, so this section has no "
                          f"plot. {NEEDS.get(name, '')}".rstrip(), None))
            print(f"datasheet: {title.lower()} not drawn, the run has no "
                  f"{error.args[0] if error.args else name}", file=sys.stderr)
        except PlotError as error:
            if path.exists():
                path.unlink()
            problems.append(f"{title.lower()} not drawn: {error}")
            plots.append((title, f"The plot could not be drawn: {error}.", None))
    return plots


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off run.")
    parser.add_argument("--run", default=RUN, help=f"sign-off run folder (default {RUN})")
    parser.add_argument("--config", default=CONFIG, help=f"configuration (default {CONFIG})")
    parser.add_argument("--pending", default=PENDING, help=f"pending list (default {PENDING})")
    parser.add_argument("--out", default=OUTPUT,
                        help=f"datasheet, with its plots beside it (default {OUTPUT})")
    parser.add_argument("--note", default="", help="how the run was made, for its table")
    parser.add_argument("--corner", default=CORNER,
                        help=f"corner of the eye, calibration and search plots (default {CORNER})")
    parser.add_argument("--no-plots", action="store_true", help="write the tables only")
    args = parser.parse_args(argv)
    started = time.process_time()

    root = ROOT
    run = Path(args.run) if Path(args.run).is_absolute() else root / args.run
    out = Path(args.out) if Path(args.out).is_absolute() else root / args.out
    try:
        report = load_report(run)
        values, units = load_values(run)
        corners, rows, config_files = load_config(args.config, root)
        pending = load_pending(root / args.pending)
    except RunError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2

    problems = []
    lines = build_lines(rows, report, values, units, problems)
    wheres = columns(corners, rows)
    unknown = unknown_rows(rows, report, values)
    run_label = args.run
    if args.corner not in wheres:
        print(f"datasheet: corner {args.corner} is none of {', '.join(wheres)}", file=sys.stderr)
        return 2

    out.parent.mkdir(parents=True, exist_ok=True)
    if args.no_plots:
        plots = []
    else:
        lane_wheres = [where for where in wheres
                       if any(row.bench == "lane" and where in row.wheres for row in rows)]
        plots = draw_plots(run, lane_wheres, args.corner, out.parent, run_label, problems)
    context = {"report": report, "lines": lines, "wheres": wheres, "run": run,
               "run_label": run_label, "note": args.note, "config_files": config_files,
               "pending": pending, "unknown": unknown, "problems": problems, "plots": plots}
    out.write_text(render(context))

    for name in unknown:
        print(f"datasheet: row {name} is in the run but not in the configuration", file=sys.stderr)
    for problem in problems:
        print(f"datasheet: {problem}", file=sys.stderr)
    print(f"datasheet: wrote {plain_path(out)}, {len(lines)} rows, "
          f"{time.process_time() - started:.1f} CPU s")
    return 1 if unknown or problems else 0


if __name__ == "__main__":
    sys.exit(main())

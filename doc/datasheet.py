#!/usr/bin/env python3
"""Huacol datasheet and README results."""

import argparse
import csv
import math
import importlib.util
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
DRAWN = {"comparator", "trim"}
README_START = "<!-- results: written by doc/datasheet.py -->"
README_END = "<!-- end of results -->"

spec = importlib.util.spec_from_file_location("record", ROOT / "benches" / "record.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)


class DatasheetError(Exception):
    pass


def load_rows(config):
    """Rows of a configuration and its included limits, in file order, with their bench."""
    data = tomllib.loads((ROOT / config).read_text())
    included = tomllib.loads((ROOT / data["include"]).read_text()) if "include" in data else {}
    benches = {bench["name"]: bench for bench in data.get("bench", []) + included.get("bench", [])}
    rows = []
    for row in included.get("spec", []) + data.get("spec", []):
        row = dict(row)
        row["own"] = row in data.get("spec", [])
        bench = benches.get(row["figure"].split(".")[0], {})
        row["cells"] = set(bench.get("cell", [])) if isinstance(bench.get("cell"), list) else set()
        rows.append(row)
    return rows


def pending_keys():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            try:
                value = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}: unreadable line {entry}") from None
            values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"]))
    return values


def margin(row, value):
    """Distance from the nearer limit, negative when the limit is broken."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f"at least {row['min']:g} {unit}"
    return f"at most {row['max']:g} {unit}"


def source_of(row):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model against extracted"
    if bench.startswith("logic"):
        return "logic"
    return "extracted core"


def row_table(config, folder, pending, prefix):
    """(rst rows, markdown rows) of every row of one configuration."""
    values = read_values(folder)
    rst, markdown = [], []
    for row in load_rows(config):
        name = row["name"]
        label = name + (" (own)" if row["own"] else "") + (" (stretch)" if row.get("stretch") else "")
        found = values.get(name)
        if not found:
            raise DatasheetError(f"row {name} has no value in {folder}/spec/values.csv")
        where, value, unit = min(found, key=lambda item: margin(row, item[1]))
        met = all(margin(row, item[1]) >= 0 for item in found)
        if met:
            status = "met"
        elif row.get("stretch"):
            status = "missed, gates nothing"
        elif f"{prefix}:spec:{name}" in pending:
            status = "missed, pending"
        else:
            status = "missed"
        cells = [label, limit_text(row), f"{value:.4g} {unit}", where, source_of(row), status]
        rst.append(cells)
        markdown.append(cells)
    return rst, markdown


def bench_runs(folder, bench):
    """(where, figures) of every run of one bench, from its deck, post-script and command logs."""
    found = []
    for run in sorted((folder / "spec" / bench).glob("*/")):
        figures = {}
        for name in ("run.log", "post.log", "command.log"):
            path = run / name
            if path.is_file():
                figures.update({key: float(value) for key, value in record.FIGURE.findall(path.read_text(errors="replace"))})
        found.append((run.name, figures))
    return found


def nominal(runs, corner):
    """The figures of a corner's run without mismatch or sweep."""
    for where, figures in runs:
        if where == corner:
            return figures
    raise DatasheetError(f"no run at {corner} without samples")


def corner_of(where):
    for corner in CORNERS:
        if where.startswith(corner):
            return corner
    raise DatasheetError(f"run folder {where} names no known corner")


# Plots

def save(figure, name, out):
    figure.tight_layout()
    path = out / name
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"datasheet: wrote {path}", flush=True)


def plot_timing(out):
    """Row timing, drawn from the timing table."""
    edges = {
        "RS": [(0, 1)],
        "RST_N": [(0, 0), (40, 1)],
        "SHR": [(0, 1), (84, 0)],
        "SHS": [(0, 1), (124, 0)],
        "AZ": [(0, 1), (80, 0)],
        "TX": [(0, 0), (88, 1), (96, 0)],
        "CLK": [(0, 0), (125, None), (256, 0)],
    }
    figure, axis = plt.subplots(figsize=(7, 3.2))
    for index, (name, points) in enumerate(edges.items()):
        base = -1.5 * index
        for (start, level), (stop, _) in zip(points, points[1:] + [(256, None)]):
            if level is None:
                axis.fill_between([start, stop], base, base + 1, color="0.75", step="pre")
            else:
                axis.plot([start, stop], [base + level] * 2, color="k", linewidth=1)
        for (time, level), (previous, _) in zip(points[1:], points[:-1]):
            axis.plot([time, time], [base, base + 1], color="k", linewidth=1)
        axis.text(-4, base + 0.3, name, ha="right", fontsize=8)
    base = -1.5 * len(edges)
    axis.plot([0, 128], [base + 1] * 2, color="k", linewidth=1)
    axis.step([128 + step for step in range(129)], [base + 1 - step / 128 for step in range(129)],
              where="post", color="k", linewidth=1)
    axis.text(-4, base + 0.3, "RAMPP", ha="right", fontsize=8)
    axis.axvspan(128, 256, color="0.9", zorder=0)
    axis.text(192, 1.3, "ramp, 128 steps", ha="center", fontsize=8)
    axis.set_xlim(-30, 258)
    axis.set_ylim(base - 0.5, 2.2)
    axis.set_yticks([])
    axis.set_xlabel("clock cycle (10 ns)")
    save(figure, "timing.png", out)


def read_records(records):
    """The model records' rows, by record kind."""
    if not records.is_file():
        raise DatasheetError(f"{records} is missing")
    kinds = {}
    with records.open() as handle:
        for row in csv.DictReader(handle):
            kinds.setdefault(row.get("record"), []).append(row)
    for kind in ("transition", "noise", "offset"):
        if not kinds.get(kind):
            raise DatasheetError(f"{records} holds no {kind} rows")
    return kinds


def plot_transfer(kinds, out):
    # The first transition has no DNL, since no code width ends there
    try:
        rows = kinds["transition"]
        codes = [int(row["code"]) for row in rows]
        inl = [float(row["inl_lsb"]) for row in rows]
        widths = [(int(row["code"]), float(row["dnl_lsb"])) for row in rows if row["dnl_lsb"] != ""]
        dnl = [value for _, value in widths]
    except (KeyError, ValueError):
        raise DatasheetError("the transition rows lack code, dnl_lsb or inl_lsb") from None
    if len(widths) < len(rows) - 1:
        raise DatasheetError("more than one transition row has no DNL")
    figure, axis = plt.subplots(figsize=(6, 2.8))
    axis.plot([code for code, _ in widths], dnl, label="DNL", linewidth=1)
    axis.plot(codes, inl, label="INL", linewidth=1)
    axis.set_xlabel("code")
    axis.set_ylabel("LSB")
    axis.legend(fontsize=8)
    axis.set_title("Nonlinearity, model at tt", fontsize=9)
    save(figure, "transfer.png", out)
    return max(abs(value) for value in dnl), max(abs(value) for value in inl)


def model_text(kinds, out):
    worst_dnl, worst_inl = plot_transfer(kinds, out)
    try:
        codes = [int(row["code"]) for row in kinds["noise"]]
        residuals = [float(row["offset_after_trim_mv"]) for row in kinds["offset"]]
    except (KeyError, ValueError):
        raise DatasheetError("the noise or offset rows are not numbers") from None
    mean = sum(codes) / len(codes)
    sigma = math.sqrt(sum((code - mean) ** 2 for code in codes) / (len(codes) - 1))
    outside = sum(abs(value) > 1.0 for value in residuals)
    rows = [["Largest DNL over 127 transitions", f"{worst_dnl:.3g} LSB"],
            ["Largest INL", f"{worst_inl:.3g} LSB"],
            [f"Codes of {len(codes)} noisy conversions at mid scale", f"mean {mean:.2f}, sigma {sigma:.3f}, "
             f"{min(codes)} to {max(codes)}"],
            [f"Offset after trim over {len(residuals)} offset draws",
             f"worst {max(abs(value) for value in residuals):.3g} mV, {outside} beyond 1 mV"]]
    return record.table(["Model record", "Figure"], rows)


def plot_offset(folder, out):
    pairs = [figures["offset_mv"] for where, figures in bench_runs(folder, "pairs")
             if "pair_5" in where and "sample" in where and "offset_mv" in figures]
    trimmed = {corner: [] for corner in CORNERS}
    for where, figures in bench_runs(folder, "offset"):
        if "sample" in where and "offset_mv" in figures:
            trimmed[corner_of(where)].append(figures["offset_mv"])
    if not pairs or not all(trimmed.values()):
        raise DatasheetError("offsets before or after trim are missing from the run")
    figure, (before, after) = plt.subplots(1, 2, figsize=(7, 2.8))
    before.plot(range(1, len(pairs) + 1), pairs, "o", markersize=4)
    before.set_xlabel("sample")
    before.set_ylabel("offset (mV)")
    before.set_title("Before trim, tt", fontsize=9)
    for corner, values in trimmed.items():
        after.plot(range(1, len(values) + 1), values, "o", markersize=4, label=corner)
    after.axhline(1.0, color="r", linewidth=0.8)
    after.axhline(-1.0, color="r", linewidth=0.8)
    after.set_xlabel("sample")
    after.set_title("After trim", fontsize=9)
    after.legend(fontsize=7)
    save(figure, "offset.png", out)


def trim_trips(figures):
    """Trip change from mid code for every code, from the bit steps that the trim bench read."""
    steps = [figures[f"step{bit}_mv"] for bit in range(6)]
    return [sum(steps[bit] * (((code >> bit) & 1) - ((32 >> bit) & 1)) for bit in range(6)) for code in range(64)]


def plot_trim(folder, out):
    runs = bench_runs(folder, "trim")
    figure, axis = plt.subplots(figsize=(6, 2.8))
    rows = []
    for corner in CORNERS:
        figures = nominal(runs, corner)
        axis.plot(range(64), trim_trips(figures), label=corner, linewidth=1)
        rows.append([corner] + [f"{figures[f'step{bit}_mv']:.3g}" for bit in range(6)]
                    + [f"{figures['half_step_mv']:.3g}", f"{figures['span_down_mv']:.3g}",
                       f"{figures['span_up_mv']:.3g}"])
    axis.set_xlabel("trim code")
    axis.set_ylabel("trip change (mV)")
    axis.set_title("Trip against code, from the bits' steps", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, "trim.png", out)
    header = ["Corner"] + [f"Bit {bit} (mV)" for bit in range(6)] + ["Half step (mV)", "Span down (mV)", "Span up (mV)"]
    return record.table(header, rows)


def plot_decision(decision, out):
    """Decision time against overdrive, from the decision_overdrive record's run folders."""
    found = [(where, figures) for bench, where, seed, figures in record.runs(decision) if bench == "core"]
    figure, axis = plt.subplots(figsize=(6, 2.8))
    rows = []
    for corner in CORNERS:
        figures = [figures for where, figures in found if corner_of(where) == corner]
        if len(figures) != 1:
            raise DatasheetError(f"{decision} holds {len(figures)} core runs at {corner}, not one")
        points = []
        for point in range(7):
            try:
                points.append((figures[0][f"overdrive_{point}_mv"], figures[0][f"decision_{point}_ns"]))
            except KeyError:
                raise DatasheetError(f"the core run at {corner} lacks point {point}") from None
        axis.semilogx(*zip(*points), "o-", label=corner, markersize=3)
        rows.append([corner] + [f"{delay:.3g}" for _, delay in points])
    axis.axhline(3.5, color="r", linewidth=0.8)
    axis.set_xlabel("overdrive (mV)")
    axis.set_ylabel("decision time (ns)")
    axis.legend(fontsize=8)
    save(figure, "decision.png", out)
    header = ["Corner"] + [f"{overdrive:.3g} mV" for overdrive, _ in points]
    return record.table(header, rows)


NOISE_TERMS = ["follower_mv", "az_ktc_mv", "hold_ktc_mv", "ramp_ktc_mv", "comparator_integration_mv",
               "comparator_reset_mv", "comparator_latch_mv"]


def plot_noise(folder, out):
    runs = bench_runs(folder, "noise")
    figure, axis = plt.subplots(figsize=(7, 2.8))
    rows = []
    width = 0.25
    for index, corner in enumerate(CORNERS):
        figures = nominal(runs, corner)
        missing = [term for term in NOISE_TERMS + ["read_noise_mv"] if term not in figures]
        if missing:
            raise DatasheetError(f"noise run at {corner} lacks {', '.join(missing)}")
        axis.bar([position + index * width for position in range(len(NOISE_TERMS))],
                 [figures[term] for term in NOISE_TERMS], width, label=corner)
        rows.append([corner] + [f"{figures[term]:.3g}" for term in NOISE_TERMS + ["read_noise_mv"]])
    labels = [term[:-3].replace("_", " ") for term in NOISE_TERMS]
    axis.set_xticks([position + width for position in range(len(NOISE_TERMS))], labels, fontsize=7, rotation=20)
    axis.set_ylabel("mV rms")
    axis.legend(fontsize=8)
    save(figure, "noise.png", out)
    header = ["Corner"] + [label.capitalize() for label in labels] + ["Read noise"]
    return record.table(header, rows)


def fill(template, fields):
    def replace(match):
        name = match.group(1)
        if name not in fields:
            raise DatasheetError(f"the template names an unknown field {name}")
        return fields[name]

    text = re.sub(r"\{\{(\w+)\}\}", replace, template)
    return text


def readme_table(rows, run):
    lines = [README_START, "", f"Every figure below comes from {run}.", "",
             "| Row | Limit | Worst | Where | From | Status |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    return "\n".join(lines + ["", README_END])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", type=Path, help="folder of one signoff run, holding huacol/ and comparator/")
    parser.add_argument("records", type=Path, help="CSV of the model records (make model_records)")
    parser.add_argument("decision", type=Path, help="out folder of the decision_overdrive record")
    parser.add_argument("--run", required=True, help="the run that made the figures, in words")
    parser.add_argument("--records-run", required=True, help="the runs of the records, in words")
    options = parser.parse_args()

    pending = pending_keys()
    plots = ROOT / "doc" / "plots"
    plots.mkdir(exist_ok=True)
    try:
        macro = options.signoff / "huacol"
        core = options.signoff / "comparator"
        rst_rows, readme_rows = row_table("signoff/huacol.toml", macro, pending, "huacol")
        core_rst, core_readme = row_table("signoff/comparator.toml", core, pending, "comparator")
        header = ["Row", "Limit", "Worst", "Where", "From", "Status"]
        fields = {
            "run": options.run,
            "records_run": options.records_run,
            "electrical_table": record.table(header, rst_rows + core_rst),
            "model_text": model_text(read_records(options.records), plots),
            "trim_table": plot_trim(macro, plots),
            "noise_table": plot_noise(macro, plots),
            "decision_text": plot_decision(options.decision, plots),
        }
        plot_timing(plots)
        plot_offset(macro, plots)
        template = (ROOT / "doc" / "datasheet_template.rst").read_text()
        text = fill(template, fields)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")

    notice = ".. Written by doc/datasheet.py from doc/datasheet_template.rst; edit those, not this file.\n\n"
    (ROOT / "doc" / "datasheet.rst").write_text(notice + text)
    print("datasheet: wrote doc/datasheet.rst", flush=True)

    readme = ROOT / "README.md"
    content = readme.read_text()
    if README_START not in content or README_END not in content:
        sys.exit("datasheet: the README has no results markers")
    before, rest = content.split(README_START, 1)
    _, after = rest.split(README_END, 1)
    readme.write_text(before + readme_table(readme_rows + core_readme, options.run) + after)
    print("datasheet: wrote the results table of README.md", flush=True)


if __name__ == "__main__":
    main()

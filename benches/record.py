#!/usr/bin/env python3
"""Record a make target's signoff run in a note."""

import argparse
import datetime
import re
import statistics
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"(?m)^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SEED = re.compile(r"(?m)^\.option seed=(\d+)")
MISMATCH = re.compile(r"(?m)^\.param MC_MM_SWITCH=1\s*$")
ROW = re.compile(r"(?m)^row (\S+), (.*)$")
MISSED = ", as it does when a row is missed"

INTRO = {
    "mismatch_codes": """\
The whole-column bench converts the pixel at 10, 50 and 90 percent of full scale on mismatch
samples, each with its own test-mode trim search. The spread of the code error between samples
at one level is the column fixed-pattern offset, and its change with level shows how much of it
the trim, found at VCM, leaves at the ends of the ramp. Each code error must stay within one
LSB, as in the row codes.""",
    "dark_conversion": """\
Two conversions are made at every corner with no photocurrent. In the first, the row is
converted in test mode: SHR and SHS stay open, TM closes with AZ and opens when SHR would, so
both column-side plates hold VCM and the held input is zero. It must read code 0 after the
comparator has rested until the dummy cycles before step 0. The second is a dark pixel
converted as usual, whose held level is the pedestal that the pixel and the CDS leave between
the two samples. See the note on the dark pedestal for its cause and what you must do about it.""",
    "decision_mismatch": """\
The decision bench is run on mismatch samples at ss_cold, where the decision is slowest. Every
device draws its mismatch, among them the bias diode that sets the tail current, so the spread
of the decision time between samples shows how much of the 3.5 ns budget mismatch takes. The
tail margin and the trip memory that the bench prints are listed beside it.""",
    "decision_overdrive": """\
The core bench of the drawn comparator, with its trim array at mid code, its bias mirror and its
SR latch, finds the trip and then times the first comparator output from the rising clock edge
at overdrives from 0.1 to 100 mV beyond it, each way, at every corner. Each figure is the slower
polarity at one overdrive. The row core_decision_time judges 1 mV alone.""",
    "crossings": """\
Each block's shortest bench is run once, without mismatch, at corners that cross the locked
ones. The locked corners pair slow devices with the low supplies and fast devices with the high
ones, and the passives follow the devices. The crossings swap each of those pairings:

* slow_cold_high: ss devices at -20 C with both supplies high (VDD18 1.89 V, VDD33 3.47 V).
* fast_hot_low: ff devices at 85 C with both supplies low (VDD18 1.71 V, VDD33 3.13 V).
* slow_low_rc: ss devices at -20 C with low resistance and capacitance.
* fast_high_rc: ff devices at 85 C with high resistance and capacitance.

The benches are decision (comparator and latch), trim, tail (sink branch and tail bias), noise,
offset (comparator with the trim search) and column at mid scale (pixel, CDS and the whole
column). Each row carries the limit of its locked counterpart.""",
}


def figures_of(folder):
    """Every "name = number" line that a run's ngspice log and post script printed."""
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            for key, value in FIGURE.findall(path.read_text(errors="replace")):
                found[key] = float(value)
    return found


def seed_of(folder):
    """The mismatch seed of a run, or None for a run without mismatch."""
    path = folder / "run.sp"
    text = path.read_text(errors="replace") if path.is_file() else ""
    match = SEED.search(text)
    if not match or not MISMATCH.search(text):
        return None
    return int(match.group(1))


def netlists(out):
    """Which netlists the run simulated, from the cell netlists that signoff left in out."""
    folder = out / "netlists"
    drawn = sorted(path.stem for path in folder.glob("*.spice") if not path.name.endswith(".schematic.spice"))
    if not folder.is_dir():
        return "unrecorded"
    if drawn:
        return f"extracted ({', '.join(drawn)}) and schematic"
    return "schematic"


def runs(out):
    """(bench, where, seed, figures) for every run folder below out/spec."""
    found = []
    for folder in sorted((out / "spec").glob("*/*/")):
        found.append((folder.parent.name, folder.name, seed_of(folder), figures_of(folder)))
    return found


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def number(value):
    return "no value" if value is None else f"{value:.4g}"


def summary(found, name, group):
    """Mean, sigma, least and greatest of one figure over the runs that share a group key."""
    groups = {}
    for bench, where, seed, figures in found:
        if name in figures:
            groups.setdefault(group(bench, where), []).append(figures[name])
    rows = []
    for key in sorted(groups):
        values = groups[key]
        sigma = statistics.stdev(values) if len(values) > 1 else 0.0
        rows.append([key, str(len(values)), number(statistics.mean(values)), number(sigma),
                     number(min(values)), number(max(values))])
    return rows


def revision(root=Path(__file__).resolve().parent.parent):
    """The commit of the project, and whether its tracked files outside doc/ have local changes.

    Changes under doc/ are left out, because the records write their own notes there."""
    try:
        commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no",
                                  "--", ".", ":(exclude)doc"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "from a tree whose commit could not be read"
    return f"at commit {commit}" + (" with local changes" if changed else "")


def write_note(target, out, log, status, names, command, source=None):
    found = runs(out)
    if not found:
        raise SystemExit(f"record: no run folders under {out / 'spec'}")
    text = log.read_text(errors="replace") if log.is_file() else ""
    verdicts = ROW.findall(text)
    title = target.replace("_", " ").capitalize()
    finished = log.stat().st_mtime if log.is_file() else datetime.datetime.now().timestamp()
    stamp = datetime.datetime.fromtimestamp(finished, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    parts = [f"{title}\n{'=' * len(title)}\n",
             f"This note is written by benches/record.py after ``make {target}``. Edit the "
             "generator or rerun the target rather than editing the note.\n",
             INTRO[target] + "\n",
             "Run\n---\n",
             f"The command ``{command.strip()}`` finished at {stamp} {source or revision()}, on the {netlists(out)} netlists, and "
             f"exited with status {status}{MISSED if status == 1 else ''}. Each run is named by its "
             "bench, its folder (corner, sweep values and sample) and its mismatch seed.\n"]

    # Tabulate every run
    wanted = {}
    for entry in names:
        bench, _, name = entry.rpartition(".")
        wanted.setdefault(bench, []).append(name)
    benches = {bench for bench, *_ in found}
    if any(bench not in wanted for bench in benches):
        raise SystemExit(f"record: no figures named for {sorted(benches - set(wanted))}")
    if len(wanted) == 1:
        columns = next(iter(wanted.values()))
        header = ["Bench", "Run", "Seed"] + columns
        rows = [[bench, where, "no mismatch" if seed is None else str(seed)]
                + [number(figures.get(name)) for name in columns]
                for bench, where, seed, figures in found]
    else:
        header = ["Bench", "Run", "Seed", "Figures"]
        rows = [[bench, where, "no mismatch" if seed is None else str(seed),
                 ", ".join(f"{name} {number(figures.get(name))}" for name in wanted[bench])]
                for bench, where, seed, figures in found]
    parts += ["Figures\n-------\n", table(header, rows)]

    # Summarise the spread where there are samples
    if target in ("mismatch_codes", "decision_mismatch"):
        name = "code_error_lsb" if target == "mismatch_codes" else "decision_ns"

        def group(bench, where):
            return re.sub(r"_sample_\d+$", "", where)

        parts += ["Spread over the samples\n-----------------------\n",
                  table(["Corner and level" if target == "mismatch_codes" else "Corner", "Runs",
                         f"Mean {name}", "Sigma", "Least", "Greatest"], summary(found, name, group))]

    # Quote the verdict of every row
    parts.append("Rows\n----\n")
    if verdicts:
        parts.append(table(["Row", "Outcome"], [[name, outcome] for name, outcome in verdicts]))
    else:
        parts.append("The run printed no row verdict, so it failed before judging any row.\n")

    missing = [f"{bench} {where}" for bench, where, _, figures in found
               if not all(name in figures for name in wanted[bench])]
    if missing:
        parts.append("\nThese runs printed no value for some figures, so they failed: "
                     + ", ".join(missing) + ".\n")
    # A missed row is a result; a run without its figures or a run that judged nothing is not
    return "\n".join(parts), not missing and (status == 0 or bool(verdicts))


def main():
    # Before a run the Makefile takes the revision, so that notes written from later in the run
    # name the tree that was simulated
    if sys.argv[1:] == ["--revision"]:
        print(revision())
        return
    parser = argparse.ArgumentParser()
    parser.add_argument("target", choices=sorted(INTRO))
    parser.add_argument("out", type=Path, help="signoff's --out folder")
    parser.add_argument("log", type=Path, help="signoff's printed output")
    parser.add_argument("status", type=int, help="signoff's exit status")
    parser.add_argument("note", type=Path)
    parser.add_argument("--figures", required=True, help="BENCH.NAME of each figure, with commas between them")
    parser.add_argument("--command", required=True)
    parser.add_argument("--source", help="the revision taken before the run (default: now)")
    options = parser.parse_args()

    print(f"record: reading {options.out}", flush=True)
    text, complete = write_note(options.target, options.out, options.log, options.status,
                                options.figures.split(","), options.command, options.source)
    options.note.write_text(text)
    print(f"record: wrote {options.note}", flush=True)
    if not complete:
        print("record: some runs failed, see the note", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()

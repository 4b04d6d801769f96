#!/usr/bin/env python3
"""Huacol column model records: transfer, noise histogram and offset after trim."""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

from measure import model  # noqa: E402
from measure.waves import MeasureError  # noqa: E402
from record import revision  # noqa: E402

SOURCES = ["model/huacol_model.sv", "model/comparator_model.sv", "rtl/trim_search.sv"]
NOISE_DRAWS = 1000
OFFSET_DRAWS = 1000
BISECTIONS = 12
SEED = 1
MID_LEVEL = "50"


def compile_model(build):
    image = build / "huacol_model.vvp"
    print(f"records: compiling the model into {image}", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / source) for source in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise MeasureError(f"iverilog failed: {done.stderr.strip()}")
    return image


def convert(image, parameters, swing_mv, seed=SEED, rows=1, noiseless=True):
    arguments = ["vvp", "-n", str(image), f"+parameters={parameters}", f"+swing_mv={swing_mv:.9f}",
                 f"+seed={seed}", f"+rows={rows}"] + (["+noiseless"] if noiseless else [])
    done = subprocess.run(arguments, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or done.stderr.strip():
        raise MeasureError(f"the model failed: {done.stdout.strip()} {done.stderr.strip()}")
    found = model.model_rows(done.stdout)
    if len(found) != rows:
        raise MeasureError(f"the model printed {len(found)} rows, not {rows}")
    return found


def run_figure(log, name):
    """One figure from a signoff command log, printed as 'name = number'."""
    return model.log_figure(log, name)


def pair_sigma(pairs_run):
    """Sigma of offset_mv over the samples of one pairs run folder (pair 5)."""
    logs = sorted(Path(pairs_run).glob("**/command.log"))
    values = []
    for log in logs:
        text = log.read_text()
        if "pair 5 " not in text:
            continue
        values.append(run_figure(text, "offset_mv"))
    if len(values) < 2:
        raise MeasureError(f"{pairs_run} holds {len(values)} pair 5 samples, not two or more")
    return float(np.std(values, ddof=1)), len(values)


def transfer(image, parameters, values):
    """Transitions of every code, each bisected on the held level, with their DNL and INL."""
    gain, pedestal = values["cds_gain"], values["pedestal_mv"]

    def code_at(held_mv):
        return convert(image, parameters, (held_mv - pedestal) / gain)[0]["code"]

    print("records: sweeping the transfer", flush=True)
    lsb = model.LSB_MV
    grid = [(step - 2) * lsb for step in range(model.RAMP_STEPS + 3)]
    coarse = [(held, code_at(held)) for held in grid]
    points = list(coarse)
    for (low, low_code), (high, high_code) in zip(coarse, coarse[1:]):
        if high_code == -1:
            break
        for code in range(low_code + 1, high_code + 1):
            below, above = low, high
            for _ in range(BISECTIONS):
                middle = (below + above) / 2
                if code_at(middle) >= code:
                    above = middle
                else:
                    below = middle
            points += [(below, code - 1), (above, code)]
    points = [(held, code) for held, code in points if code >= 0]
    edges = model.transitions(points)
    return edges, model.linearity(edges)


def noise_histogram(image, parameters, swing_mv):
    print(f"records: converting {NOISE_DRAWS} noisy rows at mid scale", flush=True)
    rows = convert(image, parameters, swing_mv, rows=NOISE_DRAWS, noiseless=False)
    codes = [row["code"] for row in rows]
    if min(codes) < 0:
        raise MeasureError("a noisy conversion at mid scale failed")
    return codes


def offset_draws(image, parameters, values, sigma_mv, swing_mv, folder):
    print(f"records: trimming {OFFSET_DRAWS} offset draws of sigma {sigma_mv:.3f} mV", flush=True)
    generator = np.random.default_rng(SEED)
    draws = values["offset_mv"] + sigma_mv * generator.standard_normal(OFFSET_DRAWS)
    path = folder / "offset_draw_parameters.txt"
    results = []
    for index, offset in enumerate(draws):
        model.write_parameters(path, {**values, "offset_mv": float(offset)}, f"offset draw {index}")
        row = convert(image, path, swing_mv)[0]
        results.append((float(offset), row["trim_code"], row["offset_after_trim_mv"]))
        if (index + 1) % 200 == 0:
            print(f"records: {index + 1} of {OFFSET_DRAWS} offset draws", flush=True)
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="run folder of one model-bench run")
    parser.add_argument("--pair-sigma-mv", type=float, help="offset sigma before trim, pair 5")
    parser.add_argument("--pairs-run", help="pairs run folder to take the pair 5 sigma from")
    parser.add_argument("--note", default=str(ROOT / "doc" / "notes" / "model_records.rst"))
    parser.add_argument("--csv", default=str(ROOT / "build" / "model_records.csv"))
    arguments = parser.parse_args()

    run = Path(arguments.run)
    parameters = run / "model_parameters.txt"
    log_path = run / "command.log"
    for path in (parameters, log_path):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    values = model.read_parameters(parameters)
    log = log_path.read_text()
    corner = re.search(r"model: corner (\S+),", log)
    if not corner:
        raise MeasureError(f"{log_path} does not name its corner")
    corner = corner.group(1)
    swing_mv = run_figure(log, f"column_swing_{MID_LEVEL}_mv")
    if (arguments.pair_sigma_mv is None) == (arguments.pairs_run is None):
        raise MeasureError("give exactly one of --pair-sigma-mv and --pairs-run")
    if arguments.pairs_run:
        sigma_mv, samples = pair_sigma(arguments.pairs_run)
        sigma_source = f"the pairs bench run in {arguments.pairs_run} (pair 5, {samples} samples)"
    else:
        sigma_mv = arguments.pair_sigma_mv
        sigma_source = "a value passed to the target (PAIR_SIGMA_MV)"
    if not sigma_mv > 0:
        raise MeasureError(f"the pair sigma {sigma_mv} mV is not positive")

    build = Path(arguments.csv).parent
    build.mkdir(parents=True, exist_ok=True)
    image = compile_model(build)

    # Run the three records
    edges, linearity = transfer(image, parameters, values)
    codes = noise_histogram(image, parameters, swing_mv)
    trimmed = offset_draws(image, parameters, values, sigma_mv, swing_mv, build)

    # Write the table
    with open(arguments.csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["record", "index", "input_mv", "code", "trim_code", "offset_after_trim_mv", "dnl_lsb", "inl_lsb"])
        for code in sorted(edges):
            writer.writerow(["transition", code, f"{edges[code]:.6f}", code, "", "",
                             f"{linearity['dnl'][code]:.6f}" if code in linearity["dnl"] else "",
                             f"{linearity['inl'][code]:.6f}"])
        for index, code in enumerate(codes):
            writer.writerow(["noise", index, "", code, "", "", "", ""])
        for index, (offset, trim, residual) in enumerate(trimmed):
            writer.writerow(["offset", index, f"{offset:.6f}", "", trim, f"{residual:.6f}", "", ""])
    print(f"records: wrote {arguments.csv}", flush=True)

    # Summarise
    dnl = list(linearity["dnl"].values())
    inl = list(linearity["inl"].values())
    histogram = {code: codes.count(code) for code in sorted(set(codes))}
    residuals = np.array([residual for _, _, residual in trimmed])
    outside = int(np.count_nonzero(np.abs(residuals) > 1.0))
    summary = {
        "dnl_min_lsb": min(dnl), "dnl_max_lsb": max(dnl), "inl_min_lsb": min(inl), "inl_max_lsb": max(inl),
        "offset_lsb": linearity["offset_lsb"], "gain_error_pct": linearity["gain_error_pct"],
        "noise_code_mean": float(np.mean(codes)), "noise_code_sigma": float(np.std(codes, ddof=1)),
        "noise_code_spread": max(codes) - min(codes),
        "noise_code_min": min(codes), "noise_code_max": max(codes),
        "offset_after_trim_mean_mv": float(np.mean(residuals)),
        "offset_after_trim_sigma_mv": float(np.std(residuals, ddof=1)),
        "offset_after_trim_rms_mv": float(np.sqrt(np.mean(residuals ** 2))),
        "offset_after_trim_abs_max_mv": float(np.max(np.abs(residuals))),
        "offset_after_trim_outside": outside,
    }
    for name, value in summary.items():
        print(f"{name} = {value:.6g}", flush=True)
    write_note(arguments.note, run, corner, values, swing_mv, sigma_mv, sigma_source, summary, histogram,
               arguments.csv)
    print(f"records: wrote {arguments.note}", flush=True)


def write_note(path, run, corner, values, swing_mv, sigma_mv, sigma_source, summary, histogram, table):
    rule = "=" * 24
    histogram_rows = "\n".join(f"   * - {code}\n     - {count}" for code, count in histogram.items())
    parameter_rows = "\n".join(f"   * - {name}\n     - {values[name]:.6g}" for name in model.PARAMETERS)
    text = f"""{rule}
Column model records
{rule}

This note is generated by ``make model_records`` (``benches/model_records.py``) and is rewritten
by every run of the target. The last run was made {revision()}. Every figure in it comes
from the real-number model (``model/huacol_model.sv``), not from the transistors. The model took its parameters from the
model-bench run in ``{run}`` at {corner}, whose block decks simulated the extracted comparator
and trim array with the other blocks from their schematics. The table behind the figures is
``{Path(table).name}`` under ``build/``, with one row per transition, noisy conversion and offset
draw.

Parameters
==========

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
{parameter_rows}

Transfer
========

Each of the 127 code transitions was bisected {BISECTIONS} times on the held differential, with
the model's noise switched off. DNL and INL are read against the straight line through the first
and last transitions. The model's ramp steps are exact and its trip does not move with the held
level, so its transfer can differ from an ideal one only by an offset, which these figures check.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DNL
     - {summary['dnl_min_lsb']:.4f} to {summary['dnl_max_lsb']:.4f} LSB
   * - INL
     - {summary['inl_min_lsb']:.4f} to {summary['inl_max_lsb']:.4f} LSB
   * - Offset of the first transition
     - {summary['offset_lsb']:.4f} LSB
   * - Gain error of the ramp
     - {summary['gain_error_pct']:.4f} %

Noise at mid scale
==================

{NOISE_DRAWS} rows were converted at the column swing of the 50 % level ({swing_mv:.2f} mV), each with
its own search, one held-node draw of {values['held_noise_mv']:.3f} mV rms and a draw of
{values['noise_mv']:.3f} mV rms in every decision (seed {SEED}). The codes have a mean of
{summary['noise_code_mean']:.3f} and a sigma of {summary['noise_code_sigma']:.3f} codes, and they
range from {summary['noise_code_min']} to {summary['noise_code_max']}.

.. list-table::
   :header-rows: 1

   * - Code
     - Rows
{histogram_rows}

Offset after trim
=================

The mid-code offset was drawn {OFFSET_DRAWS} times around the bench's {values['offset_mv']:.3f} mV with a
sigma of {sigma_mv:.3f} mV, taken from {sigma_source}. The trim steps and half step stay at the
bench's values, so the draws show how the search rounds, not how mismatch moves the steps. Each
draw ran the search without noise, as the offset bench's transients do. The offset after trim has
a mean of {summary['offset_after_trim_mean_mv']:.3f} mV, a sigma of
{summary['offset_after_trim_sigma_mv']:.3f} mV about it and an rms of
{summary['offset_after_trim_rms_mv']:.3f} mV, and it reaches
{summary['offset_after_trim_abs_max_mv']:.3f} mV, and {summary['offset_after_trim_outside']} of the
draws lie beyond the specification's 1 mV.
"""
    Path(path).write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"records failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

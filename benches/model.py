#!/usr/bin/env python3
"""Huacol real-number model against the transistors."""

import math
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import column, model, noise  # noqa: E402
from measure.ngspice import SimulationError, run as run_deck  # noqa: E402
from measure.waves import MeasureError, read_table, report  # noqa: E402

LEVELS = [0.1, 0.5, 0.9]
SOURCES = ["model/huacol_model.sv", "model/comparator_model.sv", "rtl/trim_search.sv"]
SEARCH_IMAGE = ROOT / "build" / "rtl" / "trim_search.vvp"
TRIP_FIGURES = ["offset_mv", "step0_mv", "step1_mv", "step2_mv", "step3_mv", "step4_mv", "step5_mv",
                "half_step_mv"]
DECISION_FIGURES = ["decision_rise_ns", "decision_fall_ns", "decision_ns"]
CDS_FIGURES = ["cds_gain", "pedestal_mv", "cds_residual_mv"]
FD_RESET_LINE = ".param fd_reset={vdd33}"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def percent(level):
    return f"{round(level * 100):d}"


class Bench:
    def __init__(self):
        self.work = Path(environment("SIGNOFF_DIR"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.corner = environment("SIGNOFF_CORNER")
        self.root = str(ROOT)

    def template(self, path):
        path = ROOT / path
        if not path.is_file():
            raise MeasureError(f"the deck {path} is missing")
        return path.read_text()

    def simulate(self, name, template, parameters=None, search_image=False, replace=None):
        """Write a deck into its own sub-folder, run it and return its log."""
        folder = self.work / name
        folder.mkdir(parents=True, exist_ok=True)
        if search_image:
            if not SEARCH_IMAGE.is_file():
                raise MeasureError(f"{SEARCH_IMAGE} is missing; run make first")
            link = folder / "trim_search.vvp"
            if not link.is_symlink():
                link.symlink_to(SEARCH_IMAGE)
        text = self.template(template)
        for old, new in (replace or {}).items():
            if text.count(old) != 1:
                raise MeasureError(f"{template} does not hold {old!r} once")
            text = text.replace(old, new)
        deck = folder / "run.sp"
        deck.write_text(model.make_deck(text, self.root, self.header, self.netlist, parameters,
                                        search_image=search_image))
        print(f"model: simulating {name}", flush=True)
        started = time.monotonic()
        log = run_deck(deck)
        print(f"model: {name} done in {time.monotonic() - started:.0f} s", flush=True)
        return log

    # Block figures
    def swing(self):
        log = self.simulate("swing", "benches/model/swing.spice",
                            {f"level{index}": level for index, level in enumerate(LEVELS, start=1)})
        swings = {level: model.log_figure(log, f"column_swing{index}_mv")
                  for index, level in enumerate(LEVELS, start=1)}
        return swings, model.log_figure(log, "fd_reset_mv")

    def cds(self, fd_reset_mv):
        log = self.simulate("cds", "benches/model/cds.spice",
                            replace={FD_RESET_LINE: f".param fd_reset={fd_reset_mv * 1e-3:.6g}"})
        return model.log_figures(log, CDS_FIGURES)

    def trip(self):
        return model.log_figures(self.simulate("trip", "benches/model/trip.spice"), TRIP_FIGURES)

    def decision(self):
        return model.log_figures(self.simulate("decision", "benches/decision.spice"), DECISION_FIGURES)

    def noise(self):
        log = self.simulate("noise", "benches/noise.spice")
        folder = self.work / "noise"
        values = {name: noise.scalar(log, name) for name in noise.SCALARS}
        weights = [noise.scalar(log, name) for name in noise.LATCH_WEIGHTS]
        follower = noise.read_spectrum(folder / noise.FOLLOWER_SPECTRUM, columns=2)
        comparator = noise.read_spectrum(folder / noise.COMPARATOR_SPECTRUM)
        latch = [noise.read_spectrum(folder / name) for name in noise.LATCH_SPECTRA]
        terms, _ = noise.read_noise(values, follower, comparator, latch, weights)

        # Split the terms by how often they are drawn
        # The ramp is sampled anew in every reset, so its kT/C joins the comparator's noise in each
        # decision, while the follower, AZ and hold terms stay on the held pair for a whole conversion.
        return {
            "noise_mv": 1e3 * math.hypot(terms["comparator_noise_mv"], terms["ramp_ktc_mv"]),
            "held_noise_mv": 1e3 * math.sqrt(terms["follower_mv"] ** 2 + terms["az_ktc_mv"] ** 2
                                            + terms["hold_ktc_mv"] ** 2),
            "read_noise_mv": 1e3 * terms["read_noise_mv"],
        }

    def column(self, level):
        name = f"column_{percent(level)}"
        self.simulate(name, "benches/column.spice", {"level": level}, search_image=True)
        return column.measure(read_table(str(self.work / name / "column.txt"), column.NEEDED))

    # Model runs
    def compile_model(self):
        image = self.work / "model" / "huacol_model.vvp"
        image.parent.mkdir(parents=True, exist_ok=True)
        sources = [ROOT / source for source in SOURCES]
        missing = [str(source) for source in sources if not source.is_file()]
        if missing:
            raise MeasureError(f"model sources missing: {', '.join(missing)}")
        done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(source) for source in sources],
                              capture_output=True, text=True)
        if done.returncode != 0 or done.stderr.strip():
            raise MeasureError(f"iverilog failed on the model: {done.stderr.strip()}")
        return image

    def run_model(self, image, parameters, swing_mv, seed):
        done = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters}", f"+swing_mv={swing_mv:.6f}",
                               f"+seed={seed}", "+noiseless"], capture_output=True, text=True, timeout=60)
        if done.returncode != 0 or done.stderr.strip():
            raise MeasureError(f"the model failed at a swing of {swing_mv:.3f} mV: {done.stdout.strip()} {done.stderr.strip()}")
        rows = model.model_rows(done.stdout)
        if len(rows) != 1:
            raise MeasureError(f"the model printed {len(rows)} rows, not one")
        return rows[0]


def main():
    bench = Bench()
    jobs = int(os.environ.get("HUACOL_MODEL_JOBS", "1"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    print(f"model: corner {bench.corner}, {jobs} simulation(s) at once", flush=True)

    # Simulate the blocks and the whole column
    # The swing deck goes first, because the CDS deck starts its diffusion where the swing deck
    # reads it after the reset device turns off.
    swings, fd_reset_mv = bench.swing()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        columns = {level: pool.submit(bench.column, level) for level in LEVELS}
        trip = pool.submit(bench.trip)
        decision = pool.submit(bench.decision)
        cds = pool.submit(bench.cds, fd_reset_mv)
        noise_terms = pool.submit(bench.noise)
        columns = {level: future.result() for level, future in columns.items()}
        trip, decision, cds, noise_terms = trip.result(), decision.result(), cds.result(), noise_terms.result()

    # Write the parameters into the run folder
    values = {**cds, **trip, **decision, **noise_terms}
    parameters = bench.work / "model_parameters.txt"
    model.write_parameters(parameters, values,
                           f"Huacol column model parameters, corner {bench.corner}, written by benches/model.py\n"
                           f"from the block decks in {bench.work}")

    # Convert the three levels in the model
    # The transistor transients carry no noise, so the model converts without its noise draws.
    image = bench.compile_model()
    rows = {level: bench.run_model(image, parameters, swings[level], seed) for level in LEVELS}

    # Report the parameters and both codes
    for name in CDS_FIGURES:
        report(name, cds[name])
    report("fd_reset_mv", fd_reset_mv)
    for name in TRIP_FIGURES:
        report(name, trip[name])
    for name in DECISION_FIGURES:
        report(name, decision[name])
    for name in ("noise_mv", "held_noise_mv", "read_noise_mv"):
        report(name, noise_terms[name])
    for level in LEVELS:
        tag = percent(level)
        report(f"column_swing_{tag}_mv", swings[level])
        report(f"model_held_{tag}_mv", rows[level]["held_mv"])
        report(f"transistor_held_{tag}_mv", columns[level]["held_mv"])
        report(f"model_code_{tag}", rows[level]["code"])
        report(f"transistor_code_{tag}", columns[level]["code"])
        report(f"model_trim_code_{tag}", rows[level]["trim_code"])
        report(f"transistor_trim_code_{tag}", columns[level]["trim_code"])
        report(f"transistor_column_swing_{tag}_mv", columns[level]["column_swing_mv"])
    report("model_offset_after_trim_mv", rows[LEVELS[0]]["offset_after_trim_mv"])
    difference = model.code_difference_max({level: rows[level]["code"] for level in LEVELS},
                                           {level: columns[level]["code"] for level in LEVELS})
    report("code_difference_max", difference)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: simulations took {(used.ru_utime + used.ru_stime) / 60:.2f} CPU minutes at {bench.corner}",
          flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

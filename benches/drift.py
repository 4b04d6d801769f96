#!/usr/bin/env python3
"""Huacol offset drift bench."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.drift import LOCAL_IMAGE, analysis_temperature, device_delvto, drift, make_deck, probe_devices
from measure.offset import sweep_offset, trim_code, NEEDED
from measure.waves import MeasureError, read_table, report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "benches", "offset.spice")
HIERARCHY = os.path.join(ROOT, "spice", "huacol.spice")
TEMPERATURES = [27.0, -20.0, 85.0]
NAMES = {27.0: "offset_27_mv", -20.0: "offset_m20_mv", 85.0: "offset_85_mv"}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def simulate(folder, deck):
    """Run one deck in its own folder and return its log."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, os.path.basename(LOCAL_IMAGE))
    if not os.path.lexists(image):
        os.symlink(os.path.join(ROOT, "build", "rtl", "trim_search.vvp"), image)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} in {folder}")
    for marker in ("Timestep too small", "simulation(s) aborted", "Error:"):
        if marker in log:
            raise MeasureError(f"ngspice reported '{marker}' in {folder}/run.log")
    return log


def main():
    work = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    with open(TEMPLATE) as handle:
        template = handle.read()

    # Find the input devices by their connections, since extraction renumbers them
    with open(netlist) as handle, open(HIERARCHY) as hierarchy:
        probes = probe_devices(handle.read() + "\n" + hierarchy.read())
    print(f"probing the mismatch draw of {len(probes)} input devices", flush=True)

    offsets = {}
    delvto = {}
    code = None
    for temp in TEMPERATURES:
        # search at 27 C, then hold its code
        folder = os.path.join(work, f"temp_{temp:g}")
        print(f"simulating at {temp:g} C" + ("" if code is None else f" with code {code} held"), flush=True)
        log = simulate(folder, make_deck(template, ROOT, header, netlist, temp, probes, code))

        seen = analysis_temperature(log)
        if abs(seen - temp) > 1e-6:
            raise MeasureError(f"deck for {temp:g} C ran at {seen:g} C")
        delvto[temp] = [device_delvto(log, probe) for probe in probes]

        table = read_table(os.path.join(folder, "offset.txt"), NEEDED)
        if code is None:
            code = trim_code(table)
        elif trim_code(table) != code:
            raise MeasureError(f"code {trim_code(table)} read at {temp:g} C, {code} was held")
        offsets[temp] = sweep_offset(table)
        print(f"offset at {temp:g} C is {offsets[temp] * 1e3:.3f} mV", flush=True)

    # Compare mismatch draws across the decks
    reference = delvto[TEMPERATURES[0]]
    for temp, values in delvto.items():
        if values != reference:
            raise MeasureError(f"mismatch draws differ at {temp:g} C: {values} against {reference}")
    print(f"delvto of the probed devices agrees in every deck: {reference}", flush=True)

    report("drift_mv", drift(offsets) * 1e3)
    for temp in TEMPERATURES:
        report(NAMES[temp], offsets[temp] * 1e3)
    report("code", code)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

#!/usr/bin/env python3
"""Fine-ramp trip error of a whole-column run."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

STEP_MV = 0.1
START_BELOW_MV = 6.0

CONTROL = """.control
set num_threads=1
save dout rampp clk xdut.inp xdut.inn
tran 20p 3070n 0 1n
meas tran t_dout when v(dout)=0.9 rise=1 from=1790n
let k = floor((t_dout - 1779.95e-9)/10e-9)
let t_sample = 1779.95e-9 + k*10e-9 - 0.3e-9
meas tran ramp_at find v(rampp) at=$&t_sample
meas tran inp_at find v(xdut.inp) at=1775n
meas tran inn_at find v(xdut.inn) at=1775n
let held = (inn_at - inp_at)*1e3
let trip = (0.9 - ramp_at)*1e3
let error = trip - held
echo "fine_held_mv = $&held"
echo "fine_trip_mv = $&trip"
echo "trip_error_mv = $&error"
.endc
"""


def fine_deck(deck, held_mv):
    """The column deck with its ramp replaced by a fine staircase that crosses the held level."""
    start = (held_mv - START_BELOW_MV) * 1e-3
    ramp = (f"brampp rampp_source 0 v = {{vcm}} - min(1, max(0, (time - t_ramp)/1n))*{start:.6g}"
            f" - {STEP_MV * 1e-3:.6g}*ramp_steps(ramp_phase(time - 100n))")
    deck, count = re.subn(r"(?m)^brampp .*$", ramp, deck)
    if count != 1:
        raise SystemExit("fine_trip: the run's deck has no single brampp line")
    start_control, end_control = deck.find(".control"), deck.find(".endc")
    if start_control < 0 or end_control < 0:
        raise SystemExit("fine_trip: the run's deck has no control block")
    return deck[:start_control] + CONTROL + deck[end_control + len(".endc"):]


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: fine_trip.py COLUMN_RUN_FOLDER HELD_MV OUT_FOLDER")
    run, held_mv, out = Path(sys.argv[1]), float(sys.argv[2]), Path(sys.argv[3])

    # copy the run and rewrite its ramp
    print(f"fine_trip: staircase of {STEP_MV} mV from {held_mv - START_BELOW_MV:.2f} mV", flush=True)
    shutil.copytree(run, out, dirs_exist_ok=True)
    (out / "run.sp").write_text(fine_deck((run / "run.sp").read_text(), held_mv))

    # simulate and report
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True)
    (out / "fine.log").write_text(result.stdout + result.stderr)
    figures = re.findall(r"(?m)^(fine_held_mv|fine_trip_mv|trip_error_mv) = (\S+)$", result.stdout)
    if result.returncode != 0 or len(figures) != 3:
        raise SystemExit(f"fine_trip: the simulation failed, see {out / 'fine.log'}")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()

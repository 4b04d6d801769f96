"""Icarus benches of the trim search."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Sources and the figure of each bench
BENCHES = {
    "sar_bench": (["model/sar_bench.sv", "model/comparator_model.sv", "rtl/trim_search.sv"], "failures"),
    "sar_reset": (["model/sar_reset.sv", "rtl/trim_search.sv"], "unknown_outputs"),
}


def figure(text, name):
    """The one count printed as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"expected one line '{name} = N', found {len(values)}")
    return int(values[0])


def main(bench):
    sources, name = BENCHES[bench]
    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    run.mkdir(parents=True, exist_ok=True)
    image = run / f"{bench}.vvp"

    # Build
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / source) for source in sources]
    build = subprocess.run(command, capture_output=True, text=True)
    sys.stderr.write(build.stdout + build.stderr)
    if build.returncode != 0:
        sys.exit(f"{bench}: iverilog failed with exit code {build.returncode}")

    # Run, passing the bench's progress through
    lines = []
    with subprocess.Popen(["vvp", "-n", str(image)], cwd=run, stdout=subprocess.PIPE, text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line)
    if process.returncode != 0:
        sys.exit(f"{bench}: vvp failed with exit code {process.returncode}")

    try:
        figure("".join(lines), name)
    except ValueError as error:
        sys.exit(f"{bench}: {error}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: logic_bench.py {{{','.join(BENCHES)}}}")
    main(sys.argv[1])

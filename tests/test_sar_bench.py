"""The trim-search bench must catch a comparator whose half step works the wrong way."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_bench(tmp_path, comparator):
    image = tmp_path / "sar_bench.vvp"
    sources = [comparator, ROOT / "rtl" / "trim_search.sv", ROOT / "model" / "sar_bench.sv"]
    print(f"building the bench with {comparator.name}")
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    found = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    assert len(found) == 1, done.stdout + done.stderr
    return int(found[0])


def test_half_step_of_the_wrong_sign_fails_the_bench(tmp_path):
    text = (ROOT / "model" / "comparator_model.sv").read_text()
    assert text.count("trip -= half_step_mv;") == 1
    flipped = tmp_path / "comparator_model.sv"
    flipped.write_text(text.replace("trip -= half_step_mv;", "trip += half_step_mv;"))
    assert run_bench(tmp_path, flipped) > 0

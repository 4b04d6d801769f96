"""Parameters, decks and figures of the real-number column model."""

import math
import re

from measure.waves import MeasureError, log_figure

PARAMETERS = ["cds_gain", "pedestal_mv", "held_noise_mv", "offset_mv",
              "step0_mv", "step1_mv", "step2_mv", "step3_mv", "step4_mv", "step5_mv",
              "half_step_mv", "decision_ns", "noise_mv"]
ROW_FIGURES = ["code", "held_mv", "trim_code", "offset_after_trim_mv"]
RAMP_STEPS = 128
LSB_MV = 500.0 / RAMP_STEPS

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")
SEARCH_IMAGE = "$ROOT/build/rtl/trim_search.vvp"
LOCAL_IMAGE = "./trim_search.vvp"


def log_figures(log, names):
    return {name: log_figure(log, name) for name in names}


def write_parameters(path, values, comment):
    """Write every model parameter as a 'key = value' line under a comment."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    with open(path, "w") as handle:
        for line in comment.splitlines():
            handle.write(f"# {line}\n")
        for name in PARAMETERS:
            value = values[name]
            if not math.isfinite(value):
                raise MeasureError(f"{name} = {value} is not finite")
            handle.write(f"{name} = {value:.9g}\n")


def read_parameters(path):
    """Every model parameter from a parameter file, which must hold each exactly once."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            match = FIGURE_LINE.match(text)
            if not match:
                raise MeasureError(f"{path}:{number}: not a key = value line: {text!r}")
            name, value = match.group(1), float(match.group(2))
            if name not in PARAMETERS:
                raise MeasureError(f"{path}:{number}: unknown parameter {name}")
            if name in values:
                raise MeasureError(f"{path}:{number}: {name} is set twice")
            values[name] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return values


def model_rows(output):
    """The rows that the model printed, each with ROW_FIGURES; any other line fails."""
    rows = []
    current = {}
    for number, line in enumerate(output.splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("model: failed conversion"):
            continue
        match = FIGURE_LINE.match(text)
        if not match or match.group(1) not in ROW_FIGURES:
            raise MeasureError(f"model output line {number} is not a row figure: {text!r}")
        name, value = match.group(1), float(match.group(2))
        if name in current:
            raise MeasureError(f"model output line {number} repeats {name} within a row")
        current[name] = value
        if len(current) == len(ROW_FIGURES):
            rows.append(current)
            current = {}
    if current:
        raise MeasureError(f"the model's last row lacks {', '.join(sorted(set(ROW_FIGURES) - set(current)))}")
    if not rows:
        raise MeasureError("the model printed no row")
    for row in rows:
        for name in ("code", "trim_code"):
            row[name] = int(row[name])
    return rows


def converted(code):
    """A code that a conversion gave, or a failure for one with no high step."""
    if not 0 <= code < RAMP_STEPS:
        raise MeasureError(f"failed conversion: code {code} lies outside 0 to {RAMP_STEPS - 1}")
    return code


def code_difference_max(model_codes, transistor_codes):
    """Largest |model code - transistor code| over the levels that both hold."""
    if not model_codes or set(model_codes) != set(transistor_codes):
        raise MeasureError(f"levels differ: model {sorted(model_codes)}, transistors {sorted(transistor_codes)}")
    return max(abs(converted(model_codes[level]) - converted(transistor_codes[level])) for level in model_codes)


def make_deck(template, root, header, netlist, parameters=None, title=None, search_image=False):
    """A deck from a bench template, its cells taken from the sign-off header and netlist.

    ngspice folds the netlist to lower case, so the search image is named by a
    link in the run folder rather than by a path that may hold capitals.
    """
    first, _, body = template.partition("\n")
    if not body:
        raise MeasureError("the template has no line after its title")
    if search_image:
        if body.count(SEARCH_IMAGE) != 1:
            raise MeasureError(f"the template does not name {SEARCH_IMAGE} once")
        body = body.replace(SEARCH_IMAGE, LOCAL_IMAGE)
    body = body.replace("$ROOT", root)
    lines = [title or first, f".include {header}", f".include {netlist}"]
    for name, value in (parameters or {}).items():
        lines.append(f".param {name}={value:.9g}")
    return "\n".join(lines) + "\n" + body


def transitions(codes):
    """Input levels where the code first reaches each value, from (input, code) pairs.

    The pairs must cover the range with the code rising by at most one between
    neighbouring inputs, as a bisected sweep leaves them.
    """
    ordered = sorted(codes)
    found = {}
    for (low_input, low_code), (high_input, high_code) in zip(ordered, ordered[1:]):
        if high_code < low_code:
            raise MeasureError(f"code falls from {low_code} to {high_code} between {low_input} and {high_input}")
        if high_code > low_code + 1:
            raise MeasureError(f"code jumps from {low_code} to {high_code} between {low_input} and {high_input}")
        if high_code == low_code + 1:
            found[high_code] = (low_input + high_input) / 2
    return found


def linearity(edges, lsb=LSB_MV):
    """DNL and INL in LSB from the transitions of codes 1 to 127.

    Code k starts at (k - 1/2) LSB on an ideal ramp. DNL and INL are taken
    against the straight line through the first and last transitions, so the
    offset and gain error are read apart from them.
    """
    codes = list(range(1, RAMP_STEPS))
    missing = [code for code in codes if code not in edges]
    if missing:
        raise MeasureError(f"no transition into codes {missing[:5]}{' and more' if len(missing) > 5 else ''}")
    if lsb <= 0:
        raise MeasureError("the ramp step must be positive")
    first, last = edges[codes[0]], edges[codes[-1]]
    width = (last - first) / (codes[-1] - codes[0])
    if width <= 0:
        raise MeasureError("the transitions do not rise")
    dnl = {code: (edges[code + 1] - edges[code]) / width - 1 for code in codes[:-1]}
    inl = {code: (edges[code] - first - (code - codes[0]) * width) / lsb for code in codes}
    return {
        "dnl": dnl,
        "inl": inl,
        "offset_lsb": (first - (codes[0] - 0.5) * lsb) / lsb,
        "gain_error_pct": (width / lsb - 1) * 100,
    }

"""Drift of the trimmed offset over temperature, and the decks that measure it."""

import os
import re

from measure import pairs
from measure.waves import MeasureError

REFERENCE_TEMP = 27.0
PROBE_TOP = [("xdut", "huacol")]
PROBE_GATES = ["inp", "inn"]

SEARCH_IMAGE = "$ROOT/build/rtl/trim_search.vvp"
LOCAL_IMAGE = "./trim_search.vvp"
FRAGMENT = re.compile(r"^\.include \$ROOT/(benches/\S+)[ \t]*$", re.MULTILINE)
SEARCH_LOGIC = re.compile(r"^adigital .*?\n\+ .*?trim_logic\n", re.MULTILINE)


def drift(offsets, reference=REFERENCE_TEMP):
    """Largest |offset(T) - offset(reference)| over the other temperatures."""
    if reference not in offsets:
        raise MeasureError(f"no offset at the reference temperature {reference:g} C")
    others = [temp for temp in offsets if temp != reference]
    if not others:
        raise MeasureError("no offset away from the reference temperature")
    return max(abs(offsets[temp] - offsets[reference]) for temp in others)


def analysis_temperature(log):
    """The one temperature that ngspice reports in a log."""
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if len(found) != 1:
        raise MeasureError(f"expected one analysis temperature in the log, found {sorted(found)}")
    return found.pop()


def probe_devices(text, top=PROBE_TOP, cell="comparator"):
    """delvto paths of every comparator device whose gate is an input pin, found by connection.

    An extracted cell renumbers its devices, so they are found by their gate nets in text,
    the netlist of the cells together with the hierarchy above them.
    """
    try:
        found = pairs.devices(text, top)
    except pairs.MeasureError as error:
        raise MeasureError(str(error)) from None
    probes = []
    for gate in PROBE_GATES:
        chosen = [path for path, _, net, owner in found if owner == cell and net == gate]
        if not chosen:
            raise MeasureError(f"no device in {cell} has its gate on {gate.upper()}, so the netlist is not the expected one")
        probes += chosen
    return probes


def device_delvto(log, probe):
    """The delvto that the log prints for one probe path (@m...[delvto])."""
    pattern = re.escape(probe) + r"\s*=\s*(\S+)"
    match = re.search(pattern, log, re.IGNORECASE)
    if not match:
        raise MeasureError(f"the log prints no value for {probe}")
    try:
        return float(match.group(1))
    except ValueError:
        raise MeasureError(f"{probe} is not a number: {match.group(1)!r}") from None


def held_code_lines(code):
    """XSPICE sources that hold TRIM at a code with SEARCH low, in place of the search logic."""
    if not 0 <= code < 64:
        raise MeasureError(f"trim code {code} is outside 0 to 63")
    lines = [f"ahold{bit} d_trim{bit} {'hold_high' if code >> bit & 1 else 'hold_low'}"
             for bit in range(5, -1, -1)]
    lines += ["ahold_search d_search hold_low",
              ".model hold_high d_pullup",
              ".model hold_low d_pulldown"]
    return "\n".join(lines) + "\n"


def inline_fragments(body, root):
    """The deck with each included bench fragment ($ROOT/benches/...) written in place."""
    def fragment(match):
        path = os.path.join(root, match.group(1))
        if not os.path.isfile(path):
            raise MeasureError(f"the deck includes {match.group(1)}, which does not exist")
        with open(path) as handle:
            return handle.read().rstrip("\n") + "\n"

    return FRAGMENT.sub(fragment, body)


def make_deck(template, root, header, netlist, temp, probes, code=None):
    """An offset deck at one temperature, searching for the code or holding it.

    Only XSPICE lines differ between the decks, so every device draws the same
    mismatch in each of them.
    """
    # ngspice folds the netlist to lower case, so the search image is linked into the run folder
    # under a lower-case name rather than named by a path that may hold capitals.
    body = inline_fragments(template.split("\n", 1)[1], root)
    if code is None:
        if body.count(SEARCH_IMAGE) != 1:
            raise MeasureError(f"the offset deck does not name {SEARCH_IMAGE} once")
        body = body.replace(SEARCH_IMAGE, LOCAL_IMAGE)
    body = body.replace("$ROOT", root)
    if code is not None:
        body, count = SEARCH_LOGIC.subn(held_code_lines(code), body)
        if count != 1:
            raise MeasureError("the offset deck has no single trim search instance to replace")
    if not probes:
        raise MeasureError("no device to probe for its mismatch draw")
    printed = "".join(f"print {probe}\n" for probe in probes)
    body, count = re.subn(r"^(tran .*\n)", lambda match: match.group(1) + printed, body,
                          count=1, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError("the offset deck has no tran line in its control block")
    title = f"Huacol trimmed offset at {temp:g} C\n"
    preamble = f".include {header}\n.temp {temp:g}\n.include {netlist}\n"
    return title + preamble + body

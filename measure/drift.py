"""Drift of the trimmed offset over temperature, and the decks that measure it."""

import re

from measure.waves import MeasureError

REFERENCE_TEMP = 27.0
PROBE_DEVICES = ["m.xdut.xcomp.xinp1.msky130_fd_pr__pfet_01v8_lvt",
                 "m.xdut.xcomp.xinn1.msky130_fd_pr__pfet_01v8_lvt"]

SEARCH_IMAGE = "$ROOT/build/rtl/trim_search.vvp"
LOCAL_IMAGE = "./trim_search.vvp"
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


def device_delvto(log, device):
    """The delvto that the log prints for one device."""
    pattern = re.escape(f"@{device}[delvto]") + r"\s*=\s*(\S+)"
    match = re.search(pattern, log, re.IGNORECASE)
    if not match:
        raise MeasureError(f"the log prints no delvto for {device}")
    try:
        return float(match.group(1))
    except ValueError:
        raise MeasureError(f"delvto of {device} is not a number: {match.group(1)!r}") from None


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


def make_deck(template, root, header, netlist, temp, code=None):
    """An offset deck at one temperature, searching for the code or holding it.

    Only XSPICE lines differ between the decks, so every device draws the same
    mismatch in each of them.
    """
    # ngspice folds the netlist to lower case, so the search image is linked into the run folder
    # under a lower-case name rather than named by a path that may hold capitals.
    body = template.split("\n", 1)[1]
    if code is None:
        if body.count(SEARCH_IMAGE) != 1:
            raise MeasureError(f"the offset deck does not name {SEARCH_IMAGE} once")
        body = body.replace(SEARCH_IMAGE, LOCAL_IMAGE)
    body = body.replace("$ROOT", root)
    if code is not None:
        body, count = SEARCH_LOGIC.subn(held_code_lines(code), body)
        if count != 1:
            raise MeasureError("the offset deck has no single trim search instance to replace")
    probes = "".join(f"print @{device}[delvto]\n" for device in PROBE_DEVICES)
    body, count = re.subn(r"^(tran .*\n)", lambda match: match.group(1) + probes, body,
                          count=1, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError("the offset deck has no tran line in its control block")
    title = f"Huacol trimmed offset at {temp:g} C\n"
    preamble = f".include {header}\n.temp {temp:g}\n.include {netlist}\n"
    return title + preamble + body

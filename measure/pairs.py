"""Mismatch of one transistor pair at a time."""

import re

PAIRS = {1: "input", 2: "reference", 3: "latch NMOS", 4: "latch PMOS", 5: "every device"}
INPUT_GATES = {"inp", "inn"}
# The comparator samples the ramp onto its own capacitors, so the reference pair's gates may be
# the sampled nodes rather than the pins.
REFERENCE_GATES = {"rampp", "rampn", "ramp_p", "ramp_n"}
LATCH_GATES = {"outp", "outn"}
KIT_MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+", re.I)
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)


class MeasureError(ValueError):
    pass


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in a netlist."""
    lines, found, current = [], {}, None
    for raw in text.split("\n"):
        # Drop an inline comment, or its last word would be taken for the model
        line = raw.split("$", 1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = [word for word in re.split(r"\s+", line) if "=" not in word]
        first = words[0].lower()
        if first == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:]], [])
        elif first == ".ends":
            current = None
        elif current and first.startswith("x"):
            found[current][1].append((first, [word.lower() for word in words[1:-1]], words[-1].lower()))
    return found


def devices(text, top):
    """Every kit MOS below the instances in top, as (alter path, model, gate net, subcircuit).

    top is a list of (instance, subcircuit) pairs as placed in the bench.
    """
    cells, found = subcircuits(text), []

    def walk(path, name):
        if name not in cells:
            raise MeasureError(f"the netlist defines no subcircuit {name}")
        for instance, nodes, model in cells[name][1]:
            if KIT_MOS.fullmatch(model):
                if len(nodes) != 4:
                    raise MeasureError(f"{instance} in {name} has {len(nodes)} nodes, not four")
                found.append((f"@m.{path}.{instance}.m{model}[delvto]", model, nodes[1], name))
            elif model in cells:
                walk(f"{path}.{instance}", model)
            elif not KIT_DEVICE.fullmatch(model):
                raise MeasureError(f"{instance} in {name} is a {model}, which the netlist does not define")

    for instance, name in top:
        walk(instance.lower(), name.lower())
    return found


def varied(found, pair, comparator="comparator"):
    """The devices whose mismatch stays drawn for a pair number; every other one is zeroed."""
    if pair not in PAIRS:
        raise MeasureError(f"pair {pair} is none of {sorted(PAIRS)}")
    if pair == 5:
        return list(found)
    chosen = []
    for path, model, gate, cell in found:
        if cell != comparator:
            continue
        kind = KIT_MOS.fullmatch(model)[1].lower()
        if (pair == 1 and gate in INPUT_GATES or pair == 2 and gate in REFERENCE_GATES
                or pair == 3 and gate in LATCH_GATES and kind == "n" or pair == 4 and gate in LATCH_GATES and kind == "p"):
            chosen.append((path, model, gate, cell))
    if len(chosen) < 2:
        raise MeasureError(f"pair {pair} ({PAIRS[pair]}) matches {len(chosen)} devices in {comparator}, so the netlist is not the expected one")

    # Check that both sides of the pair were found
    sides = {gate.replace("_", "")[-1] for _, _, gate, _ in chosen}
    if sides != {"p", "n"}:
        raise MeasureError(f"pair {pair} ({PAIRS[pair]}) has devices on one side only in {comparator}: "
                           f"{sorted({gate for _, _, gate, _ in chosen})}")
    return chosen


def trip_offset_mv(log):
    """The offset that the bisection in the log ended on, in mV."""
    lows = re.findall(r"(?m)^\s*trip_low\s*=\s*(\S+)", log)
    highs = re.findall(r"(?m)^\s*trip_high\s*=\s*(\S+)", log)
    ends = re.findall(r"(?m)^\s*ends_ok\s*=\s*(\S+)", log)
    if not lows or not highs or not ends:
        raise MeasureError("the simulation log has no bisection result")
    try:
        low, high, ok = float(lows[-1]), float(highs[-1]), float(ends[-1])
    except ValueError as error:
        raise MeasureError(f"the bisection result is not a number: {error}") from None
    if ok != 1:
        raise MeasureError("the trip point lies outside the bisection window")
    # Eight steps close the 100 mV window to 0.39 mV
    if not low <= high or high - low > 4e-4:
        raise MeasureError(f"the bisection did not close: {low} to {high} V")
    # The trip is the ramp offset from VCM where DOUT turns; the comparator offset has the other sign.
    return -1e3 * (low + high) / 2

#!/usr/bin/env python3
"""Filter parts from OTA sweeps and the netlist"""

import math
import re
import sys
from pathlib import Path

from trimmed import TrimError, check_log, compose, figures, read_columns, set_code

LIMITS_DECK = "benches/ota_limits.sp"
TOP_NETLIST = "spice/lpf_top.spice"
TEMPLATE = "benches/trim.cir"
OTAS = ("xota1", "xota2")
COMMON_MODES = ("cm078", "cm090", "cm102")
SWING_START_V = 0.9
SWING_SHARE = 0.9
OFF_SHARE = 0.01
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Small-signal figures of the limits deck, and those that must be positive
SMALL_SIGNAL = ("gmid", "gm", "gm1meg", "lag_deg", "gcm", "gcm_deg", "go", "cinp", "cinn", "cout")
POSITIVE = ("gmid", "gm", "gm1meg", "gcm", "cinp", "cinn", "cout")

# A common-mode Gm this large against Gm means a broken pair, not a term to model
COMMON_MODE_SHARE = 0.2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SWITCH_LINE = re.compile(rf"^switch (xota[12]) (cm\d{{3}}) (source|sink)" + rf" ({NUMBER})" * 4 + r"\s*$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def progress(message):
    print(f"filter_parts: {message}", file=sys.stderr, flush=True)


def spice_number(text):
    """Return the value of a SPICE number such as 15f, 22.2 or 1.5meg."""
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise TrimError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


# Saturation limits

def switch_tables(text):
    """Return the pair-switching steps that the limits deck printed, by OTA, common mode and direction."""
    tables = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("switch"):
            continue
        match = SWITCH_LINE.match(line)
        if not match:
            raise TrimError(f"line {number}: unreadable switching step: {line.strip()!r}")
        ota, mode, direction = match.group(1), match.group(2), match.group(3)
        half, current, left, right = (float(match.group(index)) for index in range(4, 8))
        tables.setdefault((ota, mode, direction), []).append((half, current, left, right))
    return tables


def switched_current(points, share=OFF_SHARE):
    """Return the output current, and the differential input, where the off device carries share of the tail.

    Points are (half of the differential, output current, pair currents) at
    rising drive. The crossing is interpolated with the off share taken on
    a log scale, since it falls exponentially once the device is below
    threshold.
    """
    if len(points) < 2:
        raise TrimError("fewer than two switching steps")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise TrimError("switching steps do not rise")
    shares = []
    for half, current, left, right in points:
        total = abs(left) + abs(right)
        if total <= 0:
            raise TrimError(f"no pair current at {2 * half:g} V of drive")
        if current <= 0:
            raise TrimError(f"output current {current:.4g} A at {2 * half:g} V of drive has the wrong sign")
        shares.append(max(min(abs(left), abs(right)) / total, 1e-30))
    if shares[0] <= share:
        return points[0][1], 2 * points[0][0]
    for index in range(1, len(points)):
        if shares[index] <= share:
            fraction = (math.log(shares[index - 1]) - math.log(share)) / (
                math.log(shares[index - 1]) - math.log(shares[index]))
            before, after = points[index - 1], points[index]
            current = before[1] + fraction * (after[1] - before[1])
            half = before[0] + fraction * (after[0] - before[0])
            return current, 2 * half
    raise TrimError(f"the pair never switched: the off device still carries {100 * shares[-1]:.2g}% "
                    f"at {2 * points[-1][0]:g} V of drive")


def saturation_current(tables, ota):
    """Return the least switched current of the OTA over the common modes and both directions, and where."""
    least = None
    for mode in COMMON_MODES:
        for direction in ("source", "sink"):
            key = (ota, mode, direction)
            if key not in tables:
                raise TrimError(f"no switching steps for {ota} at {mode}, {direction}")
            try:
                current, drive = switched_current(tables[key])
            except TrimError as error:
                raise TrimError(f"{ota} at {mode}, {direction}: {error}")
            if least is None or current < least[0]:
                least = (current, f"{direction} at {mode}, switched at {drive:.3f} V")
    return least


def saturation_voltage(voltages, currents, start=SWING_START_V, share=SWING_SHARE):
    """Return how far the output moves from start before the current falls to share of its value there.

    The sweep starts at start and runs one way. A current that never falls
    that far gives the sweep's span, which is then a lower bound.
    """
    if len(voltages) != len(currents) or len(voltages) < 2:
        raise TrimError("swing sweep has fewer than two points")
    if abs(voltages[0] - start) > 1e-6:
        raise TrimError(f"swing sweep starts at {voltages[0]:g} V, not {start:g} V")
    direction = 1 if voltages[1] > voltages[0] else -1
    if any((later - earlier) * direction <= 0 for earlier, later in zip(voltages, voltages[1:])):
        raise TrimError("swing sweep is not monotonic")
    reference = abs(currents[0])
    if reference == 0:
        raise TrimError("no output current at the start of the swing sweep")
    sign = math.copysign(1, currents[0])
    level = share * reference
    for index in range(1, len(voltages)):
        before, after = sign * currents[index - 1], sign * currents[index]
        if before >= level > after:
            fraction = (before - level) / (before - after)
            crossing = voltages[index - 1] + fraction * (voltages[index] - voltages[index - 1])
            return abs(crossing - start), False
    return abs(voltages[-1] - start), True


def read_swing(folder, ota):
    """Return the OTA's saturation voltage, the least of its sourcing and sinking swings."""
    swings = {}
    for direction in ("source", "sink"):
        path = Path(folder) / f"swing_{direction}_{ota}.txt"
        voltages, currents = read_columns(str(path))

        # The source reads the current that the OTA pushes into it, so a
        # sinking OTA gives negative values; either way the start must agree
        # with the direction of the sweep
        if direction == "source" and currents[0] <= 0 or direction == "sink" and currents[0] >= 0:
            raise TrimError(f"{path}: the OTA does not {direction} current at {SWING_START_V} V")
        swings[direction] = saturation_voltage(voltages, currents)
    direction = min(swings, key=lambda name: swings[name][0])
    value, at_end = swings[direction]
    return value, direction, at_end


# OTA sweeps

def check_common_mode(gcm, phase_deg, gm, where):
    """Raise unless the common-mode Gm at 1 MHz fits the model's twice high-passed term and stays small."""
    if not 90 < phase_deg < 180:
        raise TrimError(f"{where}: common-mode Gm phase {phase_deg:.4g} degrees at 1 MHz lies outside 90 to 180, "
                        f"which the model's twice high-passed term can't hold")
    if gcm >= COMMON_MODE_SHARE * gm:
        raise TrimError(f"{where}: common-mode Gm {gcm * 1e6:.4g} uA/V at 1 MHz is {100 * gcm / gm:.3g}% of Gm, "
                        f"above {100 * COMMON_MODE_SHARE:g}%")


def small_signal(values, ota, name):
    """Return the OTA's small-signal figures from the limits deck's printed values."""
    entry = {}
    for key in SMALL_SIGNAL:
        figure = f"{key}_{ota}"
        if figure not in values:
            raise TrimError(f"{name}: {figure} was not printed")
        entry[key] = values[figure]
    for key in POSITIVE:
        if entry[key] <= 0:
            raise TrimError(f"{name}: {key} of {ota} is {entry[key]:.4g}, not positive")
    check_common_mode(entry["gcm"], entry["gcm_deg"], entry["gm1meg"], f"{name}: {ota}")
    return entry


def run_limits(runner, code, name):
    """Run the OTA limits deck at the corner and code, and return each OTA's figures."""
    title, netlist, control = runner.deck(LIMITS_DECK)
    for stale in runner.directory.glob("swing_*.txt"):
        stale.unlink()
    log = runner.simulate(name, compose(f"{title}, code {code}", runner.header, runner.cells,
                                        set_code(netlist, code), control))
    try:
        check_log(log, runner.temp)
    except TrimError as error:
        raise TrimError(f"{name}: {error}")
    values = {}
    for figure, value in figures(log):
        if figure in values:
            raise TrimError(f"{name}: {figure} printed twice")
        values[figure] = float(value)

    tables = switch_tables(log)
    otas = {}
    for ota in OTAS:
        entry = small_signal(values, ota, name)
        entry["is"], entry["is_where"] = saturation_current(tables, ota)
        entry["vs"], entry["vs_where"], entry["vs_at_end"] = read_swing(runner.directory, ota)
        otas[ota] = entry
    return otas


# Capacitors

def node_capacitors(text, nodes, ground=("vss", "0")):
    """Return the MIM instances and plain capacitors from each node to ground in a netlist."""
    found = {node: {"mim": [], "plain": 0.0} for node in nodes}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word.startswith("x") and MIM in (field.lower() for field in fields):
            if len(fields) < 4 or fields[3].lower() != MIM:
                raise TrimError(f"line {number}: expected 'X top bottom {MIM} w= l=': {line.strip()}")
            top, bottom = fields[1], fields[2]
            sizes = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
            if "w" not in sizes or "l" not in sizes:
                raise TrimError(f"line {number}: MIM without w and l: {line.strip()}")
            if top in found and bottom in ground:
                found[top]["mim"].append((spice_number(sizes["w"]), spice_number(sizes["l"])))
            elif bottom in found:
                raise TrimError(f"line {number}: MIM with its bottom plate on {bottom}")
        elif word.startswith("c") and not word.startswith(".") and len(fields) >= 4:
            top, bottom = fields[1], fields[2]
            if top in found and bottom in ground:
                found[top]["plain"] += spice_number(fields[3])
            elif bottom in found and top in ground:
                found[bottom]["plain"] += spice_number(fields[3])
    return found


def mim_capacitance(runner, width, length):
    """Simulate one MIM capacitor at the corner and return its capacitance."""
    name = f"mim_w{width:g}_l{length:g}"
    control = [
        ".control",
        "ac lin 1 1meg 1meg",
        "let cap = -imag(i(vtop))/(2*pi*1e6)",
        'echo "mim_f = $&cap"',
        ".endc",
    ]
    netlist = ["vtop top 0 dc 0.9 ac 1", f"xcap top 0 {MIM} w={width:g} l={length:g}"]
    log = runner.simulate(name, compose(f"ashtrack_lpf MIM capacitor {width:g} um by {length:g} um",
                                        runner.header, runner.cells, netlist, control))
    check_log(log, runner.temp)
    values = [float(value) for figure, value in figures(log) if figure == "mim_f"]
    if len(values) != 1 or values[0] <= 0:
        raise TrimError(f"{name}: no capacitance read")
    return values[0]


def filter_parts(runner, otas):
    """Return the capacitance on n1 and vout: kit capacitors, and parasitics from wires and OTAs."""
    top = Path(runner.root, TOP_NETLIST).read_text()
    load = Path(runner.root, TEMPLATE).read_text()
    inside = node_capacitors(top, ("n1", "vout"))
    outside = node_capacitors(load, ("vout",))
    if not inside["n1"]["mim"] or not inside["vout"]["mim"]:
        raise TrimError(f"{TOP_NETLIST}: no MIM capacitor on n1 or vout")
    if not outside["vout"]["mim"]:
        raise TrimError(f"{TEMPLATE}: no MIM load on vout")

    measured = {}

    def kit(instances):
        total = 0.0
        for size in instances:
            if size not in measured:
                measured[size] = mim_capacitance(runner, *size)
                progress(f"MIM {size[0]:g} um by {size[1]:g} um is {measured[size] * 1e12:.4f} pF")
            total += measured[size]
        return total

    first, second = otas["xota1"], otas["xota2"]
    c1 = kit(inside["n1"]["mim"])
    c2 = kit(inside["vout"]["mim"] + outside["vout"]["mim"])
    cp1 = inside["n1"]["plain"] + first["cout"] + second["cinp"]
    cp2 = inside["vout"]["plain"] + outside["vout"]["plain"] + second["cout"] + second["cinn"] + first["cinn"]
    return {"c1": c1, "c2": c2, "cp1": cp1, "cp2": cp2}

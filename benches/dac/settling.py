"""Post script of the mirror and powerup benches: settling times and the VBP time constant."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cirmap import sim, tech  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/dac.limits.toml"

# half an LSB of the 20 uA full scale, rounded down
BAND = 39e-9

# the tail of a step record that must lie inside the band, so that its last sample is final
QUIET_TAIL = 0.2

# share of the step over which the array current is fitted to one exponential
FIT_WINDOW = (0.1, 0.01)

# a record may end this share of the stop time away from it, well above wrdata's rounding
SPAN_TOLERANCE = 1e-6

ABSOLUTE_ZERO = -273.15

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


class SettlingError(Exception):
    pass


# waveforms
def read_columns(path, count):
    """Columns of an ngspice wrdata file of count vectors, as (times, [values, ...])."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SettlingError(f"cannot read {path}: {error.strerror}") from None
    times, columns = [], [[] for _ in range(count)]
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise SettlingError(f"{path}:{number}: {len(words)} numbers, expected {2 * count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SettlingError(f"{path}:{number}: {line.strip()!r} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise SettlingError(f"{path}:{number}: a value is not finite")
        if any(values[2 * index] != values[0] for index in range(count)):
            raise SettlingError(f"{path}:{number}: the columns disagree on the time")
        if times and values[0] <= times[-1]:
            raise SettlingError(f"{path}:{number}: time {values[0]:g} does not increase")
        times.append(values[0])
        for index in range(count):
            columns[index].append(values[2 * index + 1])
    if len(times) < 10:
        raise SettlingError(f"{path} holds {len(times)} time points, too few for a transient")
    return times, columns


def transient_span(deck):
    """Start and stop time of the one transient that a deck runs."""
    found = [(number, line.split()) for number, line in sim.logical_lines(deck)
             if number > 1 and line.split()[0].lower() in ("tran", ".tran")]
    if len(found) != 1:
        raise SettlingError(f"the deck runs {len(found)} transients, not one")
    number, words = found[0]
    values = [spice_number(word) for word in words[1:] if word.lower() != "uic"]
    if len(values) < 2:
        raise SettlingError(f"line {number}: the transient has no stop time")
    stop = values[1]
    start = values[2] if len(values) > 2 else 0.0
    if not 0 <= start < stop:
        raise SettlingError(f"line {number}: the transient runs from {start:g} to {stop:g} s")
    return start, stop


def record(folder, name, count):
    """A wrdata file of the run, which must span the deck's transient from start to stop."""
    times, columns = read_columns(folder / name, count)
    try:
        deck = (folder / "run.sp").read_text()
    except OSError as error:
        raise SettlingError(f"cannot read the deck {folder / 'run.sp'}: {error.strerror}") from None
    start, stop = transient_span(deck)
    tolerance = SPAN_TOLERANCE * stop
    if abs(times[0] - start) > tolerance:
        raise SettlingError(f"{name} starts at {times[0] * 1e6:g} us, not at the deck's "
                            f"{start * 1e6:g} us")
    if times[-1] < stop - tolerance:
        raise SettlingError(f"{name} ends at {times[-1] * 1e6:g} us, short of the deck's stop time "
                            f"of {stop * 1e6:g} us, so the record is cut")
    if times[-1] > stop + tolerance:
        raise SettlingError(f"{name} runs to {times[-1] * 1e6:g} us, past the deck's stop time "
                            f"of {stop * 1e6:g} us")
    return times, columns


def step_time(times, drive):
    """First time the drive leaves its starting value by more than 1 %."""
    start = drive[0]
    for time, value in zip(times, drive):
        if abs(value - start) > 0.01 * abs(start):
            return time
    raise SettlingError("the drive never steps")


def settling_time(times, values, start, final, band=BAND):
    """Time from start until values stay within band of final."""
    last = None
    for index in range(len(times)):
        if times[index] >= start and abs(values[index] - final) > band:
            last = index
    if last is None:
        raise SettlingError("the current never leaves the band after the start, so the drive "
                            "did not reach it")
    if last == len(times) - 1:
        raise SettlingError(f"the current is still {abs(values[-1] - final) * 1e9:.1f} nA from "
                            f"its final value at the end of the run")

    # the crossing into the band, between the last sample outside and the next
    before, after = abs(values[last] - final) - band, abs(values[last + 1] - final) - band
    crossing = times[last] + (times[last + 1] - times[last]) * before / (before - after)
    return crossing - start


def final_value(times, values, start, band=BAND):
    """The last sample, once the last part of the record stays well inside the band."""
    tail = times[-1] - QUIET_TAIL * (times[-1] - start)
    quiet = [value for time, value in zip(times, values) if time >= tail]
    if max(quiet) - min(quiet) > band / 10:
        raise SettlingError(f"the current still moves by {(max(quiet) - min(quiet)) * 1e9:.2f} nA "
                            "over the end of the run, so the run is too short to give its final value")
    return values[-1]


def time_constant(times, values, start, final, window=FIT_WINDOW):
    """Time constant of the exponential tail, fitted to ln|value - final| against time."""
    initial = max(abs(value - final) for time, value in zip(times, values) if time >= start)
    upper, lower = window[0] * initial, window[1] * initial
    points = [(time, math.log(abs(value - final))) for time, value in zip(times, values)
              if time > start and lower <= abs(value - final) <= upper]
    if len(points) < 5:
        raise SettlingError(f"{len(points)} samples lie between {window[0]:.0%} and "
                            f"{window[1]:.0%} of the step, too few to fit")
    mean_t = sum(t for t, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    slope = (sum((t - mean_t) * (y - mean_y) for t, y in points)
             / sum((t - mean_t) ** 2 for t, _ in points))
    if slope >= 0:
        raise SettlingError("the current moves away from its final value over the fit")
    return -1 / slope


# netlists
# the cells that the mirror bench instantiates, read from its cells.spice
MIRROR_CELLS = ("dac_mirror", "dac_array")


def spice_number(word, unit=""):
    try:
        return sim.spice_number(word, unit)
    except sim.NetlistError as error:
        raise SettlingError(str(error)) from None


def parameter(element, key, default=None):
    word = element.params.get(key, default)
    if word is None:
        raise SettlingError(f"line {element.line}: {element.name} has no {key}=")
    try:
        return sim.spice_number(word)
    except sim.NetlistError:
        raise SettlingError(f"line {element.line}: {element.name} has {key}={word}, "
                            "which is not a number") from None


def length(element, key):
    value = parameter(element, key)
    if value <= 0:
        raise SettlingError(f"line {element.line}: {element.name} has {key}={element.params[key]}, "
                            "not a length above zero")
    return value


def whole(element, key, default, least):
    """A count such as m= or b=, a whole number of at least least."""
    value = parameter(element, key, default)
    if value != int(value) or value < least:
        raise SettlingError(f"line {element.line}: {element.name} has {key}="
                            f"{element.params.get(key, default)}, not a whole number of {least} or more")
    return int(value)


def nanometres(element, key):
    return round(length(element, key) * 1e9)


def on_net(node, net):
    return node == net or node.startswith(net + "__")


def deck_elements(text):
    """Device lines of a deck outside its subcircuits and its control block. Line 1 is the title."""
    elements, depth, control = [], 0, False
    for number, line in sim.logical_lines(text):
        keyword = line.split()[0].lower()
        if number == 1:
            continue
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif not (control or depth or keyword.startswith(".")) and keyword[0].upper() in sim.ELEMENTS:
            elements.append(sim.element(number, line))
    return elements


def cell_elements(text, cells=MIRROR_CELLS):
    """The elements of each cell, every one read through to its .ends."""
    return [element for cell in cells for element in sim.subcircuit(text, cell)]


def is_pmos(element):
    if element.name[0].lower() != "x" or element.model.lower() != "sg13_hv_pmos":
        return False
    if len(element.nodes) != 4:
        raise SettlingError(f"line {element.line}: {element.name} has {len(element.nodes)} nodes, "
                            "not d, g, s and b")
    return True


def vbp_load(elements, net="VBP"):
    """Wiring capacitance, gate counts by size and the series resistor, with its other end, on VBP."""
    wiring, gates, resistors = 0.0, {}, []
    for element in elements:
        nodes = element.nodes
        if element.name[0].lower() == "c":
            if len(nodes) != 2:
                raise SettlingError(f"line {element.line}: {element.name} has {len(nodes)} nets, "
                                    "not two")
            if on_net(nodes[0], net) != on_net(nodes[1], net):
                value = spice_number(element.model, "f")
                if value < 0:
                    raise SettlingError(f"line {element.line}: a capacitance of {value:g} F")
                wiring += value
        elif is_pmos(element):
            if on_net(nodes[1], net):
                size = (nanometres(element, "w"), nanometres(element, "l"))
                gates[size] = gates.get(size, 0) + whole(element, "m", "1", 1)
        elif element.name[0].lower() == "x" and element.model.lower() in RESISTORS \
                and (on_net(nodes[0], net) or on_net(nodes[1], net)):
            other = nodes[1] if on_net(nodes[0], net) else nodes[0]
            resistors.append((other, element))
    if len(resistors) != 1:
        raise SettlingError(f"found {len(resistors)} poly resistors on {net}, expected 1")
    return wiring, gates, resistors[0]


def diode_count(elements, node):
    """Diode-connected reference cells on the resistor's far end."""
    count = 0
    for element in elements:
        if is_pmos(element) and element.nodes[0] == node and element.nodes[1] == node:
            count += whole(element, "m", "1", 1)
    if not count:
        raise SettlingError(f"no diode-connected reference cell on {node}")
    return count


# the kit's poly resistor models
RESISTORS = ("rhigh", "rppd")


def kit_resistor(kind, res_corner):
    """Sheet resistance at the corner and the geometry and temperature terms of a poly resistor."""
    if kind not in RESISTORS:
        raise SettlingError(f"no hand model of the poly resistor {kind}")
    models = tech.kit_root() / "libs.tech/ngspice/models"
    corners = (models / "cornerRES.lib").read_text()
    section = re.search(rf"^\.LIB res_{res_corner}\s*$(.*?)^\.ENDL", corners, re.M | re.S | re.I)
    if not section:
        raise SettlingError(f"cornerRES.lib has no section res_{res_corner}")
    sheet = re.search(rf"rsh_{kind}\s*=\s*(\S+)", section.group(1))
    text = (models / "resistors_mod.lib").read_text()
    body = re.search(rf"^\.subckt {kind}\b(.*?)^\.ends {kind}", text, re.M | re.S)
    if not (sheet and body):
        raise SettlingError(f"the kit's {kind} model has changed its form")
    found = {}
    for key, pattern in [("kappa", r"kappa=(\S+)"), ("ps", r"[\s+]ps=(\S+)"),
                         ("width_offset", r"weff=w([-+]\S+)"), ("xw", r"xw=(\S+)"),
                         ("tc1", r"\+tc1=(\S+)"), ("tc2", r"\+tc2=(\S+)"),
                         ("contact", r"rzspec=(\S+)"), ("tc1rc", r"tc1rc=(\S+)"),
                         ("tc2rc", r"tc2rc=(\S+)")]:
        match = re.search(pattern, body.group(1))
        if match:
            found[key] = float(match.group(1))
        elif key == "tc2rc":
            # rppd's model leaves it out, and r3_cmc then takes 0
            found[key] = 0.0
        else:
            raise SettlingError(f"the kit's {kind} model has no {key}")
    found["sheet"] = float(sheet.group(1))
    return found


def resistor_ohm(model, w, l, bends, temp, tnom=27.0):
    """A poly resistor by hand: the body from the sheet resistance, and a contact at each end."""
    weff = w + model["width_offset"]
    leff = (bends + 1) * l + (2 / model["kappa"] * weff + model["ps"]) * bends
    # xw is in um and changes the body's width beyond weff
    width = weff + model["xw"] * 1e-6
    delta = temp - tnom
    body = model["sheet"] * leff / width * (1 + model["tc1"] * delta + model["tc2"] * delta ** 2)
    contact = model["contact"] / w * (1 + model["tc1rc"] * delta + model["tc2rc"] * delta ** 2)
    return body + 2 * contact


def res_corner(corner):
    table = sim.corners(LIMITS)
    if corner not in table:
        raise SettlingError(f"no corner {corner} in {LIMITS.name}")
    return table[corner].get("res", "typ")


def printed(text, name):
    """A figure that the bench printed once, which must be finite and above zero."""
    words = [word for key, word in FIGURE.findall(text) if key == name]
    if not words:
        raise SettlingError(f"the bench printed no {name}")
    if len(words) > 1:
        raise SettlingError(f"the bench printed {name} {len(words)} times")
    try:
        value = sim.spice_number(words[0])
    except sim.NetlistError:
        raise SettlingError(f"{name} = {words[0]} is not a finite number") from None
    if value <= 0:
        raise SettlingError(f"{name} = {words[0]} is not above zero")
    return value


def temperature(value):
    """A temperature in C, given as a number or as the word of an argument."""
    if isinstance(value, str):
        try:
            value = sim.spice_number(value)
        except sim.NetlistError:
            raise SettlingError(f"a temperature of {value} C is not a finite number") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SettlingError(f"a temperature of {value!r} is not a number")
    if not (math.isfinite(value) and value > ABSOLUTE_ZERO):
        raise SettlingError(f"a temperature of {value:g} C is not a finite one above "
                            f"{ABSOLUTE_ZERO:g} C")
    return value


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SettlingError(f"{name} is not set")
    return value


# benches
# W and L in nm
LSB_CELL = (600, 10000)
DECOUPLING = (10000, 10000)


def hand_time_constant(folder, corner, temp):
    """(R + 1 / (n gm)) x C on VBP, with its parts."""
    temp = temperature(temp)
    log = (folder / "run.log").read_text()
    elements = (cell_elements((folder / "cells.spice").read_text())
                + deck_elements((folder / "run.sp").read_text()))
    wiring, gates, (far_end, resistor) = vbp_load(elements)
    other = set(gates) - {LSB_CELL, DECOUPLING}
    if other:
        raise SettlingError(f"gates on VBP of a size the bench has no replica for: {sorted(other)}")
    capacitance = (gates.get(LSB_CELL, 0) * printed(log, "lsb_gate_ff")
                   + gates.get(DECOUPLING, 0) * printed(log, "decoupling_ff")) * 1e-15 + wiring
    model = kit_resistor(resistor.model.lower(), res_corner(corner))
    resistance = resistor_ohm(model, length(resistor, "w"), length(resistor, "l"),
                              whole(resistor, "b", "0", 0), temp)
    diodes = diode_count(elements, far_end)
    diode = 1 / (diodes * printed(log, "diode_gm_us") * 1e-6)
    return {
        "r_hand_mohm": resistance / 1e6,
        "diode_kohm": diode / 1e3,
        "c_vbp_pf": capacitance * 1e12,
        "wiring_pf": wiring * 1e12,
        "lsb_gates": gates.get(LSB_CELL, 0),
        "decoupling_gates": gates.get(DECOUPLING, 0),
        "tau_hand_us": (resistance + diode) * capacitance * 1e6,
    }


def mirror(folder, corner, temp):
    times, (current, _, drive) = record(folder, "mirror_step.txt", 3)
    start = step_time(times, drive)
    final = final_value(times, current, start)
    result = {"settle_us": settling_time(times, current, start, final) * 1e6,
              "tau_sim_us": time_constant(times, current, start, final) * 1e6}
    result.update(hand_time_constant(folder, corner, temp))
    result["tau_ratio"] = result["tau_hand_us"] / result["tau_sim_us"]
    return result


def powerup(folder):
    times, (current,) = record(folder, "powerup.txt", 1)
    final = printed((folder / "run.log").read_text(), "outp_op_ua") * 1e-6
    return {"powerup_us": settling_time(times, current, 0.0, final) * 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["mirror", "powerup"])
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="corner name (default $SIGNOFF_CORNER)")
    parser.add_argument("--temp", help="temperature in C (default $SIGNOFF_TEMP)")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(arguments.folder or environment("SIGNOFF_DIR"))
        if arguments.bench == "mirror":
            corner = arguments.corner or environment("SIGNOFF_CORNER")
            temp = temperature(arguments.temp if arguments.temp is not None
                               else environment("SIGNOFF_TEMP"))
            result = mirror(folder, corner, temp)
        else:
            result = powerup(folder)
    except (SettlingError, sim.SimError, tech.TechError, OSError, ValueError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Ripple, output resistance and headroom of the DAC core's topologies on the schematic.

The study runs the core in its unit form, each unit a subcircuit with its own cascode and switch
pair, which it can edit. It differs from dac_core only by the dummies and the spare cell.

Run: python3 benches/dac/studies/core_topology.py [part] [folder]
where part is ripple, rout, zout, iref, crossings or all.
"""

import re
import sys
import time
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from cirmap import sim  # noqa: E402
from cirmap.blocks.dac import mirror  # noqa: E402
from cirmap.blocks.dac.core import unit_form  # noqa: E402
from cirmap.blocks.dac.segmentation import UNIT_CELLS  # noqa: E402

CORNERS = ("tt", "ss", "ff")
BENCH = ROOT / "benches/dac/core.sp"


def replaced(text, old, new, count=1):
    """text with old replaced by new exactly count times, so an edit never misses silently."""
    found = text.count(old)
    if found != count:
        raise ValueError(f"expected {count} of {old!r} to edit, found {found}")
    return text.replace(old, new)


# the core bench probes unit 0 in the drawn parts; here it is the unit subcircuit XU0
PROBES = (("@n.xdut.xcascodes.xmc0.", "@n.xdut.xu0.xmc."), ("@n.xdut.xarray.xm8_1.", "@n.xdut.xu0.xm1."))


def bench(extra=""):
    """The core bench with the includes that signoff would supply and extra control lines."""
    deck = replaced(BENCH.read_text(), "\nVdd VDD", "\n.include corner.inc\n.include cells.spice\nVdd VDD")
    for drawn, study in PROBES:
        deck = replaced(deck, drawn, study)
    if extra:
        deck = replaced(deck, "\nlet full_scale = i(voutp)", f"\n{extra}\nlet full_scale = i(voutp)")
    return deck


def netlist(made=None):
    """The unit form of the core, named dac_core for the bench."""
    made = made or unit_form()
    return replaced(made.circuit.spice(), f".subckt {made.name} ", ".subckt dac_core ")


def run(deck, cells, folder, corner="tt", **params):
    table = sim.corners(ROOT / "signoff/dac.limits.toml")
    files = {"corner.inc": sim.corner_header(table[corner], **params), "cells.spice": cells}
    return sim.run(deck, folder, files)


# topologies of the plan's ripple table, as edits of the generated netlist
def per_cell_cascodes(text, minimum=False):
    """Every LSB cell on a cascode of its own, the cascodes of a unit joined at its switch."""
    lines = []
    for line in text.splitlines():
        match = re.fullmatch(r"XU(\d+) VDD VBP VBC S(\d+) D(\d+) dac_unit(\d*)", line)
        if not match:
            lines.append(line)
            continue
        # the first cell keeps the unit's names, so that the bench's probes still find them
        index, cells = match.group(1), int(match.group(4) or 1)
        lines.append(f"XU{index} VDD VBP VBC S{index} D{index} dac_unit")
        for cell in range(1, cells):
            lines.append(f"XU{index}_{cell} VDD VBP VBC S{index}_{cell} D{index} dac_unit")
    text = "\n".join(lines) + "\n"
    if len(re.findall(r"^XU\S+ VDD VBP VBC \S+ D\d+ dac_unit$", text, re.M)) != sum(UNIT_CELLS):
        raise ValueError("the per-cell cascode edit did not give one unit a cell")
    if minimum:
        # the array's four unit sizes each hold the cascode line
        text = replaced(text, "XMC D VBC S VDD sg13_hv_pmos w=0.5u l=1u",
                        "XMC D VBC S VDD sg13_hv_pmos w=0.3u l=0.4u", 4)
    return text


def switch_well_on_vdd(text):
    return replaced(text, "OUTP OUTN VDDQ dac_switch", "OUTP OUTN VDD dac_switch", len(UNIT_CELLS))


def quiet_off_gates(deck):
    """OFF switch gates on a DC source of their own, so they carry no ripple."""
    lines = deck.splitlines()
    edited = 0
    for number, line in enumerate(lines):
        if line.startswith("+ VDD VDD"):
            lines[number] = line.replace("VDD", "VQUIET")
            edited += line.count("VDD")
    if edited != len(UNIT_CELLS):
        raise ValueError(f"found {edited} OFF gates in the bench, not {len(UNIT_CELLS)}")
    return replaced("\n".join(lines) + "\n", "\nVoutn OUTN", "\nVquiet VQUIET 0 {vdd}\nVoutn OUTN")


def resistors_over_substrate(text):
    """The series resistors' bodies on VSS, as over bare substrate, in place of a VDD well."""
    for start, kind in (("XRSP VBPR VBP", mirror.VBP_RESISTOR[0]), ("XRSC IREF VBC", mirror.VBC_RESISTOR[0])):
        text = replaced(text, f"{start} VDD {kind}", f"{start} VSS {kind}")
    return text


def no_crossings(deck):
    return replaced(replaced(deck, "Cxbp VBP 0 5f\n", ""), "Cxbc VBC 0 5f\n", "")


ARRANGEMENTS = [
    ("cascode per LSB cell, switches in the VDD well", lambda n: switch_well_on_vdd(per_cell_cascodes(n)), no_crossings),
    ("the same, switch well quiet", per_cell_cascodes, no_crossings),
    ("cascode per LSB cell at minimum size, switch well quiet, off gates quiet",
     lambda n: per_cell_cascodes(n, minimum=True), lambda d: quiet_off_gates(no_crossings(d))),
    ("cascode per unit (34), switch well on VDD", switch_well_on_vdd, no_crossings),
    ("cascode per unit (34), switch well quiet", lambda n: n, no_crossings),
    ("cascode per unit (34), switch well quiet, 5 fF from VBP and VBC to VSS", lambda n: n, lambda d: d),
    ("the same with the series resistors over substrate", resistors_over_substrate, lambda d: d),
]


def ripple(folder):
    print("| arrangement | " + " | ".join(CORNERS) + " |")
    print("| --- | " + " | ".join("---" for _ in CORNERS) + " |")
    for number, (label, edit, deck_edit) in enumerate(ARRANGEMENTS):
        cells, deck = edit(netlist()), deck_edit(bench())
        figures = [run(deck, cells, Path(folder) / f"ripple{number}" / c, c) for c in CORNERS]
        print(f"| {label} | " + " | ".join(f"{sim.figure(f, 'ripple_pct'):.3f} %" for f in figures) + " |")


# output resistance intact and under the two cascode faults
Device = namedtuple("Device", "gm gmb gds")

# Every node gets rshunt to VSS so that a floating gate has a figure. The plan's 1e12 puts
# 1 pS on OUTP and on each of the 34 cascode drains, which reads 8.2 GOhm at tt as 6.2 GOhm.
RSHUNT = "1e15"


def stack_conductance(base, stages):
    """Small-signal conductance into the top of a series stack of devices.

    base is the conductance from the lowest node to AC ground. Each stage is a device with its
    source on the node below and its gate and bulk on AC ground, then a shunt from its drain to
    AC ground. A device passes on g gds / (g + gm + gmb + gds) of the conductance g below it.
    """
    conductance = base
    for device, shunt in stages:
        conductance = conductance * device.gds / (conductance + device.gm + device.gmb + device.gds) + shunt
    return conductance


def _operating_point(index):
    cells = [f"@n.xdut.xu{index}.xm{cell}.nsg13_hv_pmos" for cell in range(1, UNIT_CELLS[index] + 1)]
    cascode = f"@n.xdut.xu{index}.xmc.nsg13_hv_pmos"
    on, off = f"@n.xdut.xw{index}.xmp.nsg13_hv_pmos", f"@n.xdut.xw{index}.xmn.nsg13_hv_pmos"
    quantities = {
        "lsb": " + ".join(f"{cell}[gds]" for cell in cells),
        "source_shunt": " + ".join(f"abs({cell}[gjd])" for cell in cells) + f" + abs({cascode}[gjs])",
        "cascode_gm": f"{cascode}[gm]",
        "cascode_gmb": f"{cascode}[gmb]",
        "cascode_gds": f"{cascode}[gds]",
        "drain_shunt": f"abs({cascode}[gjd]) + abs({on}[gjs]) + abs({off}[gjs])",
        "switch_gm": f"{on}[gm]",
        "switch_gmb": f"{on}[gmb]",
        "switch_gds": f"{on}[gds]",
        "output_shunt": f"abs({on}[gjd])",
    }
    lines = [f"let u{index}_{name} = {value}" for name, value in quantities.items()]
    return lines + ["print " + " ".join(f"u{index}_{name}" for name in quantities)]


OPERATING_POINT = "\n".join(line for i in range(len(UNIT_CELLS)) for line in _operating_point(i))


def unit_conductance(figures, index):
    """One unit at OUTP: its LSB cells, cascode and ON switch in series, from the printed op point."""
    def value(name):
        return sim.figure(figures, f"u{index}_{name}")

    cascode = Device(value("cascode_gm"), value("cascode_gmb"), value("cascode_gds"))
    switch = Device(value("switch_gm"), value("switch_gmb"), value("switch_gds"))
    # rshunt sits on every node as well, 1 fS against about 4 pS a unit
    shunt = 1 / float(RSHUNT)
    base = value("lsb") + value("source_shunt") + shunt
    return stack_conductance(base, [(cascode, value("drain_shunt") + shunt),
                                    (switch, value("output_shunt"))])


def hand_rout_mohm(figures):
    return 1 / sum(unit_conductance(figures, i) for i in range(len(UNIT_CELLS))) / 1e6


def swing_factor(figures, index, device):
    """gds / (gm + gmb + gds) of unit index's cascode or ON switch, for the table."""
    gm, gmb, gds = (sim.figure(figures, f"u{index}_{device}_{name}") for name in ("gm", "gmb", "gds"))
    return gds / (gm + gmb + gds)


def open_cascode_gate(text):
    """Unit 0's cascode gate on a net of its own, held near VSS by rshunt."""
    return replaced(text, "XU0 VDD VBP VBC S0 D0 dac_unit8", "XU0 VDD VBP VBC_OPEN S0 D0 dac_unit8")


def cut_cascode_bias(text):
    """VBC cut where it enters the cascode bank: every array unit's gate on one floating net."""
    text, found = re.subn(r"^(XU\d+ VDD VBP) VBC ", r"\1 VBC_CUT ", text, flags=re.M)
    if found != len(UNIT_CELLS):
        raise ValueError(f"cut the bias of {found} units, not {len(UNIT_CELLS)}")
    return text


ROUT_CASES = {
    "intact": ("intact", lambda text: text, "vbc"),
    "open": ("unit 0 cascode gate open", open_cascode_gate, "xdut.vbc_open"),
    "cut": ("VBC cut at the bank", cut_cascode_bias, "xdut.vbc_cut"),
}


def rout_case(case, corner, folder):
    """Simulated and hand DC output resistance of one case, with the run's figures."""
    _, edit, gate = ROUT_CASES[case]
    extra = OPERATING_POINT + f"\nlet gate_v = v({gate})\nprint gate_v"
    deck = replaced(bench(extra), "\nVdd VDD", f"\n.option rshunt={RSHUNT}\nVdd VDD")
    # the hand figure takes the switch well as AC ground, so the run reports how far it follows
    swing = "\nlet vddq_swing = mag(v(xdut.vddq))\nprint rout_dc_mohm vddq_swing\n"
    deck = replaced(deck, "\nprint rout_dc_mohm\n", swing)
    figures = run(deck, edit(netlist()), folder, corner)
    return sim.figure(figures, "rout_dc_mohm"), hand_rout_mohm(figures), figures


def rout(folder):
    print("| case | corner | DC output resistance | hand | hand / simulated | unit 0 cascode factor "
          "| unit 0 switch factor | unit 0 cascode gate | VDDQ swing |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    for case, (label, _, _) in ROUT_CASES.items():
        for corner in CORNERS:
            simulated, hand, figures = rout_case(case, corner, Path(folder) / "rout" / case / corner)
            print(f"| {label} | {corner} | {simulated:.0f} MOhm | {hand:.0f} MOhm | {hand / simulated:.3f} "
                  f"| {swing_factor(figures, 0, 'cascode'):.3f} | {swing_factor(figures, 0, 'switch'):.3f} "
                  f"| {sim.figure(figures, 'gate_v'):.2f} V | {sim.figure(figures, 'vddq_swing') * 100:.1f} % |")


# OUTP impedance at 500 kHz against the capacitance summed by hand
# On the cascode drain: its junction, overlap and intrinsic drain capacitance. The ON switch is
# in deep triode with its gate at VSS, so its whole gate capacitance and both junctions count.
# The OFF switch adds its source junction and overlap, its gate being on VDD.
def _capacitance(index):
    cascode = f"@n.xdut.xu{index}.xmc.nsg13_hv_pmos"
    on, off = f"@n.xdut.xw{index}.xmp.nsg13_hv_pmos", f"@n.xdut.xw{index}.xmn.nsg13_hv_pmos"
    terms = [f"{cascode}[{name}]" for name in ("cjd", "cgdol", "cdd")]
    terms += [f"{on}[{name}]" for name in ("cgg", "cgsol", "cgdol", "cjd", "cjs")]
    terms += [f"{off}[{name}]" for name in ("cjs", "cgsol")]
    return f"let c{index} = " + " + ".join(f"abs({term})" for term in terms)


CAPACITANCE = "\n".join(_capacitance(i) for i in range(len(UNIT_CELLS)))
CAPACITANCE += "\nlet outp_ff = (" + " + ".join(f"c{i}" for i in range(len(UNIT_CELLS))) + ") * 1e15"
CAPACITANCE += "\nlet zhand500k_mohm = 1 / (2 * pi * 500e3 * outp_ff * 1e-15) / 1e6\nprint outp_ff zhand500k_mohm"


def zout(folder):
    print("| corner | capacitance on OUTP and the cascode drains | hand at 500 kHz | measured |")
    print("| --- | --- | --- | --- |")
    for corner in CORNERS:
        figures = run(bench(CAPACITANCE), netlist(), Path(folder) / "zout" / corner, corner)
        print(f"| {corner} | {sim.figure(figures, 'outp_ff'):.0f} fF "
              f"| {sim.figure(figures, 'zhand500k_mohm'):.2f} MOhm "
              f"| {sim.figure(figures, 'zout500k_mohm'):.2f} MOhm |")


# the chosen core across the ranges
def crossings(folder):
    names = ("ripple_pct", "rout_dc_mohm", "casc_margin_v", "lsb_vsd_v", "lsb_margin_v",
             "idd_ua", "full_scale_ua")
    print("| process | temp | VDD | " + " | ".join(names) + " |")
    print("|" + " --- |" * (3 + len(names)))
    for corner in CORNERS:
        for temp in (-40, 27, 125):
            for vdd in (3.0, 3.3, 3.6):
                table = sim.corners(ROOT / "signoff/dac.limits.toml")
                point = dict(table[corner], temp=temp, vdd=vdd)
                files = {"corner.inc": sim.corner_header(point), "cells.spice": netlist()}
                figures = sim.run(bench(), Path(folder) / "cross" / f"{corner}_{temp}_{vdd}", files)
                print(f"| {corner} | {temp} | {vdd} | "
                      + " | ".join(f"{sim.figure(figures, n):.4g}" for n in names) + " |")


# stray capacitance on the IREF pin, which the master DAC and its wire bring
def iref(folder):
    loads = ("0", "100f", "200f", "300f", "1p")
    print("| IREF to VSS | " + " | ".join(CORNERS) + " |")
    print("| --- | " + " | ".join("---" for _ in CORNERS) + " |")
    for load in loads:
        deck = replaced(bench(), "\nIref IREF 0 {iref}", f"\nIref IREF 0 {{iref}}\nCiref IREF 0 {load}")
        figures = [run(deck, netlist(), Path(folder) / "iref" / load / c, c) for c in CORNERS]
        print(f"| {load}F | " + " | ".join(f"{sim.figure(f, 'ripple_pct'):.3f} %" for f in figures) + " |")


PARTS = {"ripple": ripple, "rout": rout, "zout": zout, "iref": iref, "crossings": crossings}


def main(part="all", folder="build/studies/core_topology"):
    for name, function in PARTS.items():
        if part in (name, "all"):
            start = time.time()
            function(folder)
            print(f"\n{name}: {time.time() - start:.0f} s\n")


if __name__ == "__main__":
    main(*sys.argv[1:])

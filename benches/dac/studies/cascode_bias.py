"""Cascode bias of the thermometer unit: one dac_unit8 mirrored from four reference units, on the schematic.

Run: python3 benches/dac/studies/cascode_bias.py [folder]
"""

import itertools
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from cirmap import sim  # noqa: E402
from cirmap.blocks.dac.unit import CASCODE, unit  # noqa: E402
from cirmap.devices import Resistor  # noqa: E402

ROOT = Path(__file__).resolve().parents[3]
REFERENCE_UNITS = 4
ROUT_MIN_GOHM = 68
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (3.0, 3.3, 3.6)
# resistor corner taken with each MOS corner, as in the DAC's corner table
RESISTOR_CORNERS = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
AMPLITUDES = (2.5e-6, 1.25e-6, 0.625e-6)
HOT_POINTS = (("ss", 125, 3.0), ("ff", 125, 3.0))


def resistor_line(resistor, name, top, bottom):
    # body on VDD; the DC figures do not depend on it
    words = " ".join(f"{key}={value}" for key, value in resistor.spice_params().items())
    return f"X{name} {top} {bottom} VDD {resistor.spice_name} {words}"


def resistor_label(resistor):
    return f"{resistor.kind} w {resistor.w:g} um, l {resistor.l:g} um, b {resistor.bends}"


@dataclass(frozen=True)
class Option:
    name: str
    label: str
    cascode: tuple = CASCODE
    reference_cascode: tuple = None
    shift: Resistor = None

    @property
    def array_cell(self):
        return unit(8, cascode=self.cascode)

    @property
    def reference_cell(self):
        return unit(8, cascode=self.reference_cascode or self.cascode)

    def reference(self):
        cell = self.reference_cell.name
        lines = []

        # stacked diodes: LSB gates on their drains, cascode gate on its drain
        if self.shift is None:
            for index in range(REFERENCE_UNITS):
                lines.append(f"Xref{index} VDD VBP VBC VBP VBC {cell}")

        # self-biased: cascode drains on VBP, VBC a resistor drop below
        else:
            for index in range(REFERENCE_UNITS):
                lines.append(f"Xref{index} VDD VBP VBC SREF{index} VBP {cell}")
            lines.append(resistor_line(self.shift, "shift", "VBP", "VBC"))

        lines.append("Iref VBC 0 {iref}")
        # Without a starting point the rhigh model can settle at a nonsense point far outside
        # the rails, so we start the bias nets where they belong. simulate() checks the result.
        lines.append(".nodeset v(VBP)={vdd-0.9} v(VBC)={vdd-1.8}")
        return "\n".join(lines)


OPTIONS = [
    Option("stacked", "1. stacked diodes"),
    Option("rhigh_split", "2. self-biased, rhigh 0.5/20 um, b 4",
           shift=Resistor("rhigh", 0.5, 20.0, 4)),
    Option("rhigh_centre", "2. self-biased, rhigh 0.5/22.5 um, b 4",
           shift=Resistor("rhigh", 0.5, 22.5, 4)),
    Option("stacked_w1", "3. stacked diodes, 1/1 um cascode", cascode=(1.0, 1.0)),
    Option("stacked_w2", "3. stacked diodes, 2/1 um cascode", cascode=(2.0, 1.0)),
    Option("rppd", "4. self-biased, rppd 0.5/20 um, b 29",
           shift=Resistor("rppd", 0.5, 20.0, 29)),
    Option("wide_reference", "4. stacked diodes, 4/0.5 um reference cascode",
           reference_cascode=(4.0, 0.5)),
]
CHOSEN = "wide_reference"

DECK = """* cascode bias study: {label}
.include corner.inc
.include cells.spice

Vdd VDD 0 {{vdd}}
{reference}
Xdut VDD VBP VBC SDUT OUT {array}
Vout OUT 0 {{vout}} ac 1
* The default reltol leaves the bias nets about 0.5 mV loose, which moves Rout by 0.2 %.
.option reltol=1e-6

.control
* ngspice starts two OpenMP threads unless num_threads is set, whatever OMP_NUM_THREADS says.
* With two runs in flight on two cores that made every run five times slower.
set num_threads=1
set numdgt=7
op

let iout_na = i(vout) * 1e9
let ibias_na = (-i(vdd) - i(vout)) * 1e9
let vsd_lsb = v(vdd) - v(sdut)
let vsd_cascode = @n.xdut.xmc.nsg13_hv_pmos[vds]
let vdsat_cascode = @n.xdut.xmc.nsg13_hv_pmos[vdss]
let margin_cascode = vsd_cascode - vdsat_cascode
let margin_reference = @n.xref0.xmc.nsg13_hv_pmos[vds] - @n.xref0.xmc.nsg13_hv_pmos[vdss]
let vbp_drop = v(vdd) - v(vbp)
let vbc_drop = v(vdd) - v(vbc)
let vdd_level = v(vdd)
print iout_na ibias_na vsd_lsb vsd_cascode vdsat_cascode margin_cascode margin_reference
print vbp_drop vbc_drop vdd_level

* hand figure
let gm_c = @n.xdut.xmc.nsg13_hv_pmos[gm]
let gmb_c = @n.xdut.xmc.nsg13_hv_pmos[gmb]
let gds_c = @n.xdut.xmc.nsg13_hv_pmos[gds]
let gjd_c = abs(@n.xdut.xmc.nsg13_hv_pmos[gjd])
let gds_l = @n.xdut.xm1.nsg13_hv_pmos[gds]
let rcascode = (gm_c + gmb_c + gds_c) / (gds_c * 8 * gds_l) + 1 / (8 * gds_l)
let rhand_gohm = 1 / (1 / rcascode + gjd_c) / 1e9
print gm_c gmb_c gds_c gjd_c gds_l rhand_gohm

ac lin 1 1e-3 1e-3
let rout_gohm = 1 / mag(i(vout)) / 1e9
print rout_gohm
.endc
.end
"""


def grid(resistor_corners=None):
    """Every crossing of process, temperature and supply, as corner tables for the header."""
    table = sim.corners(ROOT / "signoff/dac.limits.toml")
    points = []
    for process, temp, vdd in itertools.product(PROCESSES, TEMPERATURES, SUPPLIES):
        for resistor in resistor_corners or (RESISTOR_CORNERS[process],):
            points.append(dict(table[process], temp=temp, vdd=vdd, res=resistor))
    return points


def where(corner):
    text = f"{corner['process']}, {corner['temp']} C, {corner['vdd']:.1f} V"
    if corner["res"] != RESISTOR_CORNERS[corner["process"]]:
        text += f", res_{corner['res']}"
    return text


def netlist(options):
    cells = {}
    for option in options:
        for cell in (option.array_cell, option.reference_cell):
            cells[cell.name] = cell.circuit.spice()
    return "\n".join(cells.values())


def simulate(option, corner, folder, cells):
    deck = DECK.format(label=option.label, reference=option.reference(),
                       array=option.array_cell.name)
    files = {"corner.inc": sim.corner_header(corner), "cells.spice": cells}
    figures = sim.run(deck, folder, files)

    # both bias nets must sit between the rails, VBC under VBP
    vdd = sim.figure(figures, "vdd_level")
    vbp, vbc = sim.figure(figures, "vbp_drop"), sim.figure(figures, "vbc_drop")
    if not 0 < vbp < vbc < vdd:
        raise sim.SimError(f"{folder}: bias outside the rails (VDD - VBP {vbp:g} V, VDD - VBC {vbc:g} V)")

    iref = corner["params"]["iref"]
    figures["mirror_ratio"] = sim.figure(figures, "iout_na") * 1e-9 / (iref / REFERENCE_UNITS)
    return figures


def sweep(options, points, folder, workers):
    cells = netlist(options)
    jobs = [(option, index, corner) for option in options for index, corner in enumerate(points)]

    def job(entry):
        option, index, corner = entry
        return simulate(option, corner, Path(folder) / option.name / f"point{index:02d}", cells)

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(job, jobs))
    table = {option.name: [] for option in options}
    for (option, _, corner), figures in zip(jobs, results):
        table[option.name].append((corner, figures))
    return table


# tables

def span(rows, name, digits=3):
    values = [figures[name] for _, figures in rows]
    return f"{min(values):.{digits}f} to {max(values):.{digits}f}"


def least(rows, name, digits=3):
    corner, figures = min(rows, key=lambda row: row[1][name])
    return f"{figures[name]:.{digits}f} ({where(corner)})"


def typical_point(rows):
    point = ("tt", 27, 3.0, "typ")
    return next(figures for corner, figures in rows
                if (corner["process"], corner["temp"], corner["vdd"], corner["res"]) == point)


def summary(title, options, table):
    print(f"\n### {title}\n")
    print("| option | least Rout (GOhm) | least cascode Vsd - Vdsat (V) | least reference cascode "
          "Vsd - Vdsat (V) | LSB Vsd (V) | VDD - VBP (V) | VDD - VBC (V) | reference branch (uA) "
          "| iout / (IREF / 4) | LSB / cascode Vsd at tt, 27 C, 3.0 V (V) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for option in options:
        rows = table[option.name]
        current = [figures["ibias_na"] / 1e3 for _, figures in rows]
        typical = typical_point(rows)
        print(f"| {option.label} | {least(rows, 'rout_gohm', 1)} | {least(rows, 'margin_cascode')} "
              f"| {least(rows, 'margin_reference')} | {span(rows, 'vsd_lsb')} "
              f"| {span(rows, 'vbp_drop')} | {span(rows, 'vbc_drop')} "
              f"| {min(current):.3f} to {max(current):.3f} | {span(rows, 'mirror_ratio', 5)} "
              f"| {typical['vsd_lsb']:.3f} / {typical['vsd_cascode']:.3f} |")


def resistors(title, options, table):
    print(f"\n### {title}\n")
    print("| option | resistor | R at tt, 27 C (kOhm) | least R (kOhm) | most R (kOhm) |")
    print("|---|---|---|---|---|")
    for option in options:
        rows = []
        for corner, figures in table[option.name]:
            drop = figures["vbc_drop"] - figures["vbp_drop"]
            rows.append((corner, {"kohm": drop / corner["params"]["iref"] / 1e3}))
        high = max(rows, key=lambda row: row[1]["kohm"])
        print(f"| {option.label} | {resistor_label(option.shift)} | {typical_point(rows)['kohm']:.0f} "
              f"| {least(rows, 'kohm', 0)} | {high[1]['kohm']:.0f} ({where(high[0])}) |")


def points(title, rows):
    print(f"\n### {title}\n")
    print("| point | Rout (GOhm) | cascode Vsd (V) | cascode Vdsat (V) | LSB Vsd (V) | VDD - VBP (V) "
          "| VDD - VBC (V) | reference cascode Vsd - Vdsat (V) | iout / (IREF / 4) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, figures in rows:
        flag = " (under 68)" if figures["rout_gohm"] < ROUT_MIN_GOHM else ""
        print(f"| {where(corner)} | {figures['rout_gohm']:.1f}{flag} | {figures['vsd_cascode']:.3f} "
              f"| {figures['vdsat_cascode']:.3f} | {figures['vsd_lsb']:.3f} | {figures['vbp_drop']:.3f} "
              f"| {figures['vbc_drop']:.3f} | {figures['margin_reference']:.3f} "
              f"| {figures['mirror_ratio']:.5f} |")


def amplitudes(title, options, table):
    print(f"\n### {title}\n")
    print("| option | point | IREF (uA) | LSB Vsd (V) | cascode Vsd - Vdsat (V) | Rout (GOhm) "
          "| Rout x IREF / 2.5 uA (GOhm) |")
    print("|---|---|---|---|---|---|---|")
    for option in options:
        for corner, figures in table[option.name]:
            iref = corner["params"]["iref"]
            print(f"| {option.label} | {where(corner)} | {iref * 1e6:.3f} | {figures['vsd_lsb']:.3f} "
                  f"| {figures['margin_cascode']:.3f} | {figures['rout_gohm']:.1f} "
                  f"| {figures['rout_gohm'] * iref / 2.5e-6:.1f} |")


def hand(title, rows):
    print(f"\n### {title}\n")
    print("| corner | gm_c (uS) | gmb_c (uS) | gds_c (nS) | gds_l (nS) | gjd (pS) | cascode Vsd / Vdsat (V) "
          "| LSB Vsd (V) | hand Rout (GOhm) | AC Rout (GOhm) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner, figures in rows:
        print(f"| {corner['name']} ({where(corner)}) | {figures['gm_c'] * 1e6:.2f} "
              f"| {figures['gmb_c'] * 1e6:.2f} | {figures['gds_c'] * 1e9:.2f} "
              f"| {figures['gds_l'] * 1e9:.3f} | {figures['gjd_c'] * 1e12:.2g} "
              f"| {figures['vsd_cascode']:.3f} / {figures['vdsat_cascode']:.3f} "
              f"| {figures['vsd_lsb']:.3f} | {figures['rhand_gohm']:.1f} | {figures['rout_gohm']:.1f} |")


def main(folder="build/studies/cascode_bias"):
    folder = Path(folder)
    workers = len(os.sched_getaffinity(0))
    chosen = next(option for option in OPTIONS if option.name == CHOSEN)
    resistive = [option for option in OPTIONS if option.shift is not None]

    # every option over the grid
    table = sweep(OPTIONS, grid(), folder / "grid", workers)
    summary("Grid of process, temperature and VDD, resistor corner with the process", OPTIONS, table)

    # resistor corner crossed with the MOS corner
    others = [c for c in grid(("typ", "wcs", "bcs")) if c["res"] != RESISTOR_CORNERS[c["process"]]]
    crossed = sweep(resistive, others, folder / "crossed", workers)
    for option in resistive:
        crossed[option.name] += table[option.name]
    summary("The same with every resistor corner taken against every MOS corner", resistive, crossed)
    resistors("Resistor values, from (VBP - VBC) / IREF over the crossing", resistive, crossed)

    points(f"Every point of option {chosen.label}", table[chosen.name])

    # IREF below full amplitude at the hot points
    limits = sim.corners(ROOT / "signoff/dac.limits.toml")
    low = []
    for (process, temp, vdd), iref in itertools.product(HOT_POINTS, AMPLITUDES):
        corner = dict(limits[process], temp=temp, vdd=vdd, res=RESISTOR_CORNERS[process])
        corner["params"] = dict(corner["params"], iref=iref)
        low.append(corner)
    compared = [option for option in OPTIONS
                if option.name in ("stacked", "rhigh_centre", "rppd", CHOSEN)]
    amplitudes("IREF below full amplitude", compared, sweep(compared, low, folder / "amplitude", workers))

    # hand figure at the corners of the DAC table
    corners = [dict(limits[name], name=name, res=RESISTOR_CORNERS[limits[name]["process"]])
               for name in ("tt", "ss", "ff")]
    hand(f"Hand figure of option {chosen.label}",
         sweep([chosen], corners, folder / "hand", workers)[chosen.name])


if __name__ == "__main__":
    main(*sys.argv[1:])

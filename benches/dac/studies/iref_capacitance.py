"""Ripple through stray capacitance on IREF: a lumped DAC core at code 255 on the schematic.

Run: python3 benches/dac/studies/iref_capacitance.py [corner] [folder]
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from cirmap import sim  # noqa: E402
from cirmap.blocks.dac.unit import unit  # noqa: E402
from cirmap.circuit import Circuit  # noqa: E402

ROOT = Path(__file__).resolve().parents[3]
CASES = [
    # label, IREF to VSS, series resistance between reference diodes and array gates
    ("ideal sink", "1a", "1m"),
    ("32 fF on IREF", "32f", "1m"),
    ("100 fF on IREF", "100f", "1m"),
    ("100 fF on IREF, 1 MOhm to the array gates", "100f", "1meg"),
]


def lumped_core():
    """255 LSB cells in 34 cascoded units on OUTP, and a reference of 32 cells in 4 units.

    The switch pairs are left out, because at code 255 the ON switches are in deep triode
    and the cascode drains meet OUTP directly.
    """
    core = Circuit("core_lumped", [("VDD", "supply"), ("VBPR", "inout"), ("VBCR", "inout"),
                                   ("VBP", "inout"), ("VBC", "inout"), ("OUTP", "output")])
    thermometer = unit(8).circuit
    binary = [unit(n).circuit for n in (4, 2, 1)]
    for index in range(31):
        core.add(f"U{index}", thermometer, VDD="VDD", VBP="VBP", VBC="VBC", S=f"S{index}", D="OUTP")
    for index, source in enumerate(binary, start=31):
        core.add(f"U{index}", source, VDD="VDD", VBP="VBP", VBC="VBC", S=f"S{index}", D="OUTP")
    for index in range(4):
        core.add(f"R{index}", thermometer, VDD="VDD", VBP="VBPR", VBC="VBCR", S="VBPR", D="VBCR")
    return core


DECK = """* IREF capacitance study: {label}
.include corner.inc
.include cells.spice
Xcore VDD VBPR VBCR VBP VBC OUTP core_lumped
Vdd VDD 0 {{vdd}} ac 1
Iref VBCR 0 {{iref}}
Cstray VBCR 0 {cstray}
Rbp VBPR VBP {rseries}
Rbc VBCR VBC {rseries}
Cbp VBP VDD 5p
Cbc VBC VDD 2p
Cxbp VBP 0 5f
Cxbc VBC 0 5f
Vout OUTP 0 {{vout}}
.control
set numdgt=6
op
let full_scale_ua = i(vout) * 1e6
print full_scale_ua
ac lin 1 1meg 1meg
let ripple_pct = mag(i(vout)) * 0.1 / 20e-6 * 100
print ripple_pct
.endc
.end
"""


def main(corner="tt", folder="build/studies/iref_capacitance"):
    table = sim.corners(ROOT / "signoff/dac.limits.toml")
    files = {"corner.inc": sim.corner_header(table[corner]), "cells.spice": lumped_core().spice()}
    print(f"| case at {corner} | full scale (uA) | OUTP ripple (% of 20 uA) |")
    print("|---|---|---|")
    for number, (label, cstray, rseries) in enumerate(CASES):
        deck = DECK.format(label=label, cstray=cstray, rseries=rseries)
        figures = sim.run(deck, Path(folder) / corner / f"case{number}", files)
        print(f"| {label} | {sim.figure(figures, 'full_scale_ua'):.2f} "
              f"| {sim.figure(figures, 'ripple_pct'):.3f} |")


if __name__ == "__main__":
    main(*sys.argv[1:])

"""Cascoded unit source of the slave current DAC."""

from cirmap import cells as registry
from cirmap import tech
from cirmap.circuit import Circuit
from cirmap.devices import Mos
from cirmap.geometry import Box
from cirmap.primitives.array import tap_spacing, well_tap
from cirmap.primitives.pair import stacked
from cirmap.primitives.wires import label, strap
from cirmap.shapes import draw_box

LSB_CELL = (0.6, 10.0)
NARROW_LSB_CELL = (0.3, 10.0)
CASCODE = (0.5, 1.0)
PORTS = (
    ("VDD", "supply"),
    ("VBP", "input"),
    ("VBC", "input"),
    ("S", "inout"),
    ("D", "output"),
)
PORT_NAMES = tuple(name for name, _ in PORTS)


def _check(cells, lsb, cascode):
    if isinstance(cells, bool) or not isinstance(cells, int) or cells < 1:
        raise ValueError(f"a unit source takes a whole number of LSB cells, at least 1, "
                         f"not {cells!r}")
    for part, size in (("LSB cell", lsb), ("cascode", cascode)):
        if (not isinstance(size, tuple) or len(size) != 2
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in size)):
            raise ValueError(f"the {part} size must be a W and an L in um, not {size!r}")


def unit_name(cells=1, lsb=LSB_CELL, cascode=CASCODE):
    _check(cells, lsb, cascode)
    name = "dac_unit" if cells == 1 else f"dac_unit{cells}"
    if (tuple(lsb), tuple(cascode)) != (LSB_CELL, CASCODE):
        name += f"_{registry.size_word(lsb)}_{registry.size_word(cascode)}"
    return name


def describe(name, cells=1, lsb=LSB_CELL, cascode=CASCODE):
    _check(cells, lsb, cascode)
    circuit = Circuit(name, PORTS)
    source = Mos("pmosHV", *lsb)
    for index in range(cells):
        circuit.add(f"M{index + 1}", source, d="S", g="VBP", s="VDD", b="VDD")
    circuit.add("MC", Mos("pmosHV", *cascode), d="D", g="VBC", s="S", b="VDD")
    circuit.add("T1", well_tap(), tie="VDD")
    return circuit


def draw(layout, circuit, x=0.0, y=0.0):
    """LSB cells in a column, the first on one diffusion with the cascode, tap on the left."""
    cell = layout.create_cell(circuit.name)
    lsb = [i for i in circuit.instances if "g" in i.connections and i.net("g").name == "VBP"]
    cascode = circuit.instance("MC")
    tap = circuit.instance("T1")

    # LSB column on the cascode
    # A cascode wider than the LSB cells grows downwards, clear of the rows above.
    align = "top" if cascode.master.w > lsb[0].master.w else "centre"
    first, drawn_cascode, shared = stacked(cell, lsb[0].master, cascode.master, x, y, align)
    rows = [first]
    pitch = _row_pitch(first)
    for index, instance in enumerate(lsb[1:], start=1):
        rows.append(instance.master.draw(cell, x, y + index * pitch))

    # gates
    gate_x = rows[0].gate.cx
    for row in rows:
        row.gate_contact(cell, "top", gate_x)
    drawn_cascode.gate_contact(cell, "bottom")
    if len(rows) > 1:
        pads = [r.pins["g"] for r in rows]
        strap(cell, "Metal1", Box(pads[0].x1, pads[0].y1, pads[0].x2, pads[-1].y2))

    # source and drain columns
    column_top = rows[-1].activ.y2
    vdd = Box(rows[0].pins["s"].x1, y, rows[0].pins["s"].x2, column_top)
    strap(cell, "Metal1", vdd)
    source_column = Box(rows[0].pins["d"].x1, y, rows[0].pins["d"].x2, column_top)
    strap(cell, "Metal1", source_column)

    # well tie
    tie = tap.master
    margin = tap_spacing(layout)
    drawn_tap = tie.draw(cell, x - margin - tie.w, y)
    strap(cell, "Metal1", Box(drawn_tap.pins["tie"].x1, y, vdd.x2, column_top))

    # n-well and thick oxide
    enclosure = tech.rule("NW_e1")
    outline = [b for r in rows + [drawn_cascode] for b in r.shapes["NWell"] + r.shapes["ThickGateOx"]]
    outline.append(drawn_tap.activ.grown(enclosure))
    well = Box.union(outline).snapped()
    draw_box(cell, "NWell", well)
    draw_box(cell, "ThickGateOx", well)

    # ports
    pins = {
        "VDD": Box(drawn_tap.pins["tie"].x1, y, drawn_tap.pins["tie"].x2, column_top),
        "VBP": rows[0].pins["g"],
        "VBC": drawn_cascode.pins["g"],
        "S": shared,
        "D": drawn_cascode.pins["d"],
    }
    for port in circuit.ports:
        label(cell, "Metal1", port, pins[port])
    return cell


def _row_pitch(row):
    """Activ to Activ pitch of LSB rows with a gate contact above each row."""
    contact_top = tech.rule("Cnt_e") + tech.rule("Cnt_a")
    head = contact_top + tech.rule("Cnt_d")
    pad = contact_top + max(tech.rule("M1_c1"), tech.rule("M1_c"))
    endcap = row.activ.y1 - row.gate.y1
    clear = max(head + endcap + tech.rule("Gat_b"), head + tech.rule("Gat_d"),
                pad + tech.rule("M1_b"))
    return tech.snap_up(row.activ.height + clear)


registry.register(
    "dac_unit", "{cells} LSB cells of {lsb[0]:g} by {lsb[1]:g} um on one cascode of "
    "{cascode[0]:g} by {cascode[1]:g} um, with an n-well tie",
    describe, draw, unit_name, cells=1, lsb=LSB_CELL, cascode=CASCODE)


def unit(cells=1, lsb=LSB_CELL, cascode=CASCODE):
    """The unit source of `cells` LSB cells on one cascode."""
    def sized(size):
        try:
            return tuple(size)
        except TypeError:
            return size

    return registry.cell("dac_unit", cells=cells, lsb=sized(lsb), cascode=sized(cascode))


# the single-cell unit and the thermometer unit
registry.publish("dac_unit")
registry.publish("dac_unit", cells=8)

# a single cell at half the LSB width, the size of the halved-W fault, for the Pelgrom check
registry.publish("dac_unit", lsb=NARROW_LSB_CELL)

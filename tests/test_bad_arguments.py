import math
import subprocess
import sys
from dataclasses import replace

import klayout.db as db
import numpy
import pytest

from cirmap import cells, tech
from cirmap.devices import DeviceError, Mos, Resistor, Tap
from cirmap.geometry import require_count, require_length
from cirmap.primitives import array as grid
from cirmap.primitives import capacitor
from cirmap.route.channel import Channel, ChannelError, route
from cirmap.route.draw import draw_channel
from conftest import ROOT

BAD_LENGTHS = ["9", math.nan, math.inf, -math.inf, True, False, None]
BAD_COUNTS = BAD_LENGTHS + [1.5]

TOP = ["A", None, "A", "B"]
BOTTOM = [None, "B", None, None]


def new_cell(name="bad"):
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout.create_cell(name)


def mos(argument):
    return lambda value: Mos("pmosHV", **{"w": 0.6, "l": 10.0, argument: value})


def tap(argument):
    return lambda value: Tap("ntap1", **{"w": 1.0, "l": 1.0, argument: value})


def resistor(argument):
    return lambda value: Resistor("rhigh", **{"w": 0.5, "l": 340.0, "bends": 1, argument: value})


def capacitor_grid(argument):
    device = Mos("pmosHV", 4.0, 0.5)
    arguments = {"count": 4, "columns": 2, "x": 0.0, "y": 0.0}
    return lambda value: capacitor.grid(new_cell(), device, **{**arguments, argument: value})


def tile_array(argument):
    # every argument is checked before the tiles are looked at
    arguments = {"columns": 2, "rows": 2, "x": 0.0, "y": 0.0}
    return lambda value: grid.draw(new_cell(), None, None, **{**arguments, argument: value})


def lsb_array(argument):
    return lambda value: cells.cell("lsb_array", **{argument: value})


def device_draw(argument):
    arguments = {"x": 0.0, "y": 0.0}
    return lambda value: Mos("pmosHV", 0.6, 10.0).draw(new_cell(), **{**arguments, argument: value})


def cell_draw(argument):
    arguments = {"x": 0.0, "y": 0.0}
    layout = db.Layout()
    return lambda value: cells.cell("lsb_array").draw(layout, **{**arguments, argument: value})


def channel_draw(argument):
    channel = route(TOP, BOTTOM)
    arguments = {"column_x": [0.0, 2.0, 4.0, 6.0], "top_y": 10.0}

    def draw(value):
        if argument == "column_x":
            value = [0.0, value, 4.0, 6.0]
        return draw_channel(new_cell(), channel, **{**arguments, argument: value})
    return draw


def channel_tracks(value):
    return route(TOP, BOTTOM, tracks=value)


def channel_check(value):
    return replace(route(TOP, BOTTOM), tracks=value).check()


# (what the message names, the error, a call with one argument replaced, a count or a length)
CASES = {
    "Mos w": ("pmosHV W", DeviceError, mos("w"), "length"),
    "Mos l": ("pmosHV L", DeviceError, mos("l"), "length"),
    "Tap w": ("ntap1 W", DeviceError, tap("w"), "length"),
    "Tap l": ("ntap1 L", DeviceError, tap("l"), "length"),
    "Resistor w": ("rhigh W", DeviceError, resistor("w"), "length"),
    "Resistor l": ("rhigh L", DeviceError, resistor("l"), "length"),
    "Resistor bends": ("rhigh bends", DeviceError, resistor("bends"), "count"),
    "device x": ("pmosHV x", DeviceError, device_draw("x"), "length"),
    "device y": ("pmosHV y", DeviceError, device_draw("y"), "length"),
    "grid count": ("capacitor grid count", ValueError, capacitor_grid("count"), "count"),
    "grid columns": ("capacitor grid columns", ValueError, capacitor_grid("columns"), "count"),
    "grid rail": ("capacitor grid rail", ValueError, capacitor_grid("rail"), "length"),
    "grid plate": ("capacitor grid plate", ValueError, capacitor_grid("plate"), "length"),
    "grid x": ("capacitor grid x", ValueError, capacitor_grid("x"), "length"),
    "grid y": ("capacitor grid y", ValueError, capacitor_grid("y"), "length"),
    "array columns": ("array columns", ValueError, tile_array("columns"), "count"),
    "array rows": ("array rows", ValueError, tile_array("rows"), "count"),
    "array x": ("array x", ValueError, tile_array("x"), "length"),
    "array y": ("array y", ValueError, tile_array("y"), "length"),
    "lsb_array columns": ("lsb_array columns", ValueError, lsb_array("columns"), "count"),
    "lsb_array rows": ("lsb_array rows", ValueError, lsb_array("rows"), "count"),
    "cell x": ("lsb_array_c2r2 x", cells.CellError, cell_draw("x"), "length"),
    "cell y": ("lsb_array_c2r2 y", cells.CellError, cell_draw("y"), "length"),
    "channel column": ("channel column 1 x", ValueError, channel_draw("column_x"), "length"),
    "channel top_y": ("channel top_y", ValueError, channel_draw("top_y"), "length"),
    "channel pins_top_y": ("channel pins_top_y", ValueError, channel_draw("pins_top_y"),
                           "length"),
    "channel pins_bottom_y": ("channel pins_bottom_y", ValueError,
                              channel_draw("pins_bottom_y"), "length"),
    "route tracks": ("tracks", ChannelError, channel_tracks, "count"),
    "check tracks": ("the channel's track count", ChannelError, channel_check, "count"),
}

# a pin y of None means the channel's own edge, and a limit of None any number of tracks
OPTIONAL = {"channel pins_top_y", "channel pins_bottom_y", "route tracks"}

BAD = [pytest.param(case, value, id=f"{case}-{value!r}")
       for case, (_, _, _, kind) in CASES.items()
       for value in (BAD_COUNTS if kind == "count" else BAD_LENGTHS)
       if not (value is None and case in OPTIONAL)]


@pytest.mark.parametrize("case, value", BAD)
def test_bad_argument_is_refused_by_name(case, value):
    name, error, call, _ = CASES[case]
    with pytest.raises(error) as refused:
        call(value)
    assert f"{name} must be a " in str(refused.value)
    assert str(refused.value).endswith(f"not {value!r}")


# accepted

@pytest.mark.parametrize("value", [2, 2.5, numpy.float64(2.5), numpy.int32(2), -1e6])
def test_real_finite_length_is_accepted(value):
    assert require_length("x", value) is value


@pytest.mark.parametrize("value", [0, 3, numpy.int64(3)])
def test_whole_count_is_accepted(value):
    assert require_count("count", value) is value


@pytest.mark.parametrize("least", [0, 1])
def test_count_just_under_its_least_is_refused(least):
    assert require_count("count", least, least) == least
    with pytest.raises(ValueError, match=f"count must be a whole number of at least {least}, "
                                         f"not {least - 1}"):
        require_count("count", least - 1, least)


def test_integer_sizes_give_the_same_devices():
    assert Mos("pmosHV", 1, 10).spice_params() == Mos("pmosHV", 1.0, 10.0).spice_params()
    assert (Resistor("rhigh", 1, 340, 2).pcell_params()
            == Resistor("rhigh", 1.0, 340.0, 2).pcell_params())
    assert Tap("ptap1", 1, 1).pcell_params() == Tap("ptap1", 1.0, 1.0).pcell_params()


def test_bends_just_outside_their_range_are_refused():
    assert Resistor("rhigh", 0.5, 340.0, 0).bends == 0
    with pytest.raises(DeviceError, match="rhigh bends must be a whole number of at least 0, "
                                          "not -1"):
        Resistor("rhigh", 0.5, 340.0, -1)


# empty channel

@pytest.mark.parametrize("top, bottom", [([], []), ([None, None], [None, None])])
def test_empty_channel_is_refused(top, bottom):
    with pytest.raises(ChannelError, match="a channel needs at least one net"):
        route(top, bottom)
    channel = Channel(tuple(top), tuple(bottom), 0, [], [], [], [])
    with pytest.raises(ChannelError, match="a channel needs at least one net"):
        channel.check()
    with pytest.raises(ChannelError, match="a channel needs at least one net"):
        draw_channel(new_cell(), channel, [2.0 * i for i in range(len(top))], 10.0)


def test_channel_of_facing_pins_alone_is_routed():
    assert route(["A"], ["A"]).tracks == 0


# cell list

def cell_list(*arguments):
    return subprocess.run([sys.executable, "-m", "cirmap.cells", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("arguments", [("layout", "extra"), ("schematic", "layout"), ("", "")])
def test_cell_list_refuses_an_extra_argument(arguments):
    run = cell_list(*arguments)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "say layout or schematic alone" in run.stderr


@pytest.mark.parametrize("arguments, first", [((), "dac_unit"), (("layout",), "dac_unit"),
                                               (("schematic",), "dac_core")])
def test_cell_list_takes_one_view_or_none(arguments, first):
    run = cell_list(*arguments)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split()[0] == first


def test_cell_list_refuses_an_unknown_view():
    run = cell_list("gds")
    assert run.returncode == 1
    assert "say layout or schematic, not 'gds'" in run.stderr

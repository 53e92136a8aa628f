import pytest

from cirmap import tech
from cirmap.devices import DeviceError, Mos, Resistor, Tap


def test_width_under_minimum_refused():
    assert tech.device_length("pmosHV_minW") == pytest.approx(0.30)
    with pytest.raises(DeviceError, match=r"W = 0.25 um is under the kit minimum pmosHV_minW = 0.3 um"):
        Mos("pmosHV", 0.25, 10.0)


def test_width_at_minimum_accepted():
    device = Mos("pmosHV", 0.30, 10.0)
    assert device.spice_params() == {"w": "0.3u", "l": "10u", "ng": 1}
    assert device.spice_name == "sg13_hv_pmos"


def test_width_just_under_minimum_refused():
    with pytest.raises(DeviceError, match="pmosHV_minW"):
        Mos("pmosHV", 0.295, 10.0)


def test_length_limits_read_by_name():
    with pytest.raises(DeviceError, match="pmosHV_minL = 0.4 um"):
        Mos("pmosHV", 0.6, 0.395)
    with pytest.raises(DeviceError, match="nmosHV_minL = 0.45 um"):
        Mos("nmosHV", 0.6, 0.40)
    with pytest.raises(DeviceError, match="pmosHV_maxL = 10 um"):
        Mos("pmosHV", 0.6, 10.005)
    Mos("nmosHV", 0.6, 0.45)


def test_off_grid_and_unknown_kind_refused():
    with pytest.raises(DeviceError, match="off the"):
        Mos("pmosHV", 0.602, 10.0)
    with pytest.raises(DeviceError, match="no MOS PCell named nokit_pmos"):
        Mos("nokit_pmos", 0.6, 10.0)


def test_tap_under_minimum_refused():
    with pytest.raises(DeviceError, match="ntap1_minLW"):
        Tap("ntap1", 0.7, 1.0)
    assert Tap("ptap1", 0.78, 0.78).netlisted is False


def test_resistor_limits_read_by_name():
    resistor = Resistor("rhigh", 0.5, 340.0)
    assert resistor.spice_params() == {"w": "0.5u", "l": "340u", "b": 0}
    assert resistor.terminals == ("p", "n", "b")
    with pytest.raises(DeviceError, match="rhigh_minW = 0.5 um"):
        Resistor("rhigh", 0.495, 340.0)
    with pytest.raises(DeviceError, match="rhigh_minL = 0.96 um"):
        Resistor("rhigh", 0.5, 0.955)
    with pytest.raises(DeviceError, match="101 bends, outside 0 to 100"):
        Resistor("rhigh", 0.5, 340.0, 101)
    with pytest.raises(DeviceError, match="no resistor PCell named nokit_res"):
        Resistor("nokit_res", 0.5, 340.0)

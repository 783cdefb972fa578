"""Device tables against direct ngspice runs"""

import pytest

from abiwake import devices, ngspice
from abiwake.errors import ToolError


def test_resistor_table_against_one_strip(tmp_path, device_cache):
    print("running one 33.3 um strip of res_xhigh_po_0p35 directly")
    table = devices.resistor_table(folder=device_cache)
    deck = (f"* one strip\n{ngspice.library('sky130', 'tt')}\n.temp 27\n"
            "v1 a 0 1\nx1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=33.3 mult=1\n"
            ".control\nop\nlet r = -1 / i(v1)\necho strip = $&r\n.endc\n.end\n")
    direct = ngspice.run(deck, tmp_path, "strip")["strip"]
    assert devices.resistance(table, 33.3) == pytest.approx(direct, rel=0.005)

    # The drawn square is higher than the sheet value at this width
    assert 2400 < table["r_per_um"] * 0.35 < 2750


def test_mim_table_by_hand(device_cache):
    table = devices.mim_table(folder=device_cache)
    assert table["f_per_um2"] == pytest.approx(2e-15, rel=0.05)
    assert devices.mim_capacitance(table, 10, 10) == pytest.approx(table["farads"][0], rel=1e-6)


def test_length_for_is_the_inverse():
    table = {"r_per_um": 7376.0, "r_ends": -238.0}
    assert devices.resistance(table, devices.length_for(table, 4.4e5)) == pytest.approx(4.4e5)
    with pytest.raises(ValueError):
        devices.length_for({"r_per_um": 7376.0, "r_ends": 500.0}, 100.0)


def test_voltage_at_refuses_a_current_off_the_table():
    with pytest.raises(ToolError, match="outside"):
        devices.voltage_at([0.1, 0.2, 0.3], [1e-9, 1e-8, 1e-7], 1e-6)
    with pytest.raises(ToolError, match="monotonic"):
        devices.voltage_at([0.1, 0.2, 0.3], [1e-9, 1e-7, 1e-8], 5e-9)
    assert devices.voltage_at([0.1, 0.2, 0.3], [1e-9, 1e-8, 1e-7], 1e-8) == pytest.approx(0.2)

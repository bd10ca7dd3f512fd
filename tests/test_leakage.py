import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import leakage  # noqa: E402

NETLIST = """.subckt ptk_bias VDD VSS PB X
xmp1_1 PB PB VDD VDD sg13_lv_pmos w=2u l=10u
xmp1_2 PB PB VDD VDD sg13_lv_pmos w=2u l=10u
xmu_1 X PB VDD VDD sg13_lv_pmos w=2u l=10u
xr X EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xn NG NG VSS VSS sg13_lv_nmos w=1u l=10u
.ends ptk_bias
xbias vdd 0 pb x ptk_bias
vsense iosc diode 0
xd1 diode diode 0 0 sg13_lv_nmos w=2u l=10u
"""


def opvars(**given):
    values = dict.fromkeys(leakage.OPVARS, 0.0)
    values.update(given)
    return values


def test_devices_map_ports_and_internal_nets():
    found = {device["path"]: device for device in leakage.devices(NETLIST)}
    assert found["xbias.xr"]["nets"] == {"d": "x", "g": "xbias.en", "s": "0", "b": "0"}
    assert found["xbias.xn"]["nets"]["d"] == "xbias.ng"
    assert found["xd1"]["nets"]["d"] == "iosc"
    assert found["xbias.xmu_1"]["ratio"] == pytest.approx(0.2)


def test_devices_need_the_iosc_sense():
    with pytest.raises(ValueError):
        leakage.devices(NETLIST.replace("vsense iosc diode 0", ""))


def test_missing_node_fails():
    with pytest.raises(ValueError, match="node xb"):
        leakage.node_names(leakage.devices(NETLIST))


def test_pmos_currents_are_negated():
    device = {"kind": "p", "path": "p"}
    values = opvars(ids=2e-9, ide=2e-9, ise=-2e-9)
    total, parts = leakage.terminal_current(device, values, "d")
    assert total == pytest.approx(-2e-9)
    assert parts["channel"] == pytest.approx(-2e-9)
    nmos = leakage.terminal_current({"kind": "n", "path": "n"}, values, "d")[0]
    assert nmos == pytest.approx(2e-9)


def test_reversed_device_swaps_drain_and_source():
    device = {"kind": "n", "path": "n"}
    values = opvars(ids=5e-9, idb=1e-12, ide=5.001e-9, ise=-5e-9, ibe=-1e-12)
    assert leakage.terminal_current(device, values, "d", reverse=True)[0] == pytest.approx(-5e-9)
    assert leakage.terminal_current(device, values, "s", reverse=True)[0] == pytest.approx(5.001e-9)


def test_parts_that_do_not_add_up_fail():
    with pytest.raises(ValueError):
        leakage.terminal_current({"kind": "n", "path": "n"}, opvars(ids=1e-9, ide=3e-9), "d")


def test_parse_fails_on_a_missing_value():
    found = leakage.devices(NETLIST)
    with pytest.raises(leakage.PointFailed):
        leakage.parse("@n.xbias.xmp1_1.nsg13_lv_pmos[ids] = 1e-9\n", found)


def test_cut_feeds_the_entry_back_into_its_own_scope():
    found = leakage.devices(NETLIST)
    group = {"base": "xbias.xr", "terminal": "d", "node": "x",
             "members": [device for device in found if device["path"] == "xbias.xr"]}
    text = leakage.cut(NETLIST, group, 3e-9).splitlines()
    line = text.index("icut_xbias_xr_d_x 0 X 3e-09")
    assert text.index(".subckt ptk_bias VDD VSS PB X") < line < text.index(".ends ptk_bias")
    assert text[line + 1].startswith("xr ")


def test_cut_of_an_absent_device_fails():
    group = {"base": "xbias.xq", "terminal": "d", "node": "x",
             "members": [{"cell": "ptk_bias", "name": "xq", "path": "xbias.xq"}]}
    with pytest.raises(ValueError):
        leakage.cut(NETLIST, group, 1e-9)


def voltages_for(found, levels):
    voltages = dict(levels, vdd=1.26, names={"pb": "pb", "ng": "xbias.ng", "gb": "xbias.gb",
                                            "ga": "xbias.ga", "iosc": "iosc", "x": "x"})
    voltages["0"] = 0.0
    return voltages


def test_state_by_intent():
    found = {device["path"]: device for device in leakage.devices(NETLIST)}
    voltages = voltages_for(found, {"xbias.en": 0.0, "x": 1.2, "pb": 1.0, "xbias.ng": 0.3})
    assert leakage.state(found["xbias.xr"], voltages) == "off"
    assert leakage.state(found["xbias.xmu_1"], voltages) == "on"
    voltages["xbias.en"] = 1.26
    assert leakage.state(found["xbias.xr"], voltages) == "on"


def test_entries_group_arrays_and_net_out_own_overlap():
    found = leakage.devices(NETLIST)
    voltages = voltages_for(found, {"xbias.en": 0.0, "x": 1.2, "pb": 1.0, "xbias.ng": 0.3, "iosc": 0.3})
    values = {device["path"]: opvars() for device in found}
    # each PB diode: 10 nA channel, gate tunnelling 3 pA, 1 pA of it from its own drain
    for path in ("xbias.xmp1_1", "xbias.xmp1_2"):
        values[path] = opvars(ids=10e-9, igd=-1e-12, igs=-2e-12, ige=-3e-12, ide=10.001e-9, ise=-9.998e-9)
    values["xbias.xr"] = opvars(ids=4e-9, ide=4e-9, ise=-4e-9)
    names = {"x": "x", "pb": "pb"}
    voltages["names"] = dict(voltages["names"], **names)
    groups = {(g["node"], g["base"], g["terminal"]): g for g in leakage.entries(found, values, voltages)
              if g["node"] in names}
    gate = groups[("pb", "xbias.xmp1", "g")]
    assert len(gate["members"]) == 2
    assert gate["total"] == pytest.approx(6e-12)
    assert gate["leak"] == pytest.approx(4e-12)
    assert groups[("pb", "xbias.xmp1", "d")]["channel"] == pytest.approx(-20e-9)
    off = groups[("x", "xbias.xr", "d")]
    assert off["kind"] == "off" and off["leak"] == pytest.approx(4e-9)

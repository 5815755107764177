"""Net names inside the schematic and the extracted cell_array."""

import pytest

from csdac import spice


@pytest.fixture
def environment(tmp_path, monkeypatch):
    def make(netlist_text):
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"
        header.write_text("* header\n")
        netlist.write_text(netlist_text)
        for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                            "SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_VDD": "3.3"}.items():
            monkeypatch.setenv(name, str(value))
        return spice.Environment()
    return make


def test_schematic_array_keeps_hierarchy(environment):
    env = environment(".subckt cell_array VDDA\nxcell0 VDDA floating_cell\n.ends\n")
    assert env.inner("xdac.xarray.xcell3.hold") == "xdac.xarray.xcell3.hold"


def test_extracted_array_is_flat(environment):
    env = environment(".subckt cell_array VDDA\nX1 VDDA xcell0_hold VDDA VDDA sg13_hv_pmos\n.ends\n")
    assert env.inner("xdac.xarray.xcell3.hold") == "xdac.xarray.xcell3_hold"
    assert env.inner("xarray.xspare.s") == "xarray.xspare_s"


def test_path_without_instance_fails(environment):
    env = environment(".subckt cell_array VDDA\nX1 VDDA xcell0_hold VDDA VDDA sg13_hv_pmos\n.ends\n")
    with pytest.raises(ValueError):
        env.inner("hold")


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    with pytest.raises(spice.SimulationError):
        spice.Environment()

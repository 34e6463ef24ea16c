from pathlib import Path

import numpy as np
import pytest

import power
import split_supply
from dac import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 250e-12


def write_power(folder, currents, missing=None):
    """A 4 GHz record with constant supply currents, one column per source."""
    time = np.linspace(0, 150 * PERIOD, 150 * 50 + 1)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    columns = {"time": time, "v(outp)": np.full_like(time, 1.0), "v(outn)": np.full_like(time, 1.1),
               "v(vdd)": np.full_like(time, 1.2), "v(xdut.ckm1)": clock, "v(replica)": np.full_like(time, 1.1),
               "i(virep)": np.full_like(time, 5e-3)}
    for source in power.SUPPLIES:
        if source != missing:
            columns[f"i({source})"] = np.full_like(time, -currents.get(source, 0.0))
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    header = " ".join(names)
    np.savetxt(folder / "power.dat", rows, header=header, comments="")


def test_power_splits_by_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FCLK", "4e9")
    write_power(tmp_path, {"vvdd": 10e-3, "vret": 30e-3, "vclk": 5e-3})
    figures = power.measure()
    assert figures["load_mw"] == pytest.approx(12.0, rel=1e-3)
    assert figures["retimer_mw"] == pytest.approx(36.0, rel=1e-3)
    assert figures["clock_mw"] == pytest.approx(6.0, rel=1e-3)
    assert figures["total_mw"] == pytest.approx(54.0, rel=1e-3)


def test_power_refuses_a_missing_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_power(tmp_path, {"vvdd": 10e-3}, missing="vclk")
    with pytest.raises(MeasureError):
        power.measure()


def test_split_top_renames_only_the_supplies():
    top = (ROOT / "circuits" / "odec_top.spice").read_text()
    kinds, netlist = split_supply.split(top)
    assert "odec_retimer" in kinds and "odec_core" in kinds
    original = [line for line in top.splitlines() if line.startswith("x")]
    joined = netlist.replace("\n+ ", " ")
    for line in original:
        name = line.split()[0]
        renamed = next(statement for statement in joined.splitlines() if statement.split()[:1] == [name])
        assert "VDD " not in renamed + " "
        assert renamed.count("VDD_") == 1


def test_split_top_refuses_an_instance_without_supply():
    top = ".subckt odec_top VDD VSS A\nxone A VSS cell\n.ends\n"
    with pytest.raises(ValueError):
        split_supply.split(top)

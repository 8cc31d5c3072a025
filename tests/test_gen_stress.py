import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("gen_stress", Path("benches/gen_stress.py"))
gen_stress = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_stress)

NETLIST = "tests/cases/stress_netlist.spice"


def devices():
    subcircuits = gen_stress.read_subcircuits([NETLIST])
    return list(gen_stress.flatten(subcircuits, "outer", ["a", "y", "vdd", "0"], "xt"))


def test_every_mos_is_found_with_flat_nodes():
    found = {path: (kind, pins) for path, kind, pins in devices()}
    assert sorted(found) == ["xt.xi1.xn", "xt.xi1.xp", "xt.xi2.xn", "xt.xi2.xp"]
    assert found["xt.xi1.xn"] == ("n", {"d": "a", "g": "xt.mid", "s": "0", "b": "0"})
    assert found["xt.xi2.xp"] == ("p", {"d": "xt.mid", "g": "y", "s": "vdd", "b": "vdd"})


def test_probes_cover_each_pair_and_junction_direction():
    lines = "\n".join(gen_stress.probe_lines(devices()))
    assert "vecmax(abs(v(xt.mid)-0))" in lines
    assert "vecmax(abs(v(xt.mid)-v(a)))" in lines
    # nmos: drain above bulk is reverse bias; pmos: bulk above drain
    assert "vecmax(v(a)-0)" in lines
    assert "vecmax(v(vdd)-v(xt.mid))" in lines
    assert "vecmax(0-v(xt.mid))" not in lines
    assert "set vmax_at = xt.xi1.xn:gs" in lines
    # the instant of a new worst is the last time the probe reaches it
    assert "let instant = 1e6 * vecmax(time * (abs(v(xt.mid)-0) ge probe))" in lines


def test_a_tied_pair_is_not_probed():
    lines = gen_stress.probe_lines([("x", "n", {"d": "a", "g": "a", "s": "0", "b": "0"})])
    assert not any("abs(v(a)-v(a))" in line for line in lines)
    assert sum("set vmax_at" in line for line in lines) == 2
    assert sum("set vmax_time" in line for line in lines) == 2


def test_unknown_subcircuit_fails(tmp_path):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(".subckt top a\nx1 a b nosuchcell\n.ends\n")
    with pytest.raises(ValueError, match="no subcircuit nosuchcell"):
        list(gen_stress.flatten(gen_stress.read_subcircuits([netlist]), "top", ["a"], "x"))


def test_port_count_mismatch_fails():
    subcircuits = gen_stress.read_subcircuits([NETLIST])
    with pytest.raises(ValueError, match="3 nodes for the 4 ports"):
        list(gen_stress.flatten(subcircuits, "outer", ["a", "y", "vdd"], "xt"))


def test_deck_without_markers_fails(tmp_path):
    with pytest.raises(ValueError, match="markers"):
        gen_stress.replace_block("title\n.end\n", "stress checks", ["x"])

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


def checks(lines):
    """(expression, figure, label) of each generated check."""
    found = []
    for index, line in enumerate(lines):
        if line.startswith("let probe = vecmax("):
            figure = lines[index + 1].split("$")[1]
            label = lines[index + 3].split(" = ")[1]
            found.append((line[len("let probe = vecmax("):-1], figure, label))
    return found


def test_probes_cover_each_pair_and_junction_direction():
    lines = gen_stress.probe_lines(devices())
    found = checks(lines)
    assert ("abs(v(xt.mid)-0)", "vmax", "xt.xi1.xn:gs") in found
    assert ("abs(v(xt.mid)-v(a))", "vmax", "xt.xi1.xn:gd") in found
    # nmos: drain above bulk is reverse bias; pmos: bulk above drain
    assert ("v(a)-0", "junction", "xt.xi1.xn:db") in found
    assert ("v(vdd)-v(xt.mid)", "junction", "xt.xi2.xp:db") in found
    # forward bias is the same pair the other way round, never a reverse figure
    assert ("0-v(a)", "forward", "xt.xi1.xn:db") in found
    assert ("v(xt.mid)-v(vdd)", "forward", "xt.xi2.xp:db") in found
    assert ("0-v(xt.mid)", "junction", "xt.xi2.xn:db") not in found
    assert ("v(vdd)-v(xt.mid)", "forward", "xt.xi2.xp:db") not in found
    # the instant of a new worst is the last time the probe reaches it
    assert "  let instant = 1e6 * vecmax(time * (abs(v(xt.mid)-0) ge probe))" in lines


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


def test_deck_that_does_not_include_its_probes_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(SystemExit, match="does not include"):
        gen_stress.main(["--deck", str(deck), "--out", str(tmp_path), "--top", "outer",
                         "--nodes", "a y vdd 0", NETLIST])
    assert not (tmp_path / "plain.spice").exists()


def test_probe_file_saves_nodes_and_checks_after_the_deck(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include $ROOT/build/probes/bench.spice\n.end\n")
    gen_stress.main(["--deck", str(deck), "--out", str(tmp_path), "--top", "outer",
                     "--nodes", "a y vdd 0", NETLIST])
    text = (tmp_path / "bench.spice").read_text().splitlines()
    assert text[1].startswith(".save ")
    assert text.index(".control") < text.index(".endc") == len(text) - 1

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "layout" / "extracted_caps.py"
spec = importlib.util.spec_from_file_location("extracted_caps", SCRIPT)
caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(caps)

NETS = list(caps.ESTIMATES)


def netlist(extra=(), value=1.0):
    """Every timing net with value fF to vss, followed by the extra lines."""
    lines = [".subckt ta_stage1 in_a in_b vdd vss"]
    lines += [f"C{k} {net} vss {value}f" for k, net in enumerate(NETS)]
    lines += list(extra)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def routes(length=10.0):
    return "".join(f"{net} m1 {length / 2}\n{net} m2 {length / 2}\n" for net in NETS)


def write(tmp_path, text, name):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_coupling_counts_on_both_nets():
    totals = caps.wiring_caps("Cw1 a_slow b_slow 2.5e-16\nCw2 a_slow vss 0.25f\n")
    assert totals["a_slow"] == pytest.approx(0.5)
    assert totals["b_slow"] == pytest.approx(0.25)
    assert totals["vss"] == pytest.approx(0.25)


@pytest.mark.parametrize("heavier, sign", [("win_a", 1), ("win_b", -1)])
def test_difference_takes_the_mirror_in_both_orders(heavier, sign):
    text = netlist([f"Cx {heavier} vdd 0.3f"])
    rows = {row[0]: row for row in caps.table(caps.wiring_caps(text), caps.route_lengths(routes()))}
    assert rows["win_a"][1] == pytest.approx(1.0 + (0.3 if heavier == "win_a" else 0.0))
    assert rows["win_a"][3] == pytest.approx(sign * 0.3)
    assert rows["win_b"][3] == pytest.approx(-sign * 0.3)
    assert rows["a_slow"][2] == 1.0
    assert rows["a_slow"][4] == pytest.approx(10.0)


def test_mirror_maps_both_ways():
    assert caps.mirror("a_early") == "b_early"
    assert caps.mirror("b_late") == "a_late"
    assert caps.mirror("core_b") == "core_a"
    with pytest.raises(ValueError):
        caps.mirror("vdd")


def test_units_and_garbled_values():
    assert caps.parse_value("2.4e-16") == pytest.approx(2.4e-16)
    assert caps.parse_value("0.24f") == pytest.approx(2.4e-16)
    assert caps.parse_value("240a") == pytest.approx(2.4e-16)
    with pytest.raises(ValueError):
        caps.parse_value("2.4xf")
    with pytest.raises(ValueError):
        caps.wiring_caps("C1 a_slow vss\n")


def test_missing_net_fails():
    text = netlist()
    text = "\n".join(line for line in text.splitlines() if " core_b " not in line)
    with pytest.raises(ValueError, match="core_b"):
        caps.table(caps.wiring_caps(text), caps.route_lengths(routes()))


def test_netlist_without_capacitors_fails():
    with pytest.raises(ValueError, match="no capacitor"):
        caps.wiring_caps(".subckt x a b\nX1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")


def test_main_prints_every_net(tmp_path, capsys):
    status = caps.main([write(tmp_path, netlist(), "x.spice"), write(tmp_path, routes(), "r.txt")])
    out = capsys.readouterr().out
    assert status == 0
    assert len(out.splitlines()) == len(NETS) + 1
    assert "a_slow" in out


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    status = caps.main([str(tmp_path / "none.spice"), write(tmp_path, routes(), "r.txt")])
    assert status == 1
    assert "none.spice" in capsys.readouterr().err


def test_main_fails_on_a_garbled_route_file(tmp_path, capsys):
    status = caps.main([write(tmp_path, netlist(), "x.spice"), write(tmp_path, "a_slow m1\n", "r.txt")])
    assert status == 1
    assert "expected net, layer and length" in capsys.readouterr().err

from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "bench" / "arbiter.sp"
STAGES = [1, 2, 3, 4]


def instances(text):
    """Instance lines of a SPICE file with their continuations joined, by instance name."""
    found, current = {}, None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and current is not None:
            found[current] += " " + line[1:].strip()
            continue
        current = None
        if line[0].lower() == "x":
            current = line.split()[0].lower()
            found[current] = line
    return found


def split(line):
    """Nodes, subcircuit name and parameters of an instance line."""
    words = line.split()[1:]
    parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
    positional = [word.lower() for word in words if "=" not in word]
    return positional[:-1], positional[-1], {name: float(value) for name, value in parameters.items()}


def arbiter_defaults():
    """Parameter defaults of the ta_arbiter subcircuit."""
    text = (ROOT / "spice" / "ta_arbiter.spice").read_text()
    header = text[text.index(".subckt ta_arbiter"):].split("\n* ")[0]
    words = header.replace("\n+", " ").split()
    return {word.split("=")[0]: float(word.split("=")[1]) for word in words if "=" in word}


def stage_lines(k):
    return instances((ROOT / "spice" / f"ta_stage{k}.spice").read_text())


def output_driver(k):
    """Width and length of the inverter that drives stage k's outputs.

    A stage with an output buffer is driven by its last inverter, the others by the core's
    output inverter.
    """
    lines = stage_lines(k)
    if "xbuf2_a" in lines:
        _, _, buffer = split(lines["xbuf2_a"])
        assert split(lines["xbuf2_b"])[2] == buffer
        return {"wn": buffer["wn"], "wp": buffer["wp"], "nlen": buffer.get("nlen", 0.15),
                "plen": buffer.get("plen", 0.15)}
    _, _, core = split(lines["xcore"])
    return {"wn": core["own"], "wp": core["owp"], "nlen": core["oln"], "plen": core["olp"]}


def differences(copy_line, stage_line):
    copy_nodes, copy_cell, copy_parameters = split(copy_line)
    stage_nodes, stage_cell, stage_parameters = split(stage_line)
    found = []
    if copy_cell != stage_cell:
        found.append(f"cell {copy_cell} against {stage_cell}")
    if len(copy_nodes) != len(stage_nodes):
        found.append(f"{len(copy_nodes)} nodes against {len(stage_nodes)}")
    if copy_parameters != stage_parameters:
        found.append(f"parameters {copy_parameters} against {stage_parameters}")
    return found


@pytest.mark.parametrize("k", STAGES)
def test_copy_has_the_stage_arbiter(k):
    copy = instances(BENCH.read_text())[f"xcopy{k}"]
    assert differences(copy, stage_lines(k)["xarbiter"]) == []


@pytest.mark.parametrize("k", STAGES)
def test_driver_scales_the_stage_output_inverter(k):
    bench = instances(BENCH.read_text())
    output = output_driver(k)
    _, cell, driver_a = split(bench[f"xea{k}"])
    _, _, driver_b = split(bench[f"xeb{k}"])
    assert cell == "stage_edge" and driver_a == driver_b
    scale = driver_a["wn"] / output["wn"]
    assert scale >= 1 and scale == pytest.approx(round(scale))
    assert driver_a["wp"] / output["wp"] == pytest.approx(scale)
    assert (driver_a["nlen"], driver_a["plen"]) == (output["nlen"], output["plen"])


def test_buffered_stages_are_driven_by_their_buffer():
    assert output_driver(2)["wp"] == 6 and output_driver(2)["nlen"] == 0.15
    assert output_driver(1) == {"wn": 2, "wp": 16, "nlen": 0.15, "plen": 0.3}


def test_a_drifted_copy_is_seen():
    stage = stage_lines(3)["xarbiter"]
    copy = instances(BENCH.read_text())["xcopy3"]
    parameters = [word for word in copy.split() if "=" in word]
    name, value = parameters[-1].split("=")
    assert differences(copy.replace(parameters[-1], f"{name}={float(value) * 2:g}"), stage)
    assert differences(copy.replace(" " + parameters[0], ""), stage)
    assert not differences(copy, stage_lines(2)["xarbiter"])
    assert differences(copy, stage_lines(1)["xarbiter"])


@pytest.mark.parametrize("k", STAGES)
def test_added_load_stands_for_the_other_arbiters(k):
    bench = instances(BENCH.read_text())
    _, _, driver = split(bench[f"xea{k}"])
    _, _, copy = split(bench[f"xcopy{k}"])
    others = round(driver["wn"] / output_driver(k)["wn"]) - 1
    first = {name: copy.get(name, value) for name, value in arbiter_defaults().items()}
    for side in "ab":
        _, cell, load = split(bench[f"xi{side}{k}"])
        assert cell == "ta_inv"
        assert load["wn"] == pytest.approx(others * first["fwn"])
        assert load["wp"] == pytest.approx(others * first["fwp"])
        assert (load["nlen"], load["plen"]) == (first["fln"], first["flp"])

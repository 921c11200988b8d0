from pathlib import Path

import pytest

from test_arbiter_copies import differences, instances, output_driver, split, stage_lines

ROOT = Path(__file__).parent.parent


def deck(name):
    return instances((ROOT / "bench" / f"model_{name}.sp").read_text())


# the block that each deck measures, and the stage that drives it
DRIVEN = [("stage2", 1), ("stage3", 2), ("stage4", 3), ("edge_out", 4)]

# the decks whose driving stage is fed by copies of the inverters that drive the outputs of the
# stage before it
FED = [("stage3", 1), ("stage4", 2), ("edge_out", 3)]


@pytest.mark.parametrize("name, k", DRIVEN)
def test_driver_is_the_whole_stage_before(name, k):
    assert split(deck(name)["xdrive"])[1] == f"ta_stage{k}"


@pytest.mark.parametrize("name, k", FED)
def test_driving_stage_is_fed_by_the_output_inverters_before_it(name, k):
    for side in "ab":
        _, cell, inverter = split(deck(name)[f"xinv_{side}"])
        assert cell == "ta_inv"
        assert inverter == output_driver(k)


@pytest.mark.parametrize("name, k", FED)
def test_driving_stage_input_carries_the_arbiter_before_it(name, k):
    assert differences(deck(name)["xarbiter"], stage_lines(k)["xarbiter"]) == []


def test_stage2_is_driven_through_the_input_buffer_and_stage1():
    blocks = deck("stage2")
    assert split(blocks["xbuffer"])[1] == "ta_edge_in"
    assert split(blocks["xdrive"])[1] == "ta_stage1"


def test_stage1_is_driven_by_the_input_buffer():
    _, cell, _ = split(deck("stage1")["xdrive"])
    assert cell == "ta_edge_in"


@pytest.mark.parametrize("name, cell", [("edge_in", "ta_edge_in"), ("stage1", "ta_stage1"),
                                        ("stage2", "ta_stage2"), ("stage3", "ta_stage3"),
                                        ("stage4", "ta_stage4"), ("edge_out", "ta_edge_out")])
def test_each_deck_holds_its_block_and_the_next(name, cell):
    blocks = deck(name)
    assert split(blocks["xdut"])[1] == cell
    order = ["ta_edge_in", "ta_stage1", "ta_stage2", "ta_stage3", "ta_stage4", "ta_edge_out"]
    if cell != "ta_edge_out":
        assert split(blocks["xload"])[1] == order[order.index(cell) + 1]

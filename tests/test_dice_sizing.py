from pathlib import Path

import pytest

from tests.stubs import put_stub_on_path
from zidra.char import netlist, spice
from zidra.study import dice_sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent/"cases"/"dice_sizing"
TT = spice.Corner("tt", "tt", 3.3, 25.0)


def key_cell() -> netlist.Subckt:
    return netlist.read(ROOT/"cells"/"zi_dicetspc_1.cdl", "zi_dicetspc_1")


def device(cell: netlist.Subckt, name: str) -> dict[str, str]:
    found = next(item for item in cell.devices if item.name == name)
    return dict(word.split("=") for word in found.rest.split()[1:])


@pytest.fixture
def stub(tmp_path, monkeypatch):
    """an ngspice stub first on PATH, printing the output named by STUB_NGSPICE"""
    put_stub_on_path(tmp_path, monkeypatch, "ngspice", CASES/"ngspice_stub.py")
    return monkeypatch


# width editor

@pytest.mark.parametrize("name, kind, fingers, width", [("M7", "pmos", 4, "4.54u"), ("M18a", "nmos", 3, "3.96u")])
def test_fingers_of_the_largest_width(name, kind, fingers, width):
    sizes = device(dice_sizing.resize(key_cell(), name, kind, fingers), f"X{name}")

    assert sizes["w"] == width
    assert sizes["ng"] == str(fingers)
    assert sizes["l"] == "0.45u"


def test_one_finger_of_the_minimum_width():
    sizes = device(dice_sizing.resize(key_cell(), "M13", "nmos", 1, dice_sizing.MIN_WIDTH), "XM13")

    assert (sizes["w"], sizes["ng"]) == ("0.76u", "1")


def test_resize_leaves_the_other_devices_alone():
    cell = key_cell()
    edited = dice_sizing.resize(cell, "M13", "nmos", 3)

    changed = [before.name for before, after in zip(cell.devices, edited.devices) if before != after]
    assert changed == ["XM13"]


def test_resize_refuses_an_unknown_device():
    with pytest.raises(dice_sizing.StudyError, match="no device M99"):
        dice_sizing.resize(key_cell(), "M99", "nmos", 2)


def test_resize_refuses_a_device_of_the_other_type():
    with pytest.raises(dice_sizing.StudyError, match="M7 is a sg13_hv_pmos"):
        dice_sizing.resize(key_cell(), "M7", "nmos", 2)


# least margin

@pytest.mark.parametrize("first, second, corner", [(0.31, 0.52, "fs_3v0_m40"), (0.52, 0.31, "sf_3v0_125")])
def test_least_margin_and_its_corner_in_either_order(first, second, corner):
    margins = {"tt": {"margin_v": 0.6}, "fs_3v0_m40": {"margin_v": first}, "sf_3v0_125": {"margin_v": second}}

    assert dice_sizing.least(margins) == (corner, 0.31)


# ngspice values

@pytest.mark.parametrize("case, message", [("garbled", "printed '2.64x'"), ("missing", "no value for nd_w0")])
def test_a_garbled_or_missing_write_level_fails(stub, tmp_path, case, message):
    stub.setenv("STUB_NGSPICE", str(CASES/f"{case}.out"))
    jobs = dice_sizing.margin_jobs("sweep", "* no models\n", key_cell(), 3.3)[:1]

    with pytest.raises(spice.SpiceError, match=message):
        spice.run_all(jobs, tmp_path)


def test_a_missing_job_fails_the_margins():
    values = {"split_tt_w0": {"nb_w0": 2.6, "nd_w0": 1.6}, "split_tt_w1": {"nb_w1": 0.4, "nd_w1": 0.5}}

    with pytest.raises(dice_sizing.StudyError, match="split_tt_readers"):
        dice_sizing.margins_of("split_tt", values)


def test_a_garbled_sample_fails():
    with pytest.raises(dice_sizing.StudyError, match=r"garbled.txt:20"):
        dice_sizing.read_samples(CASES/"garbled.txt")


def test_missing_samples_fail(tmp_path):
    with pytest.raises(dice_sizing.StudyError, match="cannot read"):
        dice_sizing.read_samples(tmp_path/"samples.txt")


# capture

def test_a_clean_capture_is_glitch_free():
    judged = dice_sizing.judge_capture(*dice_sizing.read_samples(CASES/"clean_rise.txt"), 3.3, "rise")

    assert judged["captured"] and judged["glitch_free"]
    assert judged["q_reversal_v"] == pytest.approx(0.14)


def test_a_q_that_glitches_is_reported():
    judged = dice_sizing.judge_capture(*dice_sizing.read_samples(CASES/"glitch_rise.txt"), 3.3, "rise")

    assert judged["captured"]
    assert not judged["glitch_free"]
    assert judged["q_reversal_v"] == pytest.approx(0.7)


def test_a_q_that_moves_the_other_way_is_not_a_capture():
    judged = dice_sizing.judge_capture(*dice_sizing.read_samples(CASES/"clean_rise.txt"), 3.3, "fall")

    assert not judged["captured"]
    assert judged["q_first_edge"] == "rise"


def test_clock_to_q_on_ngspice(tmp_path):
    deck = dice_sizing.cq_deck(spice.header(TT, []), key_cell(), TT.vdd, "fall")

    tcq = spice.run(spice.Job("cq", deck, ["tcq"]), tmp_path)["tcq"]
    judged = dice_sizing.judge_capture(*dice_sizing.read_samples(tmp_path/dice_sizing.SAMPLES), TT.vdd, "fall")

    assert judged["captured"] and judged["glitch_free"]
    assert tcq*1e12 == pytest.approx(judged["tcq_samples_ps"], abs=0.01)
    assert 100 < judged["tcq_samples_ps"] < 2000

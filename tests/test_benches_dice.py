import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("dice_qcrit", "dice_mc")


def deck(name: str) -> str:
    return (ROOT/"benches"/f"{name}.sp").read_text()


def locked_figures(name: str) -> set[str]:
    with open(ROOT/"signoff"/"zidra.limits.toml", "rb") as file:
        rows = tomllib.load(file)["spec"]
    return {row["figure"].split(".", 1)[1] for row in rows if row["figure"].startswith(name + ".")}


def netlist_part(text: str) -> str:
    return re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)


# the decks as signoff reads them

@pytest.mark.parametrize("name", BENCHES)
def test_deck_has_a_title_and_no_models_of_its_own(name):
    lines = deck(name).splitlines()
    assert lines[0].startswith(f"{name}:")
    assert not any(re.match(r"(?i)\s*\.(lib|include|temp|option)", line) for line in lines)


@pytest.mark.parametrize("name", BENCHES)
def test_deck_feeds_the_cell_from_vdd(name):
    text = netlist_part(deck(name))
    assert re.search(r"(?m)^vvdd vdd 0 \{vdd\}$", text)
    assert re.search(r"(?m)^xdut d clk q vdd vss zi_dicetspc_1$", text)


# listed misses: locked figures whose bench is not written yet, each with its pending row
MISSES = {
    ("dice_qcrit", "clk_high_fc"): "signoff/pending zidra:spec:dice_qcrit_clk_high: the CLK-high cases are not in the deck yet",
}


def locked_cases():
    for name in BENCHES:
        for figure in sorted(locked_figures(name)):
            marks = [pytest.mark.xfail(reason=MISSES[name, figure], strict=True)] if (name, figure) in MISSES else []
            yield pytest.param(name, figure, marks=marks, id=f"{name}.{figure}")


@pytest.mark.parametrize("name", BENCHES)
def test_deck_has_a_locked_figure(name):
    assert locked_figures(name)


@pytest.mark.parametrize("name, figure", locked_cases())
def test_deck_prints_every_locked_figure_once(name, figure):
    assert len(re.findall(rf'(?m)^\s*echo "{figure} = \$&{figure}"$', deck(name))) == 1


@pytest.mark.parametrize("name", BENCHES)
def test_bench_entry_names_the_deck(name):
    with open(ROOT/"signoff"/"zidra.toml", "rb") as file:
        entries = {bench["name"]: bench for bench in tomllib.load(file)["bench"]}
    assert entries[name]["deck"] == f"benches/{name}.sp"


@pytest.mark.parametrize("name", BENCHES)
def test_strikes_are_double_exponential_with_the_locked_time_constants(name):
    text = netlist_part(deck(name))
    assert ".param rise=10p fall=200p" in text
    sources = re.findall(r"(?m)^i\w+ .* exp\(0 \{[^}]*\} (\S+) \{rise\} (\S+) \{fall\}\)$", text)
    assert sources and all(start == again for start, again in sources)


# critical charge

def test_qcrit_search_has_the_ceiling_and_eight_steps():
    text = deck("dice_qcrit")
    assert "let ceiling = 1000e-15" in text
    assert "let steps = 8" in text
    assert "single_fc is capped" in text and "shared_fc is capped" in text


def test_qcrit_cases_cover_every_node_and_both_stored_values():
    text = deck("dice_qcrit")
    cases = re.search(r"(?m)^foreach case (.*)$", text)[1].split()
    assert cases == ["na_0", "nb_0", "nc_0", "nd_0", "ne_0", "na_1", "nb_1", "nc_1", "nd_1", "ne_1", "nb_ne_0", "ne_nd_0"]
    columns = {name: re.search(rf"(?m)^compose {name} values (.*)$", text)[1].split()
               for name in ("cna", "cnb", "cnc", "cnd", "cne", "cstored")}
    for index, case in enumerate(cases):
        *nodes, stored = case.split("_")
        struck = {node for node in ("na", "nb", "nc", "nd", "ne") if columns["c" + node][index] == "1"}
        assert struck == set(nodes)
        assert columns["cstored"][index] == stored


# monte carlo

def test_mc_strikes_every_node_at_both_stored_values_with_100_fc():
    text = netlist_part(deck("dice_mc"))
    assert "charge=100f" in text
    sources = re.findall(r"(?m)^i\w+ (\S+) (\S+) exp\(0 \{peak\} (\S+)n ", text)
    struck = {(high if low == "0" else low, float(start) < 22) for high, low, start in sources}
    assert struck == {(f"xdut.{node}", before) for node in ("na", "nb", "nc", "nd", "ne") for before in (True, False)}

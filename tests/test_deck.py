import ast
import re
from pathlib import Path

import numpy as np
import pytest

from nookclock import deck, spice
from nookclock.deck import DesignFailure
from nookclock.measure import MeasureError
from nookclock.spice import SimulationError


# bias check after a start-up

CLEAN = {"vbp": 0.2527, "vbn": 0.3863, "xiref.sn": 0.0166}


def running(**nodes):
    point = dict(CLEAN)
    point.update(nodes)
    return point


def enable_run(stop=106e-9, vbp_tail=0.0, **drop):
    time = np.linspace(0, stop, 1061)
    vectors = {"time": time, "vbp": 0.2527 + vbp_tail * (time / stop) ** 8, "vbn": np.full(time.size, 0.3863),
               "xiref.sn": np.full(time.size, 0.0166)}
    for node in drop:
        del vectors[node.replace("_", ".")]
    return vectors


def test_windows_lie_about_the_clean_enable():
    windows = deck.windows_around({"vbp": 0.3096, "vbn": 0.3628, "xiref.sn": 0.022})
    assert windows["vbp"] == pytest.approx((0.2996, 0.3196))
    assert windows["vbn"] == pytest.approx((0.3528, 0.3728))
    assert windows["xiref.sn"] == deck.SENSE_WINDOW


def test_reference_at_its_clean_enable_passes():
    deck.reference_state(running(), deck.windows_around(CLEAN))
    deck.check_bias({f"xtop.{node}": value for node, value in running().items()}, deck.windows_around(CLEAN),
                    "xtop.", "deck")


# The stuck state sat 90 mV below the running one on vbp and 60 mV above it on vbn; a dead reference sits near
# vdd, and a start-up kick left on lifts sn.
@pytest.mark.parametrize("node, shift", [("vbp", -0.090), ("vbp", 0.4), ("vbn", 0.060), ("vbn", -0.3863),
                                         ("xiref.sn", 0.33), ("vbp", -0.011), ("vbp", 0.011)])
def test_reference_off_its_clean_enable_fails(node, shift):
    windows = deck.windows_around(CLEAN)
    with pytest.raises(DesignFailure):
        deck.reference_state(running(**{node: CLEAN[node] + shift}), windows)
    with pytest.raises(DesignFailure):
        deck.check_bias({f"xtop.{key}": value for key, value in running(**{node: CLEAN[node] + shift}).items()},
                        windows, "xtop.", "deck")


def test_reference_at_nan_fails():
    with pytest.raises(DesignFailure):
        deck.reference_state(running(vbp=float("nan")), deck.windows_around(CLEAN))
    with pytest.raises(DesignFailure):
        deck.check_bias(running(vbp=float("nan")), deck.windows_around(CLEAN), "", "deck")


def test_windows_follow_the_run_not_a_corner():
    cold = deck.windows_around(CLEAN)
    typical = deck.windows_around({"vbp": 0.3096, "vbn": 0.3628, "xiref.sn": 0.022})
    deck.reference_state(running(), cold)
    with pytest.raises(DesignFailure):
        deck.reference_state(running(), typical)


def test_reference_without_its_nodes_fails():
    point = running()
    del point["xiref.sn"]
    with pytest.raises(SimulationError):
        deck.reference_state(point, deck.windows_around(CLEAN))
    with pytest.raises(SimulationError):
        deck.check_bias(point, deck.windows_around(CLEAN), "", "deck")
    with pytest.raises(SimulationError):
        deck.check_bias(running(), deck.windows_around(CLEAN), "xtop.", "deck")


def test_settled_bias_of_a_clean_enable():
    bias = deck.settled_bias(enable_run(), 106e-9)
    assert bias == pytest.approx(CLEAN)


def test_clean_enable_that_still_moves_fails():
    deck.settled_bias(enable_run(vbp_tail=2e-6), 106e-9)
    with pytest.raises(DesignFailure):
        deck.settled_bias(enable_run(vbp_tail=2e-3), 106e-9)
    with pytest.raises(DesignFailure):
        deck.settled_bias(enable_run(vbp_tail=-2e-3), 106e-9)


def test_clean_enable_short_or_without_its_nodes_fails():
    with pytest.raises(SimulationError):
        deck.settled_bias(enable_run(stop=50e-9), 106e-9)
    with pytest.raises(SimulationError):
        deck.settled_bias(enable_run(xiref_sn=True), 106e-9)
    with pytest.raises(SimulationError):
        deck.settled_bias(enable_run(vbn=True), 106e-9)
    broken = enable_run()
    broken["vbn"][-1] = float("nan")
    with pytest.raises(SimulationError):
        deck.settled_bias(broken, 106e-9)


def test_settled_change_of_a_decaying_bias():
    time = np.linspace(0, 150e-9, 3001)
    level = 0.330 - 2e-3 * np.exp(-time / 20e-9)
    expected = 2e-3 * (np.exp(-140 / 20) - np.exp(-150 / 20))
    assert deck.settled_change(time, level, 150e-9) == pytest.approx(expected, rel=1e-3)
    assert deck.settled_change(time, 0.660 - level, 150e-9) == pytest.approx(-expected, rel=1e-3)


def test_settled_change_of_a_short_run_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        deck.settled_change(time, np.zeros(101), 150e-9)
    with pytest.raises(MeasureError):
        deck.settled_change(time[95:], np.zeros(6), 100e-9)


# benches and the shared modules

# jitter is the noise estimate that the model bench runs, with a main for hand runs only
BENCHES = ("loopbench", "osc", "power", "dac", "pd", "duty", "modelbench", "logicbench")


def imported(module):
    tree = ast.parse((Path(deck.__file__).parent / f"{module}.py").read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module == "nookclock":
            names |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("nookclock."):
            names.add(node.module.split(".")[1])
    return names


@pytest.mark.parametrize("module", BENCHES)
def test_no_bench_imports_another_bench(module):
    assert not imported(module) & (set(BENCHES) - {module})


def test_div2_nodeset_holds_one_state_of_the_divider():
    line = deck.div2_nodeset(0.665)
    assert line.startswith(".nodeset ")
    values = dict(item.split("=") for item in line.split()[1:])
    for low, high in (("m", "mb"), ("s", "sb"), ("nsb", "ns"), ("nmb", "nm")):
        assert float(values[f"v(xdiv2.{low})"]) == 0 and float(values[f"v(xdiv2.{high})"]) == 0.665
    # the inverters after each latch agree with it, and with the clock low the master follows nsb
    assert values["v(xdiv2.ns)"] != values["v(xdiv2.s)"] and values["v(xdiv2.nm)"] != values["v(xdiv2.m)"]
    assert values["v(xdiv2.m)"] == values["v(xdiv2.nsb)"]


def test_div2_nodesets_are_the_two_states():
    zero, one = deck.div2_nodesets(0.7)
    first = dict(item.split("=") for item in zero.split()[1:])
    second = dict(item.split("=") for item in one.split()[1:])
    assert first.keys() == second.keys() and len(first) == 8
    assert all({float(first[node]), float(second[node])} == {0.0, 0.7} for node in first)



def test_operating_point_tries_each_solver_then_each_divider_state(tmp_path, monkeypatch):
    decks = []

    def run(path, folder):
        text = Path(path).read_text()
        decks.append(text)
        if len(decks) < 4:
            raise SimulationError("no convergence")
        return ""

    monkeypatch.setattr(spice, "run_ngspice", run)
    values = {"A": "1", "DIV2_NODESET": "", "DIV2_NODESET_TRY": ("NODESET0", "NODESET1")}
    used = deck.solve_operating_point(tmp_path, "x_op", "@OPTIONS@ @INITIAL@\n@DIV2_NODESET@\n@A@\n", values,
                                      ("SOLVER1 a", "SOLVER2 b"), "IC")
    assert used == "SOLVER2 b"
    assert ["NODESET" in text for text in decks] == [False, False, True, True]
    assert "NODESET0" in decks[3] and decks[3].startswith("SOLVER2 b IC")


def test_operating_point_without_the_divider_stops_after_its_solvers(tmp_path, monkeypatch):
    calls = []

    def run(path, folder):
        calls.append(path)
        raise SimulationError("no convergence")

    monkeypatch.setattr(spice, "run_ngspice", run)
    values = {"DIV2_NODESET_TRY": ("NODESET0", "NODESET1")}
    with pytest.raises(SimulationError):
        deck.solve_operating_point(tmp_path, "x_op", "@OPTIONS@ @INITIAL@\n", values, ("SOLVER1 a",), "")
    assert len(calls) == 1


BAND_LINES = "".join(f"Vl_band{bit} s_band{bit} vss PWL(0 {0.7 if bit in (6, 1) else 0} 1e-9 0.7 1.02e-9 0)\n"
                     for bit in range(8)).replace("Vl_band3 s_band3 vss PWL(0 0 1e-9 0.7 1.02e-9 0)", "Vl_band3 s_band3 vss PWL(0 0)")
STOPPED = """* deck
Vl_ring_run s_ring_run vss PWL(0 0 1e-10 0 1.2e-10 0.7)
""" + BAND_LINES + """Xdco vdd vss ring_run vbp vbn nc_dco
.control
op
write x_op.raw
.endc
"""


def test_hold_bank_gates_holds_each_bank_open_while_the_ring_stands_still():
    text = deck.hold_bank_gates(STOPPED, "0.7")
    assert "\ntran 1f 1f\n" in text and "\nop\n" not in text
    held = dict(re.findall(r"(?m)^\.ic v\((\S+)\)=(\S+)$", text))
    assert len(held) == 3 * (2 + 8)
    for bank in ("xbank1", "xbank2", "xbank3"):
        assert float(held[f"xdco.{bank}.en"]) == pytest.approx(0.7)
        assert float(held[f"xdco.{bank}.enb"]) == 0.0
        # each switch gate at its line's level at time zero, not at its later level
        assert [float(held[f"xdco.{bank}.g{bit}"]) for bit in range(8)] == [0, 0.7, 0, 0, 0, 0, 0.7, 0]
    assert text.index(".ic") < text.index(".control")
    assert not any(node.endswith(".rb") for node in held)
    # rb, the inverted run, is held at vdd only when asked
    run = dict(re.findall(r"(?m)^\.ic v\((\S+)\)=(\S+)$", deck.hold_bank_gates(STOPPED, "0.7", hold_run=True)))
    assert [float(run[f"xdco.{bank}.rb"]) for bank in ("xbank1", "xbank2", "xbank3")] == [0.7] * 3
    assert len(run) == len(held) + 3
    # in the whole top the DCO sits inside Xtop
    top = deck.hold_bank_gates(STOPPED.replace("Xdco vdd", "Xtop vdd"), 0.735)
    assert "v(xtop.xdco.xbank2.g6)=0.7" in top and "v(xtop.xdco.xbank2.enb)=0" in top


def test_hold_bank_gates_leaves_a_running_ring_a_transient_and_a_deck_without_the_dco():
    running = STOPPED.replace("PWL(0 0 1e-10 0", "PWL(0 0.7 1e-10 0.7")
    assert deck.hold_bank_gates(running, "0.7") == running
    forced = STOPPED.replace("\nop\n", "\ntran 1f 1f\n")
    assert deck.hold_bank_gates(forced, "0.7") == forced
    plain = STOPPED.replace("Xdco vdd", "Xref vdd")
    assert deck.hold_bank_gates(plain, "0.7") == plain
    with pytest.raises(SimulationError):
        deck.hold_bank_gates(STOPPED, None)
    with pytest.raises(SimulationError):
        deck.hold_bank_gates(STOPPED.replace("Vl_band5 s_band5 vss PWL(0 0", "Vl_band5 s_band5 vss PWL(x"), "0.7")

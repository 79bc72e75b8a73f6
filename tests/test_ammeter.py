import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ammeter  # noqa: E402
import spicerun  # noqa: E402
from ammeter import Ammeter, NetlistError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
METERS = [
    Ammeter("left", "xleft", "vdd"),
    Ammeter("pair", "xpair", "vdd"),
    Ammeter("inner", "xpair.xinner", "vdd"),
    Ammeter("reference", "xref", "ref"),
]
NODES = ["vdd", "ref", "0"]


def macro():
    return ammeter.read_subckts([(CASES / "ammeter_macro.sp").read_text()])


def test_copies_take_each_instance_through_its_own_source():
    metered = ammeter.build(macro(), "macro", METERS, "xdut", NODES)
    assert metered.top == "macro_ammeters"
    assert "xleft vdd_am0 vss leaf1k" in metered.text
    assert "xpair vdd_am1 vss pair_xpair" in metered.text
    assert "xinner vdd_am2 vss leaf1k" in metered.text
    assert "vam2 vdd vdd_am2 0" in metered.text
    assert metered.vectors["xpair.xinner"] == "i(v.xdut.xpair.vam2)"
    assert metered.vectors["xleft"] == "i(v.xdut.vam0)"


def test_nets_are_traced_to_the_deck_through_outer_ammeters():
    metered = ammeter.build(macro(), "macro", METERS, "xdut", ["supply", "reference", "0"])
    assert metered.supplies == {"xleft": "supply", "xpair": "supply", "xpair.xinner": "supply",
                                "xref": "reference"}


def test_inner_ammeters_come_off_the_outer_one():
    supplies = {"xleft": "vdd", "xpair": "vdd", "xpair.xinner": "vdd", "xref": "ref"}
    currents = {"xleft": 1e-3, "xpair": 2.5e-3, "xpair.xinner": 1e-3, "xref": 0.25e-3}
    blocks, total = ammeter.block_currents(METERS, supplies, currents, "vdd")
    assert blocks == pytest.approx({"left": 1e-3, "pair": 1.5e-3, "inner": 1e-3})
    assert total == pytest.approx(3.5e-3)


def test_only_the_nearest_inner_ammeter_comes_off():
    meters = [Ammeter("a", "x1", "vdd"), Ammeter("b", "x1.x2", "vdd"), Ammeter("c", "x1.x2.x3", "vdd")]
    supplies = {m.path: "vdd" for m in meters}
    own = ammeter.own_currents(meters, supplies, {"x1": 6.0, "x1.x2": 4.0, "x1.x2.x3": 1.0})
    assert own == {"x1": 2.0, "x1.x2": 3.0, "x1.x2.x3": 1.0}


def test_the_sum_check_catches_a_factor_of_two_and_a_swapped_sign():
    blocks = {"left": 1e-3, "pair": 1.5e-3, "inner": 1e-3}
    assert ammeter.check_sum(blocks, 3.5e-3, 0.005, 2e-9) == pytest.approx(0.0)
    with pytest.raises(NetlistError):
        ammeter.check_sum(dict(blocks, pair=3e-3), 3.5e-3, 0.005, 2e-9)
    with pytest.raises(NetlistError):
        ammeter.check_sum(blocks, -3.5e-3, 0.005, 2e-9)
    with pytest.raises(NetlistError):
        ammeter.check_sum(blocks, 3.6e-3, 0.005, 2e-9)


def test_a_missing_current_fails():
    supplies = {"xleft": "vdd", "xpair": "vdd", "xpair.xinner": "vdd", "xref": "ref"}
    with pytest.raises(NetlistError):
        ammeter.own_currents(METERS, supplies, {"xleft": 1e-3, "xpair": 2e-3, "xref": 0.0})


def test_a_wrong_path_or_net_fails():
    with pytest.raises(NetlistError):
        ammeter.build(macro(), "macro", [Ammeter("x", "xpair.xnone", "vdd")], "xdut", NODES)
    with pytest.raises(NetlistError):
        ammeter.build(macro(), "macro", [Ammeter("x", "xleft", "vdd1")], "xdut", NODES)
    with pytest.raises(NetlistError):
        ammeter.build(macro(), "macro", [Ammeter("x", "xpair.rown.x", "vdd")], "xdut", NODES)
    with pytest.raises(NetlistError):
        ammeter.build(macro(), "macro", METERS, "xdut", NODES[:2])
    with pytest.raises(NetlistError):
        ammeter.build(macro(), "nomacro", METERS, "xdut", NODES)


def test_a_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        ammeter.read_subckts([(CASES / "ammeter_garbled.sp").read_text()])
    with pytest.raises(NetlistError):
        ammeter.read_subckts(["+ r1 a b 1k\n"])


def test_cells_repeated_alike_are_taken_and_unlike_fail():
    text = (CASES / "ammeter_macro.sp").read_text()
    twice = ammeter.read_subckts([text, text])
    assert ammeter.definition_of(twice, "leaf1k").lines == [["r1", "top", "vss", "1k"]]
    other = text.replace("rown vdd vss 2k", "rown vdd vss 3k")
    with pytest.raises(NetlistError):
        ammeter.build(ammeter.read_subckts([text, other]), "macro", METERS, "xdut", NODES)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_reads_the_known_currents(tmp_path):
    metered = ammeter.build(macro(), "macro", METERS, "xdut", NODES)
    lines = ["* ammeter test", (CASES / "ammeter_macro.sp").read_text(), metered.text,
             "vdd vdd 0 1", "vref ref 0 1", "xdut vdd ref 0 %s" % metered.top,
             ".control", "op", "let idd = -i(vdd)", 'echo "idd = $&idd"']
    for k, vector in enumerate(metered.vectors.values()):
        lines += ["let am%d = %s" % (k, vector), 'echo "am%d = $&am%d"' % (k, k)]
    lines += [".endc", ".end"]
    (tmp_path / "test.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "test.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = spicerun.figures(run.stdout)
    currents = {path: figures["am%d" % k] for k, path in enumerate(metered.vectors)}
    assert currents == pytest.approx({"xleft": 1e-3, "xpair": 2.5e-3, "xpair.xinner": 1e-3, "xref": 0.25e-3})
    blocks, total = ammeter.block_currents(METERS, metered.supplies, currents, "vdd")
    assert total == pytest.approx(figures["idd"])
    assert blocks["pair"] == pytest.approx(1.5e-3)

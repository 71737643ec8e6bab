import pytest

from vetrel import netlist
from vetrel.benches import system, system_test


def test_stress_takes_the_largest_magnitude_of_either_sign():
    pairs = [("a", "b"), ("c", "d")]
    values = {"high0": 1.2, "low0": -0.3, "high1": 0.4, "low1": -1.4}
    assert netlist.stress(values, pairs) == (pytest.approx(1.4), ("c", "d"))


def test_stress_in_both_orders():
    pairs = [("a", "b"), ("c", "d")]
    values = {"high0": 0.4, "low0": -1.4, "high1": 1.2, "low1": -0.3}
    assert netlist.stress(values, pairs) == (pytest.approx(1.4), ("a", "b"))


def test_stress_with_a_missing_measure_fails():
    with pytest.raises(KeyError):
        netlist.stress({"high0": 1.0}, [("a", "b")])


def test_storage_capacitor_known_answer():
    # 100 nA for 1 us lifts 0.4 pF by 0.25 V
    assert system.storage_farads(100e-9, 1e-6) == pytest.approx(0.4e-12)


def test_storage_capacitor_is_bounded():
    assert system.storage_farads(1e-12, 1e-6) == pytest.approx(0.5e-12)
    assert system.storage_farads(1e-3, 1e-6) == pytest.approx(200e-12)


def test_no_charging_current_fails():
    with pytest.raises(ValueError, match="nothing charges"):
        system.storage_farads(-2e-9, 1e-6)


def test_pg_load_scales_with_the_storage_capacitor():
    # 2 pF on the board's 1 nF becomes 4 fF on 2 pF
    lines = system.scaled_pg_load(["xdut", "cpg pg 0 2p", "vant"], 2e-12)
    assert lines == ["xdut", "cpg pg 0 4.0000e-15", "vant"]


def test_missing_pg_load_fails():
    with pytest.raises(ValueError, match="no single line"):
        system.scaled_pg_load(["xdut", "cpg pg 0 1p"], 2e-12)


def test_test_mode_start_keeps_only_the_die():
    state = {"xdut.xpgood.vref": 0.36, "xdut.vout_draw": 0.87, "lin": 0.0, "vout": 0.8699}
    line = system_test.start_line(state)
    assert line == ".ic v(xdut.xpgood.vref)=0.36 v(vout)=0.92"


def test_test_mode_deck_needs_its_start_card(tmp_path, monkeypatch):
    deck = tmp_path / "system_test.sp"
    deck.write_text("title\n.include cells/vetrel.sp\n.ic v(VOUT)=0.8\n")
    monkeypatch.setattr(system_test, "DECK", deck)
    signoff = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    with pytest.raises(ValueError, match="no single line"):
        system_test.deck(signoff, tmp_path / "top.sp", {})


def test_test_mode_deck_replaces_top_level_and_start(tmp_path, monkeypatch):
    deck = tmp_path / "system_test.sp"
    deck.write_text("title\n.include cells/vetrel.sp\n.ic v(VOUT)=0.92\n.end\n")
    monkeypatch.setattr(system_test, "DECK", deck)
    signoff = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    text = system_test.deck(signoff, "top.sp", {"xdut.pg": 0.0})
    assert text.splitlines() == ["title", ".include h.spice", ".include n.spice", ".include top.sp",
                                 ".ic v(xdut.pg)=0 v(vout)=0.92", ".end"]

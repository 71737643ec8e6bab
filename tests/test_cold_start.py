import pytest

from vetrel import ngspice
from vetrel.benches import cold_start


def test_latch_set_at_the_first_point_above_half_of_vout():
    time = [0.0, 1.0, 2.0, 3.0]
    vout = [0.0, 1.0, 1.2, 1.2]
    ok = [0.0, 0.2, 0.7, 1.2]
    assert cold_start.latch_set(time, vout, ok) == 2.0


def test_latch_not_counted_while_vout_is_low():
    # ok follows a VOUT of 0.1 V before the latch has any supply to hold it
    assert cold_start.latch_set([0.0, 1.0, 2.0], [0.1, 1.0, 1.0], [0.1, 0.0, 0.9]) == 2.0


def test_latch_never_set_fails():
    with pytest.raises(ngspice.SimulationError):
        cold_start.latch_set([0.0, 1.0], [1.0, 1.4], [0.0, 0.01])


def test_time_above_known_answer():
    time = [0.0, 1.0, 3.0, 4.0, 8.0]
    vout = [1.0, 1.4, 1.5, 1.2, 1.2]
    assert cold_start.time_above(time, vout, 1.32) == pytest.approx(3.0)


def test_unknown_corner_fails():
    with pytest.raises(ngspice.SimulationError):
        cold_start.chain_source("no_such_corner")


def test_chain_source_holds_its_ends():
    line = cold_start.chain_source("tt")
    assert line.startswith("bchain 0 vout i = pwl(v(vout), -1, ")
    first = cold_start.CHAIN_AMPS["tt"][0][1]
    last = cold_start.CHAIN_AMPS["tt"][-1][1]
    assert f"-1, {first:.4g}," in line and line.endswith(f"3, {last:.4g})")

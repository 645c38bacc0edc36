"""The transistor hop's host writes and its relock measured on the output's own edges."""
import numpy as np
import pytest

from benches import loop, loop_hop

T = loop.T_REF


def edges(f_hz, t0, t1, phase=0.0):
    """Rising edges of a clock at f_hz from t0 to t1."""
    n = np.arange(np.ceil((t0 - phase) * f_hz), np.floor((t1 - phase) * f_hz) + 1)
    return phase + n / f_hz


def test_host_writes_land_on_their_cycles():
    writes = loop_hop.hop_writes(40, 1100, 48e-6, 54e-12, m_to=9, control_at=12, divide_at=62)
    assert len(writes) == 63
    assert writes[12] == ("CONTROL", loop.BYPASS)
    assert writes[62] == ("DIVIDE", 9)
    assert writes[:9] == loop.host_writes(40, 1100, 48e-6, 54e-12)
    assert {name for name, _ in writes[9:12] + writes[13:62]} == {"UNUSED"}


def test_host_writes_past_the_host_table_or_out_of_order_fail():
    with pytest.raises(loop_hop.HopError):
        loop_hop.hop_writes(40, 1100, 48e-6, 54e-12, divide_at=64)
    with pytest.raises(loop_hop.HopError):
        loop_hop.hop_writes(40, 1100, 48e-6, 54e-12, control_at=5)


def test_count_reads_a_known_offset_with_its_sign():
    ref = np.arange(0, 60) * T + 1e-9
    for ppm in (+250.0, -250.0):
        out = edges(9 * 50e6 * (1 + ppm * 1e-6), 0, 61 * T, phase=0.3e-9)
        errors = loop_hop.cycle_errors_ppm(out, ref, 9)
        assert np.allclose(errors, ppm, atol=0.5)
    # at M = 9 a 450 MHz output is on target; counted against M = 10 it reads 10 % slow
    out = edges(450e6, 0, 61 * T)
    assert np.allclose(loop_hop.cycle_errors_ppm(out, ref, 9), 0.0, atol=0.5)
    assert np.allclose(loop_hop.cycle_errors_ppm(out, ref, 10), -1e5, atol=1.0)


def test_count_fails_without_edges_around_the_gates():
    with pytest.raises(loop_hop.HopError):
        loop_hop.cycle_errors_ppm([1e-9], np.arange(5) * T, 9)
    with pytest.raises(loop_hop.HopError):
        loop_hop.cycle_errors_ppm(edges(450e6, 10e-9, 3 * T), np.arange(5) * T, 9)


def test_settled_after_a_step_counts_the_gate():
    # 300 ppm for 30 periods, then on target: the last bad gate ends at period 79
    errors = np.r_[np.full(30, 300.0), np.zeros(100)]
    assert loop_hop.settled_after(errors, gate=50, limit=100) == 30 + 50 - int(50 * 100 / 300)
    assert loop_hop.settled_after(np.zeros(80), gate=50, limit=100) == 50
    # still off at the end, or shorter than a gate
    assert loop_hop.settled_after(np.r_[np.zeros(60), np.full(60, 150.0)], gate=50, limit=100) is None
    assert loop_hop.settled_after(np.zeros(30), gate=50, limit=100) is None


def test_lock_edges_in_order():
    times = np.arange(10) * 20.0
    lock = np.array([0, 1, 1, 0, 0, 0, 1, 1, 0, 1])
    trace = {"time_ns": times, "lock": lock}
    assert loop_hop.lock_edges(trace) == pytest.approx((20e-9, 60e-9, 120e-9))
    first, fall, relock = loop_hop.lock_edges({"time_ns": times[:3], "lock": lock[:3]})
    assert first == pytest.approx(20e-9) and fall is None and relock is None
    assert loop_hop.lock_edges({"time_ns": times, "lock": np.zeros(10)}) == (None, None, None)


def test_trace_figures_time_the_relock_from_lock_s_fall():
    times = np.arange(10) * 20.0
    trace = {"time_ns": times, "lock": np.array([0, 1, 1, 0, 0, 0, 1, 1, 0, 1])}
    out = loop_hop.trace_figures(trace, "hop")
    assert out["lock_at_us"] == pytest.approx(0.02) and out["write_at_us"] == pytest.approx(0.06)
    assert out["relock_lock_trace_us"] == pytest.approx(0.06)
    assert "write_at_us" not in loop_hop.trace_figures(trace, "cold-start")
    assert "lock_at_us" not in loop_hop.trace_figures({"time_ns": times, "lock": np.zeros(10)}, "hop")

# ==============================================================================
# test_div2_fmax.py  --  div2 toggling check on synthetic phases
# ==============================================================================
import numpy as np
import pytest

from benches import div2_fmax, div_check, measure

VDD = 1.2
F_IN = 2.0e9
STEP = 1e-12
STOP = 20e-9
SETTLE = 4e-9


# ------------------------------------------------------------------------------
# Synthetic phases
# ------------------------------------------------------------------------------
def square(time, period, delay, edge=30e-12, low=0.0, high=VDD):
    """A 50 % trapezoid clock whose rising mid-level crossings sit at delay + k*period."""
    phase = np.mod(time - delay + edge / 2, period)
    half = period / 2
    share = np.select([phase < edge, phase < half, phase < half + edge],
                      [phase / edge, 1.0, 1.0 - (phase - half) / edge], 0.0)
    return low + (high - low) * share


def phases(period=2 / F_IN, order=(0, 1, 2, 3), **kind):
    """I, Q, IB and QB, each a quarter period after the one before in the given order."""
    time = np.arange(0, STOP, STEP)
    waves = [square(time, period, 0.3e-9 + k * period / 4, **kind) for k in order]
    return time, waves


def check(time, waves, f_in=F_IN):
    return div2_fmax.check_division(time, waves, f_in, VDD, SETTLE)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_correct_divide_passes():
    assert check(*phases()) == ""


def test_edges_land_where_placed():
    time, waves = phases()
    edges = measure.crossings(time, waves[1], VDD / 2)
    assert np.allclose(np.diff(edges), 2 / F_IN, atol=0.5e-12)
    assert edges[0] == pytest.approx(0.3e-9 + 0.25e-9, abs=0.5e-12)


# ------------------------------------------------------------------------------
# Wrong division caught
# ------------------------------------------------------------------------------
def test_input_rate_is_caught():
    """Phases at the input frequency, not half of it."""
    assert "I period of 500.0 ps" in check(*phases(period=1 / F_IN))


def test_divide_by_four_is_caught():
    assert "rising edges" in check(*phases(period=4 / F_IN))


def test_swapped_order_is_caught():
    assert "out of order" in check(*phases(order=(0, 3, 2, 1)))


def test_stuck_phase_is_caught():
    time, waves = phases()
    waves[2] = np.full(time.size, VDD)
    assert "IB" in check(time, waves)


def test_partial_swing_is_caught():
    time, waves = phases(low=0.35, high=0.85)
    assert "rail to rail" in check(time, waves)


# ------------------------------------------------------------------------------
# Unusable input fails
# ------------------------------------------------------------------------------
def test_short_run_fails():
    time, waves = phases()
    with pytest.raises(measure.MeasureError):
        div2_fmax.check_division(time[:5000], [w[:5000] for w in waves], F_IN, VDD, SETTLE)


def test_not_a_number_fails():
    time, waves = phases()
    waves[0][9000] = np.nan
    with pytest.raises(measure.MeasureError):
        check(time, waves)


def test_three_phases_fail():
    time, waves = phases()
    with pytest.raises(measure.MeasureError):
        check(time, waves[:3])


def test_garbled_and_truncated_tables_fail(tmp_path):
    time, waves = phases()
    rows = np.column_stack([time] + waves)[::10]
    header = "time v(i) v(q) v(ib) v(qb)"
    good = tmp_path / "good.dat"
    good.write_text(header + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in r) for r in rows) + "\n")
    columns = div_check.read_table(good)
    assert check(columns["time"], [columns[f"v({p})"] for p in div2_fmax.PHASES]) == ""
    lines = good.read_text().splitlines()
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines[:500] + [lines[500].replace("e", "x", 1)] + lines[501:]) + "\n")
    with pytest.raises(ValueError):
        div_check.read_table(garbled)
    truncated = tmp_path / "truncated.dat"
    truncated.write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:3])]) + "\n")
    with pytest.raises(ValueError):
        div_check.read_table(truncated)
    cut = tmp_path / "cut.dat"
    cut.write_text("\n".join(lines[:600]) + "\n")
    columns = div_check.read_table(cut)
    with pytest.raises(measure.MeasureError):
        check(columns["time"], [columns[f"v({p})"] for p in div2_fmax.PHASES])


# ------------------------------------------------------------------------------
# The bench's last lines, and where CI runs it
# ------------------------------------------------------------------------------
def test_bench_stops_at_first_failure_and_prints_minutes_last(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("DUMAQ_RUNS", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    tried = []

    def point(f_ghz, vdd, base):
        tried.append(f_ghz)
        return "I has 3 rising edges, not 4" if f_ghz >= 1.3 else ""

    monkeypatch.setattr(div2_fmax, "run_point", point)
    div2_fmax.main()
    lines = capsys.readouterr().out.splitlines()
    assert tried == [1.0, 1.1, 1.2, 1.3]
    assert "fmax_ghz = 1.20" in lines
    assert lines[-1].startswith("minutes = ")


def test_ci_runs_both_configurations_through_the_readme_command():
    from pathlib import Path
    import subprocess
    root = Path(__file__).resolve().parent.parent
    assert "make check" in (root / ".ci" / "run").read_text()
    assert "\n    make check\n" in (root / "README.md").read_text()
    plan = subprocess.run(["make", "-n", "-C", str(root), "signoff", "REQS=", "CORES=8", "DIV2_CORES=2"],
                          capture_output=True, text=True, check=True).stdout
    div2 = plan.index("signoff run -j 2 signoff/div2.toml")
    dumaq = plan.index("signoff run -j 8 signoff/dumaq.toml;")
    assert div2 < dumaq and "&" in plan[div2:dumaq]
    assert "wait" in plan[dumaq:]

# ==============================================================================
# test_plant.py  --  known answers of the logic bench's plant
# ==============================================================================
import hashlib
import json
import math

import numpy as np
import pytest

from model import plant

F_DCO = 1e9                     # band 0 at mid-scale in the flat table
TAU = 50e-12
LOCK = 0.37e-9                  # the flat table's lock point: 7.4 taps after REF, as the line reads
# the flat table's timing, of the measured tables' size; the lock point is not 16 taps
TIMING = dict(lock_point_s=LOCK, stale_flag_s=(0.2e-9, 2.9e-9), flux_s=(0.33e-9, 1.0e-9),
              t_count_s=0.36e-9, t_fb_s=0.25e-9)


def flat_table(tau=TAU):
    """Band b: 0.95, 1.00 and 1.05 GHz at fine 0, 1024, 2047, times 1.01^b."""
    scale = 1.01 ** np.arange(plant.BANDS)
    return plant.Table(0.95 * F_DCO * scale, F_DCO * scale, 1.05 * F_DCO * scale, tau, "flat", timing=TIMING)


def table_dict(table):
    return dict(f_fine0_hz=list(table.f0), f_fine1024_hz=list(table.f_mid),
                f_fine2047_hz=list(table.f_max), tau_s=table.tau,
                timing={key: dict(value=value) for key, value in table.timing.items()})


def past_lock(taps):
    """FB's delay after REF, taps past the lock point (the 15/16 boundary)."""
    return LOCK + taps * TAU


def code_at(p, delay, t_ref=20e-9):
    """The code of FB's word, FB delay after a REF rise at t_ref."""
    return plant.tdc_code(p.line_levels(t_ref + delay + p.t_hold) ^ plant.INVERTED_TAPS)


def running(m=10, cycles=40, ahead=None, **kw):
    """Band 0 at mid-scale (1 GHz), divider released at the third rise."""
    p = plant.Plant(flat_table(), seed=3, t_release=0.6e-9, **kw)
    p.first_fb_ahead = ahead
    reads = []
    for k in range(cycles):
        reads.append(p.step(1, 0, plant.FINE_MID, m, 1 if k < 2 else 0, 0))
    return p, reads


def counter_steps(reads):
    values = [plant.johnson_value(c) for _, c, _ in reads]
    return [(b - a) % 10 for a, b in zip(values, values[1:])]


def window_error(reads, f_dco, cycles=16):
    """Counted I rises over a window against f_DCO / 2 per REF period."""
    steps = counter_steps(reads)[-cycles:]
    # one REF period holds f / (2 f_REF) rises; the Johnson counter shows it modulo 10
    expected = f_dco / (2 * plant.F_REF)
    counted = sum(s + 10 * math.floor(expected / 10) for s in steps)
    return counted - cycles * expected


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_table_interpolates_on_each_half():
    t = flat_table()
    assert t.frequency(0, 0) == pytest.approx(0.95e9)
    assert t.frequency(0, 512) == pytest.approx(0.975e9)
    assert t.frequency(0, 1024) == pytest.approx(1e9)
    assert t.frequency(0, 2047) == pytest.approx(1.05e9)
    assert t.frequency(1, 1024) == pytest.approx(1.01e9)


def test_johnson_encoding_round_trip():
    assert plant.johnson(0) == 0b01010          # all zeros, odd bits inverted
    assert plant.johnson(5) == 0b11111 ^ 0b01010
    assert [plant.johnson_value(plant.johnson(v)) for v in range(10)] == list(range(10))


def test_counter_counts_i_rises_over_a_window():
    # 1 GHz: 10 I rises a REF period, so the Johnson state repeats and a step reads 0 mod 10
    p, reads = running(cycles=30)
    assert abs(window_error(reads, F_DCO)) <= 1
    # band 6 (1.0615 GHz): 10.6 rises a period
    p = plant.Plant(flat_table(), seed=3)
    reads = [p.step(1, 6, plant.FINE_MID, 10, 1, 0) for _ in range(30)]
    assert abs(window_error(reads, p.table.frequency(6, plant.FINE_MID))) <= 1


def test_counter_is_read_one_cycle_late():
    p = plant.Plant(flat_table(), seed=3, t_count=0.2e-9)
    p.step(1, 0, plant.FINE_MID, 10, 1, 0)
    p.phi = 0.0
    n0 = p.i_edges
    _, c, _ = p.step(1, 0, plant.FINE_MID, 10, 1, 0)
    # sampled 0.2 ns after this period's rise: no I rise yet (phase 0 to 0.2 cycles)
    assert plant.johnson_value(c) == n0 % 10


def test_tdc_code_for_a_known_delay():
    # the code turns from 15 to 16 at the lock point, each code a tap wide about it
    p = plant.Plant(flat_table(), seed=3)
    p.ref = [0.0, 20e-9]
    assert p.lock_point == pytest.approx(LOCK)
    assert p.t_hold == pytest.approx(16 * TAU - LOCK)
    for taps, code in ((0.3, 16), (-0.01, 15), (-0.7, 15), (-12.99, 3), (-15.5, 0), (15.2, 31), (24.0, 32)):
        assert code_at(p, past_lock(taps)) == code
    # FB a little before REF still reads REF's edge in the line: the samplers hold it t_hold after FB
    assert code_at(p, -0.1e-9) == math.floor((16 * TAU - LOCK - 0.1e-9) / TAU) > 0
    # FB further before REF than t_hold reads 0: the line still carries REF's low half
    assert code_at(p, -(16 * TAU - LOCK) - 0.1e-9) == 0


def test_tau_scale_moves_the_lock_point_with_the_line():
    # every delay of the line scales with tau: the lock point with it
    p = plant.Plant(flat_table(), seed=3)
    p.ref = [0.0, 20e-9]
    p.tau_scale = 1.2
    assert p.lock_point == pytest.approx(1.2 * LOCK)
    assert code_at(p, 1.2 * LOCK + 0.3 * 1.2 * TAU) == 16
    assert code_at(p, 1.2 * LOCK - 0.3 * 1.2 * TAU) == 15


def test_tdc_code_in_the_loop():
    # first FB 0.3 taps past the lock point, DCO exactly 2 M f_REF: code 16 at every read after it
    p, reads = running(cycles=12, ahead=-past_lock(0.3))
    codes = [plant.tdc_code(th) for th, _, _ in reads[4:]]
    assert codes == [16] * len(codes)
    assert not any(s for _, _, s in reads)


def test_fb_period_is_two_m_dco_periods():
    for m in (5, 7, 10):
        p, _ = running(m=m, cycles=20)
        gaps = np.diff(p.fb_times)
        assert len(gaps) > 10
        assert gaps == pytest.approx(2 * m / F_DCO, rel=1e-9)


def test_first_fb_after_release():
    # released t_release after rise 2: the M-th I rise, then t_fb
    p = plant.Plant(flat_table(), seed=3)
    p.step(1, 0, plant.FINE_MID, 10, 1, 0)
    p.step(1, 0, plant.FINE_MID, 10, 1, 0)
    t_rel = p.ref[-1] + p.t_release
    for _ in range(3):
        p.step(1, 0, plant.FINE_MID, 10, 0, 0)
    first = p.fb_times[0] - p.t_fb - t_rel
    assert 9 * 2 / F_DCO < first <= 10 * 2 / F_DCO


def test_stale_window():
    # FB 0.6 ns before the read: stale; 0.3 taps past the lock point: not stale
    p, reads = running(cycles=8, ahead=0.6e-9)
    assert any(s for _, _, s in reads[2:4])
    p, reads = running(cycles=8, ahead=-past_lock(0.3))
    assert not any(s for _, _, s in reads)


def read_after_step(ahead):
    """Locked 0.3 taps past the lock point, then REF moved so that the next FB comes ahead before it."""
    p, reads = running(cycles=8, ahead=-past_lock(0.3))
    assert plant.tdc_code(reads[-1][0]) == 16
    p.shift_ref(past_lock(0.3) + ahead)
    th, _, stale = p.step(1, 0, plant.FINE_MID, 10, 0, 0)
    return p, plant.tdc_code(th), stale, p.log["flux"][-1]


def test_read_before_the_flux_takes_the_word_before():
    _, code, stale, flux = read_after_step(0.5 * TIMING["stale_flag_s"][0])
    assert (code, stale, flux) == (16, 0, 0)


def test_read_in_the_flux_is_stale():
    w = TIMING["flux_s"]
    _, _, stale, flux = read_after_step(0.5 * (w[0] + w[1]))
    assert (stale, flux) == (1, 1)


def test_read_after_the_flux_is_code_zero():
    # FB 1.95 ns before the read: its samplers held the line at REF's low half
    _, code, stale, flux = read_after_step(0.5 * (TIMING["flux_s"][1] + TIMING["stale_flag_s"][1]))
    assert (code, stale, flux) == (0, 1, 0)
    _, code, stale, flux = read_after_step(TIMING["stale_flag_s"][1] + 1e-9)
    assert (code, stale, flux) == (0, 0, 0)


def test_fb_ahead_of_ref_by_less_than_the_hold_reads_ref_edge():
    # FB 0.1 ns before the read, before its flux: the read takes the word before; the next read takes
    # FB's word, which holds REF's edge t_hold - 0.1 ns down the line
    p, code, stale, flux = read_after_step(0.1e-9)
    assert (code, stale, flux) == (16, 0, 0)
    assert p.log["word_fb_delay"][-1] == pytest.approx(past_lock(0.3))      # the word of the FB before
    th, _, _ = p.step(1, 0, plant.FINE_MID, 10, 0, 0)
    assert plant.tdc_code(th) == math.floor((16 * TAU - LOCK - 0.1e-9) / TAU)
    assert p.log["word_fb_delay"][-1] > plant.T_REF / 2                        # the late FB's own


def test_phase_taps_counts_from_the_lock_point():
    p, _ = running(cycles=12, ahead=-past_lock(0.3))
    assert p.phase_taps(len(p.log["fb_delay"]) - 1) == pytest.approx(0.3, abs=1e-6)


def test_divider_held_gives_no_fb():
    p = plant.Plant(flat_table(), seed=3)
    for _ in range(10):
        p.step(1, 0, plant.FINE_MID, 10, 1, 0)
    assert p.fb_times == []


def test_dco_stopped_while_disabled():
    p = plant.Plant(flat_table(), seed=3)
    phi = p.phi
    for _ in range(5):
        p.step(0, 0, plant.FINE_MID, 10, 0, 0)
    assert p.phi == phi and p.fb_times == []


def test_sel_ck_word_spacing_is_half_a_dco_period():
    p = plant.Plant(flat_table(), seed=3)
    for _ in range(3):
        th, _, _ = p.step(1, 0, plant.FINE_MID, 10, 1, 1)
    level = th ^ plant.INVERTED_TAPS
    bits = [(level >> i) & 1 for i in range(plant.NTAP)]
    edges = [i for i in range(1, plant.NTAP) if bits[i] != bits[i - 1]]
    gaps = np.diff(edges)
    assert len(gaps) >= 1
    assert np.mean(gaps) == pytest.approx(0.5 / F_DCO / TAU, abs=1.0)


def test_drift_scales_the_dco():
    p = plant.Plant(flat_table(), seed=3)
    p.drift = 0.92
    for _ in range(11):
        p.step(1, 0, plant.FINE_MID, 10, 1, 0)
    assert p.mean_frequency(1, 11) == pytest.approx(0.92 * F_DCO, rel=1e-9)


def counted(p, band, fine, cycles):
    """I rises counted as the logic counts them over cycles REF periods at one code (after one to settle)."""
    p.step(1, band, fine, 10, 1, 0)
    reads = [p.step(1, band, fine, 10, 1, 0) for _ in range(cycles + 1)]
    expected = p.frequency(1, band, fine) / (2 * plant.F_REF)
    return sum(s + 10 * round((expected - s) / 10) for s in counter_steps(reads))


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_counts_carry_the_fine_gain(corner):
    # the gain calibration's span: N2047 - N0 over 64 cycles at M = 10 is 2047 x 64 x 10 times the gain
    # per LSB against 1 GHz, within a count at each end of each window
    t = plant.load_table(corner)
    band = int(np.argmin(np.abs(t.f_mid - 1e9)))
    p = plant.Plant(t, seed=5)
    span = counted(p, band, plant.FINE_MAX, 64) - counted(p, band, 0, 64)
    gain = (t.f_max[band] - t.f0[band]) / plant.FINE_MAX / 1e9
    assert 30 < span < 100
    assert span == pytest.approx(gain * plant.FINE_MAX * 64 * 10, abs=2.0)


def test_dead_fine_dac_counts_no_span():
    p = plant.Plant(flat_table(), seed=5)
    p.fine_dead = True
    assert abs(counted(p, 0, plant.FINE_MAX, 64) - counted(p, 0, 0, 64)) <= 2


def test_committed_tables_load_and_name_their_run():
    for corner in ("typ", "slow", "fast"):
        t = plant.load_table(corner)
        data = json.loads((plant.TABLES / f"{corner}.json").read_text())
        assert data["command"].startswith("python3 model/make_tables.py")
        assert len(data["commit"]) == 40
        assert t.f0[0] < 0.5e9 and t.f_max[-1] > 1e9


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_committed_tables_match_the_analog_netlists(corner):
    # a table is the DCO, TDC, dividers, reference and clock buffer it was simulated on, through
    # the decks that measured it: a change to any of them leaves the logic bench judging the old
    # blocks until make plant-tables is run again
    data = json.loads((plant.TABLES / f"{corner}.json").read_text())
    assert data["sources_changed_since_commit"] == []
    assert data["analog_sha1"], "the table names no netlists"
    for name, sha1 in plant.recorded_sources(data).items():
        now = hashlib.sha1((plant.ROOT / name).read_bytes()).hexdigest()
        assert now == sha1, f"{corner} table: {name} changed since the table was made"
    plant.check_sources(corner)


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_committed_tables_carry_measured_timing(corner):
    # each figure names the decks and netlists that made it; the lock point is the loop bench's
    # vernier, about seven taps after REF (design review N-8), not the sixteen of a line without delays
    data = json.loads((plant.TABLES / f"{corner}.json").read_text())
    timing = data["timing"]
    assert set(timing) == set(plant.TIMING_FIELDS)
    for key, figure in timing.items():
        assert figure["sources"] and figure["made_by"], key
        assert all(name.startswith(("analog/", "benches/decks/")) for name in figure["sources"]), key
    assert "benches/decks/loop_code.sp" in timing["lock_point_s"]["sources"]
    assert "benches/decks/tdc_line.sp" in timing["stale_flag_s"]["sources"]
    assert "benches/decks/divm.sp" in timing["t_fb_s"]["sources"]
    t = plant.load_table(corner)
    assert 4 < t.timing["lock_point_s"] / t.tau < 12
    flag, flux = t.timing["stale_flag_s"], t.timing["flux_s"]
    assert flag[0] < flux[0] < flux[1] < flag[1]
    assert 0 < t.timing["t_fb_s"] < 1e-9 and 0 < t.timing["t_count_s"] < 1e-9
    p = plant.Plant(t)
    assert p.lock_point == pytest.approx(t.timing["lock_point_s"])


def test_committed_tables_carry_the_dco_noise():
    for corner in ("typ", "slow", "fast"):
        t = plant.load_table(corner)
        kw = plant.noise_settings(t)
        # the phase-noise bench's DCO: -80 to -100 dBc/Hz at 1 MHz near 1 GHz, flicker FM in it
        l1m = 10 * math.log10(t.noise["white_fm"] / 1e12 + t.noise["flicker_fm"] / 1e18)
        assert -100 < l1m < -80
        assert t.noise["flicker_fm"] > 0
        assert 1e-12 < kw["sigma_dco"] < 20e-12


def copied_root(tmp_path):
    """analog/ and benches/decks/ copied under tmp_path, as a root for check_sources."""
    for folder in ("analog", "benches/decks"):
        (tmp_path / folder).mkdir(parents=True)
        for f in (plant.ROOT / folder).iterdir():
            if f.is_file():
                (tmp_path / folder / f.name).write_bytes(f.read_bytes())
    return tmp_path


def test_sources_check_sees_a_changed_netlist(tmp_path):
    root = copied_root(tmp_path)
    plant.check_sources("typ", root)
    (root / "analog" / "dco.spice").write_text((root / "analog" / "dco.spice").read_text() + "* one more line\n")
    with pytest.raises(plant.TableError, match="dco.spice"):
        plant.check_sources("typ", root)
    (root / "analog" / "tdc.spice").unlink()
    with pytest.raises(plant.TableError):
        plant.check_sources("slow", root)


@pytest.mark.parametrize("name", ["benches/decks/tdc_line.sp", "benches/decks/loop_code.sp",
                                  "benches/decks/divm.sp", "analog/divm.spice"])
def test_sources_check_sees_a_changed_timing_source(tmp_path, name):
    # a deck or netlist that made a window, a latency or the lock point, changed
    root = copied_root(tmp_path)
    plant.check_sources("fast", root)
    (root / name).write_text((root / name).read_text() + "* one more line\n")
    with pytest.raises(plant.TableError, match=name):
        plant.check_sources("fast", root)


@pytest.mark.parametrize("key", ["stale_flag_s", "flux_s", "lock_point_s", "t_count_s", "t_fb_s"])
def test_a_changed_window_fails_the_hash_check(tmp_path, key):
    # a figure typed into the table after its run, the sources as they were
    data = json.loads((plant.TABLES / "typ.json").read_text())
    value = data["timing"][key]["value"]
    data["timing"][key]["value"] = [v * 1.1 for v in value] if isinstance(value, list) else value * 1.1
    path = tmp_path / "typ.json"
    path.write_text(json.dumps(data, indent=1))
    plant.load_table(path)                       # still a table a plant can run on
    with pytest.raises(plant.TableError, match="measured_sha1"):
        plant.check_sources("typ", path=path)


@pytest.mark.parametrize("drop", ["timing", "sources", "tau_sources", "changed"])
def test_a_table_without_its_timing_record_fails(tmp_path, drop):
    data = json.loads((plant.TABLES / "typ.json").read_text())
    if drop == "timing":
        del data["timing"]
    elif drop == "sources":
        data["timing"]["flux_s"]["sources"] = {}
    elif drop == "tau_sources":
        del data["tau_sources"]
    else:
        del data["sources_changed_since_commit"]
    data["measured_sha1"] = plant.measured_digest(data)
    path = tmp_path / "typ.json"
    path.write_text(json.dumps(data, indent=1))
    with pytest.raises(plant.TableError):
        plant.check_sources("typ", path=path)


def test_a_plant_needs_measured_timing():
    scale = 1.01 ** np.arange(plant.BANDS)
    table = plant.Table(0.95 * F_DCO * scale, F_DCO * scale, 1.05 * F_DCO * scale, TAU, "untimed")
    with pytest.raises(plant.TableError, match="timing"):
        plant.Plant(table)
    # a table made from a timed one keeps its timing
    assert flat_table().scaled(0.5).timing == flat_table().timing


@pytest.mark.parametrize("bad", [dict(flux_s=(0.5e-9, 0.4e-9)), dict(lock_point_s=40 * TAU),
                                 dict(t_fb_s=-1e-10), dict(stale_flag_s=0.2e-9), dict(t_count_s=float("nan"))])
def test_garbled_timing_fails(bad):
    data = table_dict(flat_table())
    for key, value in bad.items():
        data["timing"][key] = dict(value=value)
    with pytest.raises(plant.TableError):
        plant.load_table(data)


def test_a_table_without_noise_gives_the_plant_none():
    with pytest.raises(plant.TableError, match="no DCO noise"):
        plant.noise_settings(flat_table())


@pytest.mark.parametrize("bad", [dict(white_fm=-1.0), dict(flicker_fm=float("nan")), dict(f_osc_hz=1.0)])
def test_garbled_noise_fails(bad):
    data = table_dict(flat_table())
    data["dco_noise"] = dict(dict(white_fm=850.0, flicker_fm=6.4e8, f_osc_hz=1e9), **bad)
    with pytest.raises(plant.TableError):
        plant.load_table(data)


# ------------------------------------------------------------------------------
# The DCO's noise
# ------------------------------------------------------------------------------
def test_flicker_fm_has_its_spectrum():
    # S_y(f) = 2 flicker_fm / (f f_osc^2): one decade apart the PSD falls tenfold
    from scipy import signal
    flicker_fm = 6.4e8
    rng = np.random.default_rng(7)
    y = plant.flicker_fractional(rng, 1 << 18, flicker_fm, 1e9)
    f, s = signal.welch(y, fs=plant.F_REF, nperseg=1 << 14)
    for f_at in (1e5, 1e6):
        band = (f > 0.8 * f_at) & (f < 1.25 * f_at)
        assert np.mean(s[band] * f[band]) == pytest.approx(2 * flicker_fm / 1e18, rel=0.15)


def white_phase(p, cycles=400):
    """The phase after cycles REF periods at 1 GHz with the divider held."""
    for _ in range(cycles):
        p.step(1, 0, plant.FINE_MID, 10, 1, 0)
    return np.asarray(p.log["phi"])


def test_flicker_leaves_the_white_draws_alone():
    # the flicker has its own stream: the white period jitter and every other draw are unchanged
    a = white_phase(plant.Plant(flat_table(), seed=9, sigma_dco=4e-12))
    b = white_phase(plant.Plant(flat_table(), seed=9, sigma_dco=4e-12, flicker_fm=6.4e8))
    c = white_phase(plant.Plant(flat_table(), seed=9, sigma_dco=4e-12, flicker_fm=6.4e8))
    assert np.array_equal(b, c)
    y = plant.flicker_fractional(np.random.default_rng([9, plant.FLICKER_STREAM]), plant.FLICKER_BLOCK,
                                 6.4e8, 1e9)
    # b - a is flicker's y T at each period, times the DCO's frequency
    moved = np.diff(b - a) / F_DCO / plant.T_REF
    assert moved == pytest.approx(y[:moved.size], rel=1e-6, abs=1e-12)


def test_white_fm_period_jitter():
    # sigma_dco a REF period: the cycles a period spread by f sigma_dco
    p = plant.Plant(flat_table(), seed=11, sigma_dco=4e-12)
    phi = white_phase(p, 2000)
    cycles = np.diff(phi[1:])
    assert np.std(cycles) == pytest.approx(F_DCO * 4e-12, rel=0.08)
    assert plant.white_sigma(846.6, 1e9) == pytest.approx(4.115e-12, rel=1e-3)


# ------------------------------------------------------------------------------
# A factor of 2 is caught
# ------------------------------------------------------------------------------
def test_i_tap_at_the_dco_rate_is_caught(monkeypatch):
    monkeypatch.setattr(plant, "DIV2", 1)
    # band 6 (1.0615 GHz): 21.2 counts a period where 10.6 are due (at 1 GHz the
    # modulo-10 counter would hide it)
    p = plant.Plant(flat_table(), seed=3)
    reads = [p.step(1, 6, plant.FINE_MID, 10, 1, 0) for _ in range(30)]
    assert abs(window_error(reads, p.table.frequency(6, plant.FINE_MID))) > 1
    p, _ = running(m=7, cycles=20)
    assert np.diff(p.fb_times) != pytest.approx(2 * 7 / F_DCO, rel=1e-3)


def test_tau_off_by_two_is_caught():
    # three taps past the lock point read code 19, or 17 on a line of twice the step
    p = plant.Plant(flat_table(), seed=3)
    p.ref = [0.0, 20e-9]
    assert code_at(p, past_lock(3.3)) == 19
    p = plant.Plant(flat_table(tau=2 * TAU), seed=3)
    p.ref = [0.0, 20e-9]
    assert code_at(p, past_lock(3.3)) != 19


# ------------------------------------------------------------------------------
# A garbled table fails
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("garble", ["short", "nan", "swapped", "unordered", "tau_in_ps", "missing"])
def test_garbled_table_fails(garble):
    data = table_dict(flat_table())
    if garble == "short":
        data["f_fine1024_hz"] = data["f_fine1024_hz"][:63]
    elif garble == "nan":
        data["f_fine0_hz"][10] = float("nan")
    elif garble == "swapped":
        data["f_fine0_hz"], data["f_fine2047_hz"] = data["f_fine2047_hz"], data["f_fine0_hz"]
    elif garble == "unordered":
        data["f_fine0_hz"][20], data["f_fine0_hz"][21] = data["f_fine0_hz"][21], data["f_fine0_hz"][20]
    elif garble == "tau_in_ps":
        data["tau_s"] = 50.0
    elif garble == "missing":
        del data["tau_s"]
    with pytest.raises(plant.TableError):
        plant.load_table(data)


def test_garbled_table_file_fails(tmp_path):
    path = tmp_path / "typ.json"
    path.write_text('{"f_fine0_hz": [1, 2,')
    with pytest.raises(plant.TableError):
        plant.load_table(path)
    with pytest.raises(plant.TableError):
        plant.load_table(tmp_path / "none.json")


def test_model_bench_takes_the_line_deck_from_a_matching_table_only(monkeypatch):
    from benches import plant_timing
    data = json.loads((plant.ROOT / "model" / "tables" / "typ.json").read_text())
    corner = dict(name="typ", process=data["process"], vdd=data["vdd"], temp=data["temp"])
    line = plant_timing.committed_line(corner)
    if any(data["timing"][k]["sources"] != plant_timing.hashes(k) for k in plant_timing.LINE_KEYS):
        assert line is None
        return
    assert line["count_sample_ps"] == pytest.approx(data["timing"]["t_count_s"]["value"] * 1e12)
    assert plant_timing.committed_line(dict(corner, temp=corner["temp"] + 1)) is None
    monkeypatch.setattr(plant_timing, "hashes", lambda key: {"benches/decks/tdc_line.sp": "0" * 40})
    assert plant_timing.committed_line(corner) is None


def test_model_bench_takes_tau_lock_point_and_divm_latency_from_a_matching_table_only(monkeypatch):
    from benches import plant_timing
    data = json.loads((plant.ROOT / "model" / "tables" / "typ.json").read_text())
    corner = dict(name="typ", process=data["process"], vdd=data["vdd"], temp=data["temp"])
    step = plant_timing.committed_step(corner)
    t_fb = plant_timing.committed_fb(corner)
    if data["tau_sources"] != plant_timing.hashes("tau_s") or \
            data["timing"]["lock_point_s"]["sources"] != plant_timing.hashes("lock_point_s"):
        assert step is None
    else:
        assert step == (data["tau_s"], data["timing"]["lock_point_s"]["value"])
    if data["timing"]["t_fb_s"]["sources"] != plant_timing.hashes("t_fb_s"):
        assert t_fb is None
    else:
        assert t_fb == data["timing"]["t_fb_s"]["value"]
    assert plant_timing.committed_step(dict(corner, vdd=corner["vdd"] + 0.01)) is None
    assert plant_timing.committed_fb(dict(corner, temp=corner["temp"] + 1)) is None
    real = plant_timing.hashes
    monkeypatch.setattr(plant_timing, "hashes",
                        lambda key: {"benches/decks/loop_code.sp": "0" * 40} if key == "lock_point_s" else real(key))
    assert plant_timing.committed_step(corner) is None
    assert plant_timing.committed_fb(corner) == t_fb

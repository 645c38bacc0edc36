"""The loop bench's progress line, read from a co-simulated run's trace."""
from benches import loop


HEADER = "# time_ns state code fine wide lock tracking band m\n"


def write(tmp_path, rows):
    folder = tmp_path / "phase"
    folder.mkdir()
    path = folder / "loop_trace.txt"
    path.write_text(HEADER + "".join(" ".join(str(x) for x in row) + "\n" for row in rows))
    return path


def test_progress_names_the_state_and_the_frequency_error(tmp_path):
    tau = 50e-12
    # tracked reads one tap later each REF cycle: a DCO tau/T_REF slow
    rows = [[1000 + 20 * k, 5, 10 + k, 900, 1, 0, 1, 33, 10] for k in range(10)]
    text = loop.trace_progress(write(tmp_path, rows), tau)
    assert "phase: 1.180 us simulated, ACQUIRE, band 33, fine 900, code 19, lock 0" in text
    ppm = -tau / loop.T_REF * 1e6
    assert f"frequency error {ppm:+.0f} ppm" in text


def test_progress_gives_no_error_before_the_reads_track(tmp_path):
    rows = [[1000 + 20 * k, 2, 0, 1024, 1, 0, 0, 31, 10] for k in range(10)]
    text = loop.trace_progress(write(tmp_path, rows), 50e-12)
    assert "COARSE" in text and "frequency error" not in text


def test_progress_before_the_first_cycle(tmp_path):
    path = write(tmp_path, [])
    assert "no REF cycle yet" in loop.trace_progress(path, 50e-12)
    assert "no REF cycle yet" in loop.trace_progress(tmp_path / "missing" / "loop_trace.txt", None)

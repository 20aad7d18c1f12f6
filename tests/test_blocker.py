"""The blocker post script on synthetic raw files with known figures, and its
refusals."""

import numpy as np
import pytest

from conftest import assert_module_fails, module_figures, run_module
from lnameas import blocker, post
from lnameas.post import PostError
from lnameas.raw import write_raw

F0 = post.F0
F_BLOCKER = blocker.BLOCKER_F
START, STOP = blocker.BLOCKER_WINDOW

# the DFT's own grid, 64 points a period of F0, to 60 ns
GRID = np.arange(30241) / (64 * F0)


def figures(folder):
    return module_figures("lnameas.blocker", "blocker", folder, 120)


def assert_fails(folder, message):
    assert_module_fails("lnameas.blocker", "blocker", folder, message, 120)


def uneven_time(t_stop, seed):
    """ngspice-like time points, 1 to 2 ps apart."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 2e-12, int(t_stop / 1e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


def two_tones(t, wanted, blocker_amplitude, offset=0.0):
    return (offset + wanted * np.sin(2 * np.pi * F0 * t + 0.3)
            + blocker_amplitude * np.sin(2 * np.pi * F_BLOCKER * t + 1.1))


# single-bin DFTs of both tones

WINDOW = (START, STOP)


@pytest.mark.parametrize("frequency, index", [(F0, 0), (F_BLOCKER, 1)])
def test_dft_reads_the_amplitudes_exactly_on_whole_periods(frequency, index):
    # On the DFT's own grid of a tone (64 points a period) its amplitude is
    # exact; a harmonic of the blocker, a mixing product and DC also have
    # whole periods in 40 ns and stay out of both bins. The other tone is
    # interpolated linearly from that grid, to within 3e-3.
    grid = np.arange(int(round(60e-9 * 64 * frequency)) + 1) / (64 * frequency)
    v = (two_tones(grid, 0.002, 0.06, offset=0.8)
         + 0.01 * np.sin(2 * np.pi * 2 * F_BLOCKER * grid)
         + 0.004 * np.cos(2 * np.pi * (F0 - F_BLOCKER) * grid))
    amplitudes = blocker.tone_amplitudes(grid, v, WINDOW)
    expected = [0.002, 0.06]
    assert amplitudes[index] == pytest.approx(expected[index], rel=1e-9)
    assert amplitudes[1 - index] == pytest.approx(expected[1 - index], rel=3e-3)


def test_dft_on_uneven_steps():
    t = uneven_time(61e-9, 1)
    wanted, blocker_amplitude = blocker.tone_amplitudes(t, two_tones(t, 0.002, 0.06), WINDOW)
    assert wanted == pytest.approx(0.002, rel=2e-3)
    assert blocker_amplitude == pytest.approx(0.06, rel=2e-3)


@pytest.mark.parametrize("stop", [
    STOP - 0.05e-9,          # whole periods of neither
    START + 63 / F0,         # whole periods of the wanted tone alone
    START + 0.5 / F0,        # half a period
])
def test_dft_needs_whole_periods(stop):
    v = two_tones(GRID, 0.002, 0.06)
    with pytest.raises(PostError, match="not a whole number"):
        blocker.tone_amplitudes(GRID, v, (START, stop))


def test_dft_window_outside_the_data_fails():
    v = two_tones(GRID, 0.002, 0.06)
    with pytest.raises(PostError, match="outside the data"):
        blocker.tone_amplitudes(GRID, v, (START + 40e-9, STOP + 40e-9))


def test_dft_gap_in_the_window_fails():
    # the time points thin out to 20 ps in the middle of the window
    t = np.concatenate((np.arange(0, 35e-9, 2e-12), np.arange(35e-9, 45e-9, 20e-12),
                        np.arange(45e-9, 61e-9, 2e-12)))
    with pytest.raises(PostError, match="over a tenth of a period"):
        blocker.tone_amplitudes(t, two_tones(t, 0.002, 0.06), WINDOW)


def test_dft_nan_fails():
    v = two_tones(GRID, 0.002, 0.06)
    v[20000] = np.nan
    with pytest.raises(PostError, match="NaN"):
        blocker.tone_amplitudes(GRID, v, WINDOW)


# the bench

def run_files(folder, change_db=0.7, q1_free=236e-6, q1_on=520e-6, blocker_emf=0.0632,
              t=GRID, skip=()):
    """Both runs: RFOUT's wanted tone changes by change_db, Q1's mean current
    moves from q1_free to q1_on, and each run settles before the window."""
    settling = np.exp(-t / 1e-9)
    runs = {
        blocker.BLOCKER_FILE_FREE: (1.0, q1_free, 0.0),
        blocker.BLOCKER_FILE_ON: (10 ** (change_db / 20), q1_on, blocker_emf),
    }
    for file_name, (gain, q1, emf) in runs.items():
        vectors = {
            "time": t,
            "v(rfin)": two_tones(t, 0.001, 0.45 * emf),
            "v(rfout)": 1.2 + two_tones(t, 0.004 * gain, 0.003 * emf) - 0.2 * settling,
            "i(l.xlna.xcoils.l1)": (q1 * (1 - 0.5 * settling)
                                    + two_tones(t, 2e-5, 3e-3 * emf)),
        }
        for name in skip:
            vectors.pop(name, None)
        write_raw(folder / file_name, vectors)


@pytest.mark.parametrize("change_db", [0.7, -0.4])
def test_blocker_figures(tmp_path, change_db):
    run_files(tmp_path, change_db=change_db)
    got = figures(tmp_path)
    expected = {
        "wanted_change_db": change_db,
        "q1_mean_ua": 520.0,
        "q1_mean_free_ua": 236.0,
        "q1_change_pct": 100 * (520 / 236 - 1),
    }
    assert list(got) == list(expected)
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, rel=1e-6), name


def test_blocker_figures_on_uneven_steps(tmp_path):
    run_files(tmp_path, change_db=0.7, t=uneven_time(61e-9, 2))
    got = figures(tmp_path)
    assert got["wanted_change_db"] == pytest.approx(0.7, abs=0.005)
    assert got["q1_mean_ua"] == pytest.approx(520.0, rel=1e-3)


def test_missing_file_fails(tmp_path):
    run_files(tmp_path)
    (tmp_path / blocker.BLOCKER_FILE_ON).unlink()
    assert_fails(tmp_path, "blocker_on.raw: no such raw file")


def test_missing_vector_fails(tmp_path):
    run_files(tmp_path, skip=["i(l.xlna.xcoils.l1)"])
    assert_fails(tmp_path, r"no vector 'i\(l.xlna.xcoils.l1\)'")


def test_nan_fails(tmp_path):
    run_files(tmp_path)
    t = GRID
    v = two_tones(t, 0.004, 0.0)
    v[25000] = np.nan
    write_raw(tmp_path / blocker.BLOCKER_FILE_FREE,
              {"time": t, "v(rfin)": two_tones(t, 0.001, 0.0), "v(rfout)": v,
               "i(l.xlna.xcoils.l1)": np.full_like(t, 236e-6)})
    assert_fails(tmp_path, "NaN")


def test_run_too_short_fails(tmp_path):
    run_files(tmp_path, t=GRID[GRID <= 50e-9])
    assert_fails(tmp_path, "outside the data")


def test_missing_wanted_tone_fails(tmp_path):
    run_files(tmp_path)
    t = GRID
    write_raw(tmp_path / blocker.BLOCKER_FILE_ON,
              {"time": t, "v(rfin)": two_tones(t, 0.0, 0.03),
               "v(rfout)": two_tones(t, 0.0, 0.0002),
               "i(l.xlna.xcoils.l1)": np.full_like(t, 520e-6)})
    assert_fails(tmp_path, "blocker_on: no wanted tone at RFIN")


def test_missing_blocker_fails(tmp_path):
    run_files(tmp_path, blocker_emf=0.0)
    assert_fails(tmp_path, "blocker_on: no blocker at RFIN")


def test_swapped_runs_fail(tmp_path):
    run_files(tmp_path)
    free = tmp_path / blocker.BLOCKER_FILE_FREE
    loaded = tmp_path / blocker.BLOCKER_FILE_ON
    free_text = free.read_text()
    free.write_text(loaded.read_text())
    loaded.write_text(free_text)
    assert_fails(tmp_path, "blocker at RFIN in the run without it")


def test_q1_without_current_fails(tmp_path):
    run_files(tmp_path, q1_free=0.0)
    assert_fails(tmp_path, "Q1 carries no current")


def test_no_signoff_dir_fails(tmp_path):
    assert_fails(None, "SIGNOFF_DIR is not set")


def test_unknown_bench_fails(tmp_path):
    proc = run_module("lnameas.blocker", "tones", tmp_path, 120)
    assert proc.returncode == 2 and proc.stdout == ""
    assert "usage" in proc.stderr

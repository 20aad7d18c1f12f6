import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lnameas import model_bench, rf
from lnameas.raw import read_raw

ROOT = Path(__file__).resolve().parent.parent


# input levels

@pytest.mark.parametrize("p_dbm, emf", [(-25.0, 35.57e-3), (0.0, 0.6325),
                                        (-40.0, 6.325e-3)])
def test_dbm_to_emf(p_dbm, emf):
    assert model_bench.dbm_to_emf(p_dbm) == pytest.approx(emf, rel=1e-3)


# tanh compression

@pytest.mark.parametrize("amplitude", [0.01, 0.05, 0.1])
def test_tanh_fundamental_small_drive(amplitude):
    # tanh(x) = x - x^3/3, so the fundamental of a cos is a - a^3/4
    expected = amplitude - amplitude ** 3 / 4
    assert model_bench.tanh_fundamental(amplitude) == pytest.approx(expected, rel=1e-5)


def test_tanh_fundamental_hard_drive_is_a_square_wave():
    assert model_bench.tanh_fundamental(1e4) == pytest.approx(4 / math.pi, rel=1e-3)


def test_tanh_p1db_amplitude_by_fft():
    c = model_bench.tanh_p1db_amplitude()
    phase = 2 * math.pi * np.arange(1024) / 1024
    spectrum = np.fft.rfft(np.tanh(c * np.cos(phase))) / 512
    assert abs(spectrum[1]) / c == pytest.approx(10 ** (-1 / 20), rel=1e-6)
    assert 0.5 < c < 1.0


# bisection of the -1 dB level

def expanding(p_dbm):
    """+1.5 dB of expansion near -20 dBm, then 0.5 dB/dB of compression
    above -15 dBm; crosses -1 dB once, at -11.5 dBm (the bump is 0.03 dB there)."""
    bump = 1.5 * math.exp(-((p_dbm + 20.0) / 3.0) ** 2)
    return bump - 0.5 * max(0.0, p_dbm + 15.0)


def test_bisection_through_expansion():
    grid = np.linspace(-14, -9, 50001)
    values = np.array([expanding(p) for p in grid])
    truth = grid[np.argmin(np.abs(values + 1))]
    found = model_bench.bisect_p1db(expanding)
    assert found == pytest.approx(truth, abs=0.15)


def test_bisection_counts_its_runs():
    calls = []

    def compression(p_dbm):
        calls.append(p_dbm)
        return -0.1 * (p_dbm + 50.0)

    assert model_bench.bisect_p1db(compression) == pytest.approx(-40.0, abs=1e-9)
    assert len(calls) == 1 + model_bench.BISECTIONS


def test_bisection_refuses_an_uncompressed_top():
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.bisect_p1db(lambda p_dbm: -0.5)


# band fit

@pytest.mark.parametrize("f0, q, gain", [(7.9e9, 6.0, 8.5), (7.4e9, 1.8, 2.5)])
def test_band_fit_of_the_model_shape(f0, q, gain):
    freq = np.linspace(2e9, 20e9, 721)
    fit = model_bench.band_fit(freq, gain * model_bench.band_pass(freq, f0, q))
    assert fit[0] == pytest.approx(f0, rel=2e-3)
    assert fit[1] == pytest.approx(q, rel=1e-2)
    assert fit[2] == pytest.approx(gain, rel=1e-3)


def test_band_pass_is_unity_at_centre_and_down_3db_at_edges():
    f0, q = 8e9, 4.0
    assert abs(model_bench.band_pass(f0, f0, q)) == pytest.approx(1.0)
    half = f0 / (2 * q)
    edge = math.sqrt(f0 ** 2 + half ** 2)
    for f in (edge - half, edge + half):
        assert abs(model_bench.band_pass(f, f0, q)) == pytest.approx(2 ** -0.5, rel=1e-9)


def test_band_fit_refuses_a_peak_at_the_end():
    freq = np.linspace(2e9, 7e9, 201)
    with pytest.raises(rf.MeasurementError):
        model_bench.band_fit(freq, model_bench.band_pass(freq, 8e9, 3.0))


def test_band_fit_refuses_a_missing_edge():
    freq = np.linspace(7e9, 9e9, 201)
    with pytest.raises(rf.MeasurementError):
        model_bench.band_fit(freq, model_bench.band_pass(freq, 8e9, 1.5))


# the Verilog-A model itself, with ideal loads

MODEL_DECK = """* known answers of the behavioural model
.model {name} lna gain_hi=8 gain_lo=2 f0_hi=8e9 f0_lo=7e9 q_hi=4 q_lo=2
+ knee_hi=20m knee_lo=100m en_hi=1n en_lo=3n gin_hi=28.5m bin_hi=-5m f_match=8e9
+ rout=25 vout_dc=0.7 idd=1.5m
NLNA rfin rfout vdd 0 range {name}
VDD vdd 0 {vdd}
VRANGE range 0 {range_level}
VSRC src 0 dc {source_dc} ac 1 sin(0 {emf} 8e9)
RSRC src rfin 50 noisy=0
RLOAD rfout 0 1e9 noisy=0
.control
pre_osdi {osdi}
set num_threads=1
set filetype=ascii
op
let idd = -i(vdd)
echo "idd = $&idd"
let vin_dc = v(rfin)
echo "vin_dc = $&vin_dc"
ac lin 3 {f_lo} {f_hi}
write ac.raw v(rfin) v(rfout)
noise v(rfout) VSRC lin 3 {f_lo} {f_hi}
setplot noise1
write noise.raw frequency inoise_spectrum
tran 2p 8n 0 2p
write tone.raw v(rfin) v(rfout)
.endc
.end
"""


def run_model(folder, osdi, range_level, f0, emf, vdd=1.5, source_dc=0.0):
    deck = folder / "model.sp"
    deck.write_text(MODEL_DECK.format(
        name=model_bench.MODEL_NAME, range_level=range_level, emf=emf, vdd=vdd,
        source_dc=source_dc,
        osdi=osdi, f_lo=f0 - 1e6, f_hi=f0 + 1e6))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not model_bench.NGSPICE_ERROR.search(output), output
    return output


# the high range's input, 28.5 mS - j5 mS at 8 GHz, an inductive 34 + j6 ohm
@pytest.mark.parametrize("range_level, gain, f0, knee, en, admittance", [
    (1.5, 8.0, 8e9, 20e-3, 1e-9, 28.5e-3 - 5e-3j), (0.0, 2.0, 7e9, 100e-3, 3e-9, 20e-3)])
def test_model_known_answers(tmp_path, osdi, range_level, gain, f0, knee, en, admittance):
    c = model_bench.tanh_p1db_amplitude()
    v_in_expected = 1 / (1 + 50 * admittance)
    share = abs(v_in_expected)
    # the tone sits at 8 GHz, where the low range's band-pass is not unity
    shape = abs(model_bench.band_pass(8e9, f0, 4.0 if range_level else 2.0))
    emf = c * knee / shape / share
    output = run_model(tmp_path, osdi, range_level, f0, emf)

    assert model_bench.echoed(output, "idd") == pytest.approx(1.5e-3, rel=1e-6)

    vectors = read_raw(tmp_path / "ac.raw")
    v_in = rf.at(vectors["frequency"], vectors["v(rfin)"], f0)
    v_out = rf.at(vectors["frequency"], vectors["v(rfout)"], f0)
    assert v_in == pytest.approx(v_in_expected, rel=1e-6)
    assert abs(v_out / v_in) == pytest.approx(gain, rel=1e-5)

    vectors = read_raw(tmp_path / "noise.raw")
    inoise = rf.at(vectors["frequency"], np.real(vectors["inoise_spectrum"]), f0)
    assert inoise == pytest.approx(en / share, rel=1e-3)

    vectors = read_raw(tmp_path / "tone.raw")
    t = vectors["time"]
    a_in = rf.tone_amplitude(t, vectors["v(rfin)"], 8e9, 5e-9, 8e-9)
    a_out = rf.tone_amplitude(t, vectors["v(rfout)"], 8e9, 5e-9, 8e-9)
    small_signal = gain * shape
    assert a_in == pytest.approx(emf * share, rel=1e-3)
    assert 20 * math.log10(a_out / a_in / small_signal) == pytest.approx(-1.0, abs=0.02)


def test_model_range_pin_selects_the_range(tmp_path, osdi):
    highs = []
    for level in (1.5, 0.9, 0.6, 0.0):
        run_model(tmp_path, osdi, level, 8e9, 1e-3)
        vectors = read_raw(tmp_path / "ac.raw")
        highs.append(abs(rf.at(vectors["frequency"],
                               vectors["v(rfout)"] / vectors["v(rfin)"], 8e9)))
    assert highs[0] == pytest.approx(8.0, rel=1e-5)
    assert highs[1] == pytest.approx(8.0, rel=1e-3)
    assert highs[2] < 3.0
    assert highs[3] < 3.0


def test_model_input_at_dc(tmp_path, osdi):
    # the inductive input of the high range grounds RFIN as L1 does; the low
    # range's input is its conductance alone
    output = run_model(tmp_path, osdi, 1.5, 8e9, 1e-3, source_dc=0.1)
    assert abs(model_bench.echoed(output, "vin_dc")) < 1e-6
    output = run_model(tmp_path, osdi, 0.0, 8e9, 1e-3, source_dc=0.1)
    assert model_bench.echoed(output, "vin_dc") == pytest.approx(0.05, rel=1e-6)


def test_model_turns_off_without_supply(tmp_path, osdi):
    output = run_model(tmp_path, osdi, 0.0, 8e9, 1e-3, vdd=0.0)
    assert abs(model_bench.echoed(output, "idd")) < 1e-9
    vectors = read_raw(tmp_path / "ac.raw")
    v_out = rf.at(vectors["frequency"], vectors["v(rfout)"], 8e9)
    assert abs(v_out) < 1e-6


@pytest.mark.parametrize("argv", [["transistors"], ["model", "lna"], ["transistors", "lna", "x"]])
def test_unknown_arguments_are_refused(argv):
    assert model_bench.main(argv) == 2


def test_transistor_mode_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main(["transistors", "lna_hpf"]) == 1

"""lnameas.raw on an ngspice sample and on damaged copies."""

from pathlib import Path

import numpy as np
import pytest

from lnameas.raw import RawFileError, read_raw, read_vectors, write_raw

CASES = Path(__file__).resolve().parent / "cases"


def rc_response(freq):
    """v(out) of rc_sample.sp: R = 1 kohm, C = 1 nF, 1 V AC in."""
    return 1.0 / (1.0 + 2j * np.pi * freq * 1e3 * 1e-9)


def test_sample_was_written_by_ngspice_from_its_deck(rc_sample):
    head = rc_sample.read_text().splitlines()[:3]
    assert head[0].startswith("Title: rc low-pass sample")
    assert "written by ngspice from tests/cases/rc_sample.sp" in head[0]
    assert head[2].startswith("Command: ngspice")
    assert (CASES / "rc_sample.sp").is_file()


def test_sample_values(rc_sample):
    data = read_raw(rc_sample)
    assert sorted(data) == ["frequency", "i(v1)", "v(in)", "v(out)"]
    assert data["frequency"].dtype == float
    np.testing.assert_allclose(data["frequency"], [1e3, 1e4, 1e5, 1e6],
                               rtol=1e-12)
    np.testing.assert_allclose(data["v(in)"], 1.0)
    np.testing.assert_allclose(data["v(out)"], rc_response(data["frequency"]),
                               rtol=1e-12)
    # The source delivers current: ngspice's branch current is negative.
    np.testing.assert_allclose(data["i(v1)"],
                               -(data["v(in)"] - data["v(out)"]) / 1e3,
                               rtol=1e-9)


def _edit_value_line(text, point, name, edit):
    """Apply edit to the line that holds one variable of one point."""
    lines = text.split("\n")
    names = [line.split("\t")[2] for line in lines
             if line.startswith("\t") and line.count("\t") >= 3]
    first = lines.index(next(line for line in lines
                             if line.startswith(f" {point}\t")))
    where = first + names.index(name)
    lines[where] = edit(lines[where])
    return "\n".join(lines)


def _copy(tmp_path, text):
    path = tmp_path / "damaged.raw"
    path.write_text(text)
    return path


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_truncated_by_whole_points(rc_sample, tmp_path):
    lines = rc_sample.read_text().splitlines(keepends=True)
    path = _copy(tmp_path, "".join(lines[:-5]))   # last point dropped
    with pytest.raises(RawFileError, match="3 points.*truncated"):
        read_raw(path)


def test_truncated_inside_a_point(rc_sample, tmp_path):
    lines = rc_sample.read_text().splitlines(keepends=True)
    path = _copy(tmp_path, "".join(lines[:-2]))   # last value dropped
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_truncated_mid_line(rc_sample, tmp_path):
    text = rc_sample.read_text().rstrip("\n")
    path = _copy(tmp_path, text[:-4])   # last number cut short
    with pytest.raises(RawFileError, match="middle of a line"):
        read_raw(path)


def test_truncated_in_header(rc_sample, tmp_path):
    text = rc_sample.read_text()
    path = _copy(tmp_path, text[:text.index("Variables:") + 40])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_empty_file(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(_copy(tmp_path, ""))


def test_more_points_than_the_header(rc_sample, tmp_path):
    text = rc_sample.read_text().replace("No. Points: 4", "No. Points: 3")
    with pytest.raises(RawFileError, match="No. Points: 3"):
        read_raw(_copy(tmp_path, text))


def test_variable_count_mismatch(rc_sample, tmp_path):
    text = rc_sample.read_text().replace("No. Variables: 4", "No. Variables: 5")
    with pytest.raises(RawFileError, match="No. Variables: 5"):
        read_raw(_copy(tmp_path, text))


def test_garbled_value(rc_sample, tmp_path):
    text = _edit_value_line(rc_sample.read_text(), 2, "v(out)",
                            lambda line: line.replace(".", "x", 1))
    with pytest.raises(RawFileError, match="v\\(out\\)' point 2"):
        read_raw(_copy(tmp_path, text))


def test_garbled_complex_value(rc_sample, tmp_path):
    text = _edit_value_line(rc_sample.read_text(), 2, "v(out)",
                            lambda line: line.replace(",", " "))
    with pytest.raises(RawFileError):
        read_raw(_copy(tmp_path, text))


def test_misnumbered_point(rc_sample, tmp_path):
    text = rc_sample.read_text().replace("\n 2\t", "\n 7\t")
    with pytest.raises(RawFileError, match="point 2 is numbered 7"):
        read_raw(_copy(tmp_path, text))


def test_binary_file_refused(rc_sample, tmp_path):
    text = rc_sample.read_text()
    head = text[:text.index("Values:")]
    path = tmp_path / "binary.raw"
    path.write_bytes(head.encode() + b"Binary:\n" + bytes(range(256)))
    with pytest.raises(RawFileError, match="ascii"):
        read_raw(path)


def test_first_plot_of_a_multi_plot_file(rc_sample, tmp_path):
    text = rc_sample.read_text()
    second = text.replace("No. Points: 4", "No. Points: 1")
    second = second[:second.index("\n 1\t") + 1]
    data = read_raw(_copy(tmp_path, text + second))
    assert len(data["v(out)"]) == 4


def test_round_trip_real_and_complex(tmp_path):
    t = np.array([0.0, 1e-9, 3e-9])
    write_raw(tmp_path / "r.raw", {"time": t, "V(A)": [1.0, -2.5, 3e-7]})
    data = read_raw(tmp_path / "r.raw")
    np.testing.assert_array_equal(data["time"], t)
    np.testing.assert_array_equal(data["v(a)"], [1.0, -2.5, 3e-7])
    write_raw(tmp_path / "c.raw", {"frequency": [1e9, 2e9],
                                   "s_2_1": [1 - 2j, -0.5j],
                                   "vdd#branch": [1.0, 2.0]})
    data = read_raw(tmp_path / "c.raw")
    assert data["frequency"].dtype == float
    np.testing.assert_array_equal(data["s_2_1"], [1 - 2j, -0.5j])
    np.testing.assert_array_equal(data["i(vdd)"], [1.0, 2.0])


def _with_repeated_vector(tmp_path):
    path = tmp_path / "repeats.raw"
    write_raw(path, {"frequency": [1.0, 2.0], "onoise_m1_flicker": [3.0, 4.0],
                     "onoise_m1_thermal": [5.0, 6.0]})
    text = path.read_text().replace("onoise_m1_thermal", "onoise_m1_flicker")
    path.write_text(text)
    return path


def test_repeated_vector_refused(tmp_path):
    with pytest.raises(RawFileError, match="appears twice"):
        read_raw(_with_repeated_vector(tmp_path))


def test_repeated_vector_renamed_on_request(tmp_path):
    data = read_raw(_with_repeated_vector(tmp_path), rename_repeats=True)
    np.testing.assert_allclose(data["onoise_m1_flicker"], [3.0, 4.0])
    np.testing.assert_allclose(data["onoise_m1_flicker#2"], [5.0, 6.0])


def test_read_vectors_in_the_order_asked(rc_sample):
    v_out, freq = read_vectors(rc_sample, "v(out)", "frequency")
    np.testing.assert_allclose(freq, [1e3, 1e4, 1e5, 1e6], rtol=1e-12)
    np.testing.assert_allclose(v_out, rc_response(freq), rtol=1e-12)


def test_read_vectors_refuses_a_missing_one(rc_sample):
    with pytest.raises(RawFileError, match=r"no vector 'v\(mid\)'"):
        read_vectors(rc_sample, "frequency", "v(mid)")

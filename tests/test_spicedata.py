# ----------------------------------------------------------------------
# test_spicedata.py  wrdata reader on ngspice samples
# ----------------------------------------------------------------------

import numpy as np
import pytest

from mestau import MeasurementError, read_wrdata

RC = 50e-12
TONE_PEAK = 0.3
TONE_FREQUENCY = 2e9


def test_transient_columns(cases):
    data = read_wrdata(cases / "wrdata_tran.txt", ["v(in)", "v(out)"])

    assert set(data) == {"time", "v(in)", "v(out)"}
    assert data["time"].dtype == float and data["v(out)"].dtype == float
    assert len(data["time"]) == 258
    assert np.all(np.diff(data["time"]) > 0)
    tone = TONE_PEAK * np.sin(2 * np.pi * TONE_FREQUENCY * data["time"])
    np.testing.assert_allclose(data["v(in)"], tone, atol=1e-8)
    assert np.max(np.abs(data["v(out)"] - tone)) > 0.1


def test_ac_columns_are_complex(cases):
    data = read_wrdata(cases / "wrdata_ac.txt", ["v(out)", "v(in)"])

    frequency = data["frequency"]
    np.testing.assert_allclose(frequency, np.linspace(1e9, 3e9, 21))
    assert np.iscomplexobj(data["v(out)"])
    np.testing.assert_allclose(data["v(in)"], 1.0)
    expected = 1 / (1 + 2j * np.pi * frequency * RC)
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-7)


def test_dc_sweep_columns(cases):
    # the RC passes DC, so the output follows the swept source
    data = read_wrdata(cases / "wrdata_dc.txt", ["v(out)"])

    np.testing.assert_allclose(data["v-sweep"], [0.0, 0.1, 0.2, 0.3])
    np.testing.assert_allclose(data["v(out)"], data["v-sweep"])


def test_unknown_scale_is_refused(cases, tmp_path):
    path = tmp_path / "current_sweep.txt"
    path.write_text((cases / "wrdata_dc.txt").read_text().replace("v-sweep", "i-sweep"))
    with pytest.raises(MeasurementError, match="first column is 'i-sweep'"):
        read_wrdata(path, ["v(out)"])


def test_names_match_without_case(cases):
    data = read_wrdata(cases / "wrdata_ac.txt", ["V(OUT)"])

    assert np.iscomplexobj(data["V(OUT)"])
    assert set(data) == {"frequency", "V(OUT)"}


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


def test_missing_name(cases):
    with pytest.raises(MeasurementError, match=r"no vector 'v\(mid\)'"):
        read_wrdata(cases / "wrdata_tran.txt", ["v(out)", "v(mid)"])


@pytest.mark.parametrize("names", ["v(out)", [], [""], [3], None])
def test_bad_name_list(cases, names):
    with pytest.raises(MeasurementError, match="names"):
        read_wrdata(cases / "wrdata_tran.txt", names)


@pytest.mark.parametrize("file_name, message", [
    ("garbled_empty.txt",          "empty file"),
    ("garbled_header_only.txt",    "no data rows"),
    ("garbled_no_header.txt",      "no header line"),
    ("garbled_ragged.txt",         "line 4 has 4 columns, header has 5"),
    ("garbled_text.txt",           "line 3 is not numeric"),
    ("garbled_nan.txt",            "line 5 holds NaN"),
    ("garbled_blank_line.txt",     "line 4 is blank"),
    ("garbled_repeated_name.txt",  r"repeats 'v\(out\)'"),
    ("wrdata_ac_multiscale.txt",   "wr_singlescale"),
])
def test_refused_files(cases, file_name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(cases / file_name, ["v(out)"])


def test_repeated_last_row_is_dropped(cases, tmp_path):
    lines = (cases / "wrdata_tran.txt").read_text().splitlines()
    path = tmp_path / "repeated.txt"
    path.write_text("\n".join(lines + [lines[-1]]) + "\n")
    data = read_wrdata(path, ["v(out)"])
    assert len(data["time"]) == 258
    assert np.all(np.diff(data["time"]) > 0)


def test_repeated_last_row_rounded_apart_is_dropped(cases, tmp_path):
    lines = (cases / "wrdata_tran.txt").read_text().splitlines()
    fields = lines[-1].split()
    fields[2] = f"{float(fields[2]) * (1 + 1e-9):.8e}"
    path = tmp_path / "rounded.txt"
    path.write_text("\n".join(lines + [" ".join(fields)]) + "\n")
    assert len(read_wrdata(path, ["v(out)"])["time"]) == 258


def test_repeated_time_with_other_values_is_kept(cases, tmp_path):
    lines = (cases / "wrdata_tran.txt").read_text().splitlines()
    fields = lines[-1].split()
    fields[1] = "9.99999999e-01"
    path = tmp_path / "clash.txt"
    path.write_text("\n".join(lines + [" ".join(fields)]) + "\n")
    data = read_wrdata(path, ["v(in)"])
    assert len(data["time"]) == 259
    assert data["time"][-1] == data["time"][-2]

# ==============================================================================
# test_wrdata.py  ngspice wrdata reader
# ==============================================================================

import pytest

from pufstacklna.wrdata import WrdataError, column, read_wrdata


# ------------------------------------------------------------------------------
# Good tables
# ------------------------------------------------------------------------------

def test_transient_table(cases):
    data = read_wrdata(cases / "wrdata_tran.dat")
    assert list(data) == ["time", "v(out)", "i(vdd)"]
    assert data["time"][-1] == pytest.approx(5e-9, rel=1e-12)
    assert data["v(out)"][2] == pytest.approx(1.77905628, rel=1e-12)
    assert data["i(vdd)"][1] == pytest.approx(-1.79982002e-07, rel=1e-12)
    assert all(len(values) == 4 for values in data.values())


def test_ngspice_tables(run_ngspice):
    folder = run_ngspice("wrdata_probe.sp")

    transient = read_wrdata(folder / "tran.dat")
    assert list(transient) == ["time", "v(out)", "i(vdd)"]
    assert transient["time"][0] == 0.0
    assert transient["time"][-1] == pytest.approx(5e-9)
    # RC of 1 ns from a 1 ns ramp: 1.8 (1 - (e - 1) e^-5) at 5 ns
    assert transient["v(out)"][-1] == pytest.approx(1.7792, abs=2e-3)
    assert transient["i(vdd)"][-1] < 0.0

    noise = read_wrdata(folder / "noise.dat")
    assert list(noise) == ["frequency", "inoise_spectrum", "onoise_spectrum"]
    assert noise["frequency"][0] == pytest.approx(1e6)
    assert noise["frequency"][-1] == pytest.approx(1e9)
    assert len(noise["frequency"]) == 16


# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("wrdata_empty.dat", "empty file"),
    ("wrdata_header_only.dat", "no data rows"),
    ("wrdata_short_row.dat", "line 3 has 2 fields, expected 3"),
    ("wrdata_long_row.dat", "line 3 has 4 fields, expected 3"),
    ("wrdata_text_field.dat", r"line 3: v\(out\) '1.7998200e-0x' is not a "
                              r"number"),
    ("wrdata_infinite.dat", r"line 3: v\(out\) is inf"),
    ("wrdata_duplicate.dat", "column names given twice: time"),
    ("wrdata_no_names.dat", "holds numbers, not vector names"),
])
def test_bad_table_fails(cases, name, words):
    with pytest.raises(WrdataError, match=words):
        read_wrdata(cases / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WrdataError, match="cannot read"):
        read_wrdata(tmp_path / "absent.dat")


def test_missing_column_fails(cases):
    data = read_wrdata(cases / "wrdata_tran.dat")
    with pytest.raises(WrdataError, match=r"no column 'v\(rfout\)'"):
        column(data, "v(rfout)")

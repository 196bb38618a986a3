# ==============================================================================
# test_trim_bench.py  readings check of the trim command bench
# ==============================================================================

import pytest

from conftest import load_bench
from pufstacklna.trim import TrimError

bench = load_bench("trim")


def currents():
    return {code: 7.4e-3 * 1.04**code for code in range(16)}


def measure_lines(values, skip=None, shift_ns=0.0):
    lines = []
    for code, value in values.items():
        if code == skip:
            continue
        end = bench.window_end_ns(code) + shift_ns
        lines.append(f"current{code:<2d}          =  {value:.6e} from=  "
                     f"{(end - bench.AVERAGE_NS) * 1e-9:.6e} to=  "
                     f"{end * 1e-9:.6e}")
    lines.append("trim_readings_done")
    return "\n".join(lines)


def readings_file(path, values):
    path.write_text("".join(f"{code} {value:.9e}\n"
                            for code, value in values.items()))
    return path


def test_good_run_gives_sixteen_readings(tmp_path):
    values = currents()
    readings = bench.collect_readings(measure_lines(values),
                                      readings_file(tmp_path / "r.txt",
                                                    values))
    assert [code for code, _ in readings] == list(range(16))
    assert readings[8][1] == pytest.approx(7.4e-3 * 1.04**8, rel=1e-6)


def test_missing_measure_fails(tmp_path):
    values = currents()
    with pytest.raises(bench.BenchError, match="no measure for code 5"):
        bench.collect_readings(measure_lines(values, skip=5),
                               readings_file(tmp_path / "r.txt", values))


def test_clamped_window_fails(tmp_path):
    values = currents()
    with pytest.raises(bench.BenchError, match="not over its own window"):
        bench.collect_readings(measure_lines(values, shift_ns=-5.0),
                               readings_file(tmp_path / "r.txt", values))


def test_file_that_differs_from_the_measure_fails(tmp_path):
    values = currents()
    written = dict(values)
    written[3] = 2 * values[3]
    with pytest.raises(bench.BenchError, match="code 3 wrote"):
        bench.collect_readings(measure_lines(values),
                               readings_file(tmp_path / "r.txt", written))


def test_run_cut_short_fails(tmp_path):
    values = currents()
    output = measure_lines(values).replace("trim_readings_done", "")
    with pytest.raises(bench.BenchError, match="stopped before"):
        bench.collect_readings(output, readings_file(tmp_path / "r.txt",
                                                     values))


def test_empty_reading_in_file_fails(tmp_path):
    # a failed meas leaves its echo empty
    values = currents()
    path = readings_file(tmp_path / "r.txt", values)
    path.write_text(path.read_text().replace(f"7 {values[7]:.9e}", "7 "))
    with pytest.raises(TrimError):
        bench.collect_readings(measure_lines(values), path)

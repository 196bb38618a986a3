# ==============================================================================
# test_straps.py  strap generator, its inductance and resistance
# ==============================================================================
import importlib.util
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_generator():
    spec = importlib.util.spec_from_file_location("straps_generator",
                                                  ROOT / "models" / "straps.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


straps = load_generator()


def strap(name="probe", port="B1", coils=("lg",), layer="Metal4", length_um=20.0,
          width_um=0.4, **rest):
    return straps.Strap(name, port, coils, layer, length_um, width_um, **rest)


# ------------------------------------------------------------------------------
# Formula
# ------------------------------------------------------------------------------

def test_grover_known_answers():
    # 1 mm x 10 um x 3 um: w + t = 0.013 mm, ln(153.846) = 5.035953,
    # 0.2 (5.035953 + 0.5 + 0.004333) = 1.108057 nH
    assert straps.partial_inductance_nh(1000.0, 10.0, 3.0) == pytest.approx(1.108057, rel=1e-5)
    # 20 um x 0.4 um Metal4 (0.49 um): ln(44.9438) = 3.805413,
    # 0.2 x 0.02 (3.805413 + 0.5 + 0.014833) = 0.017281 nH
    assert straps.partial_inductance_nh(20.0, 0.4, 0.49) == pytest.approx(0.017281, rel=1e-4)
    assert straps.strap_inductance_nh(strap()) == pytest.approx(0.017281, rel=1e-4)


def test_thickness_enters():
    thin = straps.strap_inductance_nh(strap(layer="Metal4"))
    thick = straps.strap_inductance_nh(strap(layer="TopMetal1"))
    assert thick < thin
    assert thick == pytest.approx(straps.partial_inductance_nh(20.0, 0.4, 2.0), rel=1e-9)


def test_band_end_and_centre():
    full = straps.partial_inductance_nh(100.0, 1.0, 0.49)
    half = straps.partial_inductance_nh(50.0, 1.0, 0.49)
    end = straps.strap_inductance_nh(strap(length_um=100.0, width_um=1.0, taps=6))
    centre = straps.strap_inductance_nh(strap(length_um=100.0, width_um=1.0, taps=6,
                                              feed="centre"))
    # six taps at the devices' centres: (2 n^2 + 1) / (6 n^2) = 73/216 end-fed;
    # each half 19/216 of its own inductance, twice
    assert end == pytest.approx(full * 73 / 216, rel=1e-9)
    assert centre == pytest.approx(half * 19 / 108, rel=1e-9)
    assert 4.0 < end / centre < 5.0


def test_band_tends_to_kit_rule():
    full = straps.partial_inductance_nh(100.0, 1.0, 0.49)
    half = straps.partial_inductance_nh(50.0, 1.0, 0.49)
    end = straps.strap_inductance_nh(strap(length_um=100.0, width_um=1.0, taps=1000))
    centre = straps.strap_inductance_nh(strap(length_um=100.0, width_um=1.0, taps=1000,
                                              feed="centre"))
    assert end == pytest.approx(full / 3, rel=1e-5)
    assert centre == pytest.approx(half / 6, rel=1e-5)


def test_band_feed_point():
    def band(feed):
        return straps.strap_inductance_nh(strap(length_um=100.0, width_um=1.0, taps=5,
                                                feed=feed))
    assert band(0.0) == pytest.approx(band("end"), rel=1e-12)
    assert band(50.0) == pytest.approx(band("centre"), rel=1e-12)
    assert band(20.0) == pytest.approx(band(80.0), rel=1e-12)
    assert band("centre") < band(20.0) < band("end")


def test_run_and_current():
    whole = straps.strap_inductance_nh(strap())
    split = straps.strap_inductance_nh(strap(feed="centre"))
    assert split == pytest.approx(straps.partial_inductance_nh(10.0, 0.4, 0.49) / 2, rel=1e-9)
    half_current = straps.strap_inductance_nh(strap(current=0.5))
    assert half_current == pytest.approx(whole / 4, rel=1e-12)


# ------------------------------------------------------------------------------
# Band resistance
# ------------------------------------------------------------------------------

def test_band_resistance_known_answers():
    # 100 um x 1 um Metal3, 88 mohm/sq: 8.8 ohm end to end. Six taps at the
    # devices' centres, end-fed: 8.8 x 73/216 = 2.974074 ohm; centre-fed,
    # each half 4.4 ohm at 19/216 twice: 8.8 x 19/216 = 0.774074 ohm
    def band(**rest):
        return straps.strap_resistance_ohm(strap(layer="Metal3", length_um=100.0,
                                                 width_um=1.0, npn=True, **rest))
    assert band(taps=6) == pytest.approx(2.974074, rel=1e-6)
    assert band(taps=6, feed="centre") == pytest.approx(0.774074, rel=1e-6)
    # many taps: a third and a twelfth of 8.8 ohm
    assert band(taps=1000) == pytest.approx(2.933333, rel=1e-5)
    assert band(taps=1000, feed="centre") == pytest.approx(0.733333, rel=1e-5)
    # Metal5 over Metal4: 44 mohm/sq, half
    assert straps.strap_resistance_ohm(strap(layer="Metal5", parallel="Metal4",
                                             length_um=100.0, width_um=1.0, taps=6,
                                             npn=True)) == pytest.approx(1.487037, rel=1e-6)


def test_three_layer_band_known_answers():
    # TopMetal1 4 um over Metal5 2 um over Metal4 2 um: 4/18 + 2/88 + 2/88
    # = 0.267677 um/mohm, 3.735849 mohm/um; 100 um end-fed run 0.373585 ohm,
    # a centre-fed band of six 19/216 of it, 0.032862 ohm
    def band(**rest):
        return straps.strap_resistance_ohm(strap(layer="TopMetal1", length_um=100.0,
                                                 width_um=4.0, npn=True,
                                                 parallel=(("Metal5", 2.0), ("Metal4", 2.0)),
                                                 **rest))
    assert band() == pytest.approx(0.373585, rel=1e-5)
    assert band(taps=6, feed="centre") == pytest.approx(0.032862, rel=1e-4)
    # over its width, 14.943 mohm/sq
    assert straps.sheet_resistance_mohm(strap(layer="TopMetal1", width_um=4.0,
                                              parallel=(("Metal5", 2.0), ("Metal4", 2.0)))) \
        == pytest.approx(14.9434, rel=1e-4)


def test_section_known_answers():
    # 100 um x 1 um Metal3, 2 um wide from 40 to 60 um. End-fed run:
    # 8.8 x 0.8 + 0.088 x 20 / 2 = 7.92 ohm. End-fed band of four (taps at
    # 12.5, 37.5, 62.5, 87.5): 0.088 x (12.5 + 25 x 0.5625 + 2.5 x 0.25
    # + 20 x 0.25 / 2 + 2.5 x 0.25 + 25 x 0.0625) = 0.088 x 31.875 = 2.805 ohm,
    # 3.025 ohm without the section
    wide = ((40.0, 60.0, (("Metal3", 2.0),)),)
    def band(**rest):
        return straps.strap_resistance_ohm(strap(layer="Metal3", length_um=100.0,
                                                 width_um=1.0, npn=True, **rest))
    assert band(sections=wide) == pytest.approx(7.92, rel=1e-9)
    assert band(taps=4, sections=wide) == pytest.approx(2.805, rel=1e-9)
    assert band(taps=4) == pytest.approx(3.025, rel=1e-9)
    # a section with the band's own cross-section changes nothing
    same = ((10.0, 30.0, (("Metal3", 1.0),)),)
    assert band(taps=6, feed=30.0, sections=same) == pytest.approx(band(taps=6, feed=30.0),
                                                                   rel=1e-12)
    # inductance keeps the named layer's width
    plain = strap(layer="Metal3", length_um=100.0, width_um=1.0)
    assert straps.strap_inductance_nh(replace(plain, sections=wide)) == \
        pytest.approx(straps.strap_inductance_nh(plain), rel=1e-12)


def test_run_resistance_known_answers():
    # 20 um x 0.4 um: 50 squares; Metal1 5.5 ohm, TopMetal1 0.9 ohm, centre-fed
    # two halves in parallel 0.225 ohm, half the current a quarter
    assert straps.strap_resistance_ohm(strap(layer="Metal1")) == pytest.approx(5.5, rel=1e-9)
    assert straps.strap_resistance_ohm(strap(layer="TopMetal1")) == pytest.approx(0.9, rel=1e-9)
    assert straps.strap_resistance_ohm(strap(layer="TopMetal1", feed="centre")) == \
        pytest.approx(0.225, rel=1e-9)
    assert straps.strap_resistance_ohm(strap(layer="TopMetal1", current=0.5)) == \
        pytest.approx(0.225, rel=1e-9)


def test_resistance_and_inductance_share_the_weighting():
    for entry in straps.STRAPS:
        full_l = straps.partial_inductance_nh(entry.length_um, entry.width_um,
                                              straps.THICKNESS_UM[entry.layer])
        full_r = (straps.sheet_resistance_mohm(entry) * 1e-3 * entry.length_um
                  / entry.width_um)
        if entry.taps is None and entry.feed == "end":
            assert straps.strap_inductance_nh(entry) == pytest.approx(
                full_l * entry.current ** 2, rel=1e-12)
            assert straps.strap_resistance_ohm(entry) == pytest.approx(
                full_r * entry.current ** 2, rel=1e-12)


def test_layer_without_sheet_resistance_fails(monkeypatch):
    monkeypatch.delitem(straps.SHEET_MOHM, "Metal3")
    with pytest.raises(straps.StrapError, match="sheet resistance"):
        straps.strap_resistance_ohm(strap(layer="Metal3"))
    with pytest.raises(straps.StrapError, match="sheet resistance"):
        straps.render()


# ------------------------------------------------------------------------------
# Generated model
# ------------------------------------------------------------------------------

def test_model_is_current(tmp_path):
    out = tmp_path / "straps.sp"
    result = subprocess.run([sys.executable, str(ROOT / "models" / "straps.py"),
                             "--out", str(out)], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (ROOT / "models" / "straps.sp").read_text(), \
        "models/straps.sp is stale: run python3 models/straps.py"


def test_model_header_and_coils():
    text = (ROOT / "models" / "straps.sp").read_text()
    assert "Generated by models/straps.py" in text.splitlines()[3]
    for coil in straps.COILS:
        assert re.search(rf"^\.param coil_{coil} = 0\.[0-9]{{6}} ", text, re.M), coil
    for port in straps.PORTS:
        assert f" {port} {port}STRAP" in text, port


def test_coil_and_straps_keep_the_tuned_value():
    text = (ROOT / "models" / "straps.sp").read_text()
    parts = dict(re.findall(r"^\.param coil_(\w+) = (\S+) ", text, re.M))
    tuned = straps.coil_values(ROOT)
    assert set(parts) == set(straps.COILS)
    for coil, value in tuned.items():
        strap_nh = sum(straps.strap_inductance_nh(entry) for entry in straps.STRAPS
                       if coil in entry.coils)
        assert value * float(parts[coil]) + strap_nh == pytest.approx(value, abs=2e-5), coil
    assert all(0.85 < float(part) < 1.0 for part in parts.values())


RESISTOR = re.compile(r"^r(\w+) (\S+) (\S+) (\S+) ; ", re.M)


def test_model_resistors_match_the_table():
    text = (ROOT / "models" / "straps.sp").read_text()
    found = {name: (first, last, float(value))
             for name, first, last, value in RESISTOR.findall(text)}
    bands = {entry.name: entry for entry in straps.STRAPS
             if entry.npn and entry.port is not None}
    assert set(found) == set(bands)
    assert {"b1_band", "e1_band", "e2_band", "e3_band"} <= set(found)
    for name, entry in bands.items():
        first, last, value = found[name]
        assert value == pytest.approx(straps.strap_resistance_ohm(entry), abs=5e-5), name
        # after its own inductor, ending on the port
        assert last == entry.port, name
        assert re.search(rf"^l{name} \S+ {first} ", text, re.M), name


def test_plain_run_gets_no_resistor():
    text = (ROOT / "models" / "straps.sp").read_text()
    for entry in straps.STRAPS:
        if not entry.npn:
            assert not re.search(rf"^r{entry.name} ", text, re.M), entry.name
    index = next(i for i, entry in enumerate(straps.STRAPS) if entry.name == "b1_band")
    assert not re.search(r"^rb1_band ", straps.render(swapped(index, npn=False)), re.M)
    # x_strap marked: Metal3 74.4 x 4 um, 1.6368 ohm, centre-fed run a quarter
    index = next(i for i, entry in enumerate(straps.STRAPS) if entry.name == "x_strap")
    marked = re.search(r"^rx_strap X_1 X (\S+) ;", straps.render(swapped(index, npn=True)),
                       re.M)
    assert marked and float(marked.group(1)) == pytest.approx(0.4092, abs=1e-4)


def test_model_in_ngspice():
    """The deck's values reach ngspice in pH, pieces in series."""
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    deck = ROOT / "tests" / "cases" / "straps_probe.sp"
    result = subprocess.run([executable, "-b", str(deck)], capture_output=True, text=True,
                            cwd=deck.parent)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower() and "warning" not in log.lower(), log
    measured = {name: float(value) for name, value in
                re.findall(r"^([lr]_\w+_(?:ph|ohm))\s*=\s*(\S+)", result.stdout, re.M)}
    expected = {}
    for entry in straps.STRAPS:
        expected[entry.port] = (expected.get(entry.port, 0.0)
                                + straps.strap_inductance_nh(entry) * 1e3)
    assert measured["l_b1_ph"] == pytest.approx(expected["B1"], abs=0.05)
    assert measured["l_vc3f_ph"] == pytest.approx(expected["VC3F"], abs=0.1)
    band = next(entry for entry in straps.STRAPS if entry.name == "b1_band")
    assert measured["r_b1_ohm"] == pytest.approx(straps.strap_resistance_ohm(band), abs=1e-3)
    assert abs(measured["r_vc3f_ohm"]) < 1e-6


# ------------------------------------------------------------------------------
# Refused tables and coil lines
# ------------------------------------------------------------------------------

def swapped(index, **change):
    table = list(straps.STRAPS)
    table[index] = replace(table[index], **change)
    return table


@pytest.mark.parametrize("change", [
    {"length_um": -10.0},
    {"length_um": 0.0},
    {"length_um": float("nan")},
    {"width_um": 0.0},
    {"layer": "Metal6"},
    {"port": "B3"},
    {"coils": ("lq",)},
    {"coils": "lg"},
    {"taps": 0},
    {"taps": 2.5},
    {"feed": "middle"},
    {"current": 0.0},
    {"current": 1.5},
    {"npn": "yes"},
    {"npn": 1},
    {"parallel": "Metal6"},
    {"parallel": "Metal3"},
    {"parallel": 4},
    {"parallel": ()},
    {"parallel": (("Metal6", 1.0),)},
    {"parallel": (("Metal4", 0.0),)},
    {"parallel": (("Metal4", 1.0), ("Metal4", 1.0))},
    {"parallel": (("Metal3", 1.0),)},
    {"parallel": ("Metal4", 1.0)},
    {"sections": [(10.0, 20.0, (("Metal3", 2.0),))]},
    {"sections": ((20.0, 10.0, (("Metal3", 2.0),)),)},
    {"sections": ((10.0, 200.0, (("Metal3", 2.0),)),)},
    {"sections": ((10.0, 30.0, (("Metal3", 2.0),)), (20.0, 40.0, (("Metal4", 2.0),)))},
    {"sections": ((10.0, 20.0, ()),)},
    {"sections": ((10.0, 20.0, (("Metal7", 2.0),)),)},
    {"sections": ((10.0, 20.0, (("Metal3", 2.0), ("Metal3", 1.0))),)},
    {"sections": ((float("nan"), 20.0, (("Metal3", 2.0),)),)},
    {"sections": ((10.0, 20.0),)},
])
def test_garbled_entry_fails(change):
    index = next(i for i, entry in enumerate(straps.STRAPS) if entry.name == "b1_band")
    with pytest.raises(straps.StrapError):
        straps.render(swapped(index, **change))


def test_feed_off_band_fails():
    index = next(i for i, entry in enumerate(straps.STRAPS) if entry.name == "c1_band")
    with pytest.raises(straps.StrapError):
        straps.render(swapped(index, feed=200.0))
    run = next(i for i, entry in enumerate(straps.STRAPS) if entry.taps is None
               and entry.port is not None)
    with pytest.raises(straps.StrapError):
        straps.render(swapped(run, feed=1.0))


def test_missing_port_fails():
    table = [entry for entry in straps.STRAPS if entry.port != "E2"]
    with pytest.raises(straps.StrapError, match="E2"):
        straps.render(table)


def test_duplicate_and_reasonless_fail():
    with pytest.raises(straps.StrapError, match="twice"):
        straps.render(list(straps.STRAPS) + [straps.STRAPS[0]])
    unplaced = next(i for i, entry in enumerate(straps.STRAPS) if entry.port is None)
    with pytest.raises(straps.StrapError):
        straps.render(swapped(unplaced, note=""))
    with pytest.raises(straps.StrapError):
        straps.render(swapped(unplaced, coils=("lg",)))


def test_strap_reaching_its_coil_fails():
    index = next(i for i, entry in enumerate(straps.STRAPS) if entry.name == "e1_band")
    with pytest.raises(straps.StrapError, match="le"):
        straps.render(swapped(index, length_um=2000.0, taps=None))


def copy_circuit(tmp_path, old, new, name="circuit/lna.sp"):
    for part in ("circuit/lna.sp", "circuit/match.sp"):
        target = tmp_path / part
        target.parent.mkdir(parents=True, exist_ok=True)
        text = (ROOT / part).read_text()
        if part == name:
            assert old in text
            text = text.replace(old, new)
        target.write_text(text)
    return tmp_path


@pytest.mark.parametrize("old, new, name", [
    ("ind={0.70n*coil_lg}", "ind=0.70n", "circuit/lna.sp"),
    ("ind={0.29n*coil_le}", "ind={0.29n*coil_lg}", "circuit/lna.sp"),
    ("ind={0.64n*coil_le2}", "ind={0.6.4n*coil_le2}", "circuit/lna.sp"),
    ("ind={0.64n*coil_le2}", "ind={0n*coil_le2}", "circuit/lna.sp"),
    ("ind={2.3n*coil_l2}", "ind=2.3n", "circuit/match.sp"),
])
def test_coil_without_its_strap_fails(tmp_path, old, new, name):
    root = copy_circuit(tmp_path, old, new, name)
    with pytest.raises(straps.StrapError):
        straps.render(root=root)


def test_coil_values_read():
    values = straps.coil_values(ROOT)
    assert values["lg"] == 0.70 and values["le"] == 0.29 and values["l2"] == 2.3

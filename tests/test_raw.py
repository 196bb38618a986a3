# ==============================================================================
# test_raw.py  raw reader and noise contributions
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import pytest

from pufstacklna.noise import (BOLTZMANN, NoiseError, T0, group_shares,
                               nf_part_db)
from pufstacklna.raw import RawError, read_raw

# tests/cases/noise_contributions.py: Q2 1 nV, buffer sqrt(3) nV, bias
# 0.1 nV per sqrt(Hz) at both points, with the buffer's source listed twice.
Q2, BUFFER, BIAS = 1.0, 3.0, 0.01

GENERATOR = Path(__file__).resolve().parent / "cases" / "noise_contributions.py"


@pytest.fixture
def raw_cases(tmp_path):
    spec = importlib.util.spec_from_file_location("noise_contributions",
                                                  GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.write_cases(tmp_path)
    return tmp_path


def test_reads_names_and_values(raw_cases):
    raw = read_raw(raw_cases / "noise_contributions.raw")
    assert list(raw["frequency"]) == [6e9, 10.6e9]
    assert raw["onoise_q.xlna.xcore.xstack.xq2a.qnpn13g2"][1] == \
        pytest.approx(1e-9)
    # the repeated name is kept, not dropped
    assert "onoise_n.xlna.xcore.xbuffer.xre3.nr1_body#2" in raw


def test_group_shares_known_answer(raw_cases):
    raw = read_raw(raw_cases / "noise_contributions.raw")
    shares = group_shares(raw, 10.6e9)
    total = Q2 + BUFFER + BIAS
    assert shares["q2"] == pytest.approx(Q2 / total, rel=1e-6)
    assert shares["buffer"] == pytest.approx(BUFFER / total, rel=1e-6)
    assert shares["bias"] == pytest.approx(BIAS / total, rel=1e-6)


def test_nf_part_known_answer():
    # Amplifier noise equal to the source's gives 3.01 dB; without half of
    # it the figure is 10 log10(1.5) = 1.76 dB.
    inoise = math.sqrt(4 * BOLTZMANN * T0 * 50)
    assert nf_part_db(inoise, 0.5) == pytest.approx(3.0103 - 1.7609,
                                                    abs=1e-3)
    assert nf_part_db(inoise, 0.0) == pytest.approx(0.0, abs=1e-12)


def test_unbalanced_total_fails(raw_cases):
    raw = read_raw(raw_cases / "noise_contributions_unbalanced.raw")
    with pytest.raises(NoiseError, match="add up"):
        group_shares(raw, 10.6e9)


def test_missing_group_fails(raw_cases):
    raw = read_raw(raw_cases / "noise_contributions.raw")
    with pytest.raises(NoiseError, match="no device matches"):
        group_shares(raw, 10.6e9, groups=(("mixer", ".xmixer."),))


def test_frequency_far_from_data_fails(raw_cases):
    raw = read_raw(raw_cases / "noise_contributions.raw")
    with pytest.raises(NoiseError, match="no point near"):
        group_shares(raw, 3.1e9)


@pytest.mark.parametrize("name, words", [
    ("noise_contributions_short.raw", "values where"),
    ("noise_contributions_garbled.raw", "not a number"),
    ("noise_contributions_complex.raw", "complex"),
    ("absent.raw", "cannot read"),
])
def test_bad_raw_fails(raw_cases, name, words):
    with pytest.raises(RawError, match=words):
        read_raw(raw_cases / name)


def flat_noise(folder):
    """A flat 1 nV/sqrt(Hz) input noise over the band, as a wrdata file."""
    rows = "\n".join(f" {f:.8e}  1.0e-09  1.0e-09 "
                     for f in (3.1e9, 6e9, 10.6e9))
    path = folder / "noise.dat"
    path.write_text(" frequency inoise_spectrum onoise_spectrum \n" + rows
                    + "\n")
    return path


def test_command_line_prints_parts(run_module, raw_cases, tmp_path):
    result = run_module("pufstacklna.noise", str(flat_noise(tmp_path)),
                        "--contributions",
                        str(raw_cases / "noise_contributions.raw"))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["buffer_noise_share_pct"]) == \
        pytest.approx(100 * BUFFER / (Q2 + BUFFER + BIAS), abs=1e-3)
    assert "q2_nf_part_db" in figures and "bias_nf_part_db" in figures


# ------------------------------------------------------------------------------
# Blocks of the core from its netlist
# ------------------------------------------------------------------------------

SCHEMATIC = """* schematic core
.subckt lna_core VDD VSS B2 E2 C3
xstack  VSS VB2 B2 E2 C2 stack
xbuffer VDD VSS C2 VB3 C3 buffer
xbias   VDD VSS VB2 VB3 bias
.ends lna_core
"""

EXTRACTED = """* lna_core, extracted
.subckt lna_core VDD VSS IREF B1 E1 C1 X B2 E2 PK C3 VC3F E3 E3FEED RFOUT
X0 VDD xbias_sum VB1 VDD sg13_hv_pmos w=6u l=2u
X1 c2 B2 E2 VSS npn13g2 nx=9
X2 c2 E3 cap_cmim l=57.68u w=57.68u
X3 C1 B1 E1 VSS
+ npn13g2 nx=9
X4 c2 PK VSS rppd l=0.55u w=24u b=0
X5 net_1_2 net_3_4 VSS rppd l=8.49u w=1u b=0
X6 VDD VSS cap_cmim l=57.68u w=57.68u
X7 xbuffer_floorref VSS VSS rppd l=11.6u w=0.5u b=0
C0 c2 VSS 1.2f
.ends lna_core
.subckt other a b
X9 a b E3 model
.ends other
"""


def test_schematic_core_keeps_paths():
    from pufstacklna.noise import GROUPS, netlist_groups
    assert netlist_groups(SCHEMATIC) == GROUPS


def test_extracted_core_by_nets():
    from pufstacklna.noise import netlist_groups
    groups = dict(netlist_groups(EXTRACTED))
    assert groups["q2"] == (".xcore.x1.",)
    assert groups["bias"] == (".xcore.x0.", ".xcore.x5.")
    # the coupling capacitor touches Q2's collector and Q3's emitter: buffer
    assert groups["buffer"] == (".xlna.xlc3.", ".xlna.xle3.", ".xcore.x2.",
                                ".xcore.x7.")


@pytest.mark.parametrize("nets, block", [
    (["c2", "b2", "e2", "vss"], "q2"),
    (["e2", "b2", "c2", "vss"], "q2"),
    (["c2", "e3"], "buffer"),
    (["e3", "c2"], "buffer"),
    (["c1", "b1", "e1", "vss"], "stack"),
    (["vb2", "b2", "vss"], "stack"),
    (["vdd", "xbias_sum", "vb1", "vdd"], "bias"),
    (["vdd", "vss"], "supply"),
])
def test_core_block(nets, block):
    from pufstacklna.noise import core_block
    assert core_block(nets) == block


def test_extracted_shares_known_answer(raw_cases):
    # the raw case's devices renamed as an extracted core's
    from pufstacklna.noise import netlist_groups
    raw = read_raw(raw_cases / "noise_contributions.raw")
    renamed = {}
    for name, values in raw.items():
        name = name.replace(".xstack.xq2a.", ".x1.")
        name = name.replace(".xbuffer.xre3.", ".x7.")
        name = name.replace(".xbias.xd1a.", ".x0.")
        renamed[name] = values
    shares = group_shares(renamed, 10.6e9, netlist_groups(EXTRACTED))
    total = Q2 + BUFFER + BIAS
    assert shares["q2"] == pytest.approx(Q2 / total, rel=1e-6)
    assert shares["buffer"] == pytest.approx(BUFFER / total, rel=1e-6)
    assert shares["bias"] == pytest.approx(BIAS / total, rel=1e-6)


@pytest.mark.parametrize("text, words", [
    ("* no core\n.subckt other a b\nX1 a b model\n.ends\n",
     "no instance of subcircuit lna_core"),
    (".subckt lna_core a b\nX1 w=1u\n.ends\n", "cannot read the instance"),
    ("", "no instance"),
])
def test_unreadable_netlist_fails(text, words):
    from pufstacklna.noise import netlist_groups
    with pytest.raises(NoiseError, match=words):
        netlist_groups(text)


def test_command_line_missing_netlist(run_module, raw_cases, tmp_path):
    result = run_module("pufstacklna.noise", str(flat_noise(tmp_path)),
                        "--contributions",
                        str(raw_cases / "noise_contributions.raw"),
                        "--netlist", str(tmp_path / "absent.spice"))
    assert result.returncode == 2
    assert "cannot read" in result.stderr

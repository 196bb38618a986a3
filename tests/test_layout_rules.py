# ==============================================================================
# test_layout_rules.py  LU.b and wide-line spacing on small layouts
# ==============================================================================

import importlib.util

import pytest

from pufstacklna.layout_rules import RuleError, measure

from conftest import CASES

SPEC = importlib.util.spec_from_file_location("rule_layouts",
                                              CASES / "rule_layouts.py")
rule_layouts = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rule_layouts)


def failed_rules(lines):
    rules = []
    for line in lines[1:]:
        if line.startswith(" "):
            continue
        rule, text = line.split(": ", 1)
        if not (text.startswith("met") or text.startswith("no ")
                and text.endswith("shapes")):
            rules.append(rule)
    return rules


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, shapes, violated", rule_layouts.CASES,
                         ids=[case[0] for case in rule_layouts.CASES])
def test_case(tmp_path, name, shapes, violated):
    path = rule_layouts.write(name, shapes, tmp_path)
    lines, failures = measure(path)
    assert failed_rules(lines) == violated, "\n".join(lines)
    assert failures == len(violated)


def test_distance_is_reported(tmp_path):
    path = rule_layouts.write("gap", rule_layouts.pair(
        rule_layouts.METAL1, 0.5, 0.2, 0.150, 5.0), tmp_path)
    lines, _ = measure(path)
    text = "\n".join(lines)
    assert "M1.e: 1 places" in text
    assert ", 0.150 um" in text


def test_far_part_is_placed(tmp_path):
    # only the N+ area's left 1.5 um lie beyond 20 um
    path = rule_layouts.write("far", [(rule_layouts.ACTIV, (0, 0, 3, 0.2))]
                              + rule_layouts.tie(21.5, -0.4), tmp_path)
    lines, _ = measure(path)
    assert "LU.b: 1 parts" in lines[1]
    assert lines[2].strip() == "(0.000, 0.000) to (1.500, 0.200) um"


# ------------------------------------------------------------------------------
# Inputs that cannot be measured
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match="no such file"):
        measure(tmp_path / "absent.gds")


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    with pytest.raises(RuleError, match="cannot read"):
        measure(path)


def test_missing_cell_fails(tmp_path):
    path = rule_layouts.write("one", rule_layouts.n_plus(0, 0), tmp_path)
    with pytest.raises(RuleError, match="no cell lna_core"):
        measure(path, "lna_core")


def test_empty_cell_fails(tmp_path):
    path = rule_layouts.write("empty", [], tmp_path)
    with pytest.raises(RuleError, match="holds no shapes"):
        measure(path)


def test_command_line_exit_codes(run_module, tmp_path):
    good = rule_layouts.write("good", rule_layouts.n_plus(0, 0)
                              + rule_layouts.tie(5, 0), tmp_path)
    bad = rule_layouts.write("bad", rule_layouts.pair(
        rule_layouts.METAL1, 0.5, 0.2, 0.2, 5.0), tmp_path)
    result = run_module("pufstacklna.layout_rules", str(good))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "layout_rules: every rule met"
    result = run_module("pufstacklna.layout_rules", str(bad))
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "layout_rules: 1 rules violated"
    result = run_module("pufstacklna.layout_rules", str(tmp_path / "x.gds"))
    assert result.returncode == 2
    assert "no such file" in result.stderr

# ============================================================================
# test_crossing_table.py  the crossing sweep's table on known figures
# ============================================================================

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(HERE, "..", "tools", "crossing_table.py")

CONFIG = '''
[[spec]]
name = "l1_min"
about = "Layer 1 minimum"
figure = "load1_short.l1_min_v"
min = 1.32
unit = "V"
corners = ["ss_a", "ff_b"]

[[spec]]
name = "cmp_delay"
about = "Comparator delay"
figure = "gl_cmp_delay.delay_ns"
max = 3
unit = "ns"
corners = ["ss_a", "ff_b", "sf_c"]
'''


def run(tmp_path, values):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    (tmp_path / "out" / "spec").mkdir(parents=True)
    (tmp_path / "out" / "spec" / "values.csv").write_text(values)
    (tmp_path / "out" / "commit").write_text("abc1234\n")
    return subprocess.run([sys.executable, TOOL, str(config), str(tmp_path / "out")],
                          capture_output=True, text=True)


def test_marks_misses_and_missing_figures(tmp_path):
    result = run(tmp_path, "row,where,value,unit,netlist\n"
                           "l1_min,ss_a,1.31,V,schematic\n"
                           "l1_min,ff_b,1.39,V,schematic\n"
                           "cmp_delay,ss_a,2.1,ns,layout\n"
                           "cmp_delay,ff_b,3.2,ns,layout\n")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| ss_a | 1.31 ! | 2.1 |" in lines
    assert "| ff_b | 1.39 | 3.2 ! |" in lines
    assert "| sf_c | - | no figure ! |" in lines
    assert "- l1_min at ss_a: 1.31 V" in lines
    assert "- cmp_delay at ff_b: 3.2 ns" in lines
    assert "- cmp_delay at sf_c: no figure" in lines
    assert "on commit abc1234" in result.stdout


def test_all_met(tmp_path):
    result = run(tmp_path, "row,where,value,unit,netlist\n"
                           "l1_min,ss_a,1.35,V,schematic\n"
                           "l1_min,ff_b,1.39,V,schematic\n"
                           "cmp_delay,ss_a,2.1,ns,layout\n"
                           "cmp_delay,ff_b,1.2,ns,layout\n"
                           "cmp_delay,sf_c,1.9,ns,layout\n")
    assert result.returncode == 0, result.stderr
    assert "None: every row holds at every crossing it names." in result.stdout
    assert "!" not in result.stdout.split("The figures of each crossing")[1]


def test_fails_without_figures(tmp_path):
    result = run(tmp_path, "row,where,value,unit,netlist\n")
    assert result.returncode != 0
    assert result.stdout == ""


def test_a_later_run_replaces_its_rows(tmp_path):
    later = tmp_path / "later"
    (later / "spec").mkdir(parents=True)
    (later / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                               "cmp_delay,ss_a,2.0,ns,layout\n"
                                               "cmp_delay,ff_b,1.1,ns,layout\n"
                                               "cmp_delay,sf_c,1.8,ns,layout\n")
    (later / "commit").write_text("def5678\n")
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    (tmp_path / "out" / "spec").mkdir(parents=True)
    (tmp_path / "out" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                          "l1_min,ss_a,1.35,V,schematic\n"
                                                          "l1_min,ff_b,1.39,V,schematic\n"
                                                          "cmp_delay,ff_b,3.2,ns,layout\n")
    (tmp_path / "out" / "commit").write_text("abc1234\n")
    result = subprocess.run([sys.executable, TOOL, str(config), str(tmp_path / "out"), str(later)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| ss_a | 1.35 | 2 |" in lines
    assert "| ff_b | 1.39 | 1.1 |" in lines
    assert "| sf_c | - | 1.8 |" in lines
    assert "None: every row holds at every crossing it names." in result.stdout
    assert "Row cmp_delay from a later" in result.stdout and "on commit def5678" in result.stdout

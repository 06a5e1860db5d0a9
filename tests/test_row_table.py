import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "row_table.py"

LIMITS = """kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 105

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40

# ---- Binding rows ----

# 1. Output range
[[spec]]
name = "range_low"
figure = "vco.f_min_ghz"
max = 4.70
unit = "GHz"
about = "lowest band at the low end of the control window"

# 3. Static phase error
[[spec]]
name = "static_phase_error"
figure = "pfdcp.static_phase_error_ps"
max = 30
samples = 3
unit = "ps"

# 6. Bandwidth
[[spec]]
name = "bandwidth_low"
figure = "model.bw_min_mhz"
min = 2.0
unit = "MHz"

# ---- Project rows ----

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "runs once"
"""

CONFIG = """include = "{limits}"

[[cell]]
name = "miller_core"
extracted = "build/extracted/miller_core.merged.spice"

[[bench]]
name = "vco"
command = "true"
cell = ["bias", "vco", "miller_core", "outbuf"]

[[bench]]
name = "pfdcp"
command = "true"
cell = ["pfd", "cp", "bias"]

[[bench]]
name = "model"
command = "true"
cell = ["bias", "vco", "miller_core"]

[[bench]]
name = "logic"
command = "true"
no_corners = "no analog cell"

[[spec]]
name = "startup"
figure = "startup.settle_ns"
max = 500
at = {{temp = [-40, 105], vdd = [1.71]}}
unit = "ns"

[[bench]]
name = "startup"
command = "true"
cell = ["bias", "vco", "miller_core"]

[[spec]]
name = "supply_ripple"
figure = "vco.ripple_pp_ps"
max = 2
stretch = true
unit = "ps pk-pk"
about = "deterministic jitter for 20 mV of 10 MHz ripple"
"""

# Format of a real run's spec/values.csv (signoff sim of the outbuf deck)
VALUES = """row,where,value,unit,netlist
range_low,tt,4.29,GHz,configured
range_low,ss_hot,4.193,GHz,configured
range_low,ff_cold,4.355,GHz,configured
static_phase_error,tt sample 1,12.5,ps,configured
static_phase_error,tt sample 2,17.8,ps,configured
static_phase_error,tt sample 3,-3.0,ps,configured
static_phase_error,ss_hot sample 1,27.8,ps,configured
static_phase_error,ss_hot sample 2,20.0,ps,configured
static_phase_error,ss_hot sample 3,1.0,ps,configured
static_phase_error,ff_cold sample 1,11.4,ps,configured
static_phase_error,ff_cold sample 2,5.0,ps,configured
static_phase_error,ff_cold sample 3,2.0,ps,configured
bandwidth_low,tt,2.98341,MHz,configured
bandwidth_low,ss_hot,3.30,MHz,configured
bandwidth_low,ff_cold,2.75,MHz,configured
logic_bench,tt,0.0,,configured
startup,tt temp=-40 vdd=1.71,201.2,ns,configured
startup,tt temp=105 vdd=1.71,145.8,ns,configured
startup,ss_hot temp=-40 vdd=1.71,292.0,ns,configured
startup,ss_hot temp=105 vdd=1.71,195.3,ns,configured
startup,ff_cold temp=-40 vdd=1.71,127.0,ns,configured
startup,ff_cold temp=105 vdd=1.71,122.6,ns,configured
supply_ripple,tt,11.9,ps pk-pk,configured
supply_ripple,ss_hot,12.3,ps pk-pk,configured
supply_ripple,ff_cold,12.4,ps pk-pk,configured
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest band at the low end of the control window | at most 4.7 | 4.355 | GHz | ff_cold | 4.193 | 4.355 | met |
| deterministic jitter for 20 mV of 10 MHz ripple | at most 2 | 12.4 | ps pk-pk | ff_cold | 11.9 | 12.4 | missed (stretch) |
"""

DATASHEET = """Datasheet
=========

Performance
-----------

.. row table begin

old table

.. row table end

Closing text.
"""

README = """# Project

<!-- row table begin -->
old table
<!-- row table end -->

## Next
"""


@pytest.fixture
def project(tmp_path):
    limits = tmp_path / "demo.limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "demo.toml"
    config.write_text(CONFIG.format(limits=limits))
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(VALUES)
    (run / "spec" / "table.md").write_text(TABLE)
    for corner, bw3db in (("tt", 4.27), ("ss_hot", 4.6), ("ff_cold", 3.9)):
        log = run / "spec" / "model" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"model: fitting\nbw_min_mhz = 2.9\nbw3db_min_mhz = {bw3db}\ncpu_s = 400\n")
    (tmp_path / "datasheet.rst").write_text(DATASHEET)
    (tmp_path / "README.md").write_text(README)
    return tmp_path


def generate(project):
    command = [sys.executable, str(SCRIPT), str(project / "run"), "CI run of commit abc1234",
               "--config", str(project / "demo.toml"),
               "--datasheet", str(project / "datasheet.rst"), "--readme", str(project / "README.md")]
    return subprocess.run(command, capture_output=True, text=True)


def test_tables_are_written_between_the_markers(project):
    result = generate(project)
    print(result.stderr)
    assert result.returncode == 0

    datasheet = (project / "datasheet.rst").read_text()
    assert "old table" not in datasheet and datasheet.endswith("Closing text.\n")
    assert "of the CI run of commit abc1234" in datasheet and "Do not edit it by hand" in datasheet
    lines = datasheet.splitlines()

    # range_low: least, typical and greatest over the corners, margin to the worst
    start = lines.index("     - ``range_low``: lowest band at the low end of the control window (``vco.f_min_ghz``, GHz)")
    assert lines[start - 1] == "   * - 1"
    assert lines[start + 1:start + 7] == ["     - at most 4.7", "     - 4.193", "     - 4.29", "     - 4.355",
                                         "     - 0.345", "     - schematic, ``miller_core`` extracted"]

    # static_phase_error: the worst sample at each corner
    start = next(index for index, line in enumerate(lines) if "``static_phase_error``" in line)
    assert "worst of 3 mismatch samples" in lines[start]
    assert lines[start + 2:start + 7] == ["     - 11.4", "     - 17.8", "     - 27.8", "     - 2.2",
                                         "     - schematic"]

    # bandwidth_low comes from the model, with the closed-loop -3 dB figures under it
    start = next(index for index, line in enumerate(lines) if line.startswith("     - ``bandwidth_low``"))
    assert lines[start + 2:start + 7] == ["     - 2.75", "     - 2.983", "     - 3.3", "     - 0.75", "     - model"]
    assert "closed-loop -3 dB" in lines[start + 7 + 1]
    assert lines[start + 7 + 3:start + 7 + 6] == ["     - 3.9", "     - 4.27", "     - 4.6"]

    # rows at tt alone, at several points, and a stretch row that signoff marks missed
    start = next(index for index, line in enumerate(lines) if line.startswith("     - ``logic_bench``"))
    assert lines[start + 2:start + 5] == ["     -", "     - 0", "     -"]
    assert lines[start + 6] == "     - RTL"
    start = next(index for index, line in enumerate(lines) if line.startswith("     - ``startup``"))
    assert lines[start + 2:start + 6] == ["     - 127", "     - 201.2", "     - 292", "     - 208"]
    assert "stretch not met" in datasheet

    readme = (project / "README.md").read_text()
    assert "old table" not in readme and "of the CI run of commit abc1234" in readme
    assert "| 1 | `range_low` (GHz) | at most 4.7 | 4.355 | 0.345 | schematic, `miller_core` extracted |" in readme
    assert "| 3 | `static_phase_error` (ps) | at most 30 | 27.8 | 2.2 | schematic |" in readme
    assert ("| | `supply_ripple` (ps pk-pk) | at most 2 (stretch) | 12.4 | -10.4, stretch not met "
            "| schematic, `miller_core` extracted |") in readme.replace("|  |", "| |")
    rows = [line for line in readme.splitlines() if line.startswith("| ") and "`" in line]
    assert [row.split("`")[1] for row in rows] == ["range_low", "static_phase_error", "bandwidth_low",
                                                   "logic_bench", "startup", "supply_ripple"]


def test_a_missing_figure_fails_and_leaves_the_documents(project):
    values = project / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("bandwidth_low,ss_hot,3.30,MHz,configured\n", ""))
    result = generate(project)
    print(result.stderr)
    assert result.returncode != 0
    assert "no figure for row bandwidth_low at ss_hot" in result.stderr
    assert (project / "datasheet.rst").read_text() == DATASHEET
    assert (project / "README.md").read_text() == README


def test_a_missing_sample_fails(project):
    values = project / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("static_phase_error,ff_cold sample 2,5.0,ps,configured\n", ""))
    result = generate(project)
    assert result.returncode != 0
    assert "2 figures for row static_phase_error at ff_cold" in result.stderr


def test_an_unparsable_line_fails(project):
    values = project / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("range_low,tt,4.29,", "range_low,tt,4.29 GHz,"))
    result = generate(project)
    assert result.returncode != 0
    assert "values.csv:2: value '4.29 GHz' of row range_low is not a number" in result.stderr
    values.write_text(VALUES + "range_low,tt\n")
    result = generate(project)
    assert result.returncode != 0
    assert "expected 5 fields, found 2" in result.stderr


def test_a_missing_marker_or_log_fails(project):
    (project / "README.md").write_text(README.replace("<!-- row table end -->\n", ""))
    result = generate(project)
    assert result.returncode != 0
    assert "row table end" in result.stderr
    assert (project / "datasheet.rst").read_text() == DATASHEET

    (project / "README.md").write_text(README)
    (project / "run" / "spec" / "model" / "ff_cold" / "command.log").write_text("cpu_s = 400\n")
    result = generate(project)
    assert result.returncode != 0
    assert "prints no bw3db_min_mhz" in result.stderr


def test_a_row_number_stops_at_a_bench():
    sys.path.insert(0, str(SCRIPT.parent))
    try:
        import row_table
    finally:
        sys.path.remove(str(SCRIPT.parent))
    text = """# 3. Static phase error
[[spec]]
name = "static_phase_error"

[[spec]]
name = "ref_spur_same_bench"

[[bench]]
name = "pfdlock"

[[spec]]
name = "lock_sample_quiet"
"""
    assert row_table.spec_numbers(text) == {"static_phase_error": 3, "ref_spur_same_bench": 3}

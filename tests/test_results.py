"""Results table tests."""

import subprocess
import sys

import pytest

from loading import ROOT, load

RESULTS = load("scripts/results.py")
CASE = ROOT / "tests" / "cases" / "results"
CONFIG = "tests/cases/results/results.toml"
VALUES = CASE / "values.csv"

TABLE = """\
| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Whole circuit at each corner's own supply and temperature, every output (uA) | 4.17 to 5.83 | 5.035 | 5.027 | 5.509 |
| Mismatch at typical, one sigma over the mean, output 0 (sigma/mean of 40 samples) | at most 0.04 | 0.02217 |  |  |
| Total supply current at 3.6 V and 27 C (uA) | at most 120 | 73.95 |  |  |
| Drift from -40 to 125 C at 3.6 V after trim, typical (ppm/C) | at most 150 (stretch) | 74.34 |  |  |
| Time for every output to reach 90% of its final value after pd falls (us) | at most 20 | 2.92 | 4.66 | 2.07 |
| Least output while bias-good is high through both wake-ups | at least 0.8 | 0.9934 | 0.9927 | 0.9933 |
| Every output at range 11 with its node held at 2.2 V, 2.7 V (%) | at most 1 |  | 0.05868 |  |
| Least output while bias-good is high at fast_hot, over mismatch samples (worst of 3 samples) | at least 0.8 |  |  | 0.9707 |"""


def config():
    return RESULTS.read_config(CONFIG, ROOT)


def case_lines():
    return VALUES.read_text().splitlines()


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def rows(name):
    return {row["name"]: row for row in config().rows}[name]


# Configuration

def test_config_reads_included_rows_first():
    print("the included limits come ahead of the configuration's own rows")
    read = config()
    assert [path.name for path in read.files] == ["results.limits.toml", "results.toml"]
    assert [corner["name"] for corner in read.corners] == ["tt", "slow_cold", "fast_hot"]
    assert [row["name"] for row in read.rows][:2] == ["function_corners", "mismatch"]
    assert len(read.rows) == 8


def test_samples_run_at_the_typical_corner():
    print("a row with samples and no corners runs at tt alone")
    read = config()
    assert RESULTS.row_corners(rows("mismatch"), read.corners) == ["tt"]
    assert RESULTS.row_corners(rows("biasgood_hot_mismatch"), read.corners) == ["fast_hot"]
    assert RESULTS.row_corners(rows("wake_t90"), read.corners) == ["tt", "slow_cold", "fast_hot"]


# Worst values

def test_case_table():
    print("the case values give the known table")
    read = config()
    assert RESULTS.table(read, RESULTS.read_values(VALUES, read)) == TABLE


@pytest.mark.parametrize("name, corner, expected", [
    # Greatest against a max, whichever comes first
    ("wake_t90", "tt", 2.92022),
    ("wake_t90", "slow_cold", 4.66009),
    ("wake_t90", "fast_hot", 2.07022),
    # Least against a min, whichever comes first
    ("wake_bg_level", "tt", 0.993368),
    ("wake_bg_level", "slow_cold", 0.992716),
    ("wake_bg_level", "fast_hot", 0.993274),
    ("biasgood_hot_mismatch", "fast_hot", 0.970679),
])
def test_worst_value_of_the_case(name, corner, expected):
    print(f"{name} at {corner} is {expected}")
    read = config()
    found = RESULTS.read_values(VALUES, read)
    assert RESULTS.worst(rows(name), found[name][corner]) == expected


@pytest.mark.parametrize("values, expected", [
    ([4.9, 5.15], 5.15),
    ([5.15, 4.9], 5.15),
    ([4.85, 5.1], 4.85),
    ([5.1, 4.85], 4.85),
    ([4.7, 5.25], 4.7),
    ([5.25, 4.7], 4.7),
])
def test_worst_against_both_limits(values, expected):
    print(f"of {values} within 4.8 to 5.2, {expected} is nearest to failing")
    row = {"name": "trimmed", "min": 4.8, "max": 5.2}
    assert RESULTS.worst(row, values) == expected


def test_row_at_one_corner_is_blank_elsewhere():
    print("range_compliance runs at slow_cold alone")
    read = config()
    found = RESULTS.read_values(VALUES, read)
    assert found["range_compliance"] == {"slow_cold": [0.0586774]}
    line = next(line for line in RESULTS.table(read, found).splitlines() if "range 11" in line)
    assert line.endswith("| at most 1 |  | 0.05868 |  |")


@pytest.mark.parametrize("value, expected", [
    (5.03476, "5.035"),
    (163.155, "163.2"),
    (0.02216989031584074, "0.02217"),
    (2.33506e-06, "2.335e-06"),
    (-13.3173, "-13.32"),
    (0.0, "0"),
])
def test_numbers_keep_four_digits(value, expected):
    print(f"{value!r} prints as {expected}")
    assert RESULTS.number(value) == expected


# Failures

def test_missing_values(tmp_path):
    print("a missing values.csv stops the table")
    with pytest.raises(RESULTS.ResultsError, match="values.csv is missing"):
        RESULTS.read_values(tmp_path / "values.csv", config())


def test_unreadable_values(tmp_path):
    print("a values.csv that is not text, or a folder, stops the table")
    path = tmp_path / "values.csv"
    path.write_bytes(b"row,where,value,unit,netlist\n\xff\xfe\x00\x81\n")
    with pytest.raises(RESULTS.ResultsError, match="cannot read"):
        RESULTS.read_values(path, config())
    with pytest.raises(RESULTS.ResultsError, match="cannot read"):
        RESULTS.read_values(tmp_path, config())


def test_wrong_header(tmp_path):
    print("a file without the header of values.csv stops the table")
    path = write_values(tmp_path, ["name,value", *case_lines()[1:]])
    with pytest.raises(RESULTS.ResultsError, match="header"):
        RESULTS.read_values(path, config())


def test_unknown_row(tmp_path):
    print("a row that the configuration lacks stops the table")
    extra = "leg_mismatch_out0,\"tt vdd=3.6, sigma of 40 samples\",0.005444371565938359,,schematic"
    path = write_values(tmp_path, [*case_lines(), extra])
    with pytest.raises(RESULTS.ResultsError, match="does not have: leg_mismatch_out0"):
        RESULTS.read_values(path, config())


@pytest.mark.parametrize("value, message", [
    ("5.0x", "not a number"),
    ("", "not a number"),
    ("nan", "is nan"),
    ("inf", "is inf"),
])
def test_unparsable_value(tmp_path, value, message):
    print(f"the value {value!r} stops the table")
    lines = [line.replace(",5.0272,", f",{value},") for line in case_lines()]
    path = write_values(tmp_path, lines)
    with pytest.raises(RESULTS.ResultsError, match=message):
        RESULTS.read_values(path, config())


def test_row_without_value(tmp_path):
    print("a configured row with no value is never left blank")
    lines = [line for line in case_lines() if not line.startswith("range_compliance,")]
    path = write_values(tmp_path, lines)
    with pytest.raises(RESULTS.ResultsError, match="no value for the rows range_compliance"):
        RESULTS.read_values(path, config())


def test_corner_without_value(tmp_path):
    print("a row missing at one of its corners is never left blank there")
    lines = [line for line in case_lines() if not line.startswith("wake_t90,fast_hot")]
    path = write_values(tmp_path, lines)
    with pytest.raises(RESULTS.ResultsError, match="no value of row wake_t90 at fast_hot"):
        RESULTS.read_values(path, config())


def test_value_at_a_corner_the_row_skips(tmp_path):
    print("a value where the row does not run stops the table")
    path = write_values(tmp_path, [*case_lines(), "range_compliance,tt vdd=2.7,0.05,%,schematic"])
    with pytest.raises(RESULTS.ResultsError, match="runs only at slow_cold"):
        RESULTS.read_values(path, config())


@pytest.mark.parametrize("where, message", [
    ("tt vdd 2.7", "neither a setting"),
    ("tt vdd=2.7 sample", "no number"),
    ("tt vdd=2.7, median", "not a statistic"),
    ("", "empty"),
])
def test_unreadable_where(tmp_path, where, message):
    print(f"the place {where!r} stops the table")
    path = write_values(tmp_path, [*case_lines(), f'wake_t90,"{where}",3.0,us,schematic'])
    with pytest.raises(RESULTS.ResultsError, match=message):
        RESULTS.read_values(path, config())


def test_samples_where_a_statistic_is_due(tmp_path):
    print("single samples of a row that takes sigma/mean stop the table")
    lines = [line for line in case_lines() if not line.startswith("mismatch,")]
    path = write_values(tmp_path, [*lines, "mismatch,tt sample 1,4.9,uA,schematic"])
    with pytest.raises(RESULTS.ResultsError, match="takes the statistic sigma/mean"):
        RESULTS.read_values(path, config())


# Command line

def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "results.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_prints_progress_and_table():
    print("the script names what it read and prints the table")
    done = run(CONFIG, "--values", str(VALUES))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == ("results: read tests/cases/results/results.limits.toml and "
                        "tests/cases/results/results.toml, 8 rows at tt, slow_cold, fast_hot")
    assert lines[1] == "results: read tests/cases/results/values.csv, 22 values of 8 rows"
    assert "\n".join(lines[3:]) == TABLE


def test_command_fails_on_missing_values(tmp_path):
    print("the script exits non-zero with a message on a missing values.csv")
    done = run(CONFIG, "--values", str(tmp_path / "values.csv"))
    assert done.returncode != 0
    assert done.stderr.startswith("results: ") and "values.csv is missing" in done.stderr
    assert "| Row |" not in done.stdout

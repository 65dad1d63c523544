"""Known answers for the doubled wire study's margins and ranking."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import wires  # noqa: E402

LIMITS = """
[[spec]]
name = "range_fast"
figure = "line.tmin_ps"
max = 555.6
unit = "ps"
at = {temp = [-40, 125]}

[[spec]]
name = "range_slow"
figure = "line.tmax_ps"
min = 833.3
unit = "ps"
at = {temp = [-40, 125]}

[[spec]]
name = "lock"
figure = "loop.locked"
min = 1

[[spec]]
name = "power"
figure = "power.power_mw"
max = 1.2
unit = "mW"
corners = ["tt"]
"""

CONFIG = """
[[bench]]
name = "line"
command = "python3 benches/line.py"

[[bench]]
name = "loop"
command = "python3 benches/loop.py"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "RTL"
"""


def row(low=None, high=None, unit="ps", name="r"):
    return wires.Row(name, "line", low, high, unit, ("tt",), ())


def write_values(folder, lines):
    spec = Path(folder) / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))


def line_values(where_extra, fast, slow):
    return [f"range_fast,{corner}{where_extra} temp={temp},{fast[corner][index]},ps,schematic"
            for corner in ("tt", "ss", "ff") for index, temp in enumerate((-40, 125))] + \
           [f"range_slow,{corner}{where_extra} temp={temp},{slow[corner][index]},ps,schematic"
            for corner in ("tt", "ss", "ff") for index, temp in enumerate((-40, 125))]


FAST = {"tt": (246.4, 289.8), "ss": (328.8, 385.5), "ff": (191.9, 225.5)}
SLOW = {"tt": (1661, 1491), "ss": (2930, 2404), "ff": (931.1, 934.5)}


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    write_values(tmp_path / "nominal", line_values("", FAST, SLOW) +
                 [f"lock,{corner},1,,schematic" for corner in ("tt", "ss", "ff")])
    for corner in ("tt", "ss", "ff"):
        write_values(tmp_path / "wires" / f"line-{corner}",
                     [line for line in line_values(" cwire=3e-16", FAST, SLOW) if f",{corner} " in line])
    return tmp_path


def run(project, *extra):
    return wires.main(["--nominal", str(project / "nominal"), "--doubled", str(project / "wires"),
                       "--limits", str(project / "limits.toml"), "--config", str(project / "config.toml"),
                       "--out", str(project / "wires.rst"), *extra])


# margins

def test_margin_max_and_min_limits():
    assert wires.margin(row(high=4), 2) == pytest.approx(0.5)
    assert wires.margin(row(high=4), 5) == pytest.approx(-0.25)
    assert wires.margin(row(low=800), 1000) == pytest.approx(0.25)
    assert wires.margin(row(low=800), 600) == pytest.approx(-0.25)
    assert wires.margin(row(low=40, high=60), 58) == pytest.approx(2 / 60)
    assert wires.margin(row(low=40, high=60), 44) == pytest.approx(0.1)


def test_negative_value_against_a_lone_max_fails():
    assert wires.margin(row(high=3), -0.1) == -math.inf


def test_worst_takes_the_side_of_the_limit():
    assert wires.worst(row(high=4), [1.0, 3.0, 2.0]) == 3.0
    assert wires.worst(row(low=800), [1000.0, 900.0, 950.0]) == 900.0


# ranking

def ranked_first(fast_tt, slow_tt):
    rows = [wires.Row("range_fast", "line", None, 555.6, "ps", ("tt",), ()),
            wires.Row("range_slow", "line", 833.3, None, "ps", ("tt",), ())]
    table = {("range_fast", "tt", ()): wires.judge(rows[0], [fast_tt], []),
             ("range_slow", "tt", ()): wires.judge(rows[1], [slow_tt], [])}
    return wires.least(rows, table)[0][1].name


def test_least_margin_in_both_orders():
    assert ranked_first(500.0, 1600.0) == "range_fast"
    assert ranked_first(250.0, 900.0) == "range_slow"


def test_failed_check_ranks_before_any_margin():
    rows = [wires.Row("lock", "loop", 1, None, "", ("tt",), ()),
            wires.Row("range_fast", "line", None, 555.6, "ps", ("tt",), ())]
    table = {("lock", "tt", ()): wires.judge(rows[0], [0.0], []),
             ("range_fast", "tt", ()): wires.judge(rows[1], [555.0], [])}
    assert wires.least(rows, table)[0][1].name == "lock"
    table[("lock", "tt", ())] = wires.judge(rows[0], [1.0], [])
    assert wires.least(rows, table)[0][1].name == "range_fast"


# run folders

def test_where_drops_the_wire_load_and_samples():
    assert wires.parse_where("ss cwire=3e-16 temp=-40") == ("ss", (("temp", -40),))
    assert wires.parse_where("ss temp=-40.0") == ("ss", (("temp", -40),))
    assert wires.parse_where("tt sample 10001") == ("tt", ())


def test_garbled_value_fails(tmp_path):
    write_values(tmp_path, ["range_fast,tt temp=-40,abc,ps,schematic"])
    with pytest.raises(wires.WireError, match="not a number"):
        wires.read_values(tmp_path / "spec" / "values.csv")


def test_known_study(project):
    assert run(project) == 0
    text = (project / "wires.rst").read_text()
    # ff at -40 C: tmax 931.1 against at least 833.3 is the least margin, 11.7 %
    assert "range_slow at ff temp -40 has the least margin left (11.7 % of its limit)" in text
    assert "Not run at the doubled wire load: loop, power." in text


def test_missing_doubled_figure_fails(project):
    values = project / "wires" / "line-ss" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if "range_fast,ss cwire=3e-16 temp=125" not in line) + "\n")
    assert run(project) == 1
    text = (project / "wires.rst").read_text()
    assert "range_fast at ss temp 125 fails first (no figure)" in text
    assert "Of the rows that are met, range_slow at ff temp -40 has the least margin left (11.7 % of its limit)" in text


def test_doubled_run_without_values_fails(project):
    (project / "wires" / "line-ff" / "spec" / "values.csv").unlink()
    assert run(project) == 1


def test_failing_doubled_row_is_named(project):
    values = project / "wires" / "line-tt" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("range_fast,tt cwire=3e-16 temp=125,289.8", "range_fast,tt cwire=3e-16 temp=125,600"))
    assert run(project) == 1
    assert "range_fast at tt temp 125 fails first" in (project / "wires.rst").read_text()


def test_missing_nominal_folder_fails(project):
    with pytest.raises(wires.WireError, match="does not exist"):
        wires.main(["--nominal", str(project / "nowhere"), "--doubled", str(project / "wires"),
                    "--limits", str(project / "limits.toml"), "--config", str(project / "config.toml"),
                    "--out", str(project / "wires.rst")])


def test_reasons_follow_the_least_margin(project):
    why = project / "why.txt"
    why.write_text("The slow end is set by the last band at ff.\n")
    assert run(project, "--why", str(why)) == 0
    text = (project / "wires.rst").read_text()
    assert text.index("has the least margin left") < text.index("The slow end is set by the last band at ff.")


def test_empty_or_missing_reasons_fail(project):
    why = project / "why.txt"
    why.write_text("\n")
    with pytest.raises(wires.WireError, match="empty"):
        run(project, "--why", str(why))
    with pytest.raises(OSError):
        run(project, "--why", str(project / "nowhere.txt"))

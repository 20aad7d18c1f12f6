"""lnameas.views on known cards and tables, on damaged ones and on missing
run folders."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lnameas import cards, model_bench, views
from conftest import CASES

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"tt": (1.5, 27), "slow_cold": (1.35, -40), "fast_hot": (1.65, 105)}
FITTED = cards.parse_card((CASES / "views_fitted.spice").read_text(), "views_fitted.spice")

HEADER = "* {corner}\n.lib /pdk/cornerMOSlv.lib mos_tt\n.temp {temp}\n.param vdd={vdd}\n"
CELLS = "* The cells of bench model\n* lna_core, extracted by Magic\n.subckt lna_core RFIN\n.ends\n"


def run_folder(root, fitted=None, corners=CORNERS):
    """A sign-off run folder with the model bench's card at each corner."""
    for corner in corners:
        vdd, temp = CORNERS[corner]
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(HEADER.format(corner=corner, temp=temp, vdd=vdd))
        (folder / "cells.spice").write_text(CELLS)
        (folder / "lna_model.spice").write_text(
            model_bench.model_card({name: float(value)
                                    for name, value in (fitted or FITTED).items()}))
    return root


def committed_cards(folder, changes=None, corners=CORNERS):
    """model/lna_CORNER.spice as make cards writes them, with some parameters changed."""
    folder.mkdir(parents=True, exist_ok=True)
    parameters = dict(FITTED, **(changes or {}))
    for corner in corners:
        vdd, temp = CORNERS[corner]
        (folder / f"lna_{corner}.spice").write_text(
            cards.card_text(corner, parameters, vdd, temp))
    return folder


def scaled(name, factor):
    return {name: f"{float(FITTED[name]) * factor:.9g}"}


# cards

def test_equal_cards_pass(tmp_path):
    assert views.check_cards(run_folder(tmp_path / "run"),
                             committed_cards(tmp_path / "model")) == []


@pytest.mark.parametrize("name", ["rout", "idd", "bin_lo", "en_hi", "f0_lo"])
@pytest.mark.parametrize("factor", [1.005, 0.995])
def test_half_percent_passes(tmp_path, name, factor):
    model = committed_cards(tmp_path / "model", scaled(name, factor))
    assert views.check_cards(run_folder(tmp_path / "run"), model) == []


@pytest.mark.parametrize("name", ["rout", "idd", "bin_lo", "en_hi", "f0_lo"])
@pytest.mark.parametrize("factor", [1.02, 0.98])
def test_two_percent_fails(tmp_path, name, factor):
    model = committed_cards(tmp_path / "model", scaled(name, factor))
    problems = views.check_cards(run_folder(tmp_path / "run"), model)
    assert len(problems) == 3
    for corner, line in zip(CORNERS, problems):
        assert f"lna_{corner}.spice: {name}: committed" in line
        assert f"({(factor - 1) * 100:+.2f} %)" in line


def test_every_differing_parameter_is_named(tmp_path):
    model = committed_cards(tmp_path / "model",
                            dict(scaled("rout", 0.75), **scaled("gain_lo", 1.1)),
                            corners=["tt"])
    problems = views.check_cards(run_folder(tmp_path / "run", corners=["tt"]), model,
                                 corners=["tt"])
    assert [line.split(": ")[1] for line in problems] == ["rout", "gain_lo"]


def test_one_corner_off_fails_alone(tmp_path):
    model = committed_cards(tmp_path / "model")
    (model / "lna_slow_cold.spice").write_text(cards.card_text(
        "slow_cold", dict(FITTED, **scaled("q_hi", 1.02)), 1.35, -40))
    problems = views.check_cards(run_folder(tmp_path / "run"), model)
    assert len(problems) == 1 and "lna_slow_cold.spice: q_hi" in problems[0]


@pytest.mark.parametrize("committed, fitted, passes", [
    ("0", "0", True),
    ("0", "0.0", True),
    ("1e-30", "0", False),
    ("0", "1e-30", False),
    ("-0.00227", "0.00227", False),
    ("-1e-20", "1e-20", False),
    ("0.002271", "0.00227", True),
])
def test_zero_and_sign(committed, fitted, passes):
    problems = views.card_differences({"bin_lo": committed}, {"bin_lo": fitted})
    assert (problems == []) == passes
    if committed.startswith("-"):
        assert "the sign differs" in problems[0]


@pytest.mark.parametrize("side", ["committed", "fitted"])
def test_parameter_on_one_side_fails(tmp_path, side):
    short = {name: value for name, value in FITTED.items() if name != "knee_hi"}
    if side == "committed":
        run = run_folder(tmp_path / "run")
        model = tmp_path / "model"
        model.mkdir()
        for corner, (vdd, temp) in CORNERS.items():
            (model / f"lna_{corner}.spice").write_text(
                cards.card_text(corner, dict(short, knee_hi=None), vdd, temp)
                .replace("+ knee_hi=None\n", ""))
    else:
        run = run_folder(tmp_path / "run", fitted=short)
        model = committed_cards(tmp_path / "model")
    problems = views.check_cards(run, model)
    assert len(problems) == 3
    assert all("missing ['knee_hi']" in line for line in problems)

    # a parameter that the card format does not hold is reported by name too
    assert views.card_differences(dict(FITTED), dict(FITTED, vdd_on="1")) == [
        "vdd_on: fitted 1, not in the committed card"]
    assert views.card_differences(dict(FITTED, vdd_on="1"), dict(FITTED)) == [
        "vdd_on: committed 1, not in the fitted card"]


@pytest.mark.parametrize("old, new, message", [
    ("+ rout=", "+ rout=abc\n+ q_x=", "'abc' is not a number"),
    ("+ idd=", "+ idd 0.0018943\n+ idd_x=", "'idd' is not one name=value"),
    ("+ f_match=", "garbage line\n+ f_match=", "2 card lines"),
    (".model lna_model lna", ".model lna_model npn", "not a '.model lna_model lna' card"),
    ("+ q_hi=", "+ q_hi=inf\n+ q_x=", "q_hi is inf"),
])
def test_unparsable_committed_card_fails(tmp_path, old, new, message):
    model = committed_cards(tmp_path / "model", corners=["tt"])
    card = model / "lna_tt.spice"
    card.write_text(card.read_text().replace(old, new, 1))
    problems = views.check_cards(run_folder(tmp_path / "run", corners=["tt"]), model,
                                 corners=["tt"])
    assert len(problems) == 1 and message in problems[0], problems


def test_unparsable_fitted_card_fails(tmp_path):
    run = run_folder(tmp_path / "run", corners=["tt"])
    card = run / "spec" / "model" / "tt" / "lna_model.spice"
    card.write_text(card.read_text().replace("gain_hi=", "gain_hi=x"))
    problems = views.check_cards(run, committed_cards(tmp_path / "model"), corners=["tt"])
    assert len(problems) == 1 and "gain_hi = 'x10.4710253' is not a number" in problems[0]


def test_missing_cards_fail(tmp_path):
    run, model = run_folder(tmp_path / "run"), committed_cards(tmp_path / "model")
    (model / "lna_fast_hot.spice").unlink()
    (run / "spec" / "model" / "tt" / "lna_model.spice").unlink()
    problems = views.check_cards(run, model)
    assert len(problems) == 2
    assert "tt/lna_model.spice: no such file" in problems[0]
    assert "lna_fast_hot.spice: no such file" in problems[1]


def test_missing_and_empty_run_folders_fail(tmp_path):
    model = committed_cards(tmp_path / "model")
    assert views.check_cards(tmp_path / "nothing", model) == [
        f"{tmp_path / 'nothing'}: no run folder"]

    (tmp_path / "empty").mkdir()
    problems = views.check_cards(tmp_path / "empty", model)
    assert len(problems) == 3
    assert all("no run of the model bench" in line for line in problems)

    run = run_folder(tmp_path / "run")
    shutil.rmtree(run / "spec" / "model" / "slow_cold")
    problems = views.check_cards(run, model)
    assert problems == [f"{run / 'spec' / 'model' / 'slow_cold'}: "
                        "no run of the model bench at slow_cold"]


def test_schematic_or_other_corner_run_fails(tmp_path):
    run, model = run_folder(tmp_path / "run"), committed_cards(tmp_path / "model")
    folder = run / "spec" / "model"
    (folder / "tt" / "cells.spice").write_text("* The cells of bench model\n* lna_core\n")
    shutil.copy(folder / "slow_cold" / "header.spice", folder / "fast_hot" / "header.spice")
    problems = views.check_cards(run, model)
    assert len(problems) == 2
    assert "not the extracted core" in problems[0]
    assert "not at 'fast_hot'" in problems[1]


# results tables

@pytest.fixture
def readme(tmp_path):
    path = tmp_path / "README.md"
    shutil.copy(CASES / "views_readme.md", path)
    return path


def table_file(tmp_path, old=None, new=None, case="views_table.md"):
    text = (CASES / case).read_text()
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / case
    path.write_text(text)
    return path


def edited(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))
    return path


def test_equal_tables_pass(tmp_path, readme):
    assert views.check_readme(readme, table_file(tmp_path)) == []


@pytest.mark.parametrize("old, new", [
    ("| 16.649 | dB | slow_cold | 16.649 | 19.828 |", "| 16.649 | dB | slow_cold | 16.649 | 19.83 |"),
    ("| 1.8943 | mA | tt | 1.8943 | 1.8943 |", "| 1.894 | mA | tt | 1.894 | 1.89 |"),
    ("| 1.8943 | mA | tt | 1.8943 | 1.8943 |", "| 1.8943 | mA | tt | 2 | 1.8943 |"),
    ("| 11.086 | dB | fast_hot | 9.914 |", "| 11.09 | dB | fast_hot | 9.9140 |"),
    ("| 1.0094e-07 | % | fast_hot | -9.5474e-08 |", "| 1.009e-07 | % | fast_hot | -9.55e-08 |"),
    ("| at least -0.001, at most 0.001 |", "| at least -0.0010, at most 0.00100 |"),
])
def test_figures_rounded_at_the_readme_digits_pass(tmp_path, readme, old, new):
    assert views.check_readme(edited(readme, old, new), table_file(tmp_path)) == []


@pytest.mark.parametrize("old, new, column", [
    ("| 16.649 | dB | slow_cold | 16.649 |", "| 16.648 | dB | slow_cold | 16.649 |", "Worst"),
    ("| 16.649 | dB | slow_cold | 16.649 |", "| 16.65 | dB | slow_cold | 16.66 |", "Least"),
    ("| 1.8943 | mA | tt | 1.8943 | 1.8943 |", "| 1.8943 | mA | tt | 1.8943 | 1.8944 |", "Greatest"),
    ("| 1.8943 | mA | tt | 1.8943 | 1.8943 |", "| 1.895 | mA | tt | 1.8943 | 1.8943 |", "Worst"),
    ("| 1.0094e-07 | % |", "| 1.0095e-07 | % |", "Worst"),
    ("| 1.0094e-07 | % |", "| 1.0094e-08 | % |", "Worst"),
    ("| at most 4 | 1.8943 |", "| at most 5 | 1.8943 |", "Limit"),
    ("| at least -5, at most 5 |", "| at least 5, at most 5 |", "Limit"),
    ("| at least -5, at most 5 |", "| at most 5 |", "Limit"),
    ("| at least 8, at most 12 | 11.086 |", "| at least 8 at most 12 | 11.086 |", "Limit"),
    ("| 7.0723 | 9.636 | missed (stretch) |", "| 7.0723 | 9.636 | missed |", "Status"),
    ("| mA | tt | 1.8943 |", "| mA | slow_cold | 1.8943 |", "Where"),
    ("| 1.8943 | mA | tt |", "| 1.8943 | uA | tt |", "Unit"),
    ("| at most 5 |  | dB |  |  |  | not measured |", "| at most 5 | 3 | dB |  |  |  | not measured |", "Worst"),
])
def test_differing_cell_fails(tmp_path, readme, old, new, column):
    problems = views.check_readme(edited(readme, old, new), table_file(tmp_path))
    assert len(problems) == 1, problems
    assert f", {column} " in problems[0]
    assert problems[0].startswith(f"{readme}:")


def test_the_run_differing_fails_too(tmp_path, readme):
    table = table_file(tmp_path, "| 0.83204 |  | slow_cold |", "| 0.83205 |  | slow_cold |")
    problems = views.check_readme(readme, table)
    assert len(problems) == 1
    assert "'greatest |S11| from 15 to 45 GHz" in problems[0]
    assert "Worst '0.83204', the run's '0.83205'" in problems[0]


def test_repeated_rows_are_matched_by_where(tmp_path, readme):
    tt = ("| whole circuit in transient, high-range gain of a 7.875 GHz tone from 50 ohm "
          "| at least 12 | 18.597 | dB | tt | 18.597 | 18.597 | met |\n")
    text = readme.read_text()
    readme.write_text(text.replace(tt, "").replace("| met |\n| high-range gain at 5.8",
                                                   "| met |\n" + tt + "| high-range gain at 5.8"))
    assert readme.read_text() != text
    assert views.check_readme(readme, table_file(tmp_path)) == []

    edited(readme, "50 ohm | at least 12 | 18.597 | dB | tt |",
           "50 ohm | at least 12 | 18.597 | dB | fast_hot |")
    problems = views.check_readme(readme, table_file(tmp_path))
    assert len(problems) == 2
    assert "50 ohm' at fast_hot is not in the run's table" in problems[0]
    assert problems[1] == ("README lacks the run's row 'whole circuit in transient, "
                           "high-range gain of a 7.875 GHz tone from 50 ohm' at tt")


@pytest.mark.parametrize("where", ["readme", "run"])
def test_missing_row_fails(tmp_path, readme, where):
    line = ("| gain step between the ranges at 7.875 GHz | at least 8, at most 12 "
            "| 11.086 | dB | fast_hot | 9.914 | 11.086 | met |\n")
    if where == "readme":
        table = table_file(tmp_path)
        edited(readme, line, "")
        message = "README lacks the run's row 'gain step between the ranges at 7.875 GHz'"
    else:
        table = table_file(tmp_path, line, "")
        message = "row 'gain step between the ranges at 7.875 GHz' is not in the run's table"
    problems = views.check_readme(readme, table)
    assert len(problems) == 1 and message in problems[0], problems


def test_every_difference_is_named(tmp_path, readme):
    edited(readme, "| 16.649 | dB | slow_cold | 16.649 |", "| 16.7 | dB | slow_cold | 16.5 |")
    edited(readme, "| 1.999 |  | fast_hot |", "| 1.999 | dB | fast_hot |")
    problems = views.check_readme(readme, table_file(tmp_path))
    assert [line.split(", ")[-2].split()[0] for line in problems] == ["Worst", "Least", "Unit"]


@pytest.mark.parametrize("old, new, message", [
    ("| Row | Limit |", "| Rows | Limit |", "the header is not"),
    ("|---|---|---|---|---|---|---|---|", "|---|---|---|", "no separator line"),
    ("| 11.086 | dB | fast_hot | 9.914 |", "| 11.086 | dB | fast_hot |", "7 cells, not 8"),
    ("| 11.086 | dB | fast_hot | 9.914 |", "| 11.086 | dB | fast_hot | 9.914 | 1 |", "9 cells, not 8"),
    ("| 16.649 | dB | slow_cold |", "| 16,649 | dB | slow_cold |", "Worst '16,649' is not a number"),
    ("| 1.999 |  |", "| nan |  |", "Worst 'nan' is not a number"),
    ("| 9.636 | missed (stretch) |", "| 9.636 | missed (stretch)", "not a table line"),
])
@pytest.mark.parametrize("where", ["readme", "run"])
def test_garbled_table_fails(tmp_path, readme, old, new, message, where):
    if where == "readme":
        table = table_file(tmp_path)
        edited(readme, old, new)
    else:
        table = table_file(tmp_path, old, new)
    problems = views.check_readme(readme, table)
    assert len(problems) == 1 and message in problems[0], problems


@pytest.mark.parametrize("text, message", [
    ("", "the table has no rows"),
    ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
     "|---|---|---|---|---|---|---|---|\n", "the table has no rows"),
    ("SIGNOFF FAIL\n", "the table has no rows"),
])
def test_empty_run_table_fails(tmp_path, readme, text, message):
    table = tmp_path / "table.md"
    table.write_text(text)
    problems = views.check_readme(readme, table)
    assert len(problems) == 1 and message in problems[0], problems


def test_run_table_with_other_lines_fails(tmp_path, readme):
    table = table_file(tmp_path)
    table.write_text(table.read_text() + "\nSIGNOFF PASS\n")
    problems = views.check_readme(readme, table)
    assert len(problems) == 1 and "not a table line" in problems[0]


def test_missing_table_fails(tmp_path, readme):
    problems = views.check_readme(readme, tmp_path / "run" / "spec" / "table.md")
    assert len(problems) == 1 and "table.md: no such file" in problems[0]
    problems = views.check_readme(tmp_path / "nothing.md", table_file(tmp_path))
    assert len(problems) == 1 and "nothing.md: no such file" in problems[0]


@pytest.mark.parametrize("old, new, message", [
    ("## Results\n", "## Figures\n", "0 '## Results' headings"),
    ("## Use\n", "## Results\n", "2 '## Results' headings"),
    ("`spec/table.md`.\n\n", "`spec/table.md`.\n\n| A | B |\n\n", "2 tables under '## Results'"),
])
def test_readme_without_one_table_fails(tmp_path, readme, old, new, message):
    problems = views.check_readme(edited(readme, old, new), table_file(tmp_path))
    assert len(problems) == 1 and message in problems[0], problems


def test_readme_without_a_table_fails(tmp_path, readme):
    text = readme.read_text()
    start, stop = views.results_section(text.splitlines(), readme)
    readme.write_text("\n".join(text.splitlines()[:start] + text.splitlines()[stop:]))
    problems = views.check_readme(readme, table_file(tmp_path))
    assert problems == [f"{readme}: 0 tables under '## Results', not one"]


# the README's table from a run

def test_write_readme(tmp_path, readme):
    table = table_file(tmp_path, "| 16.649 | dB | slow_cold | 16.649 |",
                       "| 16.7 | dB | slow_cold | 16.7 |")
    before = readme.read_text()
    assert views.check_readme(readme, table) != []

    views.write_readme(readme, table)
    after = readme.read_text()
    assert views.check_readme(readme, table) == []
    note = views.GENERATED.format(table=table)
    assert after.count(note) == 1

    # only the table changed, with the note above it
    start = before.index("| Row | Limit |")
    stop = before.index("\n`make` writes")
    assert after == (before[:start] + note + "\n\n" + table.read_text() + before[stop:])

    # a second run replaces the note and the table
    views.write_readme(readme, table)
    assert readme.read_text() == after


def test_write_readme_refuses_a_garbled_table(tmp_path, readme):
    before = readme.read_text()
    table = table_file(tmp_path, "| 16.649 | dB |", "| 16.649 | dB | 1 |")
    with pytest.raises(views.ViewError, match="9 cells"):
        views.write_readme(readme, table)
    with pytest.raises(cards.CardError, match="no such file"):
        views.write_readme(readme, tmp_path / "none.md")
    assert readme.read_text() == before


# command line

def run_views(*arguments):
    return subprocess.run([sys.executable, "-m", "lnameas.views", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path, readme):
    run, model = run_folder(tmp_path / "run"), committed_cards(tmp_path / "model")
    shutil.copy(CASES / "views_table.md", run / "spec" / "table.md")

    proc = run_views("check", run, model, readme)
    assert proc.returncode == 0, proc.stderr
    assert proc.stderr == ""

    (model / "lna_tt.spice").write_text(cards.card_text(
        "tt", dict(FITTED, **scaled("idd", 1.02)), 1.5, 27))
    edited(readme, "| 1.8943 | mA | tt | 1.8943 |", "| 1.8942 | mA | tt | 1.8943 |")
    for arguments in (("check", run, model, readme), ("check-cards", run, model),
                      ("check-readme", readme, run / "spec" / "table.md")):
        proc = run_views(*arguments)
        assert proc.returncode == 1
        assert ("lna_tt.spice: idd: committed" in proc.stderr) == (arguments[0] != "check-readme")
        assert ("Worst '1.8942', the run's '1.8943'" in proc.stderr) == (arguments[0] != "check-cards")

    proc = run_views("check", tmp_path / "none", model, readme)
    assert proc.returncode == 1
    assert "none: no run folder" in proc.stderr
    assert "table.md: no such file" in proc.stderr

    proc = run_views("check-cards", run)
    assert proc.returncode == 2 and "usage" in proc.stderr


def test_write_readme_command_line(tmp_path, readme):
    table = table_file(tmp_path)
    proc = run_views("write-readme", readme, table)
    assert proc.returncode == 0, proc.stderr
    assert run_views("check-readme", readme, table).returncode == 0

    proc = run_views("write-readme", readme, tmp_path / "none.md")
    assert proc.returncode == 1 and "no such file" in proc.stderr


# lna_hpf's columns beside lna's

def hpf_table_file(tmp_path, old=None, new=None):
    return table_file(tmp_path, old, new, "views_hpf_table.md")


def test_write_readme_with_hpf_columns(tmp_path, readme):
    table, hpf = table_file(tmp_path), hpf_table_file(tmp_path)
    views.write_readme(readme, table, hpf)
    assert views.check_readme(readme, table, hpf) == []
    rows = views.read_readme_table(readme)
    by_text = {}
    for row in rows:
        by_text.setdefault(row["Row"], []).append(row)

    # the same row, limit and unit: lna_hpf's figure beside lna's
    gain = by_text["high-range voltage gain V(RFOUT)/V(RFIN) at 7.875 GHz"]
    assert [(row["Worst"], row["lna_hpf"], row["lna_hpf status"]) for row in gain] == [
        ("16.649", "14.668", "met")]
    # a row that repeats on lna, or has another limit, gets a row of its own
    transient = by_text["whole circuit in transient, high-range gain of a 7.875 GHz tone from 50 ohm"]
    assert [(row["Status"], row["lna_hpf"]) for row in transient] == [
        ("met", ""), ("met", ""), ("", "14.2")]
    s11 = by_text["greatest |S11| from 15 to 45 GHz, high range: margin from negative input resistance"]
    assert [(row["Limit"], row["Worst"], row["lna_hpf"]) for row in s11] == [
        ("at most 0.9", "0.83204", ""), ("at most 0.8", "", "0.87462")]
    # lna_hpf's own row, lna's cells empty
    (rejection,) = by_text["high-range gain from the EMF at 5.8 GHz below its value at 7.875 GHz"]
    assert (rejection["Worst"], rejection["Status"], rejection["lna_hpf"],
            rejection["lna_hpf status"]) == ("", "", "14.841", "missed")


@pytest.mark.parametrize("old, new, message", [
    ("| 14.668 | dB | slow_cold | 14.668 |", "| 14.7 | dB | slow_cold | 14.7 |",
     "lna_hpf '14.668', lna_hpf's '14.7'"),
    ("| 14.841 | dB | slow_cold | 14.841 | 21.231 | missed |",
     "| 20.841 | dB | slow_cold | 20.841 | 21.231 | met |", "lna_hpf status 'missed', lna_hpf's 'met'"),
    ("| at least 1.1 | 2.2976 |", "| at least 1.2 | 2.2976 |",
     "Limit 'at least 1.1', lna_hpf's 'at least 1.2'"),
])
def test_hpf_column_differing_from_its_run_fails(tmp_path, readme, old, new, message):
    table = table_file(tmp_path)
    views.write_readme(readme, table, hpf_table_file(tmp_path))
    problems = views.check_readme(readme, table, hpf_table_file(tmp_path, old, new))
    assert problems and any(message in line for line in problems), problems


def test_hpf_columns_and_run_table_go_together(tmp_path, readme):
    table, hpf = table_file(tmp_path), hpf_table_file(tmp_path)
    problems = views.check_readme(readme, table, hpf)
    assert len(problems) == 1 and "lacks lna_hpf's columns" in problems[0]
    views.write_readme(readme, table, hpf)
    problems = views.check_readme(readme, table)
    assert len(problems) == 1 and "has lna_hpf's columns" in problems[0]


def test_hpf_rows_must_not_repeat(tmp_path, readme):
    hpf = hpf_table_file(tmp_path)
    hpf.write_text(hpf.read_text() + hpf.read_text().splitlines(keepends=True)[-1])
    with pytest.raises(views.ViewError, match="repeats"):
        views.write_readme(readme, table_file(tmp_path), hpf)

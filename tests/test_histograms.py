import argparse
import csv
import shutil
import statistics
from pathlib import Path

import pytest

from basefetnet import histograms
from basefetnet.histograms import Error, HistogramError

SAMPLE = Path(__file__).resolve().parent / "fixtures" / "signoff"
BROKEN = Path(__file__).resolve().parent / "cases" / "histograms"
CELL = "sky130_fd_sc_hd__clkinv_8"


def run_command(argv):
    parser = argparse.ArgumentParser(prog="basefetnet")
    histograms.register(parser.add_subparsers(dest="command", required=True))
    args = parser.parse_args(argv)
    return args.func(args)


def item(name, table, ngspice):
    return {"name": f"{CELL}/tt/{name}", "status": "pass", "text": "", "table_ps": table, "ngspice_ps": ngspice}


def report_of(items):
    return {"version": "1.6c", "verdict": "PASS", "checks": {"arcs": {"items": items}}}


def group(groups, label):
    return next(g for g in groups if g.label == label)


# THE SAMPLE RUN
def test_sample_gives_the_medians_and_worst_of_its_raw_numbers():
    report = histograms.read_report(SAMPLE / "report.json")
    groups = histograms.signoff_groups(histograms.timing_errors(report, SAMPLE / "report.json"))

    # delay fall: 598.062322 against 597.2881004399283 at a grid point, 225.9239535 against 225.75250056112628 between
    grid, between = 598.062322 - 597.2881004399283, 225.9239535 - 225.75250056112628
    fall = group(groups, "delay fall")
    assert len(fall.errors) == 2
    assert fall.median_ps() == pytest.approx((grid + between) / 2, rel=1e-12)
    assert fall.median_percent() == pytest.approx((100 * grid / 597.2881004399283 + 100 * between / 225.75250056112628) / 2)
    assert fall.worst().where == f"{CELL}/tt/delay/A-Y/fall"
    assert fall.worst().percent == pytest.approx(100 * grid / 597.2881004399283)
    assert len(group(groups, "between").errors) == 4
    assert [g.label for g in groups] == ["delay rise", "delay fall", "slew rise", "slew fall", "between"]

    # cell_rise of the kit, straight from the csv
    with open(SAMPLE / "models" / "reference.tt.csv", newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row["table"] == "cell_rise"]
    percents = [100 * (float(r["own_ps"]) - float(r["kit_ps"])) / abs(float(r["kit_ps"])) for r in rows]
    far = max(range(len(rows)), key=lambda k: abs(percents[k]))
    kit = group(histograms.kit_groups("tt", histograms.read_reference(SAMPLE / "models" / "reference.tt.csv")), "cell_rise")
    assert len(kit.errors) == len(rows) == 169
    assert kit.median_percent() == pytest.approx(statistics.median(percents), rel=1e-12)
    assert kit.worst().percent == pytest.approx(percents[far], rel=1e-12)
    assert kit.worst().where == f"A-Y at index {rows[far]['index']}"
    assert sum(kit.counts()) == 169


def test_command_writes_the_report_and_a_plot(tmp_path, capsys):
    out, plots = tmp_path / "histograms.md", tmp_path / "plots"
    assert run_command(["histograms", str(SAMPLE / "report.json"), "--report", str(out), "--plots", str(plots)]) == 0
    text = out.read_text()
    assert text.rstrip().endswith(f"Made by `basefetnet histograms {SAMPLE / 'report.json'} --report {out} "
                                  f"--plots {plots}` from the report of `signoff run` 1.6c (verdict PASS).")
    assert "| tt | extracted | 7.589 |" in text
    assert (plots / f"{CELL}.png").stat().st_size > 0
    assert not list(tmp_path.rglob("*.partial*"))
    assert "wrote" in capsys.readouterr().out


# WORST AND SLOWEST
@pytest.mark.parametrize("flip", [False, True])
def test_worst_is_the_largest_magnitude_in_either_order(flip):
    errors = [Error("small", 3.0, 2.0), Error("large", -1.0, -4.0), Error("middle", 2.0, 3.0)]
    assert histograms.worst(errors[::-1] if flip else errors).where == "large"

    items = [item("delay/A-Y/rise", 101.0, [100.0]), item("delay/A-Y/rise/between", 47.0, [50.0])]
    groups = histograms.signoff_groups(histograms.timing_errors(report_of(items[::-1] if flip else items), "r"))
    assert group(groups, "delay rise").worst().where == f"{CELL}/tt/delay/A-Y/rise/between"
    assert group(groups, "delay rise").worst().percent == pytest.approx(-6.0)


@pytest.mark.parametrize("flip", [False, True])
def test_a_tie_in_magnitude_picks_the_same_item_in_either_order(flip):
    errors = [Error("b", 1.0, 2.0), Error("a", -1.0, -2.0)]
    assert histograms.worst(errors[::-1] if flip else errors).where == "a"


@pytest.mark.parametrize("ngspice", [[100.0, 110.0], [110.0, 100.0]])
def test_the_slowest_side_state_is_compared(ngspice):
    entries = histograms.timing_errors(report_of([item("delay/A-Y/fall", 99.0, ngspice)]), "r")
    assert entries[0][4].ps == pytest.approx(-11.0)
    assert entries[0][4].percent == pytest.approx(-10.0)


def test_each_bin_holds_its_lower_edge():
    counts = histograms.histogram([4.999, 5.0, -5.0, -5.001, 19.999, 20.0, -20.0, -20.001, 0.0, -0.001])
    labels = dict(zip(histograms.bin_labels(), counts))
    assert labels["2 to 5"] == 1 and labels["5 to 10"] == 1
    assert labels["-5 to -2"] == 1 and labels["-10 to -5"] == 1
    assert labels["10 to 20"] == 1 and labels["20 and above"] == 1
    assert labels["-20 to -10"] == 1 and labels["below -20"] == 1
    assert labels["0 to 1"] == 1 and labels["-1 to 0"] == 1


# FAILURES
@pytest.mark.parametrize("case, message", [
    ("garbled", "garbled JSON"),
    ("not_an_object", "the JSON is not an object"),
    ("no_checks", "no checks section"),
    ("no_arcs", "no arcs check"),
    ("no_arcs_items", "no delay or slew item"),
    ("no_timing_item", "no delay or slew item"),
    ("unparsed_name", "'sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/sideways' cannot be parsed"),
    ("no_table_ps", "has no table_ps"),
    ("text_table_ps", "table_ps of sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/fall is '598.0', not a number"),
    ("nan_table_ps", "not a finite number"),
    ("no_ngspice_ps", "is None, not a list"),
    ("empty_ngspice_ps", "is [], not a list"),
    ("text_ngspice_ps", "'597.5', not a number"),
    ("infinite_ngspice_ps", "inf, not a finite number"),
    ("zero_ngspice_ps", "is zero, so the error has no percent"),
    ("no_kit_figure", "no kit_median_error_tt_*_pct figure"),
])
def test_a_broken_report_fails(case, message, tmp_path):
    path = BROKEN / f"{case}.json"
    with pytest.raises(HistogramError, match="^" + str(path).replace(".", r"\.")) as caught:
        run_command(["histograms", str(path), "--reference", str(SAMPLE / "models"),
                     "--report", str(tmp_path / "out.md"), "--plots", str(tmp_path / "plots")])
    assert message in str(caught.value)
    assert not (tmp_path / "out.md").exists()


@pytest.mark.parametrize("case, message", [
    ("missing_column", "no column kit_ps"),
    ("unparsed_number", ":3: own_ps '17.3.356' is not a number"),
    ("infinite_number", ":2: kit_ps 'inf' is not a finite number"),
    ("no_rows", "no rows"),
    ("short_row", ":2: 6 fields, the header has 7"),
    ("zero_kit", ":2: kit_ps is zero"),
])
def test_a_broken_reference_fails(case, message, tmp_path):
    path = BROKEN / case / "reference.tt.csv"
    with pytest.raises(HistogramError, match=str(path).replace(".", r"\.")) as caught:
        run_command(["histograms", str(SAMPLE / "report.json"), "--reference", str(BROKEN / case),
                     "--report", str(tmp_path / "out.md"), "--plots", str(tmp_path / "plots")])
    assert message in str(caught.value)
    assert not (tmp_path / "out.md").exists()


def test_missing_files_fail(tmp_path):
    with pytest.raises(HistogramError, match="no report of signoff run"):
        run_command(["histograms", str(tmp_path / "report.json"), "--report", str(tmp_path / "out.md")])

    shutil.copy(SAMPLE / "report.json", tmp_path / "report.json")
    with pytest.raises(HistogramError, match=f"{tmp_path / 'models'}: no reference csv"):
        run_command(["histograms", str(tmp_path / "report.json"), "--report", str(tmp_path / "out.md")])

    (tmp_path / "models").mkdir()
    with pytest.raises(HistogramError, match="no reference.CORNER.csv"):
        run_command(["histograms", str(tmp_path / "report.json"), "--report", str(tmp_path / "out.md")])

    (tmp_path / "kit.csv").write_text((SAMPLE / "models" / "reference.tt.csv").read_text())
    with pytest.raises(HistogramError, match="the corner is unknown"):
        run_command(["histograms", str(tmp_path / "report.json"), "--reference", str(tmp_path / "kit.csv"),
                     "--report", str(tmp_path / "out.md")])
    assert not (tmp_path / "out.md").exists()


import pytest

from tests.blockfiles import load

report = load("comparator", "report")

CASES = "tests/cases/comparator_report"


def test_pair_capacitance_matches_nets_of_either_case():
    caps = report.pair_capacitance(f"{CASES}/extracted.spice")
    assert caps["P"] == pytest.approx(10.5)
    assert caps["Q"] == pytest.approx(9.5)
    assert caps["INP"] == pytest.approx(6.0)


def test_missing_net_or_netlist_is_refused(tmp_path):
    text = open(f"{CASES}/extracted.spice").read().replace("Cw3 x VSS 8f\n", "")
    (tmp_path / "no_x.spice").write_text(text)
    with pytest.raises(report.ReportError, match="no capacitance on X"):
        report.pair_capacitance(tmp_path / "no_x.spice")
    with pytest.raises(report.ReportError):
        report.pair_capacitance(tmp_path / "missing.spice")


def test_figures_are_read_by_name(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("noise line\ndecision_ns = 5.0941\ndecision_fast_ns = 4.9575\n")
    assert report.read_figures(log, ("decision_ns",)) == {"decision_ns": 5.0941}
    with pytest.raises(report.ReportError, match="gives no capture_errors"):
        report.read_figures(log, ("decision_ns", "capture_errors"))
    with pytest.raises(report.ReportError, match="no output"):
        report.read_figures(tmp_path / "missing.log", ("decision_ns",))


def test_fault_runs_need_their_folder(tmp_path):
    with pytest.raises(report.ReportError, match="no decision runs"):
        report.fault_runs(tmp_path)
    runs = tmp_path / "faults" / "comparator_tail_long_timing" / "run" / "spec" / "comp_decision"
    for corner in report.CORNERS:
        for temp in report.TEMPERATURES:
            (runs / f"{corner}_temp_{temp}").mkdir(parents=True)
            (runs / f"{corner}_temp_{temp}" / "post.log").write_text("decision_ns = 11.638\n")
    (runs / "tt_temp_27" / "post.log").write_text("timing_post: did not decide\n")
    table = report.fault_runs(tmp_path)
    assert table["slow_hot", "125"] == "11.64"
    assert table["tt", "27"] == "no value"

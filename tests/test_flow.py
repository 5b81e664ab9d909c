"""Flow bench parser tests"""

from pathlib import Path

import pytest

import flow
from benchlib import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def corner_results(setup, hold, late, early):
    """Results of one corner with every ser8 bit at the same delays."""
    found = {"setup_slack_ns": setup, "hold_slack_ns": hold}
    for bit in range(8):
        found[f"sclk_to_ser8[{bit}]_max"] = late
        found[f"sclk_to_ser8[{bit}]_min"] = early
    return found


# Timing results
def test_sta_results_known():
    found = flow.sta_results(text("flow_sta_slow.log"))
    assert found["setup_slack_ns"] == pytest.approx(0.1452)
    assert found["hold_slack_ns"] == pytest.approx(0.0312)
    assert found["sclk_to_ser8[0]_max"] == pytest.approx(0.9007)
    assert found["sclk_to_ser8[3]_min"] == pytest.approx(0.7707)


@pytest.mark.parametrize("name", ["flow_sta_no_hold.log", "flow_sta_garbled.log", "flow_sta_nan.log"])
def test_sta_results_broken(name):
    with pytest.raises(BenchError):
        flow.sta_results(text(name))


def test_corner_figures_known():
    slow = flow.sta_results(text("flow_sta_slow.log"))
    results = {"slow": slow, "fast": corner_results(0.82, 0.05, 0.38, 0.33), "typ": corner_results(0.58, 0.04, 0.57, 0.49)}
    figures = flow.corner_figures(results)
    assert figures["setup_slack_ns"] == pytest.approx(0.1452)
    assert figures["hold_slack_ns"] == pytest.approx(0.0312)
    assert figures["sclk_to_ser8_max_slow_ns"] == pytest.approx(0.9007)
    assert figures["sclk_to_ser8_min_fast_ns"] == pytest.approx(0.33)
    assert figures["sclk_to_ser8_max_typ_ns"] == pytest.approx(0.57)
    assert figures["sclk_to_ser8_min_typ_ns"] == pytest.approx(0.49)


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_corner_figures_worst_of_both(first, second):
    results = {first: corner_results(0.30, -0.02, 0.9, 0.7), second: corner_results(-0.10, 0.06, 0.4, 0.3),
               "typ": corner_results(-0.5, -0.5, 0.6, 0.5)}
    figures = flow.corner_figures(results)
    assert figures["setup_slack_ns"] == pytest.approx(-0.10)
    assert figures["hold_slack_ns"] == pytest.approx(-0.02)


def test_corner_figures_latest_and_earliest_bit():
    slow = corner_results(0.1, 0.1, 0.90, 0.78)
    slow["sclk_to_ser8[5]_max"] = 0.95
    slow["sclk_to_ser8[2]_min"] = 0.70
    fast = corner_results(0.8, 0.1, 0.38, 0.33)
    fast["sclk_to_ser8[6]_min"] = 0.31
    figures = flow.corner_figures({"slow": slow, "fast": fast, "typ": corner_results(0.5, 0.1, 0.57, 0.49)})
    assert figures["sclk_to_ser8_max_slow_ns"] == pytest.approx(0.95)
    assert figures["sclk_to_ser8_min_fast_ns"] == pytest.approx(0.31)


def test_corner_figures_missing_corner():
    with pytest.raises(BenchError):
        flow.corner_figures({"slow": corner_results(0.1, 0.1, 0.9, 0.7), "fast": corner_results(0.8, 0.1, 0.4, 0.3)})


# Router log
def test_route_violations_last_iteration():
    assert flow.route_violations(text("flow_route_clean.log")) == 0


def test_route_violations_left():
    assert flow.route_violations(text("flow_route_left.log")) == 4


def test_route_violations_cut():
    with pytest.raises(BenchError):
        flow.route_violations(text("flow_route_cut.log"))


def test_route_violations_empty():
    with pytest.raises(BenchError):
        flow.route_violations("")


# DRC report databases
# Written here in the format of run_drc.py's report, so no tool output is committed
DRC_REPORTS = {
    'clean': "<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <description>Main DRC Run Report at</description>\n <original-file />\n <generator>drc: script='/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc'</generator>\n <top-cell>tx_ctrl</top-cell>\n <tags>\n </tags>\n <categories>\n  <category>\n   <name>M1.b</name>\n   <description>5.16. M1.b : Min. Metal1 space or notch = 0.18 um</description>\n   <categories>\n   </categories>\n  </category>\n  <category>\n   <name>M2.b</name>\n   <description>5.17. M2.b : Min. Metal2 space or notch = 0.21 um</description>\n   <categories>\n   </categories>\n  </category>\n </categories>\n <cells>\n  <cell>\n   <name>tx_ctrl</name>\n   <variant />\n   <layout-name />\n   <references>\n   </references>\n  </cell>\n </cells>\n <items>\n </items>\n</report-database>\n",
    'cut': "<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <description>Main DRC Run Report at</description>\n <original-file />\n <generator>drc: script='/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc'</generator>\n <top-cell>tx_ctrl</top-cell>\n <tags>\n </tags>\n <categories>\n  <category>\n   <name>M1.b</name>\n   <description>5.16. M1.b : Min. Metal1 space or notch = 0.18 um</description>\n   <categories>\n   </categories>\n  </category>\n  <category>\n   <name>M2.b</name>\n   <description>5.17. M2.b : Min. Metal2 space or notch = 0.21 um</description>\n   <categories>\n   </categories>\n  </category>\n </categories>\n <cells>\n  <cell>\n   <name>tx_ctrl</name>\n   <variant />\n   <layout-name />\n   <references>\n   </references>\n  </cell>\n </cells>\n <items>\n  <item>\n   <tags>\n   </tags>\n   <category>'M2.b'</category>\n   <cell>tx_ctrl</cell>\n   <visited>false</visited>\n   ",
    'two': "<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <description>Main DRC Run Report at</description>\n <original-file />\n <generator>drc: script='/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc'</generator>\n <top-cell>tx_ctrl</top-cell>\n <tags>\n </tags>\n <categories>\n  <category>\n   <name>M1.b</name>\n   <description>5.16. M1.b : Min. Metal1 space or notch = 0.18 um</description>\n   <categories>\n   </categories>\n  </category>\n  <category>\n   <name>M2.b</name>\n   <description>5.17. M2.b : Min. Metal2 space or notch = 0.21 um</description>\n   <categories>\n   </categories>\n  </category>\n </categories>\n <cells>\n  <cell>\n   <name>tx_ctrl</name>\n   <variant />\n   <layout-name />\n   <references>\n   </references>\n  </cell>\n </cells>\n <items>\n  <item>\n   <tags>\n   </tags>\n   <category>'M2.b'</category>\n   <cell>tx_ctrl</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n    <value>edge-pair: (105.7,20.1;106.04,20.1)|(105.7,20.29;106.04,20.29)</value>\n   </values>\n  </item>\n  <item>\n   <tags>\n   </tags>\n   <category>'M1.b'</category>\n   <cell>tx_ctrl</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n    <value>edge-pair: (92.38,20.1;92.54,20.1)|(92.38,20.29;92.54,20.29)</value>\n   </values>\n  </item>\n </items>\n</report-database>\n",
}


@pytest.fixture
def drc(tmp_path):
    """Write each report database and return its path by name."""
    paths = {}
    for name, text in DRC_REPORTS.items():
        paths[name] = tmp_path / f"{name}.lyrdb"
        paths[name].write_text(text)
    paths["missing"] = tmp_path / "missing.lyrdb"
    return paths


def test_drc_clean(drc):
    assert flow.drc_violations([drc["clean"]]) == 0


def test_drc_two_items(drc):
    assert flow.drc_violations([drc["two"]]) == 2


def test_drc_sums_databases(drc):
    assert flow.drc_violations([drc["two"], drc["clean"], drc["two"]]) == 4


@pytest.mark.parametrize("names", [[], ["cut"], ["missing"]])
def test_drc_broken(drc, names):
    with pytest.raises(BenchError):
        flow.drc_violations([drc[name] for name in names])


def test_drc_not_a_database():
    with pytest.raises(BenchError):
        flow.drc_violations([CASES / "flow_metrics.json"])


# Final metrics
def test_design_size_known():
    size = flow.design_size(text("flow_metrics.json"))
    assert size["cells"] == 2287
    assert size["core_area_um2"] == pytest.approx(81375.8)


@pytest.mark.parametrize("content", [text("flow_metrics_no_core.json"), "{\"finish__design__core__area\": 1", ""])
def test_design_size_broken(content):
    with pytest.raises(BenchError):
        flow.design_size(content)

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import flow  # noqa: E402

RULE = "=" * 74 + "\n"
DASHES = "-" * 74 + "\n"


def path(corner, slack):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return f"""Startpoint: accumulator[3]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: bit$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: {corner}

Fanout     Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------------
                                 28.04   data arrival time
-----------------------------------------------------------------------------
                                 {slack:.2f}   slack ({verdict})

"""


def power(corner, internal, switching, leakage, total):
    return f"""Corner: {corner}
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             6.05e-06   3.84e-07   8.73e-09   6.44e-06  51.7%
----------------------------------------------------------------
Total                  {internal}   {switching}   {leakage}   {total} 100.0%
                          72.0%      27.7%       0.3%
"""


POWER = (power("slow", "7.21e-06", "2.79e-06", "9.32e-08", "1.01e-05")
         + power("fast", "1.11e-05", "4.20e-06", "5.52e-08", "1.53e-05")
         + power("typ", "8.98e-06", "3.45e-06", "3.69e-08", "1.25e-05"))


def report(setup_paths=(("slow", 99.26), ("slow", 96.80)), hold_paths=(("fast", 0.99), ("fast", 0.13)),
           power_table=POWER):
    parts = {
        "finish report_worst_slack": "worst slack max 96.80\n",
        "finish report_checks -path_delay min": "".join(path(*p) for p in hold_paths),
        "finish report_checks -path_delay max": "".join(path(*p) for p in setup_paths),
        "finish report_power": power_table,
    }
    return "\n" + "".join(f"{RULE}{title}\n{DASHES}{body}\n" for title, body in parts.items())


def finish(**changes):
    values = {
        "finish__timing__setup__ws": 96.797,
        "finish__timing__hold__ws": 0.131318,
        "finish__timing__drv__max_slew": 0,
        "finish__timing__drv__max_cap": 0,
        "finish__timing__drv__max_fanout": 0,
        "finish__design__instance__area__stdcell": 1564.01,
    }
    values.update(changes)
    return flow.metrics(json.dumps(values))


ROUTE = """{
  "detailedroute__route__drc_errors__iter:0": 22,
  "detailedroute__route__drc_errors": 3,
  "detailedroute__antenna__violating__nets": 2,
  "detailedroute__route__drc_errors": 1,
  "detailedroute__antenna__violating__nets": 0
}"""

DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>bitrim_modulator</top-cell>
 <items>
  <item><category>'M1.b'</category><multiplicity>1</multiplicity></item>
  <item><category>'V1.b'</category><multiplicity>1</multiplicity></item>
 </items>
</report-database>
"""

CLEAN_DRC = '<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <items>\n </items>\n</report-database>\n'


# KNOWN ANSWERS

def test_slacks_of_the_final_report():
    assert flow.worst_slack(finish(), report(), "setup") == pytest.approx(96.797)
    assert flow.worst_slack(finish(), report(), "hold") == pytest.approx(0.131318)


def test_negative_slack_keeps_its_sign():
    text = report(hold_paths=(("fast", -0.13), ("slow", 0.50)))
    assert flow.worst_slack(finish(finish__timing__hold__ws=-0.131318), text, "hold") == pytest.approx(-0.131318)
    with pytest.raises(flow.FlowError, match="hold slack metric 0.131318"):
        flow.worst_slack(finish(), text, "hold")


def test_typical_power_in_microwatts():
    assert flow.typical_power_uw(report()) == pytest.approx(12.5)


def test_violations_add_route_antenna_electrical_and_klayout_counts():
    assert flow.violations(flow.metrics(ROUTE), finish(finish__timing__drv__max_slew=3), DRC) == 1 + 0 + 3 + 2
    assert flow.violations(flow.metrics(ROUTE), finish(), CLEAN_DRC) == 1


def test_cell_area_without_the_filler_cells():
    pairs = [("finish__design__instance__area", 3374.78), *finish(), ("finish__design__instance__area", 1564.01)]
    assert flow.cell_area_um2(pairs) == pytest.approx(1564.01)


def test_derates_of_the_final_sdc():
    flow.check_derates("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    with pytest.raises(flow.FlowError, match="late derate"):
        flow.check_derates("set_timing_derate -early 0.9500\nset_timing_derate -late 1.1000\n")


# WORST CORNER

def test_worst_of_slow_and_fast_in_either_order():
    for order in ((("slow", 0.40), ("fast", 0.13)), (("fast", 0.13), ("slow", 0.40))):
        assert flow.worst_slack(finish(), report(hold_paths=order), "hold") == pytest.approx(0.131318)
    with pytest.raises(flow.FlowError, match="against 0.13 ns"):
        flow.worst_slack(finish(finish__timing__hold__ws=0.40), report(hold_paths=order), "hold")


def test_worst_path_at_the_typical_corner_fails():
    with pytest.raises(flow.FlowError, match="at typ, not at slow or fast"):
        flow.worst_slack(finish(), report(hold_paths=(("typ", 0.13), ("fast", 0.99))), "hold")


# MISSING OR GARBLED INPUT

def test_missing_metric_fails():
    pairs = [pair for pair in finish() if pair[0] != "finish__timing__setup__ws"]
    with pytest.raises(flow.FlowError, match="0 times"):
        flow.worst_slack(pairs, report(), "setup")


def test_doubled_final_metric_fails():
    pairs = finish() + [("finish__timing__hold__ws", 0.2)]
    with pytest.raises(flow.FlowError, match="2 times"):
        flow.worst_slack(pairs, report(), "hold")


def test_garbled_metrics_fail():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.metrics('{"finish__timing__setup__ws": 96.797,')
    with pytest.raises(flow.FlowError, match="one JSON object"):
        flow.metrics("[1, 2]")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.worst_slack(finish(finish__timing__setup__ws="96.797"), report(), "setup")
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.violations(flow.metrics(ROUTE), finish(finish__timing__drv__max_cap=-1), DRC)


def test_missing_or_zero_cell_area_fails():
    pairs = [pair for pair in finish() if pair[0] != "finish__design__instance__area__stdcell"]
    with pytest.raises(flow.FlowError, match="0 times"):
        flow.cell_area_um2(pairs)
    with pytest.raises(flow.FlowError, match="not above zero"):
        flow.cell_area_um2(finish(finish__design__instance__area__stdcell=0))


def test_missing_report_section_fails():
    text = report().replace("finish report_power", "finish report_design_area")
    with pytest.raises(flow.FlowError, match="no section 'finish report_power'"):
        flow.typical_power_uw(text)


def test_doubled_report_section_fails():
    text = report() + f"{RULE}finish report_power\n{DASHES}{POWER}"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.typical_power_uw(text)


def test_power_without_or_with_two_typical_tables_fails():
    with pytest.raises(flow.FlowError, match="corner typ 0 times"):
        flow.typical_power_uw(report(power_table=POWER.replace("Corner: typ", "Corner: tt")))
    with pytest.raises(flow.FlowError, match="corner typ 2 times"):
        flow.typical_power_uw(report(power_table=POWER + power("typ", "1e-6", "1e-6", "0", "2e-6")))


def test_garbled_power_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.typical_power_uw(report(power_table=POWER.replace("1.25e-05", "1.25e-0x")))
    with pytest.raises(flow.FlowError, match="sum of its parts"):
        flow.typical_power_uw(report(power_table=POWER.replace("1.25e-05", "2.50e-05")))


def test_path_without_slack_fails():
    text = report().replace("96.80   slack (MET)", "96.80   slack")
    with pytest.raises(flow.FlowError, match="0 slacks"):
        flow.worst_slack(finish(), text, "setup")


def test_garbled_klayout_report_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.drc_items(DRC[:-40])
    with pytest.raises(flow.FlowError, match="no list of items"):
        flow.drc_items("<report-database><top-cell>x</top-cell></report-database>")


def test_figures_of_a_run(tmp_path):
    for folder, name, text in (
            ("logs", "6_report.json", json.dumps(dict(finish()))),
            ("logs", "5_2_route.json", ROUTE),
            ("reports", "6_finish.rpt", report()),
            ("reports", "6_drc.lyrdb", CLEAN_DRC),
            ("results", "6_final.sdc", "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")):
        (tmp_path / folder / flow.DESIGN).mkdir(parents=True, exist_ok=True)
        (tmp_path / folder / flow.DESIGN / name).write_text(text)
    assert flow.figures(tmp_path) == pytest.approx(
        {"setup_slack_ns": 96.797, "hold_slack_ns": 0.131318, "violations": 1, "power_uw": 12.5,
         "area_um2": 1564.01})


def test_missing_file_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="6_report.json"):
        flow.figures(tmp_path)

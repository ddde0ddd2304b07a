import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

DRC = """\
violation type: Short
\tsrcs: net:phase\\[0\\] net:net21
\tbbox = (32.8200, 33.4200) - (32.9600, 33.5600) on Layer met1
violation type: Short
\tsrcs: net:_059_ net:_064_
\tbbox = (16.7200, 28.6600) - (16.8600, 28.8000) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_064_ net:code\\[2\\]
\tbbox = (29.1400, 33.4200) - (29.2800, 33.5600) on Layer met2
"""

TIMING = """\
[INFO RCX-0443] 142 nets finished
Found 1 unannotated drivers.
 clkload0/X
unannotated clkload0/X floating
Found 0 partially unannotated drivers.
worst slack max 5.5110
worst slack min -0.0420
die 54.31 54.31
"""


# Routing violations

def test_violations_counted_from_the_report():
    assert flow.count_violations(DRC) == 3
    assert flow.violations(DRC, '{"detailedroute__route__drc_errors": 3}') == 3


def test_clean_route_has_an_empty_report():
    assert flow.violations("", '{"detailedroute__route__drc_errors": 0}') == 0


def test_report_and_router_must_agree():
    with pytest.raises(flow.FlowError, match="lists 3 violations but the router counted 0"):
        flow.violations(DRC, '{"detailedroute__route__drc_errors": 0}')


@pytest.mark.parametrize("metrics", ["", "{}", '{"detailedroute__route__drc_errors": "none"}'])
def test_missing_router_count_fails(metrics):
    with pytest.raises(flow.FlowError, match="route metrics"):
        flow.router_count(metrics)


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="line 4 of the DRC report"):
        flow.count_violations(DRC.replace("violation type: Short\n\tsrcs: net:_059_", "Short\n\tsrcs: net:_059_"))


# Slack

def test_slack_read_with_its_sign():
    setup, hold = flow.worst_slacks(TIMING)
    assert setup == pytest.approx(5.511, abs=1e-6)
    assert hold == pytest.approx(-0.042, abs=1e-6)


def test_worst_corner_in_either_order():
    assert flow.worst({"slow": 0.3954, "fast": 0.1285}) == ("fast", 0.1285)
    assert flow.worst({"fast": 0.1285, "slow": 0.3954}) == ("fast", 0.1285)
    assert flow.worst({"slow": -0.2, "fast": 0.1}) == ("slow", -0.2)
    assert flow.worst({"fast": 0.1, "slow": -0.2}) == ("slow", -0.2)


def test_worst_of_no_corner_fails():
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.worst({})


@pytest.mark.parametrize("text, message", [
    ("worst slack max 5.5110\n", "no worst slack min"),
    ("", "no worst slack max"),
    ("worst slack max five\nworst slack min 0.1\n", "not a number"),
    ("worst slack max INF\nworst slack min INF\n", "no path is constrained"),
    ("worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n", "printed twice"),
])
def test_missing_or_garbled_slack_fails(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.worst_slacks(text)


# Parasitics and constraints

def test_floating_dummy_load_is_excused():
    flow.check_annotation(TIMING)


def test_connected_driver_without_parasitics_fails():
    with pytest.raises(flow.FlowError, match="connected drivers"):
        flow.check_annotation(TIMING.replace("floating", "connected"))


def test_missing_annotation_report_fails():
    with pytest.raises(flow.FlowError, match="no parasitic annotation report"):
        flow.check_annotation("worst slack max 5.5110\nworst slack min 0.1\n")


def test_derate_as_read():
    flow.check_derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")


@pytest.mark.parametrize("text", ["", "set_timing_derate -early 0.9500\n",
                                  "set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n",
                                  "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0300\n"])
def test_missing_or_weak_derate_fails(text):
    with pytest.raises(flow.FlowError, match="derate"):
        flow.check_derate(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="DRC report is missing"):
        flow.read(tmp_path / "5_route_drc.rpt", "the DRC report")


def test_die_size():
    assert flow.die(TIMING) == (54.31, 54.31)
    with pytest.raises(flow.FlowError, match="die size"):
        flow.die("worst slack max 1.0\n")


def test_cell_count():
    assert flow.cell_count('{"finish__design__instance__count__stdcell": 161}') == 161
    with pytest.raises(flow.FlowError, match="no finish__design__instance__count__stdcell"):
        flow.cell_count("{")


# Endpoints of pd

PD_FLAG_ONLY = """\
pd_endpoint _277_/SET_B sky130_fd_sc_hd__dfbbp_1 SET_B
pd_endpoints_end
"""

PD_INTO_STATE = """\
pd_endpoint _277_/SET_B sky130_fd_sc_hd__dfbbp_1 SET_B
pd_endpoint phase[0]$_DFFE_PN0P_/D sky130_fd_sc_hd__dfrtp_1 D
pd_endpoint code[5]$_DFFE_PN1P_/D sky130_fd_sc_hd__dfstp_2 D
pd_endpoint done port -
pd_endpoints_end
"""


def test_pd_on_its_flag_alone_reaches_nothing_else():
    assert flow.pd_endpoints(PD_FLAG_ONLY) == 0


def test_pd_into_the_state_counts_every_other_endpoint():
    assert flow.pd_endpoints(PD_INTO_STATE) == 3
    reordered = "".join(reversed(PD_INTO_STATE.splitlines(keepends=True)[:-1])) + "pd_endpoints_end\n"
    assert flow.pd_endpoints(reordered) == 3


def test_second_set_reset_flop_counts():
    text = PD_FLAG_ONLY.replace("pd_endpoints_end", "pd_endpoint _301_/RESET_B sky130_fd_sc_hd__dfbbp_1 RESET_B\npd_endpoints_end")
    assert flow.pd_endpoints(text) == 1


def test_pd_without_its_flag_fails():
    with pytest.raises(flow.FlowError, match="flag is missing"):
        flow.pd_endpoints("pd_endpoint phase[0]$_DFFE_PN0P_/D sky130_fd_sc_hd__dfrtp_1 D\npd_endpoints_end\n")


@pytest.mark.parametrize("text", ["", PD_FLAG_ONLY.replace("pd_endpoints_end\n", ""),
                                  PD_FLAG_ONLY.replace(" SET_B\n", "\n", 1)])
def test_missing_or_garbled_pd_list_fails(text):
    with pytest.raises(flow.FlowError, match="pd's endpoints"):
        flow.pd_endpoints(text)

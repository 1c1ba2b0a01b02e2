import pytest

from benches.chirp_flow import FlowError, route_violations, worst_slack


def path(slack, state="MET", endpoint="count[1]$_DFFE_PN0P_"):
    return f"""Startpoint: start (input port clocked by clk)
Endpoint: {endpoint} (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.4041    0.4041   clock network delay (propagated)
   3.0000    3.4041 ^ input external delay
   0.2396    3.6555 ^ input10/X (sg13g2_buf_1)
   0.0039    3.6594 ^ {endpoint}/D (sg13g2_dfrbpq_1)
             3.6594   data arrival time

  10.0000   10.0000   clock clk (rise edge)
   0.3648   10.3648   clock network delay (propagated)
  -0.2000   10.1648   clock uncertainty
            10.1648 ^ {endpoint}/CLK (sg13g2_dfrbpq_1)
  -0.1500   10.0148   library setup time
             10.0148   data required time
-------------------------------------------------------------
             10.0148   data required time
             -3.6594   data arrival time
-------------------------------------------------------------
             {slack}   slack ({state})


"""


def marker(kind="Metal Spacing", net="_212_"):
    return (f"violation type: {kind}\n"
            f"\tsrcs: net:{net}\n"
            "\tbbox = (92.5400, 93.3850) - (92.7400, 93.5600) on Layer Metal2\n")


def write(tmp_path, text, name="report.rpt"):
    report = tmp_path / name
    report.write_text(text)
    return report


# Slack

def test_slack_of_one_path(tmp_path):
    assert worst_slack(write(tmp_path, path("6.3554"))) == pytest.approx(6.3554)


@pytest.mark.parametrize("first, second", [("0.1077", "5.2078"), ("5.2078", "0.1077")])
def test_worst_of_two_paths_in_either_order(tmp_path, first, second):
    report = write(tmp_path, path(first, endpoint="index[0]") + path(second, endpoint="code[3]"))
    assert worst_slack(report) == pytest.approx(0.1077)


@pytest.mark.parametrize("first, second", [("-0.0420", "0.3287"), ("0.3287", "-0.0420")])
def test_violated_path_is_the_worst(tmp_path, first, second):
    states = ["VIOLATED" if value.startswith("-") else "MET" for value in (first, second)]
    report = write(tmp_path, path(first, states[0]) + path(second, states[1]))
    assert worst_slack(report) == pytest.approx(-0.042)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        worst_slack(tmp_path / "setup.rpt")


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    path("6.3554").replace("slack (MET)", "slack"),
    path("6.35.54"),
    path("INF"),
    path("nan"),
])
def test_report_without_a_readable_slack_fails(tmp_path, text):
    with pytest.raises(FlowError):
        worst_slack(write(tmp_path, text))


def test_binary_report_fails(tmp_path):
    report = tmp_path / "setup.rpt"
    report.write_bytes(b"\xff\xfe\x00slack")
    with pytest.raises(FlowError):
        worst_slack(report)


# Routing

def test_empty_drc_report_is_clean(tmp_path):
    assert route_violations(write(tmp_path, "")) == 0


def test_markers_are_counted(tmp_path):
    report = write(tmp_path, marker() + marker("Short", "VSS net:net139") + marker("Cut Spacing"))
    assert route_violations(report) == 3


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowError):
        route_violations(tmp_path / "drc.rpt")


@pytest.mark.parametrize("text", [
    "[ERROR DRT-0613] -output_file is required\n",
    marker().replace("\tbbox", "\tbox"),
    marker() + "violation type: Short\n\tsrcs: net:_042_\n",
])
def test_garbled_drc_report_fails(tmp_path, text):
    with pytest.raises(FlowError):
        route_violations(write(tmp_path, text))

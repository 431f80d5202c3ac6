import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


# worst slack, printed in ps
def test_slacks_known_answer():
    setup, hold = flow.worst_slacks("tns max -66018.71\nworst slack max -455.94\nworst slack min 50.39\n")
    assert setup == pytest.approx(-0.45594, abs=1e-9)
    assert hold == pytest.approx(0.05039, abs=1e-9)


def test_slacks_in_either_order():
    first = flow.worst_slacks("worst slack min 17.54\nworst slack max 87.86\n")
    second = flow.worst_slacks("worst slack max 87.86\nworst slack min 17.54\n")
    assert first == second == (pytest.approx(0.08786), pytest.approx(0.01754))


@pytest.mark.parametrize("report", [
    "worst slack max 87.86\n",
    "worst slack min 17.54\n",
    "",
    "worst slack max INF\nworst slack min 17.54\n",
    "worst slack max 87.86\nworst slack min -\n",
    "worst slack max 1\nworst slack max 2\nworst slack min 3\n",
])
def test_slacks_missing_or_garbled(report):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(report)


# route DRC report
def test_route_violations_known_answer():
    assert flow.route_violations((CASES / "route_drc.rpt").read_text()) == 2


def test_route_violations_empty_report():
    assert flow.route_violations("") == 0


@pytest.mark.parametrize("report", [
    "\tsrcs: net:a net:b\n",
    "violation type: Short\n\tsrcs: net:a net:b\nrouting finished\n",
    "Short at M2\n",
])
def test_route_violations_garbled(report):
    with pytest.raises(flow.FlowError):
        flow.route_violations(report)


# antennas and opens
def test_antennas_known_answer():
    log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow.antenna_violations(log) == 3


@pytest.mark.parametrize("log", ["", "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0002] Found 0 net violations.\n",
                                 "[INFO ANT-0001] Found 5 pin violations.\n"])
def test_antennas_missing(log):
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(log)


def test_unrouted_known_answer():
    assert flow.unrouted_nets("read\nunrouted nets 1\n") == 1
    assert flow.unrouted_nets("unrouted nets 0\n") == 0
    with pytest.raises(flow.FlowError):
        flow.unrouted_nets("unrouted nets\n")


# area
def test_area_known_answer():
    assert flow.design_area("Design area 1031 um^2 47% utilization.\n") == (1031.0, 47.0)


@pytest.mark.parametrize("report", ["", "Design area 1031 um^2\n",
                                    "Design area 1 um^2 4% utilization.\nDesign area 2 um^2 5% utilization.\n"])
def test_area_missing(report):
    with pytest.raises(flow.FlowError):
        flow.design_area(report)


# check_setup
def test_setup_warnings():
    report = ("Warning: There are 2 unclocked register/latch pins.\n  u_demux.shift_q[0]/CLK\n"
              "worst slack max 1\n")
    assert len(flow.setup_warnings(report)) == 1
    assert flow.setup_warnings("worst slack max 1\nworst slack min 2\n") == []


def test_missing_delays_warned():
    assert len(flow.setup_warnings("Warning: There is 1 input port missing set_input_delay.\n")) == 1


def test_parasitics_dropped():
    report = ("[WARNING STA-1650] 6_final.spef line 99730, net clkbuf_0_ph_i\\[2\\] not found.\n"
              "[WARNING STA-1648] 6_final.spef line 128973, instance clkbuf_1_1__f_ph_i\\[3\\]:Y not found.\n"
              "[WARNING STA-1212] a.lib line 13156, timing group from output port.\n")
    assert flow.parasitics_dropped(report) == 2
    assert flow.parasitics_dropped("worst slack max 1\n") == 0


# a flow that can't run fails
def fake_flow(folder, makefile):
    (folder / "Makefile").write_text(makefile)
    return {"FLOW_HOME": str(folder)}


def test_failing_make_raises(tmp_path, monkeypatch):
    for key, value in fake_flow(tmp_path, "finish:\n\t@echo routing failed; exit 2\n").items():
        monkeypatch.setenv(key, value)
    with pytest.raises(flow.FlowError, match="exited 2"):
        flow.make(tmp_path, "finish", 1, tmp_path / "flow.log")


def test_undefined_variable_raises(tmp_path, monkeypatch):
    for key, value in fake_flow(tmp_path, "print-%:\n\t@echo '$*: '\n").items():
        monkeypatch.setenv(key, value)
    with pytest.raises(flow.FlowError, match="does not define"):
        flow.variable(tmp_path, "SLOW_LIB_FILES")


def test_variable_known_answer(tmp_path, monkeypatch):
    for key, value in fake_flow(tmp_path, "print-%:\n\t@echo '$*: a.lib b.lib'\n").items():
        monkeypatch.setenv(key, value)
    assert flow.variable(tmp_path, "SLOW_LIB_FILES") == ["a.lib", "b.lib"]


def test_missing_flow(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.main(["--dir", str(tmp_path)])

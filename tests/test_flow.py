import subprocess
import sys
from pathlib import Path

import pytest

from measure.flow import FlowError, antenna_nets, corner_slack, database_nets, drc_errors, open_nets, reset_paths, spef_nets, split_nets

CASES = Path(__file__).parent / "cases"

# Three nets in the form of the flow's SPEF: two joined, one split in two (trial[2]).
SPEF_NETS = """*SPEF "ieee 1481-1999"
*DESIGN "irotrip_ctrl"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 _003_
*2 trial\\[2\\]
*3 net9

*PORTS
good I

*D_NET *1 0.0007
*CONN
*I *12:D I *D sky130_fd_sc_hd__dfrtp_1
*I *13:A2 I *D sky130_fd_sc_hd__a31o_2
*I *14:X O *D sky130_fd_sc_hd__and2_1
*CAP
1 *12:D 0.0002
2 *1:5 0.0003
*RES
1 *14:X *1:5 21.9
2 *1:5 *12:D 16.6
3 *1:5 *13:A2 15.1
*END

*D_NET *2 0.0005
*CONN
*I *15:D I *D sky130_fd_sc_hd__dfrtp_1
*I *16:A I *D sky130_fd_sc_hd__inv_1
*I *17:Y O *D sky130_fd_sc_hd__nand2_1
*CAP
1 *15:D 0.0002
*RES
1 *17:Y *2:3 20.0
2 *2:3 *15:D 10.0
3 *2:7 *16:A 12.0
*END

*D_NET *3 0.0004
*CONN
*P good I
*I *18:A I *D sky130_fd_sc_hd__buf_1
*CAP
1 good 0.0002
*RES
1 good *18:A 25.1
*END
"""


def test_drc_report_counts_each_violation():
    assert drc_errors((CASES / "flow_drc.rpt").read_text()) == 2
    assert drc_errors("") == 0
    with pytest.raises(FlowError):
        drc_errors("detailed routing did not finish\n")


def test_antenna_count_comes_from_the_net_line():
    text = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert antenna_nets(text) == 3
    with pytest.raises(FlowError):
        antenna_nets("[INFO ANT-0001] Found 5 pin violations.\n")


def test_split_net_and_unrouted_net_are_open():
    extracted = spef_nets(SPEF_NETS)
    assert sorted(extracted) == ["_003_", "net9", "trial[2]"]
    assert split_nets(extracted) == ["trial[2]"]
    database = database_nets("flow: net _003_ 3 1\nflow: net trial\\[2\\] 3 1\nflow: net net9 2 1\n"
                             "flow: net bit_index[1] 2 0\nflow: net _099_ 1 0\n")
    assert open_nets(database, extracted) == ["bit_index[1]", "trial[2]"]


def test_garbled_spef_or_net_list_fails():
    with pytest.raises(FlowError):
        spef_nets("*SPEF \"ieee 1481-1999\"\n")
    with pytest.raises(FlowError):
        spef_nets("*D_NET *1 0.1\n*CONN\n*I *1:A I\n*RES\n1 *1:A\n*END\n")
    with pytest.raises(FlowError):
        database_nets("flow: net _003_ three 1\n")
    with pytest.raises(FlowError):
        database_nets("no nets here\n")


def test_reset_paths_need_a_finished_check():
    assert reset_paths("flow: asynchronous pins 28\nflow: reset paths 2\n") == 2
    with pytest.raises(FlowError):
        reset_paths("flow: asynchronous pins 28\n")
    with pytest.raises(FlowError):
        reset_paths("flow: asynchronous pins 0\nflow: reset paths 0\n")


def test_corner_slack_takes_the_worse_check_in_either_order():
    assert corner_slack("worst slack max 97.2015\nworst slack min 0.1644\n") == pytest.approx(0.1644)
    assert corner_slack("worst slack max -0.25\nworst slack min 0.40\n") == pytest.approx(-0.25)
    assert corner_slack("worst slack min 0.40\nworst slack max 0.30\n") == pytest.approx(0.30)


@pytest.mark.parametrize("text", ["worst slack max 97.2\n", "worst slack max INF\nworst slack min INF\n",
                                  "worst slack max 1.0\nworst slack min abc\n", ""])
def test_corner_slack_fails_without_two_finite_figures(text):
    with pytest.raises(FlowError):
        corner_slack(text)


def test_missing_flow_result_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.flow", "--work", str(tmp_path)],
                            cwd=Path(__file__).parent.parent, capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "violations =" not in result.stdout

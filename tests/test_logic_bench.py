"""Tests of the parsing in benches/logic.py, scripts/logic_power.py and scripts/cosim_shim.py."""
import pytest
from conftest import load_script


logic = load_script("benches/logic.py", "khomet_logic_bench")
power = load_script("scripts/logic_power.py", "khomet_logic_power")
shim = load_script("scripts/cosim_shim.py", "khomet_cosim_shim")


# logic bench result lines

def test_result_line_known_answer():
    text = "noise\nTB_INFO lines=6\nTB_RESULT failures=3 checks=55424\n- done\n"
    assert logic.parse_result(text, "TB_RESULT", ["failures", "checks"]) == {
        "failures": 3, "checks": 55424}


def test_result_line_missing_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_result("TB_INFO lines=6\n", "TB_RESULT", ["failures"])


def test_result_line_twice_fails():
    text = "TB_RESULT failures=0 checks=1\nTB_RESULT failures=0 checks=1\n"
    with pytest.raises(logic.BenchError):
        logic.parse_result(text, "TB_RESULT", ["failures"])


@pytest.mark.parametrize("line", [
    "TB_RESULT failures= checks=10",
    "TB_RESULT failures=-1 checks=10",
    "TB_RESULT failures=1.5 checks=10",
    "TB_RESULT failures=x checks=10",
    "TB_RESULT failures 0 checks=10",
])
def test_result_line_garbled_fails(line):
    with pytest.raises(logic.BenchError):
        logic.parse_result(line, "TB_RESULT", ["failures", "checks"])


def test_result_line_lacking_key_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_result("RESET_RESULT samples=10", "RESET_RESULT", ["unknowns"])


def test_result_tag_must_be_whole_word():
    with pytest.raises(logic.BenchError):
        logic.parse_result("XTB_RESULT failures=0 checks=1", "TB_RESULT", ["failures"])


def test_bench_and_reset_results_known_answer():
    assert logic.bench_failures("TB_RESULT failures=3 checks=55424\n") == 3
    assert logic.reset_unknowns("RESET_RESULT unknowns=2 samples=40\n") == 2


@pytest.mark.parametrize("reader, line", [(logic.bench_failures, "TB_RESULT failures=0 checks=0"),
                                          (logic.reset_unknowns, "RESET_RESULT unknowns=0 samples=0")])
def test_a_run_that_checked_nothing_fails(reader, line):
    with pytest.raises(logic.BenchError):
        reader(line)


# logic power report and VCD window

REPORT = """Annotated 1200 pin activities.
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           2.4776e-05 1.5334e-06 4.6303e-08 2.6356e-05  84.5%
Combinational        1.6896e-06 1.6252e-06 2.4577e-08 3.3394e-06  10.7%
----------------------------------------------------------------
Total                2.7221e-05 3.8863e-06 7.1890e-08 3.1180e-05 100.0%
                          87.3%      12.5%       0.2%
"""


def test_power_report_known_answer():
    total, annotated = power.parse_total_power(REPORT)
    assert total == pytest.approx(3.1180e-05)
    assert annotated == 1200


def test_power_report_without_total_fails():
    text = "\n".join(l for l in REPORT.splitlines() if not l.startswith("Total"))
    with pytest.raises(power.PowerError):
        power.parse_total_power(text)


def test_power_report_garbled_total_fails():
    with pytest.raises(power.PowerError):
        power.parse_total_power(REPORT.replace("3.1180e-05", "n/a"))


def test_power_report_without_annotation_fails():
    with pytest.raises(power.PowerError):
        power.parse_total_power(REPORT.replace("Annotated 1200 pin activities.", ""))


VCD = """$timescale
  1ns
$end
$scope module tb $end
$var wire 1 ! clk $end
$var wire 4 " bus [3:0] $end
$upscope $end
$enddefinitions $end
$comment a note $end
#0
$dumpvars
0!
b0000 "
$end
#5
1!
#10
0!
b0011 "
#15
1!
#20
0!
#25
1!
b0111 "
"""


def test_vcd_window_known_answer():
    cut = power.window_vcd(VCD, 8e-9, 10e-9)
    body = cut.split("$enddefinitions $end\n", 1)[1]
    assert body == "#0\n$dumpvars\n1!\nb0000 \"\n$end\n#2\n0!\nb0011 \"\n#7\n1!\n#10\n"


def test_vcd_window_past_end_fails():
    with pytest.raises(power.PowerError):
        power.window_vcd(VCD, 20e-9, 10e-9)


def test_vcd_window_garbled_fails():
    with pytest.raises(power.PowerError):
        power.window_vcd(VCD.replace("#15", "#1x5"), 8e-9, 10e-9)
    with pytest.raises(power.PowerError):
        power.window_vcd(VCD.replace("$timescale\n  1ns", "$timescale\n  1 parsec"), 8e-9, 1e-9)
    with pytest.raises(power.PowerError):
        power.window_vcd(VCD.replace("$enddefinitions $end", ""), 8e-9, 10e-9)


# cosim shim copy

def test_shim_widen_rejects_unknown_text():
    with pytest.raises(ValueError):
        shim.widen("int main() { return 1 << 3; }\n")

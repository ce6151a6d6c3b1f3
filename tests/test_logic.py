import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

BENCH_GOOD = """band_0: phase 0.263, code 0 at 2.4430 GHz, counts 112 117 120 121, band 0
restart: phase 0.617, code 0 at 2.6280 GHz, counts 121 126 123 122, band 7
vco_cal_tb finished with 0 failures
benches/vco_cal_tb.sv:476: $finish called at 232437500000 (1fs)
"""

BENCH_FAILING = """FAIL exact_8 at 9262.500 ns: code 8 read 122, expected 123
band_1: phase 0.263, code 0 at 2.4690 GHz, counts 113 118 121 122, band 0
FAIL band_1 at 9262.500 ns: band 0, expected 1
vco_cal_tb finished with 2 failures
"""

RESET_GOOD = """trial 0: DIV toggling, band 15, count 133, done after 87 cycles
vco_cal_reset_tb finished with 0 unknown outputs and 0 failures
"""

RESET_UNKNOWN = """X count = xxxxxxxx at 87.500 ns
X count = xxxxxxxx at 100.000 ns
FAIL trial 3: no done 100 cycles after cal_en
vco_cal_reset_tb finished with 2 unknown outputs and 1 failures
"""


# Log parsing

def test_bench_clean_log():
    assert logic.bench_failures(BENCH_GOOD) == 0


def test_bench_failures_counted():
    assert logic.bench_failures(BENCH_FAILING) == 2


def test_reset_clean_log():
    assert logic.reset_results(RESET_GOOD) == (0, 0)


def test_reset_unknowns_and_failures():
    assert logic.reset_results(RESET_UNKNOWN) == (2, 1)


@pytest.mark.parametrize("log", [
    "",
    BENCH_GOOD.split("vco_cal_tb finished")[0],
    BENCH_GOOD.replace("with 0 failures", "with no failures"),
    BENCH_GOOD.replace("with 0 failures", "with -1 failures"),
    BENCH_GOOD.replace("with 0 failures", "with 0 failures so far"),
    BENCH_GOOD + "vco_cal_tb finished with 0 failures\n",
    BENCH_FAILING.replace("with 2 failures", "with 0 failures"),
    BENCH_FAILING.replace("with 2 failures", "with 3 failures"),
    RESET_GOOD,
])
def test_bench_log_refused(log):
    with pytest.raises(logic.LogicError):
        logic.bench_failures(log)


@pytest.mark.parametrize("log", [
    RESET_GOOD.splitlines()[0],
    RESET_GOOD.replace("0 unknown outputs", "some unknown outputs"),
    RESET_UNKNOWN.replace("and 1 failures", "and 0 failures"),
    RESET_GOOD.replace("and 0 failures", ""),
    BENCH_GOOD,
])
def test_reset_log_refused(log):
    with pytest.raises(logic.LogicError):
        logic.reset_results(log)


# Both benches on the design

def test_logic_bench_passes(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "x_outputs = 0"], result.stdout


def test_compile_error_raises(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.simulate(tmp_path, "broken_tb", broken)


def test_fatal_bench_raises(tmp_path):
    bench = tmp_path / "fatal_tb.sv"
    bench.write_text("module fatal_tb; initial $fatal(1, \"stopped\"); endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.simulate(tmp_path, "fatal_tb", bench)


def test_bench_without_summary_prints_no_figure(tmp_path, monkeypatch, capsys):
    bench = tmp_path / "vco_cal_tb.sv"
    bench.write_text("module vco_cal_tb; initial $display(\"vco_cal_tb finished\"); endmodule\n")
    monkeypatch.setattr(logic, "BENCH", bench)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1
    assert capsys.readouterr().out == ""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"

SOURCES = [RTL / "vco_cal.sv"]
COSIM_SOURCES = SOURCES + [RTL / "vco_cal_cosim.sv"]


def iverilog(output, sources, top):
    output.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(output)]
    result = subprocess.run(command + [str(path) for path in sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, f"iverilog failed:\n{result.stdout}{result.stderr}"
    assert not result.stderr.strip(), f"iverilog warnings:\n{result.stderr}"
    assert output.is_file(), f"iverilog wrote no {output}"


# d_cosim smoke deck

def test_cosim_smoke(tmp_path):
    image = tmp_path / "vco_cal_cosim.vvp"
    iverilog(image, COSIM_SOURCES, "vco_cal_cosim")
    shutil.copy(CASES / "cosim_smoke.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "cosim_smoke.sp"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice failed:\n{log}"

    # d_cosim only warns when the design fails to load or its pins differ
    for sign in ("Error", "error:", "mismatched", "Unable to open", "failed"):
        assert sign not in log, f"ngspice reported '{sign}':\n{log}"

    found = re.search(r"^cosim band (\S+) count (\S+) fault (\S+) done_at (\S+) busy_fall_at (\S+)"
                      r" window_from (\S+) window_to (\S+)$", log, re.MULTILINE)
    assert found, f"no result line in the ngspice output:\n{log}"
    band, count, fault, done_at, busy_fall_at, window_from, window_to = (
        float(value) for value in found.groups())
    print(found.group(0))

    # Code 8 is 2.442 GHz. The last window tried code 9 at 2.416 GHz, ideally
    # 120.8 counts. cal_en crosses at 212.5 ns, so the start edge is the clk
    # edge at 275 ns and done follows 84 cycles later at 2375 ns. The first
    # window opens 9 cycles after the start edge and lasts 16.
    assert band == 8, f"band {band}, expected 8"
    assert count in (120, 121), f"last count {count}, expected 120 or 121"
    assert fault == 0, f"fault {fault} after a good calibration"
    assert 2.370e-6 < done_at < 2.380e-6, f"done at {done_at} s, expected 2.375 us"
    assert abs(busy_fall_at - done_at) < 1e-10, "busy did not fall with done"
    assert abs(window_from - 500e-9) < 1e-9, f"window opened at {window_from} s, expected 500 ns"
    assert abs(window_to - window_from - 400e-9) < 1e-10, \
        f"window lasted {window_to - window_from} s, expected 400 ns"

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "cal_fsm.sv"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run(command, **kwargs):
    return subprocess.run(command, capture_output=True, text=True, timeout=600, **kwargs)


def test_calibration_bench(tmp_path):
    image = tmp_path / "tb_cal_fsm.vvp"
    build = run([tool("iverilog"), "-g2012", "-Wall", "-s", "tb_cal_fsm", "-o", str(image),
                 str(RTL), str(ROOT / "tests" / "fsm" / "tb_cal_fsm.sv")])
    assert build.returncode == 0, build.stdout + build.stderr
    assert "warning" not in build.stderr.lower(), build.stderr

    result = run([tool("vvp"), "-n", str(image)], cwd=tmp_path)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert summary, result.stdout + result.stderr
    assert int(summary.group(2)) == 0, result.stdout
    assert int(summary.group(1)) > 200, result.stdout
    assert result.returncode == 0, result.stdout + result.stderr


def test_reset_bench():
    tool("iverilog")
    tool("vvp")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run(["sh", str(ROOT / "benches" / "fsm_reset.sh")], env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["unknown_outputs = 0"], result.stdout


def test_cosim_image():
    tool("iverilog")
    result = run(["sh", str(ROOT / "scripts" / "build_rtl.sh")])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr

    # d_cosim takes the first root scope as the model and reads its ports in order
    image = (ROOT / "build" / "rtl" / "cal_fsm_cosim.vvp").read_text()
    modules = re.findall(r'\.scope module, "(\w+)" "\w+" \d+ \d+;', image)
    assert modules[0] == "cal_fsm_cosim", modules
    ports = re.findall(r'\.port_info (\d+) /(\w+) (\d+) "(\w+)"', image)
    assert ports[:2] == [("0", "INPUT", "4", "inputs"), ("1", "OUTPUT", "9", "outputs")], ports
    assert ".timescale -9 -9;" in image


def test_synthesis_reads_cleanly():
    result = run([tool("yosys"), "-q", "-p",
                  f"read_slang {RTL}; synth -top cal_fsm; check -assert; select -assert-none t:$dlatch t:$_DLATCH*"])
    assert result.returncode == 0, result.stdout + result.stderr

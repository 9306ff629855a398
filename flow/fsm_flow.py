import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(text):
    sys.exit(f"fsm_flow: {text}")


def run(command, log, **kwargs):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **kwargs)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-40:]
        fail(f"{command[0]} exited with {result.returncode}, see {log}\n" + "\n".join(tail))
    return Path(log).read_text()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = base / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # yosys-abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", "NUM_CORES=1"], work / "flow.log", cwd=work, env=environment)

    results = work / "results" / "ihp-sg13g2" / "cal_fsm" / "base"
    for name in ["6_final.odb", "6_final.v", "6_final.sdc", "6_final.spef", "6_final.gds"]:
        if not (results / name).is_file():
            fail(f"the flow left no {name}")

    # router's own count, with antenna violations added
    metrics_file = work / "logs" / "ihp-sg13g2" / "cal_fsm" / "base" / "5_2_route.json"
    try:
        metrics = json.loads(metrics_file.read_text())
        violations = (int(metrics["detailedroute__route__drc_errors"])
                      + int(metrics["detailedroute__antenna__violating__nets"]))
    except (OSError, ValueError, KeyError) as error:
        fail(f"no route violation count in {metrics_file}: {error}")
    figures = {"route_violations": violations}

    # each corner timed alone from the routed netlist and its extraction
    for corner, liberty in CORNER_LIBERTY.items():
        environment = dict(os.environ, RESULTS=str(results),
                           LIBERTY=f"{flow_home}/platforms/ihp-sg13g2/lib/{liberty}")
        text = run(["sta", "-no_splash", "-exit", str(FLOW / "slack.tcl")],
                   work / f"sta_{corner}.log", cwd=work, env=environment)
        if re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
            fail(f"sta reported an error at the {corner} corner, see {work / f'sta_{corner}.log'}")
        for check in ["setup", "hold"]:
            found = re.findall(rf"^{check}_slack = (-?\d+\.\d+)$", text, re.MULTILINE)
            if len(found) != 1:
                fail(f"no {check} slack at the {corner} corner, see {work / f'sta_{corner}.log'}")
            figures[f"{check}_slack_{corner}_ns"] = float(found[0])

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()

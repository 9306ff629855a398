import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LVS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
DEVICE_PREFIX = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "rppd": "R", "rhigh": "R"}


def kit_netlist(schematic):
    # the kit's reader takes kit devices as M and R elements, not as subcircuit calls
    lines = []
    for line in schematic.read_text().splitlines():
        line = line.split(";")[0].rstrip()
        fields = line.split()
        if fields and fields[0][0] in "xX":
            models = [field for field in fields[1:] if field in DEVICE_PREFIX]
            if not models:
                raise SystemExit(f"no kit device in: {line}")
            line = DEVICE_PREFIX[models[0]] + line[1:]
        lines.append(line)
    return "\n".join(lines) + "\n"


def subckt_ports(text, cell):
    joined = text.replace("\n+", " ")
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [field for field in fields[2:] if "=" not in field]
    raise SystemExit(f"no subcircuit {cell}")


def outcome(log):
    found = re.findall(r"Comparison mode: (PASS|FAIL)", log)
    if len(found) != 1:
        raise SystemExit("the kit's LVS printed no comparison outcome")
    return found[0] == "PASS"


def unequal_devices(lvsdb):
    # the kit's LVS still reports a match when sizes differ, and only warns on the device pair
    import klayout.db as db

    if not lvsdb.is_file():
        raise SystemExit(f"the kit's LVS wrote no {lvsdb.name}")
    result = db.LayoutVsSchematic()
    result.read(str(lvsdb))
    cross_reference = result.xref()
    unequal = []
    for circuits in cross_reference.each_circuit_pair():
        for pair in cross_reference.each_device_pair(circuits):
            if pair.status() != db.NetlistCrossReference.Match:
                names = [device.expanded_name() if device else "none" for device in (pair.first(), pair.second())]
                unequal.append(" against ".join(names))
    return unequal


def main(cell):
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "kit_lvs"))
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    schematic = ROOT / "spice" / f"{cell}.spice"
    for path in (gds, schematic, KIT_LVS):
        if not path.is_file():
            raise SystemExit(f"missing {path}")
    netlist = run_dir / f"{cell}.cdl"
    netlist.write_text(kit_netlist(schematic))

    # the simulated netlist must be this cell's, with the schematic's ports
    simulated = os.environ.get("SIGNOFF_NETLIST")
    if simulated:
        ports = subckt_ports(Path(simulated).read_text(), cell)
        if ports != subckt_ports(schematic.read_text(), cell):
            raise SystemExit(f"the simulated {cell} has ports {ports}, unlike its schematic")

    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    result = subprocess.run([python, str(KIT_LVS), f"--layout={gds}", f"--netlist={netlist}",
                             f"--topcell={cell}", f"--run_dir={run_dir}", "--run_mode=deep"],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / "kit_lvs.log").write_text(log)
    match = outcome(log)
    unequal = unequal_devices(run_dir / f"{cell}.lvsdb")
    for pair in unequal:
        print(f"unequal in size: {pair}", file=sys.stderr)
    print(f"kit_lvs_match = {1 if match and not unequal else 0}")
    print(f"kit_lvs_unequal_devices = {len(unequal)}")


if __name__ == "__main__":
    main(sys.argv[1])

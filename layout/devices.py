import json
import os
import sys

kit_python = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit_python, kit_python + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def main(request_path, gds_path):
    with open(request_path) as handle:
        request = json.load(handle)

    library = db.Layout()
    library.technology_name = "sg13g2"

    # one pcell at a time, each copied out under its own name
    for name, (pcell, parameters) in request.items():
        scratch = db.Layout()
        scratch.technology_name = "sg13g2"
        variant = scratch.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            raise SystemExit(f"no pcell {pcell} in SG13_dev")
        target = library.create_cell(name)
        target.copy_tree(variant)

    library.write(gds_path)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

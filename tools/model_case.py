#!/usr/bin/env python3
# ==============================================================================
# model_case.py -- logic bench corner case from a model run
# ==============================================================================
"""Write the trim-search bench's corner file from the model bench's record.

    build/venv/bin/python tools/model_case.py MODEL_RUN_FOLDER CORNER OUTPUT.json
"""

import json
import sys
from pathlib import Path


def case(record, corner):
    dv = record.get("dv_v")
    if not isinstance(dv, list) or len(dv) != 4 or not all(isinstance(v, (int, float)) for v in dv):
        raise ValueError("model record has no four-code dv_v")
    return {
        "corner": corner,
        "dv_v": [round(float(v), 6) for v in dv],
        "note": (f"Written by tools/model_case.py from the model bench's record at {corner}: "
                 "the smallest modelled differential at sense-enable per code, in volts."),
    }


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    folder, corner, output = Path(argv[0]), argv[1], Path(argv[2])
    path = folder / "model.json"
    if not path.is_file():
        sys.exit(f"{path}: not found")
    record = json.loads(path.read_text())
    output.write_text(json.dumps(case(record, corner), indent=2) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])

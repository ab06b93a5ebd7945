#!/usr/bin/env python3
# ==============================================================================
# bench.py -- model against transistors, and read-failure probability
# ==============================================================================

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import failure  # noqa: E402
from model.bitline import ModelError, predicted_differential  # noqa: E402
from model.extract import environment, extract  # noqa: E402

CODES = 4


# ------------------------------------------------------------------------------
# Model against the short read
# ------------------------------------------------------------------------------
def compare(corner, code=1):
    rows = []
    for event in corner.read.events:
        predicted, t_dbl = predicted_differential(
            corner.vdd, corner.trip, corner.cell, corner.replica[code], corner.bitline,
            corner.dummy, event.wordline, event.dummy, event.residual, event.start)
        error = abs(predicted - event.measured_v) / event.measured_v * 100
        rows.append({"read": event.read, "slice": event.slice,
                     "measured_mv": event.measured_v * 1e3, "model_mv": predicted * 1e3,
                     "error_pct": error, "t_dbl_model_ps": t_dbl * 1e12,
                     "t_dbl_measured_ps": event.t_dbl_measured * 1e12,
                     "residual_ps": event.residual * 1e12})
    return rows


def per_code(corner):
    """Smallest modelled dV over the read's wordlines and slices, each code."""
    smallest = []
    for code in range(CODES):
        values = [predicted_differential(corner.vdd, corner.trip, corner.cell,
                                         corner.replica[code], corner.bitline, corner.dummy,
                                         event.wordline, event.dummy, event.residual,
                                         event.start)[0]
                  for event in corner.read.events]
        smallest.append(min(values))
    return smallest


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def main():
    try:
        env = environment()
        vdd = float(env["SIGNOFF_VDD"])
        run_dir = Path(env["SIGNOFF_DIR"])
        corner = extract(run_dir, Path.cwd(), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                         vdd, os.environ.get("PDK_ROOT", "/opt/pdk"))
        rows = compare(corner)
        dv_codes = per_code(corner)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    sigma = failure.OFFSET_SIGMA_V
    pfail = [failure.pfail_array(dv, sigma) for dv in dv_codes]
    kept = failure.searched_code([dv > 0 for dv in dv_codes])
    searched = pfail[kept] if kept is not None else 1.0

    print(f"error_pct = {max(row['error_pct'] for row in rows):.2f}")
    print(f"dv_read_mv = {min(row['measured_mv'] for row in rows):.1f}")
    print(f"dv_model_mv = {min(row['model_mv'] for row in rows):.1f}")
    print(f"read_errors = {corner.read.wrong_bits}")
    print(f"v_trip_v = {corner.trip:.4f}")
    print(f"c_column_ff = {corner.bitline.column * 1e15:.2f}")
    print(f"c_sense_ff = {corner.bitline.sense * 1e15:.2f}")
    print(f"r_sense_kohm = {corner.bitline.resistance * 1e-3:.3f}")
    print(f"c_dbl_ff = {corner.dummy((corner.vdd + corner.trip) / 2) * 1e15:.2f}")
    print(f"residual_ps = {min(row['residual_ps'] for row in rows):.1f}")
    for code, dv in enumerate(dv_codes):
        print(f"dv_code{code}_mv = {dv * 1e3:.1f}")
    for code, value in enumerate(pfail):
        print(f"pfail_code{code} = {value:.3e}")
    print(f"pfail_searched = {searched:.3e}")
    print(f"offset_sigma_mv = {sigma * 1e3:.1f}")

    record = {"vdd": vdd, "trip_v": corner.trip, "reads": rows,
              "dv_v": dv_codes, "pfail": pfail, "searched_code": kept,
              "offset_sigma_v": sigma, "bitline_fit_rms_v": corner.bitline_fit_rms}
    (run_dir / "model.json").write_text(json.dumps(record, indent=1))
    for row in rows:
        print(f"read {row['read']} slice {row['slice']}: measured {row['measured_mv']:.1f} mV, "
              f"model {row['model_mv']:.1f} mV, t_dbl {row['t_dbl_model_ps']:.1f} ps model "
              f"{row['t_dbl_measured_ps']:.1f} ps measured", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

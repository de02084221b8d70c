# Loop bench figures

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import (MeasureError, env_float, loop_codes, output_common_mode, quantizer_errors,
                     read_table, unfinished_conversions, window_mean_error)


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        vdd = env_float(os.environ, "SIGNOFF_VDDD")
        vin_fs = env_float(os.environ, "SIGNOFF_VIN_FS")

        # Read the waveforms
        table = read_table(os.path.join(folder, "loop.dat"))
        print(f"loop_post: {len(table['time'])} samples read", file=sys.stderr)

        # Decode the codes
        codes = loop_codes(table, vdd)
        mean, error = window_mean_error(codes, vin_fs)
        unfinished = unfinished_conversions(table, vdd)
        wrong = quantizer_errors(table, vdd, codes)
        print(f"loop_post: {len(codes)} codes decoded", file=sys.stderr)

        # Read the integrator outputs at the end of phase 1
        common = output_common_mode(table, vdd)
    except MeasureError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1

    print("codes: " + " ".join(str(code) for code in codes[:96]), file=sys.stderr)
    print(f"mean_fs = {mean:.6f}")
    print(f"err_fs = {error:.6f}")
    print(f"unfinished = {unfinished}")
    print(f"quantizer_errors = {wrong}")
    print(f"x1_cm_mv = {common['x1'] * 1e3:.2f}")
    print(f"x2_cm_mv = {common['x2'] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

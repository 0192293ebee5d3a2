# ==============================================================================
# range.py  Free-running frequency at the two ends of the code range
# ==============================================================================

import os
import sys

from yamgate import bench


def main():
    setup = bench.Setup.from_environment()
    setup.workdir.mkdir(parents=True, exist_ok=True)
    log = lambda text: print(text, file=sys.stderr)

    # the row's own end of the range, or both outside the sign-off
    codes = [0, 255]
    if "SIGNOFF_CODE" in os.environ:
        code = float(os.environ["SIGNOFF_CODE"])
        if code not in codes:
            raise SystemExit(f"code {code:g} is not an end of the range")
        codes = [int(code)]
    for code in codes:
        print(f"freq_code{code}_hz = {bench.ring_frequency(setup, code, log):.2f}")


if __name__ == "__main__":
    main()

# ==============================================================================
# range.py  Free-running frequency at the two ends of the code range
# ==============================================================================

import sys

from yamgate import bench


def main():
    setup = bench.Setup.from_environment()
    setup.workdir.mkdir(parents=True, exist_ok=True)
    log = lambda text: print(text, file=sys.stderr)
    for code in (0, 255):
        print(f"freq_code{code}_hz = {bench.ring_frequency(setup, code, log):.2f}")


if __name__ == "__main__":
    main()

# ==============================================================================
# drift_terms.py  Frequency drift with temperature and supply at the calibrated code
# ==============================================================================
"""Free-running runs of the extracted core, the other blocks as schematics, at
the calibrated code of the corner (the linear law through a run at the reset
code): at the corner's own temperature and supply, then with the temperature
moved 10 K and the supply 30 mV toward the inside of 0 to 70 C and 1.08 to
1.32 V. Prints the code, the three frequencies, the change per 10 K and per
10 mV, and the model's drift terms (d ln f / dT, d ln f / dV). Four runs a
corner; make model-fit writes the same terms into model/fit."""

import os
import sys

from yamgate import bench, characterise, sim


def corner_temp(setup):
    """The temperature of the sign-off's corner, or of the locked corner."""
    if "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"])
    return float(sim.corners()[setup.corner]["temp"])


def main():
    setup = bench.Setup.from_environment()
    setup.workdir.mkdir(parents=True, exist_ok=True)
    log = lambda text: print(text, file=sys.stderr)
    found = characterise.drift_runs(setup, corner_temp(setup), log)

    # what each run saw: the moved runs differ from the base in one of them
    for name in ("reset", "base", "temp", "supply"):
        print(f"{name}_seen_temp_c = {found[f'{name}_seen_temp_c']:.6g}")
        print(f"{name}_seen_vdd_v = {found[f'{name}_seen_vdd_v']:.6g}")
    print(f"reset_hz = {found['reset_hz']:.3f}")
    print(f"code = {found['code']}")
    print(f"base_hz = {found['base_hz']:.3f}")
    print(f"temp_hz = {found['temp_hz']:.3f}")
    print(f"supply_hz = {found['supply_hz']:.3f}")
    print(f"temp_step_k = {found['moved_temp_c'] - found['temp_c']:+.6g}")
    print(f"supply_step_mv = {(found['moved_vdd_v'] - found['vdd_v']) * 1e3:+.6g}")
    print(f"temp_pct_per_10k = {found['temp_pct_per_10k']:.4f}")
    print(f"supply_pct_per_10mv = {found['supply_pct_per_10mv']:.4f}")
    print(f"drift_temp_per_k = {found['drift_temp_per_k']:.6e}")
    print(f"drift_vdd_per_v = {found['drift_vdd_per_v']:.6e}")


if __name__ == "__main__":
    main()

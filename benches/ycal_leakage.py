# ==============================================================================
# ycal_leakage.py  ycal's vddc current in reset at the bench's corner
# ==============================================================================

from yamgate import bench


def main():
    setup = bench.Setup.from_environment()
    setup.workdir.mkdir(parents=True, exist_ok=True)
    print(f"ycal_na = {bench.ycal_idle_current(setup) * 1e9:.3f}")


if __name__ == "__main__":
    main()

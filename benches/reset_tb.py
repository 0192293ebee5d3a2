# ==============================================================================
# reset_tb.py  Reset test of the logic in Icarus
# ==============================================================================

import os
import sys
from pathlib import Path

from yamgate import icarus

# the model only supplies rx_clk and ddin_b here, so one fit serves
CORNER = "tt"


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", icarus.ROOT / "build" / "reset_tb")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        ytrim = icarus.ytrim_verilog(workdir)
        sources = [icarus.ROOT / "benches" / "reset_tb.sv", icarus.ROOT / "rtl" / "ycal.sv",
                   icarus.MODEL, icarus.ROOT / "benches" / "ytrim_bus.sv",
                   icarus.ROOT / "benches" / "logic_path.sv", ytrim] + icarus.CELL_MODELS
        binary = icarus.compile_bench(sources, workdir, "reset_tb")
        log = icarus.run_bench(binary, [f"+model={icarus.FITS / (CORNER + '.txt')}"],
                               workdir, "reset_tb")
        unknown = icarus.count(log, "unknown_outputs")
    except icarus.BenchError as exc:
        sys.exit(f"reset_tb: {exc}")

    print(icarus.echo(log, "reset"))
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()

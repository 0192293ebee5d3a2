# ==============================================================================
# model.py  Model fit, calibration search and agreement at a corner
# ==============================================================================

import sys

from yamgate import bench, characterise, model

PACKET_RUN = 24


def agreement_codes(code):
    """The reset code, the searched code (or its nearest free neighbour) and
    a third far from it, none of them a code the fit was made at."""
    used = set(characterise.FIT_CODES) | set(characterise.DAC_CODES)
    chosen = [bench.RESET_CODE]
    for step in range(16):
        candidate = code + (step + 1) // 2 * (1 if step % 2 else -1)
        if 0 <= candidate <= 255 and candidate not in used and candidate not in chosen:
            chosen.append(candidate)
            break
    chosen.append(40 if code > 128 else 220)
    return chosen


def main():
    setup = bench.Setup.from_environment()
    setup.workdir.mkdir(parents=True, exist_ok=True)
    log = lambda text: print(text, file=sys.stderr)

    # fit and search
    fit, path, code = characterise.calibrate(setup, f"python3 -m benches.model at corner {setup.corner}", log)
    before = bench.error_pct(fit.frequency(bench.RESET_CODE))
    after = bench.error_pct(fit.frequency(code))
    print(f"code = {code}")
    print(f"pretrim_error_pct = {before:.3f}")
    print(f"posttrim_error_pct = {after:.3f}")
    print(f"cal_error_pct = {abs(after):.3f}")

    # agreement with the transistors
    worst = 0.0
    transistors = {}
    for index, chosen in enumerate(agreement_codes(code), 1):
        predicted = fit.frequency(chosen)
        transistors[chosen] = bench.ring_frequency(setup, chosen, log)
        difference = 100.0 * (predicted / transistors[chosen] - 1.0)
        worst = max(worst, abs(difference))
        print(f"agree{index}_code = {chosen}")
        print(f"agree{index}_model_hz = {predicted:.2f}")
        print(f"agree{index}_transistor_hz = {transistors[chosen]:.2f}")
        print(f"agree{index}_pct = {difference:.3f}")
    print(f"agree_max_pct = {worst:.3f}")
    print(f"transistor_pretrim_error_pct = {bench.error_pct(transistors[bench.RESET_CODE]):.3f}")
    if code not in transistors:
        transistors[code] = bench.ring_frequency(setup, code, log)
    print(f"transistor_posttrim_error_pct = {bench.error_pct(transistors[code]):.3f}")

    # two packets, the second the inverse of the first
    first = model.packet(PACKET_RUN)
    bits = first + [1 - bit for bit in first]
    print(f"packet_errors = {model.receive(path, fit, code, bits, setup.workdir)}")


if __name__ == "__main__":
    main()

# ============================================================================
# ota_range.py            incremental gain over the output range
# ============================================================================
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from matchcells.characterise.benches import BENCHES, CORNERS, WORKERS, ChecksError, bench_param, simulate
from matchcells.blocks.ota import Ota

SWING_DECK = BENCHES / "ota_swing.sp"
FIGURES = ("gain_high_db", "gain_low_db")
LEVELS_V = (0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40)
STEP_V = 0.02
GAIN_MIN_DB = 55.0


@dataclass(frozen=True)
class Point:
    differential_v: float
    outp_v: float
    outm_v: float
    gain_db: float
    cpu_s: float


def sweep(corner_name="slow", levels=LEVELS_V, ota=None, runner=simulate):
    """Incremental gain at each differential output level, both signs, one run a level."""
    if corner_name not in CORNERS:
        raise ChecksError(f"corner {corner_name!r} is not one of {sorted(CORNERS)}")
    if not levels:
        raise ChecksError("no output level to sweep")
    corner = CORNERS[corner_name]
    ota = ota or Ota()
    vcm = bench_param(SWING_DECK, "vcm")

    def one(level):
        run = runner(SWING_DECK, corner, FIGURES, ota=ota, params={"vhigh": level, "vdelta": STEP_V / 2})
        missing = [name for name in FIGURES if name not in run.figures]
        if missing:
            raise ChecksError(f"the swing bench at {level:g} V printed no {missing}")
        share = run.cpu_s / 2
        return [Point(level, vcm + level / 2, vcm - level / 2, run.figures["gain_high_db"], share),
                Point(-level, vcm - level / 2, vcm + level / 2, run.figures["gain_low_db"], share)]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        points = [point for pair in pool.map(one, levels) for point in pair]
    return sorted(points, key=lambda point: point.differential_v)


def lowest(points):
    """The point of least gain, the first one on a tie."""
    if not points:
        raise ChecksError("no point to pick from")
    return min(points, key=lambda point: point.gain_db)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchcells.characterise.ota_range")
    parser.add_argument("--corner", default="slow", choices=sorted(CORNERS))
    args = parser.parse_args(argv)
    try:
        points = sweep(args.corner)
    except ChecksError as error:
        print(f"FAIL {error}")
        return 2

    print(f"corner {args.corner}: incremental gain with the outputs held by unity feedback")
    print(f"{'vod V':>7} {'OUTP V':>7} {'OUTM V':>7} {'gain dB':>8}")
    for point in points:
        print(f"{point.differential_v:7.2f} {point.outp_v:7.3f} {point.outm_v:7.3f} {point.gain_db:8.2f}")
    worst = lowest(points)
    verdict = "pass" if worst.gain_db >= GAIN_MIN_DB else "FAIL"
    print(f"least gain {worst.gain_db:.2f} dB at vod {worst.differential_v:+.2f} V "
          f"(bound {GAIN_MIN_DB:g} dB) {verdict}; {sum(p.cpu_s for p in points):.0f} CPU s")
    return 0 if verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())

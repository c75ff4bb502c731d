import math
import os
import sys
from pathlib import Path

DATA = "clamp_leakage.dat"
SOURCES = {"pad": "i(vpad)", "VPWR": "i(vvpwr)", "VGND": "i(vvgnd)"}
VOLTAGES = ("v(pad)", "v(vpwr)")
POINTS = {0.0: "0", 0.5: "VPWR/2", 1.0: "VPWR"}
POINT_TOLERANCE = 1e-3  # of VPWR


class BenchError(Exception):
    pass


def read(path):
    """{fraction of VPWR: {source: current in A}} from the wrdata file of the deck."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file, so the deck did not write its currents")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path}: empty")

    header, rows = lines[0], lines[1:]
    missing = [name for name in (*VOLTAGES, *SOURCES.values()) if name not in header]
    if missing:
        raise BenchError(f"{path}: the header lacks {', '.join(missing)}")
    column = {name: header.index(name) for name in header}

    points = {}
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise BenchError(f"{path} line {number}: {len(fields)} fields under a header of {len(header)}")
        try:
            values = {name: float(fields[i]) for name, i in column.items()}
        except ValueError:
            raise BenchError(f"{path} line {number}: not a row of numbers") from None
        if not all(math.isfinite(v) for v in values.values()):
            raise BenchError(f"{path} line {number}: a value is not finite")
        if values["v(vpwr)"] <= 0:
            raise BenchError(f"{path} line {number}: VPWR is {values['v(vpwr)']:g} V")

        ratio = values["v(pad)"] / values["v(vpwr)"]
        fraction = min(POINTS, key=lambda f: abs(f - ratio))
        if abs(fraction - ratio) > POINT_TOLERANCE:
            raise BenchError(f"{path} line {number}: PAD at {ratio:.4f} VPWR is none of the three points")
        if fraction in points:
            raise BenchError(f"{path} line {number}: PAD at {POINTS[fraction]} a second time")
        points[fraction] = {source: values[name] for source, name in SOURCES.items()}

    absent = [POINTS[f] for f in POINTS if f not in points]
    if absent:
        raise BenchError(f"{path}: no point with PAD at {', '.join(absent)}")
    return points


def largest(points):
    """(|I| in pA, source, fraction of VPWR) of the largest magnitude over every source and point."""
    current, source, fraction = max((abs(amps), source, fraction)
                                    for fraction, currents in points.items()
                                    for source, amps in currents.items())
    if current == 0:
        raise BenchError("every current is exactly 0 A, so nothing was measured")
    return current * 1e12, source, fraction


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("clamp_leakage: SIGNOFF_DIR is not set, so there is no run folder to read", file=sys.stderr)
        return 1
    try:
        current, source, fraction = largest(read(Path(folder) / DATA))
    except BenchError as error:
        print(f"clamp_leakage: {error}", file=sys.stderr)
        return 1
    print(f"clamp_leakage: largest from the {source} source with PAD at {POINTS[fraction]}")
    print(f"pad_leakage_pA = {current:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Q of H1 at the 27 points of a sign-off run."""
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
VALUES = ROOT / "build" / "signoff" / "modulator-sky130" / "spec" / "values.csv"
PARAMS = ROOT / "build" / "sizing" / "sky130.param.sp"
SUPPLIES = ("1.62", "1.8", "1.98")


def read_points(path):
    """q_3mhz's error (%) by (corner, temp, vdd) from a run's spec/values.csv."""
    table = {}
    with Path(path).open() as stream:
        for row in csv.DictReader(stream):
            if row.get("row") != "q_3mhz":
                continue
            try:
                corner, temp, vdd = row["where"].replace("temp=", "").replace("vdd=", "").split()
                table[corner, temp, vdd] = float(row["value"])
            except (KeyError, ValueError, AttributeError):
                raise ValueError(f"{path}: garbled q_3mhz row {row}") from None
    if len(table) != 27:
        raise ValueError(f"{path}: {len(table)} points of q_3mhz, not 27")
    return table


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    values = Path(argv[0]) if argv else VALUES
    params = Path(argv[1]) if len(argv) > 1 else PARAMS
    for path in (values, params):
        if not path.is_file():
            print(f"q_points_table: {path} not found", file=sys.stderr)
            return 1
    try:
        q_sized = float(params.read_text().split("h1_q_sized=")[1].split()[0])
        table = read_points(values)
    except (IndexError, ValueError) as error:
        print(f"q_points_table: {error}", file=sys.stderr)
        return 1
    print(f"Q_sized = {q_sized:.4f}")
    print()
    print("| corner | temp (C) | " + " | ".join(f"Q at {v} V (error)" for v in SUPPLIES) + " |")
    print("|---|---|---|---|---|")
    for corner in ("tt", "ss_high", "ff_low"):
        for temp in ("-40", "27", "125"):
            cells = [f"{q_sized * (1 + table[corner, temp, v] / 100):.3f} "
                     f"({table[corner, temp, v]:+.1f} %)" for v in SUPPLIES]
            print(f"| {corner} | {temp} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys
from pathlib import Path

from oshen_tile.cells.bitcell import PORTS, SIZES
from oshen_tile.studies import bitcell_sizing as sizing
from oshen_tile.studies.common import CORNERS as SHORT_FORM, StudyError

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted" / "bitcell_9t.spice"
BUILD = ROOT / "build" / "studies" / "extracted_write"
CORNERS = ["tt", "ss_cold", "sf_cold"]
PULSES_NS = [10.0, 15.0, 20.0]


class ExtractedError(ValueError):
    pass


def extracted_subckt(path=EXTRACTED):
    """The bit cell as Magic extracted it, comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"no extracted netlist {path}; run `signoff extract signoff/tile.toml bitcell_9t` first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    if not lines or not lines[0].lower().startswith(".subckt bitcell_9t ") or lines[-1].lower() != ".ends bitcell_9t":
        raise ExtractedError(f"{path} holds no complete subcircuit bitcell_9t")
    ports = lines[0].split()[2:]
    if ports != PORTS:
        raise ExtractedError(f"{path}: ports {' '.join(ports)} differ from {' '.join(PORTS)}")
    return "\n".join(lines)


def run(view, corners, pulses, samples, netlist=None):
    """Least wm1 and mean - 3 sigma per corner and pulse, for one view of the cell."""
    if view == "extracted":
        netlist = netlist or extracted_subckt()
    else:
        netlist = None
    table = {}
    for pulse in pulses:
        widths = {corner: pulse for corner in SHORT_FORM}
        folder = BUILD / view / f"pulse_{pulse:g}ns"
        results = sizing.run_all(SIZES, corners, samples, widths, folder, netlist)
        for corner in corners:
            values = [sample["wm1"] for sample in results[corner].values()]
            _, _, bound = sizing.statistics(values)
            table[(corner, pulse)] = (min(values), bound)
    return table


def report(tables, corners, pulses):
    rows = [
        "| Corner | Pulse (ns) | Schematic least (mV) | Schematic mean - 3 sigma (mV) | Extracted least (mV) | Extracted mean - 3 sigma (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for pulse in pulses:
            least_s, bound_s = tables["schematic"][(corner, pulse)]
            least_e, bound_e = tables["extracted"][(corner, pulse)]
            rows.append(f"| {corner} | {pulse:g} | {least_s:.1f} | {bound_s:.1f} | {least_e:.1f} | {bound_e:.1f} |")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(prog="python -m oshen_tile.studies.extracted_write")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--pulses", nargs="+", type=float, default=PULSES_NS)
    parser.add_argument("--samples", type=int, default=16)
    args = parser.parse_args()
    samples = list(range(1, args.samples + 1))
    netlist = extracted_subckt()
    tables = {view: run(view, args.corners, args.pulses, samples, netlist) for view in ("schematic", "extracted")}
    print(report(tables, args.corners, args.pulses))


if __name__ == "__main__":
    try:
        main()
    except (ExtractedError, StudyError) as error:
        sys.exit(f"extracted_write: {error}")

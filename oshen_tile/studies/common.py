import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from oshen_tile.benches import (BenchError, bl_precharge, bl_write, butterfly, cal_path, cap_bank, column_drive,
                                mirror_ratio, pair_offset, read_values, row_drive, sense_trim, write_sweep)
from oshen_tile.cells.bitcell import SIZES
from oshen_tile.tech import kit


class StudyError(RuntimeError):
    pass


VDD = 0.8
BENCHES = Path(__file__).resolve().parents[2] / "benches"

# CORNERS
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)

# the short form of the specification
CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ff_hot": ("ff", 125),
    "sf_cold": ("sf", -40),
    "sf_hot": ("sf", 125),
    "fs_cold": ("fs", -40),
    "fs_hot": ("fs", 125),
}


@dataclass(frozen=True)
class Corner:
    process: str
    temperature: int

    @property
    def name(self):
        sign = "m" if self.temperature < 0 else ""
        return f"{self.process}_{sign}{abs(self.temperature)}"

    @property
    def label(self):
        return f"{self.process} {self.temperature}"


def all_corners():
    return [Corner(process, temperature) for process in PROCESSES for temperature in TEMPERATURES]


# SIZE SETS
def resized(**changes):
    unknown = sorted(set(changes) - set(SIZES))
    if unknown:
        raise StudyError(f"no device {', '.join(unknown)} in the cell")
    return {**SIZES, **changes}


ALTERNATIVES = {
    "long_pull_ups": (
        "previous sizes, MP1, MNP and MAR at L 0.5 um, MN1 0.45 um and MAW 0.9 um wide",
        resized(MP1=(0.15, 0.50), MNP=(0.15, 0.50), MN1=(0.45, 0.50), MAW=(0.90, 0.50), MAR=(0.60, 0.50)),
    ),
    "short_access": ("MAW and MAR at L 0.26 um", resized(MAW=(0.60, 0.26), MAR=(0.60, 0.26))),
    "short_pull_down": ("MN1 at L 0.26 um", resized(MN1=(0.60, 0.26))),
    "narrow_access": ("MAW 0.3 um wide", resized(MAW=(0.30, 0.50))),
    "all_short": ("every L 0.13 um", {name: (width, 0.13) for name, (width, _) in SIZES.items()}),
    "wide_write_access": ("MAW 0.9 um wide", resized(MAW=(0.90, 0.50))),
}


# NGSPICE
def models():
    return kit.root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


def spiceinit():
    """The kit's OSDI models, with one thread a run."""
    folder = str(kit.root())
    template = (kit.root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    lines = [line.replace("$PDK_ROOT/$PDK", folder) for line in template.splitlines() if line.startswith("osdi")]
    if not lines:
        raise StudyError("the kit's .spiceinit loads no OSDI model")
    return "\n".join(lines + ["set num_threads=1", ""])


def simulate(folder, name, text):
    """Runs one deck in its own folder with the kit's models, one thread; returns the log and the CPU-seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / name).write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(
            ["ngspice", "-b", name],
            cwd=folder,
            stdout=log,
            stderr=subprocess.STDOUT,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    if returncode != 0:
        raise StudyError(f"ngspice exited with {returncode} in {folder}")
    return (folder / "ngspice.log").read_text(), usage.ru_utime + usage.ru_stime


def read_results(log, names, optional=()):
    """The RESULT lines of a log as numbers; every name must be there once, and one in optional may be none."""
    try:
        return read_values(log, "RESULT", names, optional)
    except BenchError as error:
        raise StudyError(str(error)) from None


def header(title, corner, sample):
    """A deck's title, models, seed, temperature and supply; sample 0 takes the models without mismatch."""
    process, temp = CORNERS[corner]
    library = f"mos_{process}_mismatch" if sample else f"mos_{process}"
    lines = [title, f".lib {models()} {library}"]
    if sample:
        lines.append(f".option seed={sample}")
    return lines + [f".temp {temp}", f".param vdd={VDD}"]


# BENCHES OUTSIDE SIGNOFF
def bench_deck(bench, corner, sample, netlist):
    """A bench of benches/ with the models, seed, temperature and supply ahead of the cells, as signoff runs it."""
    path = BENCHES / f"{bench}.sp"
    if not path.is_file():
        raise StudyError(f"no bench {path}")
    title, body = path.read_text().split("\n", 1)
    return "\n".join([*header(title, corner, sample), netlist.rstrip("\n"), body])


def run_bench(bench, corner, sample, netlist, folder, edit=None):
    """The figures that the bench's post script prints, and the CPU-seconds of the ngspice run.

    A study that runs a changed copy of the bench passes edit, which takes the deck's text and returns the copy.
    """
    folder = Path(folder)
    for old in folder.glob("*.txt"):
        old.unlink()
    deck = bench_deck(bench, corner, sample, netlist)
    log, cpu = simulate(folder, "run.sp", edit(deck) if edit else deck)
    try:
        if bench == "butterfly":
            return butterfly.figures(folder, VDD), cpu
        if bench == "write_sweep":
            return write_sweep.figures(folder / "ngspice.log", VDD), cpu
        if bench in ("mirror_ratio", "mirror_ratio_p"):
            return mirror_ratio.figures(folder / "ngspice.log", VDD), cpu
        if bench == "pair_offset":
            return pair_offset.figures(folder / "ngspice.log", VDD), cpu
        if bench == "cap_bank":
            return cap_bank.figures(folder / "ngspice.log"), cpu
        if bench == "row_drive":
            return row_drive.figures(folder, VDD), cpu
        if bench == "column_drive":
            return column_drive.figures(folder, VDD), cpu
        if bench == "bl_write":
            return bl_write.figures(folder, VDD), cpu
        if bench == "bl_precharge":
            return bl_precharge.figures(folder, VDD), cpu
        if bench == "cal_path":
            return cal_path.figures(folder, VDD, folder / "ngspice.log"), cpu
        if bench == "sense_trim":
            return sense_trim.figures(folder / "ngspice.log", VDD), cpu
    except BenchError as error:
        raise StudyError(f"{bench} in {folder}: {error}") from None
    raise StudyError(f"no post script for bench {bench}")

import numpy as np
import pytest

from oshen_tile.studies import thresholds
from oshen_tile.studies.common import Corner, StudyError, simulate

SWEEP = (0.0, 0.1, 0.2)
STEADY = (0.01, 0.1, 10.0)


def output(scales=None, drop=None, extra=()):
    scales = scales or {}
    lines = [
        "Note: No compatibility mode selected!",
        "Circuit: threshold and off-current bench",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        " Reference value :  1.00000e-01\r Reference value :  2.00000e-01",
        "No. of Data Rows : 3",
    ]
    for device in thresholds.DEVICES:
        lines.append(f"vgs_{device} = " + " ".join(f"{value:g}" for value in SWEEP))
        for length in thresholds.LENGTHS_NM:
            target = thresholds.target_current(length)
            currents = [scale * target for scale in scales.get((device, length), STEADY)]
            lines.append(f"id_{device}_l{length} = " + " ".join(f"{value:.6E}" for value in currents))
            lines.append(f"ioff_{device}_l{length} = 2E-11")
    lines.append("Note: Simulation executed from .control section")
    lines.extend(extra)
    return "\n".join(line for line in lines if not (drop and line.startswith(drop + " ")))


def figures(text):
    return thresholds.corner_figures(thresholds.parse_output(text))


# CONSTANT-CURRENT TARGET

def test_target_scales_with_w_over_l():
    assert thresholds.target_current(130) == pytest.approx(100e-9 / 0.13)
    assert thresholds.target_current(2000) == pytest.approx(50e-9)


# CROSSING

def test_crossing_is_interpolated_in_log_current():
    result = figures(output())
    assert result["nmos", 130][0] == pytest.approx(0.15)
    assert result["pmos", 2000][1] == pytest.approx(20.0)


def test_crossing_at_the_last_point():
    result = figures(output({("nmos", 130): (0.01, 0.1, 1.0001)}))
    assert 0.199 < result["nmos", 130][0] <= 0.2


def test_sweep_stopping_just_short_raises():
    with pytest.raises(StudyError, match="never reaches"):
        figures(output({("pmos", 500): (0.01, 0.1, 0.9999)}))


def test_sweep_starting_above_target_raises():
    with pytest.raises(StudyError, match="sweep start"):
        figures(output({("nmos", 1000): (1.0001, 2.0, 3.0)}))


# BROKEN OUTPUT

def test_missing_value_raises():
    with pytest.raises(StudyError, match="missing values: ioff_nmos_l260"):
        figures(output(drop="ioff_nmos_l260"))


def test_garbled_value_raises():
    text = output().replace("ioff_pmos_l180 = 2E-11", "ioff_pmos_l180 = 2E-1l")
    with pytest.raises(StudyError, match="garbled"):
        figures(text)


def test_unparsed_line_raises():
    with pytest.raises(StudyError, match="unparsed"):
        figures(output(extra=["Index   v-sweep   id"]))


def test_ngspice_error_raises():
    with pytest.raises(StudyError, match="ngspice reported"):
        figures(output(extra=["Error: vdn130: no such vector."]))


def test_unknown_value_raises():
    with pytest.raises(StudyError, match="does not know"):
        figures(output(extra=["id_nmos_l90 = 1E-9 1E-8 1E-7"]))


def test_nonzero_exit_raises(tmp_path):
    with pytest.raises(StudyError, match="exited with 3"):
        simulate(tmp_path, "quits.sp", "quits\nv1 a 0 1\nr1 a 0 1\n.control\nop\nquit 3\n.endc\n.end\n")


# SECOND METHOD

# Extend the gate sweep of the 0.13 um nMOS to 1.2 V in a second control block,
# at the same VDS, so one ngspice run gives both methods.
EXTENSION = """.control
dc vgn 0 1.2 1m
let vgs = v(gn)
let id = -i(vdn130)
echo vgs_extended = $&vgs
echo id_extended = $&id
.endc
"""


def test_constant_current_vt_matches_sqrt_extrapolation(tmp_path):
    text = thresholds.deck(Corner("tt", 27))
    end = text.rindex(".end")
    log, _ = simulate(tmp_path, "thresholds.sp", text[:end] + EXTENSION + text[end:])

    values = thresholds.parse_output(log)
    vgs = values.pop("vgs_extended")
    root = np.sqrt(values.pop("id_extended"))
    vt = thresholds.corner_figures(values)["nmos", 130][0]

    # The sqrt(ID) tangent at its steepest point crosses zero at the saturation
    # threshold, some 50 mV above the constant-current figure in this kit. A band
    # of 0.1 V still catches a factor of 2 or a sign error in the study's figure.
    slope = np.gradient(root, vgs)
    steepest = int(np.argmax(slope))
    extrapolated = vgs[steepest] - root[steepest] / slope[steepest]
    assert abs(extrapolated - vt) < 0.1

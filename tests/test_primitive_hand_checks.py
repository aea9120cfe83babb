import re
import shutil

import pytest

from oshen_tile.benches import cap_bank, mirror_ratio
from oshen_tile.primitives import gallery
from oshen_tile.studies.common import VDD, header, read_results, run_bench, simulate
from oshen_tile.tech import kit

EPSILON_0 = 8.8541878128e-12
UNIT = (0.5e-6, 0.26e-6)
STEP = 0.01


def netlist(name):
    cells = {primitive.name: primitive for primitive in gallery.cells()}
    return cells[name].netlist()


def devices(text):
    """Ports of the subcircuit and its instances as (name, drain, gate, source, bulk, model)."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    ports = next(fields[2:] for fields in lines if fields[0].lower() == ".subckt")
    return ports, [tuple(fields[:6]) for fields in lines if fields[0][0] in "Xx"]


# MODEL CARD
def card(block, name):
    match = re.search(rf"\b{name}\s*=\s*'?([0-9.eE+-]+)", block)
    assert match, f"no {name} in the model card"
    return float(match[1])


def oxide_capacitance():
    """Cox in F/m2 of sg13g2_lv_nmos_psp at tt, from toxo times the corner's factor, and epsroxo."""
    folder = kit.root() / "libs.tech" / "ngspice" / "models"
    text = (folder / "sg13g2_moslv_parm.lib").read_text()
    start = text.index(".model sg13g2_lv_nmos_psp ")
    block = text[start:text.index(".model", start + 1)]
    match = re.search(r"\btoxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_nmos_toxo'", block)
    assert match, "toxo of sg13g2_lv_nmos_psp is not the product the kit wrote"
    corners = (folder / "cornerMOSlv.lib").read_text()
    tt = re.search(r"^\.LIB mos_tt\s*$(.*?)^\.ENDL mos_tt\s*$", corners, re.M | re.S)
    assert tt, "no mos_tt section in cornerMOSlv.lib"
    thickness = float(match[1]) * card(tt[1], "sg13g2_lv_nmos_toxo")
    return card(block, "epsroxo") * EPSILON_0 / thickness


def test_oxide_capacitance_is_read():
    # toxo 2.2404 nm at tt
    assert oxide_capacitance() == pytest.approx(3.9 * EPSILON_0 / 2.2404e-9, rel=1e-6)


# CAPACITOR BANK
@pytest.fixture(scope="module")
def bank_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("cap_bank")
    figures, _ = run_bench("cap_bank", "tt", 0, netlist("capbank_4b"), folder)
    return figures, cap_bank.read_log(folder / "ngspice.log")[""]


def test_latch_nodes_hold_only_unit_gates():
    # the on capacitance below is C(NA) at code 15 over 15, which holds while nothing else sits on NA
    ports, found = devices(netlist("capbank_4b"))
    for node in ("NA", "NB"):
        assert node in ports
        touching = [device for device in found if node in device[1:5]]
        assert len(touching) == 15
        assert all(device[2] == node and device[1] == device[3] != node for device in touching)


def test_on_capacitance_of_a_unit_against_cox_w_l(bank_run):
    # Cox W L over the drawn length already holds both gate overlaps (LOV, under toxovo = toxo), so no
    # overlap is added; the fringe (CFR) is left out. The inversion layer's depth and the gate's depletion
    # hold an on unit below that, near 0.88 of it at tt.
    _, (na, nb) = bank_run
    hand = oxide_capacitance() * UNIT[0] * UNIT[1]
    assert 1e15 * hand == pytest.approx(2.004, rel=1e-3)
    for on in (na[15] / 15, nb[0] / 15):
        assert 0.8 < on / hand < 0.95


def charge_deck(node):
    """Both bit 0 states, each with a small step on one latch node, whose charge is integrated."""
    other = "nb" if node == "na" else "na"
    return "\n".join(header("* charge run of capbank_4b", "tt", 0) + [netlist("capbank_4b"), f"""
xbank na nb t0 t1 t2 t3 tb0 tb1 tb2 tb3 0 capbank_4b
v{node} {node} 0 pwl(0 {VDD} 0.2n {VDD} 0.7n {VDD - STEP})
v{other} {other} 0 {VDD}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vtb0 tb0 0 {VDD}
vtb1 tb1 0 {VDD}
vtb2 tb2 0 {VDD}
vtb3 tb3 0 {VDD}
.option reltol=1e-5
.control
tran 10p 2n
meas tran charge integ i(v{node}) from=0 to=2n
echo "RESULT code_0 = $&charge"
destroy all
alter vt0 dc={VDD}
alter vtb0 dc=0
tran 10p 2n
meas tran charge integ i(v{node}) from=0 to=2n
echo "RESULT code_1 = $&charge"
.endc
.end
"""])


@pytest.mark.parametrize("node", ["na", "nb"])
def test_unit_against_a_charge_run(bank_run, tmp_path, node):
    # The 2 ns run is far shorter than the time constant of the leakage that sets an off plate's level,
    # so the charge sees the same off capacitance as the bench's 100 MHz.
    figures, (na, nb) = bank_run
    log, _ = simulate(tmp_path, "charge.sp", charge_deck(node))
    charge = read_results(log, ("code_0", "code_1"))
    # i(v) runs into the source, so a falling node returns positive charge to it
    femtofarads = {code: 1e15 * charge[f"code_{code}"] / STEP for code in (0, 1)}
    switched = femtofarads[1] - femtofarads[0] if node == "na" else femtofarads[0] - femtofarads[1]
    bench = na[1] - na[0] if node == "na" else nb[0] - nb[1]
    assert femtofarads[0] == pytest.approx(1e15 * (na if node == "na" else nb)[0], rel=0.02)
    assert switched == pytest.approx(1e15 * bench, rel=0.03)
    assert switched == pytest.approx(figures["cap_unit_ff"], rel=0.03)


# CURRENT MIRROR
def output_finger(text):
    """The first output finger drawn with its drain on OUT and its source on S."""
    _, found = devices(text)
    for name, drain, gate, source, _, model in found:
        if (drain, gate, source, model) == ("OUT", "IN", "S", "sg13_lv_nmos"):
            return name.lower()
    raise AssertionError("the mirror has no output finger with its drain on OUT")


@pytest.fixture(scope="module")
def mirror_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("mirror_ratio")
    figures, _ = run_bench("mirror_ratio", "tt", 0, netlist("mirror_n_1to4"), folder)
    return figures, mirror_ratio.read_log(folder / "ngspice.log")


def finger_point(folder, i_in, v_out):
    """gds and Id of the output finger, and V(IN), with i_in into IN and OUT held at v_out."""
    text = netlist("mirror_n_1to4")
    finger = f"@n.xmirror.{output_finger(text)}.nsg13_lv_nmos"
    deck = "\n".join(header("* operating point of mirror_n_1to4", "tt", 0) + [text, f"""
xmirror in out 0 0 mirror_n_1to4
iin 0 in {i_in}
vout out 0 {v_out}
.control
op
let gds = {finger}[gds]
let ids = {finger}[ids]
let vin = v(in)
echo "RESULT gds = $&gds"
echo "RESULT ids = $&ids"
echo "RESULT vin = $&vin"
.endc
.end
"""])
    log, _ = simulate(folder, "op.sp", deck)
    return read_results(log, ("gds", "ids", "vin"))


def test_half_supply_error_against_gds_over_id(mirror_run, tmp_path):
    # At tt V(IN) sits near 0.42 V, above VDD / 2, so OUT at VDD / 2 has less VDS than the reference and
    # the error is negative. gds and Id are the output finger's own at OUT = VDD / 2.
    figures, raw = mirror_run
    point = finger_point(tmp_path, raw["i_in"], VDD / 2)
    assert 1e6 * point["ids"] == pytest.approx(1e6 * raw["i_out_half"] / 8, rel=1e-3)
    assert point["vin"] == pytest.approx(1e-3 * figures["vgs_mv"], abs=1e-5)

    expected = 100 * (VDD / 2 - point["vin"]) * point["gds"] / point["ids"]
    assert expected < 0 and figures["ratio_error_half_pct"] < 0
    assert figures["ratio_error_half_pct"] == pytest.approx(expected, rel=0.1)
    assert figures["ratio_error_pct"] == pytest.approx(0, abs=0.01)


def test_output_slope_against_gds_over_id(mirror_run, tmp_path):
    # The bench's slope is a difference over 0.2 V; gds / Id is the output finger's own at OUT = V(IN).
    figures, raw = mirror_run
    point = finger_point(tmp_path, raw["i_in"], raw["v_in"])
    assert 1e6 * point["ids"] == pytest.approx(1e6 * raw["i_out"] / 8, rel=1e-3)
    assert figures["output_slope_pct_v"] == pytest.approx(100 * point["gds"] / point["ids"], rel=0.02)

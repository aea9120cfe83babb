import pytest

from oshen_tile.studies.extracted_write import ExtractedError, extracted_subckt

GOOD = """* bitcell_9t, extracted by Magic
.subckt bitcell_9t BL WL WWL WWLb VVSS Q QB VDD VSS
X0 VDD Q QB VDD sg13_lv_pmos w=0.15u l=0.13u
.ends bitcell_9t
"""


def test_reads_a_complete_subcircuit(tmp_path):
    path = tmp_path / "bitcell_9t.spice"
    path.write_text(GOOD)
    text = extracted_subckt(path)
    assert text.startswith(".subckt bitcell_9t BL")
    assert "extracted by Magic" not in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractedError, match="no extracted netlist"):
        extracted_subckt(tmp_path / "bitcell_9t.spice")


def test_cut_netlist_fails(tmp_path):
    path = tmp_path / "bitcell_9t.spice"
    path.write_text(GOOD.replace(".ends bitcell_9t\n", ""))
    with pytest.raises(ExtractedError, match="no complete subcircuit"):
        extracted_subckt(path)


def test_swapped_ports_fail(tmp_path):
    path = tmp_path / "bitcell_9t.spice"
    path.write_text(GOOD.replace("Q QB VDD", "QB Q VDD"))
    with pytest.raises(ExtractedError, match="ports"):
        extracted_subckt(path)

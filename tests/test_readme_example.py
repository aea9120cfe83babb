import re
from pathlib import Path

import klayout.db as db
import pytest

README = Path(__file__).resolve().parents[1] / "README.md"


def example():
    section = README.read_text().split("## Python example\n", 1)
    if len(section) != 2:
        pytest.fail("README has no section Python example")
    blocks = re.findall(r"```python\n(.*?)```", section[1].split("\n## ", 1)[0], re.DOTALL)
    if len(blocks) != 1:
        pytest.fail(f"the section Python example holds {len(blocks)} Python blocks, not one")
    return blocks[0]


def test_example_draws_both_cells_at_their_sizes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    exec(compile(example(), str(README), "exec"), {"__name__": "readme"})
    out = tmp_path / "build" / "example"
    tops = {}
    for name in ("pair_n_2d", "bitcell_9t"):
        layout = db.Layout()
        layout.read(str(out / f"{name}.gds"))
        top = layout.top_cell()
        assert top.name == name
        tops[name] = {layout.cell(index).name for index in top.each_child_cell()}
    assert "nmos_w260_l130_ng1" in tops["bitcell_9t"]
    assert "nmos_w500_l260_ng1" in tops["pair_n_2d"]
    assert "XMDR X QB VVSS VSS sg13_lv_nmos w=0.260u l=0.130u ng=1" in (out / "bitcell_9t.spice").read_text()
    pair = (out / "pair_n_2d.spice").read_text()
    assert pair.startswith(".subckt pair_n_2d DA DB GA GB S B\n")
    for device in "AB":
        assert len(re.findall(rf"^XR[01]{device}_\d ", pair, re.MULTILINE)) == 8

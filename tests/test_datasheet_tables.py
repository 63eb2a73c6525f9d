import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "doc" / "datasheet_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

# two levels of ngspice's show tables, shortened; names cut as ngspice cuts them
SHOW = """\
level = 1.0
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xpair.xm1.msky m.xdut.xstage2.xm6.ms
         gm           0.0007           0.002
        cgs          -1e-13          -2e-13
 Capacitor: Fixed capacitor
     device   c.xdut.xcomp.xcc.c1              c.xcs.c1
         gm             ?????????             ?????????
capacitance           2.6e-12           2e-12
level = 1.3
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xpair.xm1.msky m.xdut.xstage2.xm6.ms
         gm           0.0008           0.003
"""


def test_show_blocks_by_level(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(SHOW)
    levels = tables.show_blocks(str(log))
    assert sorted(levels) == [1.0, 1.3]
    low, high = levels[1.0], levels[1.3]
    assert tables.device(low, r"\.xstage2\.xm6\.", "gm", "log") == 0.002
    assert tables.device(high, r"\.xstage2\.xm6\.", "gm", "log") == 0.003
    assert tables.device(low, r"\.xcomp\.xcc\.", "capacitance", "log") == 2.6e-12
    assert "gm" not in low["c.xcs.c1"]


def test_device_must_match_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(SHOW)
    low = tables.show_blocks(str(log))[1.0]
    with pytest.raises(SystemExit):
        tables.device(low, r"\.xm", "gm", "log")
    with pytest.raises(SystemExit):
        tables.device(low, r"\.xpair\.xm2\.", "gm", "log")


def test_replace_block_keeps_the_prose():
    text = "prose\n<!-- generated: a begin -->\nold\n<!-- generated: a end -->\nmore prose\n"
    done = tables.replace_block(text, "a", ["new 1", "new 2"])
    assert done == "prose\n<!-- generated: a begin -->\nnew 1\nnew 2\n<!-- generated: a end -->\nmore prose\n"


@pytest.mark.parametrize("text", [
    "no markers\n",
    "<!-- generated: a end -->\n<!-- generated: a begin -->\n",
    "<!-- generated: a begin -->\n<!-- generated: a end -->\n<!-- generated: a begin -->\n",
])
def test_replace_block_needs_one_ordered_pair(text):
    with pytest.raises(SystemExit):
        tables.replace_block(text, "a", ["x"])


def test_number_and_span():
    assert tables.number(283.293) == "283"
    assert tables.number(25.8108) == "25.8"
    assert tables.number(0.0115516) == "0.0116"
    assert tables.number(0) == "0"
    assert tables.number(5e-6) == "< 0.001"
    assert tables.span([1.4, 1.45, 1.42]) == "1.40 to 1.45"
    assert tables.span([63.4745]) == "63.5"


def test_sigma_is_the_sample_sigma():
    mean, sigma = tables.statistics([1.0, 3.0])
    assert mean == 2.0
    assert sigma == pytest.approx(2 ** 0.5)

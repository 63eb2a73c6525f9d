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


def fake_run(root, corners=tables.CORNERS, samples=3):
    """A run folder holding the logs that the offset and noise blocks read."""
    for n, corner in enumerate(corners):
        folder = root / "spec" / "transfer" / corner
        folder.mkdir(parents=True)
        folder.joinpath("post.log").write_text(
            f"# a comment\ngain_error_pct = {-0.19 - 0.01 * n}\nline_dev_mv = {0.01 * (n + 1)}\n"
            f"vos_1000_mv = {1.5 + n}\nvos_1150_mv = {1.2 + n}\nvos_1300_mv = {0.9 + n}\n")
        folder = root / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        folder.joinpath("run.log").write_text(f"Using SPARSE 1.3 as Direct Linear Solver\nout_noise_uv = {130 + 10 * n}\n")
        folder.joinpath("post.log").write_text(f"noise_1k_nv = 290\nnoise_1m_nv = {20 + n}\nnoise_10m_nv = 14.5\n")
    for k in range(1, samples + 1):
        for bench, name in (("offset", "vos_mv"), ("comp", "servo_offset_mv")):
            folder = root / "spec" / bench / f"tt_sample_{k}"
            folder.mkdir(parents=True)
            folder.joinpath("run.log").write_text(f"{name} = {k - 2}\n")
    return str(root)


def test_offset_block_from_the_transfer_bench(tmp_path):
    lines = tables.offsets(fake_run(tmp_path), "abc1234", str(tmp_path))
    assert "commit abc1234" in lines[0]
    table = {line.split(" | ")[0].strip("| "): line.split(" | ")[1:] for line in lines if line.startswith("| ")}
    assert table["Offset without mismatch (systematic), IN = 1 V"][:4] == ["1.50", "2.50", "3.50", "4.50"]
    assert table["Offset without mismatch (systematic), IN = 1.15 V"][:4] == ["1.20", "2.20", "3.20", "4.20"]
    assert table["Offset without mismatch (systematic), IN = 1.3 V"][0] == "0.900"
    assert table["Gain error, IN 1.0 to 1.3 V"][:2] == ["-0.190", "-0.200"]
    assert table["Deviation from the best straight line"][3] == "0.0400"
    assert table["Offset, sigma of 3 samples"][0] == "1.00"
    assert table["Offset at IN = 1.15 V, systematic plus 3 sigma"][0] == "4.20"


def test_offset_block_needs_tt_and_samples(tmp_path):
    with pytest.raises(SystemExit):
        tables.offsets(fake_run(tmp_path / "a", corners=("ss_cold", "ff_hot")), "c", str(tmp_path / "a"))
    with pytest.raises(SystemExit):
        tables.offsets(fake_run(tmp_path / "b", samples=1), "c", str(tmp_path / "b"))


def test_noise_block(tmp_path):
    lines = tables.noise(fake_run(tmp_path), "abc1234")
    rows = [line for line in lines if line.startswith("| ") and line.split(" | ")[0] in
            ("| tt", "| ss_cold", "| ss_hot", "| ff_hot")]
    assert rows[0] == "| tt | 130 | 290 | 20.0 | 14.5 |"
    assert rows[3] == "| ff_hot | 160 | 290 | 23.0 | 14.5 |"
    with pytest.raises(SystemExit):
        tables.noise(str(tmp_path / "empty"), "c")

import shutil
import subprocess
from pathlib import Path

import pytest

from nimbleswing import verilog, views

CASES = Path(__file__).parent / "cases" / "verilog"
TT = (CASES / "small_tt.lib").read_text()
SS = (CASES / "small_ss.lib").read_text()
SS_BUFFER_RISE_ROW = '"0.201, 0.202, 0.203"'


def _line(text, start):
    (line,) = [row.strip() for row in text.splitlines() if row.strip().startswith(start)]
    return line


def _buffer(tt=TT, ss=SS):
    return _line(verilog.module_text("lsdrv_lv_2", [("lowswing_tt", tt), ("lowswing_ss", ss)]), "(A => Y)")


# The ss buffer's rise ends below the tt middle and its fall starts above it.
# The flop's delays lie the other way round.

def test_buffer_rise_clamped_down_and_fall_up():
    assert _buffer() == "(A => Y) = (0.2030, 0.3100);"


def test_flop_rise_clamped_up_and_fall_down():
    text = verilog.module_text("lsrx_pdiff_1", [("lowswing_tt", TT), ("lowswing_ss", SS)])
    assert _line(text, "(posedge CLK") == "(posedge CLK => (Q : D)) = (0.5700, 0.5350);"


def test_setup_and_hold_of_each_edge():
    text = verilog.module_text("lsrx_pdiff_1", [("lowswing_tt", TT), ("lowswing_ss", SS)])
    assert _line(text, "$setuphold (posedge CLK, posedge D") == \
        "$setuphold (posedge CLK, posedge D, 0.08200, 0.03700, notifier);"
    assert _line(text, "$setuphold (posedge CLK, negedge D") == \
        "$setuphold (posedge CLK, negedge D, 0.06700, -0.02700, notifier);"
    assert "  reg notifier;" in text


def test_middle_of_lowswing_tt_wherever_it_stands():
    alone = verilog.module_text("lsdrv_lv_2", [("lowswing_tt", TT)])
    assert _line(alone, "(A => Y)") == "(A => Y) = (0.2200, 0.2500);"
    assert "// A => Y from lowswing_tt at input_net_transition 0.2, total_output_net_capacitance 0.1" in alone
    second = verilog.module_text("lsdrv_lv_2", [("lowswing_ss", SS), ("lowswing_tt", TT)])
    assert _line(second, "(A => Y)") == "(A => Y) = (0.2030, 0.3100);"
    # no lowswing_tt: the first library given
    first = verilog.module_text("lsdrv_lv_2", [("lowswing_ss", SS), ("lowswing_ff", TT)])
    assert _line(first, "(A => Y)") == "(A => Y) = (0.1900, 0.3500);"


@pytest.mark.parametrize("top, expected", [
    ("0.22", "(0.2200, 0.3100)"),       # the ss max equals the tt middle
    ("0.2199", "(0.2199, 0.3100)"),     # just below it
    ("0.20349", "(0.2034, 0.3100)"),    # four figures round down into the range
])
def test_clamp_at_the_ss_max(top, expected):
    ss = SS.replace(SS_BUFFER_RISE_ROW, f'"0.201, 0.202, {top}"')
    assert _buffer(ss=ss) == f"(A => Y) = {expected};"


@pytest.mark.parametrize("low", ["0.33", "0.331"])
def test_intersection_of_one_point_and_of_none(low):
    # the ss buffer's rise moved up to start at LOW, against a tt max of 0.33
    ss = SS.replace('"0.15, 0.16, 0.17"', f'"{low}, 0.4, 0.41"').replace('"0.18, 0.19, 0.2"', '"0.42, 0.43, 0.44"')
    ss = ss.replace(SS_BUFFER_RISE_ROW, '"0.45, 0.46, 0.47"')
    if low == "0.33":
        assert _buffer(ss=ss) == "(A => Y) = (0.3300, 0.3100);"
    else:
        ranges = r"cell_rise.*lowswing_tt \[0.11, 0.33\], lowswing_ss \[0.331, 0.47\]"
        with pytest.raises(verilog.VerilogError, match=ranges):
            _buffer(ss=ss)


@pytest.mark.parametrize("old, new, message", [
    ("cell_fall (delay_3x3)", "cell_fell (delay_3x3)", "0 cell_fall tables"),
    ("timing_type : combinational", "timing_type : three_state_enable", "0 combinational arcs"),
    ("timing_sense : positive_unate", "timing_sense : negative_unate", "not positive_unate"),
])
def test_missing_or_wrong_arc_fails(old, new, message):
    with pytest.raises(verilog.VerilogError, match=message):
        _buffer(tt=TT.replace(old, new, 1))


def test_missing_hold_fails():
    ss = SS.replace("timing_type : hold_rising", "timing_type : removal_rising")
    with pytest.raises(verilog.VerilogError, match="lowswing_ss: lsrx_pdiff_1 has 0 hold_rising arcs"):
        verilog.module_text("lsrx_pdiff_1", [("lowswing_tt", TT), ("lowswing_ss", ss)])


@pytest.mark.parametrize("garble", [
    lambda text: text[:text.rindex("}")],
    lambda text: text.replace('"0.21, 0.22, 0.23"', '"0.21, 0.2x2, 0.23"'),
    lambda text: text.replace('"0.21, 0.22, 0.23", ', ""),
    lambda text: text.replace("time_unit : \"1ns\"", "time_unit : \"1fortnight\""),
])
def test_garbled_liberty_fails(garble):
    with pytest.raises(verilog.VerilogError):
        _buffer(tt=garble(TT))


def test_liberty_without_the_cell_fails(tmp_path):
    ss = SS[:SS.index("  cell (lsdrv_lv_2)")] + SS[SS.index("  cell (lsrx_pdiff_1)"):]
    with pytest.raises(verilog.VerilogError, match="lowswing_ss: no cell lsdrv_lv_2"):
        _buffer(ss=ss)
    with pytest.raises(verilog.VerilogError, match="no Liberty library"):
        verilog.module_text("lsdrv_lv_2", [])
    (tmp_path / "tt.lib").write_text(TT)
    (tmp_path / "ss.lib").write_text(ss)
    with pytest.raises(verilog.VerilogError, match=r"lowswing_ss: lacks \['lsdrv_lv_2'\]"):
        verilog.write([tmp_path / "tt.lib", tmp_path / "ss.lib"], tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_body_is_the_functional_model(tmp_path):
    paths = verilog.write([CASES / "small_tt.lib", CASES / "small_ss.lib"], tmp_path)
    assert paths == [tmp_path / "lsdrv_lv_2" / "lsdrv_lv_2.v", tmp_path / "lsrx_pdiff_1" / "lsrx_pdiff_1.v"]
    for path in paths:
        views.write_verilog(path.stem, tmp_path / "functional.v")
        functional = (tmp_path / "functional.v").read_text().splitlines()[1:]
        lines = path.read_text().splitlines()
        assert lines[0].startswith(f"// generated by nimbleswing.verilog from the Liberty tables of {path.stem}:")
        specify = lines.index("  specify")
        body = [line for line in lines[1:specify] if line != "  reg notifier;"]
        assert body + lines[lines.index("  endspecify") + 1:] == functional


def test_command_line(tmp_path, capsys):
    verilog.main(["--out", str(tmp_path), str(CASES / "small_tt.lib"), str(CASES / "small_ss.lib")])
    assert capsys.readouterr().out.split() == [str(tmp_path / "lsdrv_lv_2" / "lsdrv_lv_2.v"),
                                               str(tmp_path / "lsrx_pdiff_1" / "lsrx_pdiff_1.v")]
    with pytest.raises(SystemExit, match="missing.lib"):
        verilog.main(["--out", str(tmp_path), str(CASES / "small_tt.lib"), str(tmp_path / "missing.lib")])


def test_iverilog_compiles_the_modules(tmp_path):
    program = shutil.which("iverilog")
    assert program, "iverilog is not installed"
    paths = verilog.write([CASES / "small_tt.lib", CASES / "small_ss.lib"], tmp_path)
    result = subprocess.run([program, "-o", str(tmp_path / "a.out"), *map(str, paths)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""

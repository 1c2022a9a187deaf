"""ngspice runner tests: deck assembly, log parsing and a real run."""

import os
import shutil

import pytest

from atrimscfilter import spice
from atrimscfilter.spice import SpiceError

LOG = """
Circuit: probe

No. of Data Rows : 2020
vmax                =  9.957487e-01 at=  7.003000e-06
qint                =  -9.68529e-10 from=  1.00000e-06 to=  5.00000e-06
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
x = 1.991497e+00
"""


def test_figures_are_read_with_their_meas_extras():
    print("spice: parsing a log with meas and print lines")
    figures = spice.parse_figures(LOG)
    assert figures == {"vmax": pytest.approx(0.9957487), "qint": pytest.approx(-9.68529e-10),
                       "x": pytest.approx(1.991497)}


def test_error_lines_fail():
    for bad in ("Error: measure  tfail  when(WHEN) : out of interval",
                " meas tran tfail when v(b)=5 rise=1 failed!",
                "Warning from checkvalid: vector y is not available or has zero length.",
                "doAnalyses: TRAN:  Timestep too small; time = 1e-05"):
        print(f"spice: checking that {bad!r} fails")
        with pytest.raises(SpiceError):
            spice.parse_figures(LOG + bad + "\n")


def test_non_numeric_or_missing_figures_fail():
    with pytest.raises(SpiceError, match="non-numeric"):
        spice.parse_figures(LOG + "tail_pct = abc\n")
    with pytest.raises(SpiceError, match="not finite"):
        spice.parse_figures(LOG + "tail_pct = nan\n")
    with pytest.raises(SpiceError, match="not printed: tail_pct"):
        spice.parse_figures(LOG, expect=("vmax", "tail_pct"))
    with pytest.raises(SpiceError, match="no figure"):
        spice.parse_figures("Circuit: probe\n")


def test_includes_and_parameters_follow_the_title(tmp_path):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    text = spice.deck_text("* title\nr1 a 0 {rload}\n.end\n", header, netlist, {"rload": 2e3, "code": 16})
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1] == f'.include "{header.resolve()}"'
    assert lines[2] == f'.include "{netlist.resolve()}"'
    assert lines[3:5] == [".param rload=2000", ".param code=16"]
    assert lines[5] == "r1 a 0 {rload}"
    with pytest.raises(SpiceError):
        spice.deck_text("", header, netlist)
    with pytest.raises(SpiceError):
        spice.deck_text("* title\n", header, netlist, {"bad name": 1})


def test_environment_must_be_complete(tmp_path):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    full = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    assert spice.signoff_environment(full).netlist == netlist
    for name in full:
        print(f"spice: checking that a missing {name} fails")
        partial = {key: value for key, value in full.items() if key != name}
        with pytest.raises(SpiceError, match=name):
            spice.signoff_environment(partial)
    with pytest.raises(SpiceError, match="names no file"):
        spice.signoff_environment({**full, "SIGNOFF_NETLIST": str(tmp_path / "missing.spice")})


def test_real_run_divides_and_fails_on_a_missing_parameter(tmp_path):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice and PDK_ROOT are needed for this test")
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text(".subckt half a b\nr1 a m 1k\nr2 m b 1k\n.ends half\n")
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nvin in 0 {vdd}\nxh in 0 half\nxq in mid half\nrl mid 0 {rl}\n"
                    ".control\nop\nlet ratio = v(mid)/v(in)\nprint ratio\n.endc\n.end\n")

    # 2k over 2k + 2k halves the supply
    print("spice: running a divider deck through ngspice")
    figures = spice.run_deck(deck, tmp_path / "run", header, netlist, params={"rl": 2e3}, expect=("ratio",))
    assert figures["ratio"] == pytest.approx(0.5, rel=1e-6)

    # an unset parameter is an ngspice error
    with pytest.raises(SpiceError):
        spice.run_deck(deck, tmp_path / "run2", header, netlist)


import re

import pytest

import rawwrite  # noqa: F401  (puts the repository root on the path)
from colamp import ColampError
from colamp.timing import SEQUENCER, TimingError, main, read_cycles, spice_params

REAL = SEQUENCER.read_text(encoding="ascii")


def sequencer_copy(tmp_path, text):
    path = tmp_path / "colamp_seq.sv"
    path.write_text(text, encoding="ascii")
    return path


def replace_declaration(name, expression):
    pattern = re.compile(rf"(localparam\s+int\s+unsigned\s+{name}\s*=\s*)[^;]+;")
    text, count = pattern.subn(rf"\g<1>{expression};", REAL)
    assert count == 1, name
    return text


# REAL SEQUENCER

def test_real_sequencer():
    cycles = read_cycles()
    assert cycles["D"] == 20
    assert cycles["SHR_END"] == cycles["ZERO1_END"] + 4 * cycles["D"] - cycles["LAG_TRIM"]
    assert cycles["SHS_END"] == cycles["ZERO2_END"] + cycles["D"]
    assert "WIDTH" not in cycles


def test_real_instants_cancel_the_ramp():
    cycles = read_cycles()
    pre_window = cycles["SHR_END"] - cycles["ZERO1_END"] + cycles["LAG_TRIM"]
    signal_window = cycles["SHS_END"] - cycles["ZERO2_END"]
    assert 0.5 * pre_window == 2 * signal_window


def test_real_order_of_events():
    cycles = read_cycles()
    order = ["S0_END", "ZERO1_END", "SHR_END", "ZERO2_START", "PARK_END", "ZERO2_END", "SHS_END",
             "VALID_START", "RESET_START", "BULK_S1_START", "BULK_S1_END", "RESET_S0_END", "RESET_S1_START",
             "RESET_S1_END", "LAST"]
    assert [cycles[name] for name in order] == sorted(cycles[name] for name in order)
    assert len({cycles[name] for name in order}) == len(order)
    assert cycles["ZERO2_START"] < cycles["PARK_END"] < cycles["ZERO2_END"]


def test_real_pixel_reset():
    cycles = read_cycles()
    transfer = cycles["S1_END"] - cycles["S1_START"]
    assert cycles["RESET_S1_END"] - cycles["RESET_S1_START"] == transfer
    assert cycles["BULK_S1_END"] - cycles["BULK_S1_START"] >= transfer
    assert cycles["VALID_START"] < cycles["RESET_START"] < cycles["BULK_S1_START"]
    assert cycles["BULK_S1_END"] + 2 <= cycles["RESET_S0_END"] < cycles["RESET_S1_START"]
    assert cycles["RESET_S1_END"] < cycles["LAST"]


# OVERRIDES

def test_override_moves_every_instant_that_depends_on_it():
    base = read_cycles()
    longer = read_cycles(overrides={"D": 24})
    assert longer["D"] == 24
    assert longer["SHR_END"] - base["SHR_END"] == 16
    assert longer["ZERO2_END"] - base["ZERO2_END"] == 16
    assert longer["SHS_END"] - base["SHS_END"] == 20
    assert longer["ZERO1_END"] == base["ZERO1_END"]
    assert longer["S0_END"] == base["S0_END"]


def test_copy_with_another_default(tmp_path):
    path = sequencer_copy(tmp_path, REAL.replace("parameter int unsigned D = 20", "parameter int unsigned D = 12"))
    assert read_cycles(path) == read_cycles(overrides={"D": 12})


@pytest.mark.parametrize("overrides", [{"E": 3}, {"SHR_END": 90}])
def test_unknown_or_local_name_fails(overrides):
    with pytest.raises(TimingError, match="no parameter named"):
        read_cycles(overrides=overrides)


# BROKEN SEQUENCERS

@pytest.mark.parametrize("expression", ["ZERO1_END +* 4", "ZERO1_END / 2", "ZERO1_END + 4.5", "ZERO1_END + (4 * D"])
def test_garbled_expression_fails(tmp_path, expression):
    path = sequencer_copy(tmp_path, replace_declaration("SHR_END", expression))
    with pytest.raises(TimingError, match="SHR_END"):
        read_cycles(path)


def test_name_used_before_it_is_declared_fails(tmp_path):
    path = sequencer_copy(tmp_path, replace_declaration("S0_END", "ZERO1_END - 10"))
    with pytest.raises(TimingError, match="not declared before"):
        read_cycles(path)


def test_negative_instant_fails(tmp_path):
    path = sequencer_copy(tmp_path, replace_declaration("S0_END", "PARK_START - 2"))
    with pytest.raises(TimingError, match="negative"):
        read_cycles(path)


@pytest.mark.parametrize("name", ["SHS_END", "ZERO2_END", "S0_END"])
def test_missing_localparam_fails(tmp_path, name):
    text = re.sub(rf"\s*localparam\s+int\s+unsigned\s+{name}\s*=[^;]+;", "", REAL)
    assert text != REAL
    if name == "SHS_END":
        text = text.replace("SHS_END", "SHS_START")
    path = sequencer_copy(tmp_path, text)
    with pytest.raises(TimingError):
        read_cycles(path)


@pytest.mark.parametrize("name", ["RESET_START", "BULK_S1_START", "BULK_S1_END", "RESET_S0_END", "RESET_S1_START",
                                  "RESET_S1_END"])
def test_renamed_reset_instant_is_missing(tmp_path, name):
    text = re.sub(rf"\b{name}\b", "PIXEL_" + name, REAL)
    path = sequencer_copy(tmp_path, text)
    with pytest.raises(TimingError, match=f"{name} is not declared"):
        read_cycles(path)


def test_commented_out_localparam_is_missing(tmp_path):
    path = sequencer_copy(tmp_path, REAL.replace("localparam int unsigned SHS_END", "// localparam int unsigned SHS_END"))
    with pytest.raises(TimingError, match="SHS_END is not declared"):
        read_cycles(path)


def test_missing_or_binary_file_fails(tmp_path):
    with pytest.raises(TimingError, match="cannot read"):
        read_cycles(tmp_path / "absent.sv")
    binary = tmp_path / "binary.sv"
    binary.write_bytes(b"\xff\xfe module")
    with pytest.raises(ColampError):
        read_cycles(binary)


# COMMAND LINE

def test_spice_params():
    text = spice_params({"D": 20, "SHS_END": 128}, "seq_")
    assert text == ".param seq_d = 20\n.param seq_shs_end = 128\n"


def test_command_line(capsys):
    assert main(["--value", "D"]) == 0
    assert capsys.readouterr().out == "20\n"
    assert main(["--add", "D=16", "--value", "SHS_END"]) == 0
    assert int(capsys.readouterr().out) == read_cycles()["SHS_END"] + 5 * 16
    assert main(["--prefix", "seq_"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("*")
    assert f".param seq_zero1_end = {read_cycles()['ZERO1_END']}" in lines


@pytest.mark.parametrize("argv", [["--add", "D"], ["--add", "D=-4"], ["--add", "E=4"], ["--value", "E"],
                                  ["--rtl", "nokit/colamp_seq.sv"]])
def test_command_line_refusals(argv, capsys):
    assert main(argv) == 1
    assert "colamp.timing:" in capsys.readouterr().err

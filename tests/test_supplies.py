import re

import pytest

from rawwrite import ROOT
from colamp.netlist import NetlistError, subcircuit
from colamp.supplies import BLOCKS, CHANNEL, SupplyError, main, split_deck

SUPPLY_BENCH = ROOT / "benches" / "supply.spice"


def generated(tmp_path, channel=CHANNEL):
    out = tmp_path / "supply" / "colamp_channel.spice"
    assert main(["--channel", str(channel), "--out", str(out)]) == 0
    return out


def test_copy_is_the_channel_with_its_supplies_split(tmp_path):
    pins, body = subcircuit(CHANNEL, "colamp_channel")
    copy_pins, copy_body = subcircuit(generated(tmp_path), "colamp_channel")
    assert copy_pins == pins

    # Each block's own supply net goes back to the pin that feeds it, and the copy must then read as
    # the cell line by line.
    sources = [words for words in copy_body if words[0].startswith("VSUPPLY_")]
    feeds = {words[2]: words[1] for words in sources}
    elements = [[feeds.get(word, word) for word in words] for words in copy_body if words not in sources]
    assert elements == body


def test_every_instance_has_its_own_supply(tmp_path):
    _, copy_body = subcircuit(generated(tmp_path), "colamp_channel")
    sources = {words[0]: words[1:] for words in copy_body if words[0].startswith("VSUPPLY_")}
    fed = {nodes[1] for nodes in sources.values()}
    for words in copy_body:
        if words[0].startswith("X"):
            nodes, cell = set(words[1:-1]), words[-1]
            assert not {"vdd", "vddd"} & nodes, words[0]
            assert fed & nodes, words[0]
            assert all(net.endswith("_" + BLOCKS[cell]) for net in fed & nodes), words[0]
    assert len(sources) == len(fed)
    assert sources["VSUPPLY_IBIAS_BIAS"] == ["ibias", "ibias_bias", "0"]
    assert {"VSUPPLY_VDD_INTEGRATOR", "VSUPPLY_VDD_SCAMP", "VSUPPLY_VDD_FOLLOWERS", "VSUPPLY_VDD_SUN",
            "VSUPPLY_VDD_SHIFTERS", "VSUPPLY_VDDD_SHIFTERS"} <= set(sources)


def test_supply_bench_measures_every_source(tmp_path):
    _, copy_body = subcircuit(generated(tmp_path), "colamp_channel")
    sources = {words[0].lower() for words in copy_body if words[0].startswith("VSUPPLY_")}
    deck = SUPPLY_BENCH.read_text()
    saved = set(re.findall(r"(?im)^save\b.*", deck))
    saved = set(re.findall(r"i\(v\.xch\.(\w+)\)", " ".join(saved)))
    measured = set(re.findall(r"(?im)^meas tran \w+ avg i\(v\.xch\.(\w+)\)", deck))
    assert saved == sources
    assert measured == sources
    assert "build/supply/colamp_channel.spice" in deck


def test_build_makes_the_copy():
    makefile = (ROOT / "Makefile").read_text()
    target = re.search(r"(?m)^build:(.*)$", makefile).group(1)
    assert "$(BUILD)/supply/colamp_channel.spice" in target.split()
    assert re.search(r"(?m)^\$\(BUILD\)/supply/colamp_channel\.spice: cells/colamp_channel\.spice ", makefile)


def damaged_channel(tmp_path, old, new):
    text = CHANNEL.read_text()
    assert old in text
    path = tmp_path / "colamp_channel.spice"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("XBUFS holds outs vbpf vdd vss colamp_buffer", "XBUFS holds outs vbpf vdd vss colamp_follower",
     "belongs to no block"),
    ("outr outs row vdd vddd vss", "outr outs row vdda vddd vss", "has no pin vdd"),
    (".subckt colamp_channel ", ".subckt colamp_column ", "no subcircuit colamp_channel"),
    (".ends colamp_channel", "", "has no .ends"),
])
def test_damaged_channel_fails(tmp_path, capsys, old, new, message):
    path = damaged_channel(tmp_path, old, new)
    with pytest.raises((SupplyError, NetlistError), match=message):
        split_deck(path)
    out = tmp_path / "out" / "colamp_channel.spice"
    assert main(["--channel", str(path), "--out", str(out)]) == 1
    assert not out.exists()
    assert message in capsys.readouterr().err


def test_missing_channel_fails(tmp_path):
    assert main(["--channel", str(tmp_path / "absent.spice"), "--out", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()

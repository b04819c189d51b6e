import subprocess

import numpy as np
import pytest

from colamp.model import (ROOT, ModelError, _exponential_tau, assemble, compile_model, run_reads,
                          write_parameters)
from colamp.records import RecordError, read_parameters

CASES = {
    "TCLK_NS": 250.0, "SEQ_D": 20,
    "C_HIGH": 25e-15, "C_LOW": 100e-15, "K_HIGH": 0.0, "K_LOW": 0.0,
    "TAU_HIGH": 0.25e-6, "TAU_LOW": 0.08e-6, "V_INT_RESET": 1.0, "Q_ROW": 0.0,
    "GAIN_JOINED": 2.0, "GAIN_PARKED": 0.5, "K_SC": 0.0, "TAU_JOINED": 0.1e-6, "TAU_PARKED": 0.1e-6,
    "V_SC_ZERO": 1.5, "GAIN_CDS": 0.99, "V_FOLLOWER": 0.7, "OFFSET": -1e-3,
    "NOISE_HIGH": 0.0, "NOISE_LOW": 0.0, "SEED": 1, "LEAKAGE": 0.0,
}


def _image(folder, **changes):
    values = dict(CASES, **changes)
    write_parameters(folder / "model_params.svh", list(values.items()), "a test case")
    return compile_model(folder)


# SETTLING FIT

def test_exponential_tau_recovers_time_constant():
    time = np.linspace(0.0, 2e-6, 400)
    assert _exponential_tau(time, 0.1 * np.exp(-time / 0.3e-6), 0.0, 2e-6) == pytest.approx(0.3e-6, rel=1e-6)


def test_exponential_tau_refuses_a_growing_error():
    time = np.linspace(0.0, 1e-6, 100)
    with pytest.raises(ModelError):
        _exponential_tau(time, 1e-3 * np.exp(time / 0.3e-6), 0.0, 1e-6)


# DECK ASSEMBLY

def test_assemble_leaves_out_the_netlists_cells(tmp_path, monkeypatch):
    import colamp.model as model

    (tmp_path / "benches").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "amp.spice").write_text(".subckt amp a b\nR1 a b 1k\n.ends amp\n")
    (tmp_path / "cells" / "top.spice").write_text(".subckt top a\nX1 a 0 amp\n.ends top\n")
    (tmp_path / "benches" / "deck.spice").write_text(
        "test deck\n.include $ROOT/cells/amp.spice\n.include $ROOT/cells/top.spice\n"
        ".model seq d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/image.vvp\"]\nX1 n top\n.end\n")
    (tmp_path / "image.vvp").write_text("")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt amp a b\nR1 a b 2k\n.ends amp\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    run = tmp_path / "run"
    run.mkdir()

    deck = assemble("benches/deck.spice", run, tmp_path / "header.spice", netlist).read_text()
    assert deck.splitlines()[0] == "test deck"
    assert "R1 a b 1k" not in deck
    assert ".subckt top a" in deck
    assert 'sim_args=["./cosim0.vvp"]' in deck
    assert (run / "cosim0.vvp").resolve() == (tmp_path / "image.vvp").resolve()


# MODEL IN ICARUS

def test_model_reads_two_q_over_c(tmp_path):
    image = _image(tmp_path)
    charge = 10e-15
    dark, lit = run_reads(image, tmp_path, [(0, 0, 0.0, 0.0), (0, 0, 0.0, 0.0), (0, 0, charge, 0.0)])[1:]
    assert dark == pytest.approx(-1e-3, abs=1e-7)
    assert lit - dark == pytest.approx(0.99 * 2.0 * charge / 25e-15, rel=1e-4)


def test_model_low_range_and_leakage_cancel(tmp_path):
    image = _image(tmp_path)
    reads = [(1, 0, 0.0, 0.0), (1, 0, 0.0, 0.0), (1, 0, 40e-15, 0.0), (0, 0, 0.0, 0.0), (0, 0, 0.0, 20e-12)]
    outputs = run_reads(image, tmp_path, reads)
    assert outputs[2] - outputs[1] == pytest.approx(0.99 * 2.0 * 40e-15 / 100e-15, rel=1e-4)

    # 20 pA ramps 0.8 V/ms on 25 fF, about 4 mV over the signal window, and the pre-window takes it back
    assert abs(outputs[4] - outputs[3]) < 0.2e-3


RESET_PROBE = """
`timescale 1ns / 1ps
module reset_probe;
  `include "model_params.svh"
  logic clk = 1'b0, rst_n = 1'b0, run = 1'b0, range = 1'b0, track = 1'b0;
  logic s0, s01, s1, shr, shs, mc, park;
  real  charge = 10e-15, leakage = 0.0, outr, outs;
  colamp_seq #(.D(SEQ_D)) seq (.*);
  colamp_channel #(
      .C_HIGH(C_HIGH), .C_LOW(C_LOW), .K_HIGH(K_HIGH), .K_LOW(K_LOW), .TAU_HIGH(TAU_HIGH),
      .TAU_LOW(TAU_LOW), .V_INT_RESET(V_INT_RESET), .Q_ROW(Q_ROW), .GAIN_JOINED(GAIN_JOINED),
      .GAIN_PARKED(GAIN_PARKED), .K_SC(K_SC), .TAU_JOINED(TAU_JOINED), .TAU_PARKED(TAU_PARKED),
      .V_SC_ZERO(V_SC_ZERO), .GAIN_CDS(GAIN_CDS), .V_FOLLOWER(V_FOLLOWER), .OFFSET(OFFSET)
  ) channel (.*);
  always #(TCLK_NS / 2.0) clk = ~clk;
  initial begin
    #(2 * TCLK_NS) rst_n = 1'b1;
    #(TCLK_NS) run = 1'b1;
    wait (seq.busy && seq.cycle == seq.S1_END);
    @(negedge clk) $display("transfer %.6e %.6e", channel.q_int, channel.v_int);
    wait (seq.busy && seq.cycle == seq.LAST);
    @(negedge clk) $display("reset %.6e %.6e", channel.q_int, channel.v_int);
    $finish;
  end
endmodule
"""


def test_pixel_reset_clears_the_integrator_and_moves_no_charge(tmp_path):
    write_parameters(tmp_path / "model_params.svh", list(CASES.items()), "a test case")
    (tmp_path / "reset_probe.sv").write_text(RESET_PROBE)
    image = tmp_path / "reset_probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(tmp_path), "-o", str(image),
                    str(tmp_path / "reset_probe.sv"), str(ROOT / "model" / "colamp_channel.sv"),
                    str(ROOT / "rtl" / "colamp_seq.sv")], check=True, capture_output=True)
    lines = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    levels = {words[0]: (float(words[1]), float(words[2])) for words in map(str.split, lines.splitlines())
              if words and words[0] in ("transfer", "reset")}
    assert levels["transfer"][0] == pytest.approx(10e-15, rel=1e-9)
    assert levels["reset"][0] == 0.0
    assert levels["reset"][1] == pytest.approx(1.0, abs=1e-4)


def test_model_refuses_an_unset_parameter(tmp_path):
    image = _image(tmp_path, C_HIGH=0.0)
    with pytest.raises(ModelError):
        run_reads(image, tmp_path, [(0, 0, 0.0, 0.0)])


def test_records_refuse_a_header_that_was_not_generated(tmp_path):
    header = tmp_path / "params.svh"
    header.write_text("localparam real C_HIGH = 25e-15;\n")
    with pytest.raises(RecordError):
        read_parameters(header)

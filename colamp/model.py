import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from colamp import ColampError
from colamp.cds import load_reads, window_mean
from colamp.params import read_params
from colamp.post import figures_for
from colamp.rawfile import find_plot, read_raw
from colamp.schedule import bench_params
from colamp.timing import read_cycles

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("benches/colamp_channel_tb.sv", "model/colamp_channel.sv", "rtl/colamp_seq.sv")
CLOCK_DECK = ROOT / "benches" / "clock.spice"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ELECTRON_CHARGE = 1.602176634e-19

# ngspice lines that void a run
FAILED = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|no such command|undefined parameter|measure.*failed", re.I | re.M)


class ModelError(ColampError):
    pass


# DECK ASSEMBLY

def _subcircuits(text):
    return set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text))


def _flatten(path, netlist_cells, lines):
    """Inline the includes of a deck, leaving out every file whose cells the netlist brings."""
    text = path.read_text().replace("$ROOT", str(ROOT))
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            included = Path(words[1].strip("\"'"))
            body = included.read_text()
            defined = _subcircuits(body)
            if defined and defined <= netlist_cells:
                continue
            _flatten(included, netlist_cells, lines)
        elif words and words[0].lower() == ".end":
            continue
        else:
            lines.append(line)


def assemble(deck, folder, header, netlist):
    """Write a run deck into folder: title, header, netlist, then the bench's own lines."""
    netlist_cells = _subcircuits(Path(netlist).read_text())
    body = []
    _flatten(ROOT / deck, netlist_cells, body)
    title, rest = body[0], body[1:]

    # ngspice lowers the case of sim_args, so the sequencer image is linked into the run folder
    text = "\n".join(rest)
    images = sorted(set(re.findall(r'sim_args=\["([^"]+)"\]', text)))
    for number, image in enumerate(images):
        link = folder / f"cosim{number}.vvp"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(image)
        text = text.replace(f'sim_args=["{image}"]', f'sim_args=["./cosim{number}.vvp"]')

    # the sequencer's output buffers are the kit's standard cells
    cells = f".include {netlist}"
    if re.search(r"(?m)^x\S*\s.*\ssg13g2_\w+\s*$", text, re.I) and "sg13g2_" not in " ".join(netlist_cells):
        cells += f"\n.include {Path(os.environ['PDK_ROOT']) / STANDARD_CELLS}"

    run_deck = folder / (Path(deck).stem + ".sp")
    run_deck.write_text(f"{title}\n.include {header}\n{cells}\n{text}\n.end\n")
    return run_deck


def simulate(deck, folder, header, netlist):
    run_deck = assemble(deck, folder, header, netlist)
    log = run_deck.with_suffix(".log")
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", run_deck.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    failure = FAILED.search(text)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {done.returncode}"
        raise ModelError(f"{run_deck.name} failed ({reason}), see {log}")
    return text


# FITS

def _plot(folder, name, vectors):
    raw = folder / f"{name}.raw"
    return find_plot(read_raw(raw), ("time",) + vectors, raw)


def _exponential_tau(time, error, start, stop):
    """Time constant of an error that decays as exp(-t/tau) between start and stop."""
    chosen = (time >= start) & (time <= stop)
    t, e = time[chosen], error[chosen]
    if t.size < 5:
        raise ModelError(f"too few points for a time constant between {start:g} and {stop:g} s")
    keep = e > 0.02 * e[0]
    keep &= np.cumprod(keep).astype(bool)
    if keep.sum() < 5 or e[0] <= 0:
        raise ModelError(f"no decaying settling error between {start:g} and {stop:g} s")
    slope = np.polyfit(t[keep], np.log(e[keep]), 1)[0]
    if slope >= 0:
        raise ModelError("settling error grows instead of decaying")
    return -1.0 / slope


def integrator_fit(folder):
    """Transfer gain and its second-order term, row-pulse residue, loop time constant and column
    leakage in both ranges."""
    params = read_params(folder / "model_int.params")
    plot = _plot(folder, "model_int", ("v(intout)",))
    time = np.real(plot.vector("time"))
    wave = np.real(plot.vector("v(intout)"))
    charges = params.values("step_charge_c")
    opens = params.values("s0_open_s")
    first = params.positive("first_pulse_s")
    spacing = params.positive("pulse_spacing_s")
    pulse = params.positive("pulse_length_s")
    probe = params.positive("probe_s")
    probe_length = params.positive("probe_length_s")
    length = params.positive("range_length_s")

    # Levels are read 2.5 us after each pulse ends, so the row driver's 0.5 us fall and the loop
    # have settled. The leakage ramp comes from the long flat after the bench charge.
    settle = 2.5e-6
    margin = 50e-9
    result = {}
    for name, charge, opened in zip(("high", "low"), charges, opens):
        pulses = opened + first + spacing * np.arange(6)
        last = (opened + probe + probe_length + settle, opened + length - margin)
        chosen = (time >= last[0]) & (time <= last[1])
        ramp = np.polyfit(time[chosen], wave[chosen], 1)[0]
        level = wave - ramp * time

        def flat(first, stop):
            return window_mean(time, level, first, stop)

        ends = list(pulses[1:]) + [opened + probe]
        after = np.array([flat(start + pulse + settle, stop - margin) for start, stop in zip(pulses, ends)])
        probed = flat(*last)

        # The first pulse levels the photodiode with the bus, the second is dark, and each lit
        # pulse carries the dark pulse's residue on top of its charge.
        residue = after[1] - after[0]
        steps = after[2:] - after[1] - residue * np.arange(1, 5)
        totals = charge * np.arange(1, 5)
        linear, square = np.linalg.lstsq(np.column_stack([totals, totals ** 2]), steps, rcond=None)[0]
        capacitance = 1.0 / linear
        bend = square * capacitance ** 2

        # bench charge: the integrator alone, and its settling
        probe_step = probed - after[-1]
        end = opened + probe + probe_length
        tau = _exponential_tau(time, after[-1] + probe_step - level, end + margin, end + 2e-6)
        result[name] = {"c": capacitance, "k": bend, "tau": tau, "leak": ramp * capacitance,
                        "row": residue * capacitance, "c_probe": charge / probe_step}

    reset = window_mean(time, wave, opens[0] - 1e-6, opens[0] - margin)
    return result, reset


def back_end_fit(folder, cycles):
    """SC gains, their second-order term and time constants, hold and follower gain, dark offset."""
    params = read_params(folder / "model_back.params")
    plot = _plot(folder, "model_back", ("v(scout)", "v(holds)", "v(outr)", "v(outs)", "v(intout)"))
    time = np.real(plot.vector("time"))
    scout = np.real(plot.vector("v(scout)"))
    intout = np.real(plot.vector("v(intout)"))
    outs = np.real(plot.vector("v(outs)"))
    holds = np.real(plot.vector("v(holds)"))
    difference = np.real(plot.vector("v(outr)")) - outs
    clock = params.positive("tclk_s")
    pre_step = params.positive("pre_step_v")
    starts = params.values("s0_fall_s") - cycles["S0_END"] * clock
    if starts.size != 4:
        raise ModelError("model_back must hold four reads")
    d, zero1 = cycles["D"], cycles["ZERO1_END"]

    def mean(wave, read, first, last):
        return window_mean(time, wave, starts[read] + first * clock, starts[read] + last * clock)

    def output(read):
        return mean(difference, read, cycles["VALID_START"], cycles["LAST"])

    # pre-window step in read 1, at the parked gain
    before = mean(scout, 1, zero1 + d - 8, zero1 + d)
    during = mean(scout, 1, zero1 + 3 * d - 8, zero1 + 3 * d)
    gain_parked = -(during - before) / pre_step
    step_time = starts[1] + (zero1 + d + 0.5) * clock
    tau_parked = _exponential_tau(time, scout - during, step_time + 30e-9, step_time + 1e-6)

    # signal steps in reads 2 and 3
    # Each swing is taken within its read, because vref2 and with it the zero level still settle
    # from power-up over the first reads. The CDS output cancels the zero level.
    hold = (cycles["SHS_END"] - 4, cycles["SHS_END"])
    before_step = (cycles["ZERO2_END"] + 0.5, cycles["S1_START"])
    inputs, swings, outputs = [], [], []
    for read in (2, 3):
        inputs.append(mean(intout, read, *hold) - mean(intout, read, *before_step))
        swings.append(-(mean(scout, read, *hold) - mean(scout, read, *before_step)))
        outputs.append(output(read) - output(1))
    inputs, swings, outputs = map(np.array, (inputs, swings, outputs))
    gain_joined, gain_bend = np.linalg.solve(np.column_stack([inputs, inputs ** 2]), swings)
    gain_cds = float(np.sum(outputs * swings) / np.sum(swings ** 2))

    final = mean(scout, 2, *hold)
    step_time = starts[2] + (cycles["S1_START"] + 0.5) * clock
    tau_joined = _exponential_tau(time, scout - final, step_time + 30e-9, step_time + 1e-6)

    return {
        "gain_parked": gain_parked, "tau_parked": tau_parked,
        "gain_joined": gain_joined, "k_sc": gain_bend / gain_joined, "tau_joined": tau_joined,
        "gain_cds": gain_cds, "offset": output(1),
        "sc_zero": mean(scout, 1, 2, zero1 - 1),
        "follower": mean(outs - gain_cds * holds, 1, cycles["VALID_START"], cycles["LAST"]),
    }


def channel_reads(folder, cycles):
    params = bench_params(folder, "model_channel")
    plot = _plot(folder, "model_channel", ("v(outr)", "v(outs)"))
    reads = load_reads(plot, params, cycles)
    dark, lit = reads[1], reads[2]
    return (lit.cds_v - dark.cds_v) / lit.charge_c, dark.cds_v, lit.charge_c


# MODEL RUN

def clock_ns():
    match = re.search(r"(?im)^\.param\s+tclk\s*=\s*([\d.]+)n\s*$", CLOCK_DECK.read_text())
    if not match:
        raise ModelError(f"{CLOCK_DECK}: no '.param tclk = ...n' line")
    return float(match.group(1))


def model_parameters(integrator, reset, back, noise_high_v, cycles, seed, noiseless=False):
    """The model's parameters, then the corner's column leakage, which the records read."""
    tau_ratio = integrator["low"]["tau"] / integrator["high"]["tau"]
    values = [
        ("TCLK_NS", clock_ns()), ("SEQ_D", cycles["D"]),
        ("C_HIGH", integrator["high"]["c"]), ("C_LOW", integrator["low"]["c"]),
        ("K_HIGH", integrator["high"]["k"]), ("K_LOW", integrator["low"]["k"]),
        ("TAU_HIGH", integrator["high"]["tau"]), ("TAU_LOW", integrator["low"]["tau"]),
        ("V_INT_RESET", reset), ("Q_ROW", integrator["high"]["row"]),
        ("GAIN_JOINED", back["gain_joined"]), ("GAIN_PARKED", back["gain_parked"]),
        ("K_SC", back["k_sc"]), ("TAU_JOINED", back["tau_joined"]), ("TAU_PARKED", back["tau_parked"]),
        ("V_SC_ZERO", back["sc_zero"]), ("GAIN_CDS", back["gain_cds"]),
        ("V_FOLLOWER", back["follower"]), ("OFFSET", back["offset"]),
        # OTA1 dominates the read noise, and its share scales with the loop's noise gain, which
        # the two loop time constants give at one gain-bandwidth product.
        ("NOISE_HIGH", 0.0 if noiseless else noise_high_v),
        ("NOISE_LOW", 0.0 if noiseless else noise_high_v * tau_ratio),
        ("SEED", seed),
        ("LEAKAGE", integrator["high"]["leak"]),
    ]
    for name, value in values:
        if not np.isfinite(value):
            raise ModelError(f"model parameter {name} is not finite")
    return values


def write_parameters(path, values, source):
    lines = [f"// Generated by python3 -m colamp.model from {source}, do not edit"]
    for name, value in values:
        if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
            lines.append(f"localparam int {name} = {int(value)};")
        else:
            lines.append(f"localparam real {name} = {float(value):.9e};")
    path.write_text("\n".join(lines) + "\n")


def compile_model(folder):
    image = folder / "colamp_channel_tb.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(image)] + sources,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def run_reads(image, folder, reads, name="reads"):
    """Run the model over (range, track, charge, leakage) reads and return one output a read."""
    reads_path = folder / f"{name}.txt"
    out_path = folder / f"{name}.out"
    reads_path.write_text("".join(f"{r} {t} {q:.9e} {i:.9e}\n" for r, t, q, i in reads))
    done = subprocess.run(["vvp", "-n", str(image), f"+reads={reads_path}", f"+out={out_path}"],
                          capture_output=True, text=True)
    if done.returncode != 0 or "reads = " not in done.stdout:
        raise ModelError(f"the model run failed:\n{done.stdout}{done.stderr}")
    rows = np.loadtxt(out_path, ndmin=2)
    if rows.shape[0] != len(reads):
        raise ModelError(f"the model gave {rows.shape[0]} reads of {len(reads)}")
    return rows[:, 5]


# COMMAND BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m colamp.model")
    parser.parse_args(argv)
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; run this as a signoff command bench", file=sys.stderr)
        return 2

    try:
        cycles = read_cycles()

        # BLOCK SIMULATIONS
        simulate("benches/model_int.spice", folder, header, netlist)
        integrator, reset = integrator_fit(folder)
        simulate("benches/model_back.spice", folder, header, netlist)
        back = back_end_fit(folder, cycles)
        simulate("benches/noise.spice", folder, header, netlist)
        noise = dict(figures_for("noise", folder))
        noise_high_v = noise["read_noise_e"] * read_params(folder / "noise.params").positive("gain_v_per_e")

        # TRANSISTORS
        simulate("benches/model_channel.spice", folder, header, netlist)
        gain_transistor, offset_transistor, charge = channel_reads(folder, cycles)

        # MODEL AT THE SAME CORNER
        leakage = integrator["high"]["leak"]
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        values = model_parameters(integrator, reset, back, noise_high_v, cycles, seed)
        write_parameters(folder / "model_params.svh", values, f"block simulations at {corner}")
        compare = folder / "noiseless"
        compare.mkdir(exist_ok=True)
        write_parameters(compare / "model_params.svh",
                         model_parameters(integrator, reset, back, noise_high_v, cycles, seed, True),
                         f"block simulations at {corner}, noise off")
        image = compile_model(compare)
        dark, lit = run_reads(image, compare, [(0, 0, 0.0, leakage), (0, 0, 0.0, leakage),
                                               (0, 0, charge, leakage)])[1:]
        gain_model = (lit - dark) / charge
    except (ColampError, OSError, KeyError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    per_electron = 1e6 * ELECTRON_CHARGE
    figures = [
        ("gain_agree_pct", 100.0 * (gain_model / gain_transistor - 1.0)),
        ("gain_model_uv_per_e", gain_model * per_electron),
        ("gain_transistor_uv_per_e", gain_transistor * per_electron),
        ("offset_model_mv", 1e3 * dark),
        ("offset_transistor_mv", 1e3 * offset_transistor),
        ("offset_agree_mv", 1e3 * (dark - offset_transistor)),
        ("c_high_ff", 1e15 * integrator["high"]["c"]),
        ("c_low_ff", 1e15 * integrator["low"]["c"]),
        ("k_high_per_v", integrator["high"]["k"]),
        ("k_low_per_v", integrator["low"]["k"]),
        ("c_probe_high_ff", 1e15 * integrator["high"]["c_probe"]),
        ("row_high_fc", 1e15 * integrator["high"]["row"]),
        ("row_low_fc", 1e15 * integrator["low"]["row"]),
        ("tau_high_us", 1e6 * integrator["high"]["tau"]),
        ("tau_low_us", 1e6 * integrator["low"]["tau"]),
        ("leak_pa", 1e12 * leakage),
        ("gain_joined", back["gain_joined"]),
        ("gain_parked", back["gain_parked"]),
        ("k_sc_per_v", back["k_sc"]),
        ("tau_joined_us", 1e6 * back["tau_joined"]),
        ("tau_parked_us", 1e6 * back["tau_parked"]),
        ("gain_cds", back["gain_cds"]),
        ("offset_back_mv", 1e3 * back["offset"]),
        ("noise_high_mv", 1e3 * noise_high_v),
        ("read_noise_e", noise["read_noise_e"]),
    ]
    for name, value in figures:
        if not np.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# =============================================================================
# model_bench.py        block benches, loop model and transistor comparison
# =============================================================================

import concurrent.futures
import json
import os
import re
import subprocess
import sys

import numpy as np

import figures
import loop_tones
import model_sim
import waveform

ROOT        = model_sim.ROOT
FLIP_FLOP   = "sky130_fd_sc_hd__dfxtp_1"
SIMULATIONS = 3

# Cs1 : Ci1 and Cs2 : Ci2 in units, adder weights 1 : 14 : 14
A1 = 4 / 28
A2 = 1 / 2
C1 = 14.0
C2 = 14.0

# Swing limit, assumed: each output stays 0.2 V from either rail, which keeps
# its devices saturated.
SWING_HEADROOM = 0.2
OUTPUT_CM      = 0.9

DC_INPUT       = 0.5
DC_CLOCKS      = 256
RELEASE_CLOCKS = 68
X1_SETUP       = 1e-9

# At ss_cold the first seven steps after reset release miss a1 (U - V) by up
# to 0.19 while the first integrator recovers, and the replayed model would
# carry that error through the record. The comparison starts after them.
RECOVERY_CLOCKS = 8

TONE_AMPLITUDE = 0.70711
DR_AMPLITUDE   = 1e-3
DR_BIN         = 17
SWING_BIN      = 171     # nearest coherent bin to top_sine's fs/384
POLY_TOLERANCE = 0.1

STEP_LABELS = ("minus_1p707", "minus_1p0", "minus_0p3", "plus_0p3", "plus_1p0", "plus_1p707")

BLOCKS = {
    "ota1_loop": ["dc_gain_db"],
    "ota2_loop": ["dc_gain_db"],
    "int1_resonator": ["resonator_g"],
    "int1_settle": [f"state_error_{label}_pct" for label in STEP_LABELS],
    "int1_noise": ["noise_in_uv", "noise_ph1_uv", "noise_ph2_ktc_uv", "noise_ota_uv", "noise_ota_cp_uv",
                   "cp_over_cs1", "poly_ktc_ratio"],
    "dsm2_dc": ["rst_release_clocks"],
}

_ERROR_LINE = re.compile(r"^\s*(error|fatal error)\b|simulation\(s\) aborted|singular matrix",
                         re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Transistor benches through the configured header and netlist
# -----------------------------------------------------------------------------

def flip_flop_model():
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        "spice", "sky130_fd_sc_hd.spice")
    lines, inside = [], False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", FLIP_FLOP]:
                inside = True
            if inside:
                lines.append(line)
                if words[:1] == [".ends"]:
                    return "".join(lines)
    raise BenchError(f"{path} holds no {FLIP_FLOP}")


def compose(bench, folder, header, netlist):
    """The bench's deck with the corner's header and the configured cells."""
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "flip_flop.spice"), "w") as handle:
        handle.write(flip_flop_model())
    # One bin of the kit's ss models fails ngspice's parameter check (Pclm
    # below zero), so the check is skipped.
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n.include flip_flop.spice\n")
        handle.write(body.replace("$ROOT", ROOT))
    return deck


def simulate(bench, folder, header, netlist):
    """Run one bench; returns its log, or raises BenchError on any failure."""
    deck = compose(bench, folder, header, netlist)
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], stdout=log, stderr=subprocess.STDOUT,
                                cwd=folder, env=dict(os.environ, ROOT=ROOT))
    with open(log_path) as handle:
        text = handle.read()
    bad = [line for line in text.splitlines() if _ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{bench}: ngspice failed ({result.returncode}), see {log_path}: "
                         + "; ".join(bad[:3]))
    return text


def run_blocks(work, header, netlist):
    """Every block bench at the corner, three at a time; the figures of each."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(SIMULATIONS) as pool:
        jobs = {bench: pool.submit(simulate, bench, os.path.join(work, bench), header, netlist)
                for bench in sorted(BLOCKS, key=lambda name: name != "dsm2_dc")}
        for bench, job in jobs.items():
            results[bench] = figures.read(job.result(), BLOCKS[bench], bench)
    return results


# -----------------------------------------------------------------------------
# Model parameters of the corner
# -----------------------------------------------------------------------------

def parameters(blocks, vdd, full_scale=1.0):
    settle = blocks["int1_settle"]
    noise = blocks["int1_noise"]
    swing = 2 * (min(vdd - OUTPUT_CM, OUTPUT_CM) - SWING_HEADROOM) / full_scale
    return model_sim.Parameters(
        a1=A1, a2=A2, c1=C1, c2=C2,
        g=blocks["int1_resonator"]["resonator_g"],
        gain1_db=blocks["ota1_loop"]["dc_gain_db"],
        gain2_db=blocks["ota2_loop"]["dc_gain_db"],
        errors=tuple(settle[f"state_error_{label}_pct"] for label in STEP_LABELS),
        x1_max=swing, x2_max=swing,
        noise=np.hypot(noise["noise_ph1_uv"], noise["noise_ph2_ktc_uv"]) * 1e-6 / full_scale,
        noise_ota=noise["noise_ota_uv"] * 1e-6 / full_scale,
        cp_ratio=noise["cp_over_cs1"])


# -----------------------------------------------------------------------------
# Transistor record at DC
# -----------------------------------------------------------------------------

def transistor_record(folder, vdd, clocks=DC_CLOCKS):
    """Input, decisions and both states at the end of ph1, after the recovery."""
    record = waveform.read_wrdata(os.path.join(folder, "dsm2_dc.txt"))
    params = waveform.deck_params(os.path.join(folder, "run.sp"))
    period = 1 / params["fs"]
    edges, bits = waveform.decisions(record, vdd)
    after = edges > RELEASE_CLOCKS * period
    needed = RECOVERY_CLOCKS + clocks
    if after.sum() < needed:
        raise waveform.RecordError(f"{after.sum()} decisions after reset release, {needed} needed")
    edges = edges[after][RECOVERY_CLOCKS:needed]
    bits = bits[after][RECOVERY_CLOCKS:needed]
    time = record["time"]
    states = []
    for side in ("x1", "x2"):
        signal = waveform.column(record, f"xdut.{side}p") - waveform.column(record, f"xdut.{side}n")
        states.append(waveform.sample(time, signal, edges - X1_SETUP))
    full_scale = params["vrp"] - params["vrn"]
    return {"u": np.full(clocks, DC_INPUT), "v": bits,
            "x1": states[0] / full_scale, "x2": states[1] / full_scale}


def rms(x):
    return float(np.sqrt(np.mean(np.square(x))))


def agreement(program, folder, record):
    """The replayed first integrator against the transistor X1, and the free loop."""
    start = (record["x1"][0], record["x2"][0])
    count = record["u"].size
    replayed = model_sim.run(program, folder, "replay", count=count, settle=0,
                             stimulus=record["u"], decisions=record["v"], start=start, trace=True)
    free = model_sim.run(program, folder, "free", count=count, settle=0,
                         stimulus=record["u"], start=start, trace=True)
    reference = rms(record["x1"])
    if reference == 0.0:
        raise BenchError("the transistor X1 is zero over the record")
    return {
        "int1_rms_error_pct": 100 * abs(rms(replayed.x1) - reference) / reference,
        "int1_rms_free_error_pct": 100 * abs(rms(free.x1) - reference) / reference,
        "int1_difference_rms_pct": 100 * rms(replayed.x1 - record["x1"]) / reference,
        "int1_rms_transistor_pct": 100 * reference,
        "int1_rms_model_pct": 100 * rms(replayed.x1),
        "int1_dc_peak_transistor_pct": 100 * float(np.max(np.abs(record["x1"]))),
        "int1_dc_peak_model_pct": 100 * float(np.max(np.abs(replayed.x1))),
    }


def save_record(record, path, note):
    """The transistor record as text, one clock a line, for the tests."""
    with open(path, "w") as handle:
        for line in note.splitlines():
            handle.write(f"# {line}\n")
        handle.write("# u v x1 x2\n")
        for u, v, x1, x2 in zip(record["u"], record["v"], record["x1"], record["x2"]):
            handle.write(f"{u:.6f} {v:+.0f} {x1:.9e} {x2:.9e}\n")


def load_record(path):
    table = np.loadtxt(path, comments="#", ndmin=2)
    if table.shape[1] != 4 or table.shape[0] < 16:
        raise ValueError(f"{path}: {table.shape} is no record of u, v, x1 and x2")
    return {"u": table[:, 0], "v": table[:, 1], "x1": table[:, 2], "x2": table[:, 3]}


# -----------------------------------------------------------------------------
# Loop figures
# -----------------------------------------------------------------------------

def tone_name(signal_bin, count=model_sim.COUNT):
    return f"tone_{signal_bin * model_sim.FS / count:.0f}_hz_sndr_db"


def loop_figures(program, folder):
    values = {}
    worst = None
    peak = 0.0
    for signal_bin in loop_tones.tone_set(model_sim.COUNT):
        sndr, record = model_sim.tone_sndr(program, folder, signal_bin, TONE_AMPLITUDE)
        values[tone_name(signal_bin)] = sndr
        peak = max(peak, record.x1_peak)
        if worst is None or sndr < worst[1]:
            worst = (signal_bin, sndr)
    values["sndr_db"] = worst[1]
    values["sndr_worst_tone_hz"] = worst[0] * model_sim.FS / model_sim.COUNT
    values["model_x1_peak_tones_pct"] = 100 * peak

    snr, _ = model_sim.tone_sndr(program, folder, DR_BIN, DR_AMPLITUDE)
    values["dr_snr_db"] = snr
    values["dr_db"] = snr - 20 * np.log10(DR_AMPLITUDE)

    _, record = model_sim.tone_sndr(program, folder, SWING_BIN, TONE_AMPLITUDE)
    values["model_x1_peak_pct"] = 100 * record.x1_peak
    values["model_x2_peak_pct"] = 100 * record.x2_peak
    return values


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main():
    try:
        work = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"model: run by signoff only ({error})")

    try:
        blocks = run_blocks(work, header, netlist)
        poly = blocks["int1_noise"]["poly_ktc_ratio"]
        if abs(poly - 1) > POLY_TOLERANCE:
            raise BenchError(f"int1_noise: res_high_po on 1 pF gives {poly:.3f} of kT/C")
        corner = parameters(blocks, vdd)
        with open(os.path.join(work, "model_parameters.json"), "w") as handle:
            json.dump(corner.__dict__, handle, indent=1)

        model_folder = os.path.join(work, "model")
        noisy = model_sim.build(corner, model_folder, "dsm2_model")
        quiet = model_sim.build(model_sim.Parameters(**{**corner.__dict__, "noise": 0.0,
                                                           "noise_ota": 0.0}),
                                model_folder, "dsm2_model_quiet")
        linear = model_sim.build(model_sim.Parameters(**{**corner.__dict__, "errors": (0.0,) * 6}),
                                 model_folder, "dsm2_model_linear")
        values = loop_figures(noisy, model_folder)

        # The worst tone again without noise and without step error, to tell
        # the two apart. Neither figure gates anything.
        worst_bin = int(round(values["sndr_worst_tone_hz"] * model_sim.COUNT / model_sim.FS))
        for name, program in (("quiet", quiet), ("linear", linear)):
            sndr, _ = model_sim.tone_sndr(program, model_folder, worst_bin, TONE_AMPLITUDE)
            values[f"sndr_worst_tone_{name}_db"] = sndr

        release = blocks["dsm2_dc"]["rst_release_clocks"]
        if abs(release - RELEASE_CLOCKS) > 0.5:
            raise BenchError(f"dsm2_dc: the controller released reset at clock {release:g}, "
                             f"not near {RELEASE_CLOCKS}")
        record = transistor_record(os.path.join(work, "dsm2_dc"), vdd)
        save_record(record, os.path.join(work, "dsm2_dc_record.txt"),
                    f"dsm2_dc at {os.environ.get('SIGNOFF_CORNER', '?')}, "
                    f"from {RECOVERY_CLOCKS} clocks after reset release")
        values.update(agreement(quiet, model_folder, record))
    except (BenchError, figures.FigureError, model_sim.ModelError, waveform.RecordError,
            ValueError, OSError) as error:
        sys.exit(f"model: {error}")

    # parameters taken from the blocks
    for name, value in (("model_g", corner.g), ("model_gain1_db", corner.gain1_db),
                        ("model_gain2_db", corner.gain2_db), ("model_swing", corner.x1_max),
                        ("model_noise_ktc_uv", 1e6 * corner.noise),
                        ("model_noise_ota_uv", 1e6 * corner.noise_ota),
                        ("model_cp_ratio", corner.cp_ratio)):
        print(f"{name} = {value:.6g}")
    for label, error in zip(STEP_LABELS, corner.errors):
        print(f"model_step_error_{label}_pct = {error:.6g}")
    for name, value in blocks["int1_noise"].items():
        print(f"{name} = {value:.6g}")

    # loop and agreement figures
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()

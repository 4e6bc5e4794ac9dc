# =============================================================================
# model_sim.py        SystemVerilog loop model, compiled and run by Icarus
# =============================================================================

import dataclasses
import os
import subprocess

import numpy as np

import figures
import spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", name) for name in ("dsm2_model.sv", "dsm2_model_tb.sv")]
TOP = "dsm2_model_tb"

FS = 4.096e6
OSR = 128
COUNT = 65536
SETTLE = 256
STEPS = (-1.70711, -1.0, -0.3, 0.3, 1.0, 1.70711)


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass
class Parameters:
    a1: float = 1 / 7
    a2: float = 0.5
    g: float = 0.0
    c1: float = 14.0
    c2: float = 14.0
    gain1_db: float = 1000.0
    gain2_db: float = 1000.0
    errors: tuple = (0.0,) * 6
    x1_max: float = 10.0
    x2_max: float = 10.0
    noise: float = 0.0
    noise_ota: float = 0.0
    cp_ratio: float = 0.0
    seed: int = 1

    def defines(self):
        values = {"A1": self.a1, "A2": self.a2, "G": self.g, "C1": self.c1, "C2": self.c2,
                  "GAIN1_DB": self.gain1_db, "GAIN2_DB": self.gain2_db,
                  "X1_MAX": self.x1_max, "X2_MAX": self.x2_max, "NOISE": self.noise,
                  "NOISE_OTA": self.noise_ota, "CP_RATIO": self.cp_ratio}
        if len(self.errors) != len(STEPS):
            raise ModelError(f"{len(self.errors)} step errors for {len(STEPS)} steps")
        for index, error in enumerate(self.errors):
            values[f"ERROR{index}"] = error
        for name, value in values.items():
            if not np.isfinite(value):
                raise ModelError(f"model parameter {name} is {value}")
        options = [f"-P{TOP}.{name}={float(value):.17g}" for name, value in values.items()]
        return options + [f"-P{TOP}.SEED={int(self.seed)}"]


@dataclasses.dataclass
class Record:
    bits: np.ndarray
    x1: np.ndarray = None
    x2: np.ndarray = None
    x1_peak: float = 0.0
    x2_peak: float = 0.0


# -----------------------------------------------------------------------------
# Build and run
# -----------------------------------------------------------------------------

def build(parameters, folder, name="dsm2_model"):
    """Compile the model with the given parameters; returns the vvp file."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-s", TOP, "-o", target] + parameters.defines() + SOURCES
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def run(program, folder, tag, count=COUNT, settle=SETTLE, bin=17, amplitude=0.0, offset=0.0,
        stimulus=None, decisions=None, start=(0.0, 0.0), trace=False):
    """Run the model once; returns a Record of the clocks after settle.

    stimulus, if given, is the input of every clock (settle included), and
    decisions, if given with it, replay V in place of the model's comparator.
    """
    folder = os.path.abspath(folder)
    bits_path = os.path.join(folder, f"{tag}.bits")
    arguments = ["vvp", "-n", program, f"+count={count}", f"+settle={settle}", f"+bin={bin}",
                 f"+amplitude={float(amplitude):.17g}", f"+offset={float(offset):.17g}", f"+bits={bits_path}"]
    if stimulus is not None:
        stimulus = np.asarray(stimulus, dtype=float)
        if not np.all(np.isfinite(stimulus)):
            raise ModelError("input record holds values that are not finite")
        if stimulus.size != count + settle:
            raise ModelError(f"{stimulus.size} input samples for {count + settle} clocks")
        input_path = os.path.join(folder, f"{tag}.input")
        with open(input_path, "w") as handle:
            if decisions is None:
                handle.writelines(f"{u:.17g}\n" for u in stimulus)
            else:
                decisions = np.asarray(decisions, dtype=float)
                if not np.all(np.isin(decisions, (-1.0, 1.0))):
                    raise ModelError("decisions other than -1 and +1")
                if decisions.size != stimulus.size:
                    raise ModelError(f"{decisions.size} decisions for {stimulus.size} inputs")
                handle.writelines(f"{u:.17g} {int(v > 0)}\n" for u, v in zip(stimulus, decisions))
                arguments.append("+replay")
        arguments.append(f"+input={input_path}")
    arguments += [f"+x1_start={float(start[0]):.17g}", f"+x2_start={float(start[1]):.17g}"]
    trace_path = os.path.join(folder, f"{tag}.trace")
    if trace:
        arguments.append(f"+trace={trace_path}")

    result = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log.upper():
        raise ModelError(f"model run {tag} failed:\n{log}")
    values = figures.read(log, ["clocks", "x1_peak", "x2_peak"], f"model run {tag}")
    if values["clocks"] != count:
        raise ModelError(f"model run {tag} ran {values['clocks']:.0f} clocks, not {count}")

    with open(bits_path) as handle:
        text = handle.read().strip()
    if len(text) != count or set(text) - {"0", "1"}:
        raise ModelError(f"model run {tag} wrote {len(text)} bits for {count} clocks")
    record = Record(bits=np.where(np.frombuffer(text.encode(), dtype=np.uint8) == ord("1"), 1.0, -1.0),
                    x1_peak=values["x1_peak"], x2_peak=values["x2_peak"])
    if trace:
        table = np.loadtxt(trace_path, ndmin=2)
        if table.shape != (count, 3):
            raise ModelError(f"model run {tag} traced {table.shape[0]} clocks for {count}")
        record.x1, record.x2 = table[:, 1], table[:, 2]
    return record


# -----------------------------------------------------------------------------
# Spectra
# -----------------------------------------------------------------------------

def band_bins(count=COUNT):
    return count // (2 * OSR)


def tone_sndr(program, folder, signal_bin, amplitude, count=COUNT):
    """SNDR of one coherent tone in the band, and the run's record."""
    record = run(program, folder, f"tone_{signal_bin}_{amplitude:.3g}", count=count,
                 bin=signal_bin, amplitude=amplitude)
    return spectrum.sndr_db(record.bits, signal_bin, band_bins(count)), record

import subprocess
import tempfile
from pathlib import Path

MODEL = Path(__file__).resolve().parent
SOURCES = (MODEL / "satdsm_model.sv", MODEL / "tb_satdsm_model.sv")
TOP = "tb_satdsm_model"

# keyword name -> SystemVerilog parameter
PARAMETERS = {
    "gain1": "GAIN1",
    "gain2": "GAIN2",
    "inv_beta1": "INV_BETA1",
    "inv_beta2": "INV_BETA2",
    "resonator": "RESONATOR",
    "ota_gain": "OTA_GAIN",
    "ota_gain_edge": "OTA_GAIN_EDGE",
    "state_edge": "STATE_EDGE",
    "noise_rms": "NOISE_RMS",
    "seed": "SEED",
}
# settling table: step sizes and the fraction of a rising or falling step left unsettled
PARAMETERS.update({f"settle_{kind}_{index}": f"SETTLE_{kind.upper()}_{index}"
                   for kind in ("step", "rise", "fall") for index in range(1, 5)})


class ModelError(RuntimeError):
    """Raised when Icarus cannot build or run the model."""


def compile_model(work, **parameters):
    """Build the testbench with the given model parameters and return the vvp file."""
    unknown = sorted(set(parameters) - set(PARAMETERS))
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(unknown)}")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(work / "model.vvp")]
    for name, value in sorted(parameters.items()):
        text = str(int(value)) if name == "seed" else repr(float(value))
        command += ["-P", f"{TOP}.{PARAMETERS[name]}={text}"]
    command += [str(path) for path in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run iverilog: {error}") from error
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return work / "model.vvp"


def run(vvp, cycles, level=0.0, amplitude=0.0, tone_bin=0, points=65536, settle=0, reset=4, phase=0.0):
    """Run a built model and return its bits (+1 or -1) for cycles cycles after settle.

    The input is level + amplitude sin(2 pi tone_bin n / points + phase), with n counted
    from the first recorded cycle. Reset is held for reset cycles before the first one.
    """
    vvp = Path(vvp)
    out = vvp.with_name(f"bits_{tone_bin}_{cycles}.txt")
    if out.exists():
        out.unlink()
    command = ["vvp", "-n", str(vvp), f"+out={out}", f"+cycles={int(cycles)}",
               f"+level={float(level)!r}", f"+amplitude={float(amplitude)!r}",
               f"+bin={int(tone_bin)}", f"+points={int(points)}", f"+settle={int(settle)}",
               f"+reset={int(reset)}", f"+phase={float(phase)!r}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run vvp: {error}") from error
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise ModelError(f"vvp failed: {(result.stdout + result.stderr).strip()}")
    return read_bits(out, cycles)


def read_bits(path, cycles):
    """Exactly cycles bits from the testbench's file, lines of 1 (+1) and 0 (-1)."""
    try:
        text = "".join(Path(path).read_text().split())
    except OSError as error:
        raise ModelError(f"the model wrote no bits: {error}") from error
    if len(text) != cycles or set(text) - {"0", "1"}:
        raise ModelError(f"{path}: expected {cycles} bits of 1 or 0")
    return [1 if bit == "1" else -1 for bit in text]


def bitstream(x, cycles, work=None, **parameters):
    """Bits of the model at a DC input x (full-scale units) for cycles cycles from reset release.

    Bit 0 is the decision of the first rising clock edge with reset low, taken on the
    reset state y1 = y2 = 0. Keywords are the model parameters in lower case (the keys
    of PARAMETERS); the rest keep the model's defaults. work names a folder for the build,
    otherwise a temporary one is used.
    """
    if work is not None:
        return run(compile_model(work, **parameters), cycles, level=x)
    with tempfile.TemporaryDirectory(prefix="satdsm_model_") as folder:
        return run(compile_model(folder, **parameters), cycles, level=x)

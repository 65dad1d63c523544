"""Compile and run a model testbench with Icarus, and collect its figures."""

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import modelparams
from benchcommon import simulator_slot

ROOT = Path(__file__).resolve().parent.parent

# figures every testbench must print
FIGURES = {
    "model_step_tb": ("cycles", "vctrl_start", "vctrl_end", "error_end_ps", "late_fraction", "guard_fraction",
                      "both_flags_fraction"),
    "model_lock_tb": ("lock_cycles", "fail", "band", "vctrl", "error_ps"),
    "model_ramp_tb": ("ramp_lock_drops", "ramp_tap16_ps", "ramp_band_changes", "band_start",
                      "band_end"),
    "model_bw_tb": ("bandwidth_mhz", "bw_amplitude_ps", "band", "vlock"),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1fs\)$")
PROBLEM = re.compile(r"^\s*(ERROR|FATAL)\b")


class ModelError(RuntimeError):
    pass


def sources(top, root=ROOT, extra=()):
    # packages first, since Icarus needs them before the modules that import them
    model = sorted((root / "model").glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    rtl = sorted((root / "rtl").glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    bench = root / "tb" / f"{top}.sv"
    if not model:
        raise ModelError(f"no model sources in {root / 'model'}")
    if not bench.is_file():
        raise ModelError(f"no testbench {bench}")
    return model + rtl + [Path(path).resolve() for path in extra] + [bench]


def compile_bench(top, workdir, root=ROOT, extra=()):
    """Compile once per workdir, again only when a source has changed."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    files = sources(top, root, extra)
    image = workdir / f"{top}.vvp"
    stamp = workdir / f"{top}.sources"
    listing = "\n".join(f"{path} {path.stat().st_mtime_ns}" for path in files)
    if image.is_file() and stamp.is_file() and stamp.read_text() == listing:
        return image

    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in files]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    messages = result.stdout + result.stderr
    if result.returncode != 0 or not image.is_file() or re.search(r"(?i)\b(error|sorry)\b", messages):
        raise ModelError(f"compile of {top} failed:\n{messages}")
    stamp.write_text(listing)
    return image


def parse(text, expect=()):
    """Figures of a run's output. Anything else than a figure, a comment or the finish line fails."""
    figures = {}
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if not line.strip() or line.lstrip().startswith("#") or FINISH.match(line):
            continue
        if PROBLEM.match(line):
            detail = "\n".join(lines[number:number + 2])
            raise ModelError(f"model run stopped:\n{detail}")
        match = FIGURE.match(line)
        if not match:
            raise ModelError(f"unparsed line in model output: {line!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise ModelError(f"figure {name} = {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is {text_value}")
        if name in figures:
            raise ModelError(f"figure {name} printed twice")
        figures[name] = value

    missing = [name for name in expect if name not in figures]
    if missing:
        raise ModelError(f"missing figures: {', '.join(missing)}")
    if not figures:
        raise ModelError("the run printed no figures")
    return figures


def with_input_duty(params, duty):
    """A parameter set for an input of the given duty. The model's receiver times tap0's fall by
    rx_duty, which the model bench measures at a 50 % input, so we take the receiver to pass the
    input's duty error on one for one and shift rx_duty by it."""
    if not isinstance(params, dict):
        try:
            params = modelparams.read(params)
        except modelparams.ParamError as error:
            raise ModelError(str(error)) from None
    try:
        duty = float(duty)
    except (TypeError, ValueError):
        raise ModelError(f"input duty {duty!r} is not a number") from None
    if not 0.0 < duty < 1.0:
        raise ModelError(f"input duty {duty} lies outside (0, 1)")
    scalars = dict(params["scalars"])
    scalars["rx_duty"] = scalars["rx_duty"] + duty - 0.5
    if not 0.0 < scalars["rx_duty"] < 1.0:
        raise ModelError(f"an input duty of {duty} puts rx_duty at {scalars['rx_duty']}, outside (0, 1)")
    return {**params, "scalars": scalars}


def run(top, params, workdir, plusargs=None, expect=None, root=ROOT, extra=(), cpu=None, input_duty=None):
    """Run tb/TOP.sv with +params and the plusargs, return its figures.

    params is a file path or a dict as modelparams.read() returns it. extra names more source
    files to compile, after rtl/. cpu, a list, gets the run's CPU seconds. input_duty, when given,
    shifts rx_duty as with_input_duty() does and reaches the testbench as +input_duty.
    """
    workdir = Path(workdir).resolve()
    image = compile_bench(top, workdir, root, extra)

    header = ()
    if input_duty is not None:
        source = params if not isinstance(params, dict) else "the parameter set given"
        params = with_input_duty(params, input_duty)
        plusargs = {**(plusargs or {}), "input_duty": f"{float(input_duty):g}"}
        header = (f"{source} with rx_duty shifted to {params['scalars']['rx_duty']:.6f} for an input duty of "
                  f"{float(input_duty):g}",)
    if isinstance(params, dict):
        path = workdir / f"{top}.params"
        modelparams.write(path, **params, header=header)
        params = path
    params = Path(params).resolve()
    if not params.is_file():
        raise ModelError(f"no parameter file {params}")

    command = ["vvp", "-n", str(image), f"+params={params}"]
    command += [f"+{name}={value}" for name, value in (plusargs or {}).items()]
    # stderr goes to a file, so that both streams can be read whole after the process is reaped
    # with its own CPU figures
    with simulator_slot(), tempfile.TemporaryFile(mode="w+") as errors:
        try:
            process = subprocess.Popen(command, cwd=workdir, text=True, stdout=subprocess.PIPE, stderr=errors)
        except FileNotFoundError:
            raise ModelError("vvp is not installed") from None
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        errors.seek(0)
        output += errors.read()
    code = os.waitstatus_to_exitcode(status)
    (workdir / f"{top}.log").write_text(output)
    if cpu is not None:
        cpu.append(usage.ru_utime + usage.ru_stime)

    if code != 0:
        tail = "\n".join(output.splitlines()[-6:])
        raise ModelError(f"{top} exited with {code}:\n{tail}")
    if expect is None:
        expect = FIGURES.get(top, ())
    return parse(output, expect)

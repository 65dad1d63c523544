#!/usr/bin/env python3
"""Flow bench: dll_ctrl through the stock OpenROAD flow on asap7, then timing, skew and power."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA = ROOT / "flow" / "sta.tcl"
DUMP = ROOT / "flow" / "dump.sv"

# library lists of the flow's platform, by the corner they serve here
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}

BAND = [f"c[{j}]" for j in range(31)] + [f"f[{i}]" for i in range(15)]
PRESET = ["pre[0]", "pre[1]", "cp_en"]

# Power workload: the logic bench's lock case at 1.8 GHz on the tt set, so clk_div runs at
# 225 MHz, and the testbench runs pclk at clk_div's period times 1.013.
WORKLOAD = {"case": "lock", "label": "lock_tt_1.8GHz", "freq": 1.8e9, "temp": 25.0}
WORKLOAD_CLK_DIV_PS = 8 / WORKLOAD["freq"] * 1e12
WORKLOAD_PCLK_PS = WORKLOAD_CLK_DIV_PS * 1.013
SCOPE = "dll_ctrl_tb.dut"


class FlowError(RuntimeError):
    pass


def need(tool):
    path = shutil.which(tool)
    if path is None:
        raise FlowError(f"{tool} is not installed")
    return path


def run(command, log, **options):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, text=True, **options)
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text().splitlines()[-15:])
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... exited with {result.returncode} ({log}):\n{tail}")
    return Path(log).read_text()


# ---- parsing

def worst_slacks(text):
    """Worst setup and hold slack in ps from report_worst_slack."""
    found = {}
    for side, value in re.findall(r"^worst slack (max|min) (\S+)$", text, re.M):
        if side in found:
            raise FlowError(f"worst slack {side} printed twice")
        try:
            found[side] = float(value)
        except ValueError:
            raise FlowError(f"worst slack {side} unreadable: {value!r}") from None
    if set(found) != {"max", "min"}:
        raise FlowError("report has no worst setup or hold slack")
    if any(abs(value) > 1e6 for value in found.values()):
        raise FlowError("a worst slack is unconstrained")
    return found["max"], found["min"]


def tagged(text, key):
    """Values of 'flow KEY value' lines; exactly one must be there."""
    values = re.findall(rf"^flow {key} (\S+)$", text, re.M)
    if len(values) != 1:
        raise FlowError(f"expected one 'flow {key}' line, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise FlowError(f"flow {key} unreadable: {values[0]!r}") from None


def arrivals(text):
    """Port: (max rise, max fall, min rise, min fall) arrival in ps."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("flow arrival "):
            continue
        fields = line.split()[2:]
        try:
            found[fields[0]] = tuple(float(value) for value in fields[1:])
        except (IndexError, ValueError):
            raise FlowError(f"arrival line unreadable: {line!r}") from None
        if len(found[fields[0]]) != 4:
            raise FlowError(f"arrival line unreadable: {line!r}")
    return found


def skew(found, ports):
    """Latest edge over the ports, the window from the earliest early edge to it, and the spread
    of the late edges alone, in ps."""
    missing = [port for port in ports if port not in found]
    if missing:
        raise FlowError(f"no arrival for {', '.join(missing)}")
    late = [time for port in ports for time in found[port][:2]]
    early = [time for port in ports for time in found[port][2:]]
    return max(late), max(late) - min(early), max(late) - min(late)


def drc_violations(report, log):
    """Violations in the router's DRC report, which must agree with its last count in the log."""
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed route log has no violation count")
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != int(counts[-1]):
        raise FlowError(f"DRC report lists {listed} violations, the router's log {counts[-1]}")
    return listed


def power_mw(text):
    """Total power in mW from report_power."""
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0+%$", text, re.M)
    if len(rows) != 1:
        raise FlowError(f"expected one Total row in the power report, found {len(rows)}")
    try:
        return float(rows[0][3]) * 1e3
    except ValueError:
        raise FlowError(f"power total unreadable: {rows[0][3]!r}") from None


def vcd_activity(text, scope):
    """Toggles and share of time high of every bit under scope, by its name below it, and the
    length of the dump in the dump's time unit."""
    header, _, body = text.partition("$enddefinitions")
    if not body:
        raise FlowError("waveform has no $enddefinitions")
    names, path = {}, []
    for tokens in re.findall(r"\$(scope|upscope|var)\b(.*?)\$end", header, re.S):
        kind, words = tokens[0], tokens[1].split()
        if kind == "scope":
            path.append(words[1])
        elif kind == "upscope":
            path.pop()
        elif words[0] != "parameter":
            prefix = ".".join(path)
            if prefix != scope and not prefix.startswith(scope + "."):
                continue
            width, code, name = int(words[1]), words[2], words[3]
            local = ".".join(path[len(scope.split(".")):] + [name])
            if len(words) > 4:
                msb, _, lsb = words[4].strip("[]").partition(":")
                msb, lsb = int(msb), int(lsb or msb)
                step = -1 if msb >= lsb else 1
                bits = [f"{local}[{index}]" for index in range(msb, lsb + step, step)]
            else:
                bits = [local] if width == 1 else [f"{local}[{index}]" for index in range(width - 1, -1, -1)]
            if len(bits) != width:
                raise FlowError(f"waveform variable {local} has {width} bits and {len(bits)} indices")
            names.setdefault(code, []).append(bits)
    if not names:
        raise FlowError(f"waveform has no variables under {scope}")

    state = {}       # code: current value, most significant bit first
    toggles = {}     # (code, bit): count
    high = {}        # (code, bit): time high
    since = {}       # (code, bit): time of the last change to 1
    now = start = None
    tokens = iter(re.sub(r"\$comment\b.*?\$end", " ", body, flags=re.S).split())
    for token in tokens:
        head = token[0]
        if head == "#":
            now = int(token[1:])
            start = now if start is None else start
            continue
        if head in "bBrR":
            value, code = token[1:].lower(), next(tokens, None)
            if code is None:
                raise FlowError("waveform ends inside a value change")
            if head in "rR":
                continue
        elif head in "01xzXZ":
            value, code = head.lower(), token[1:]
        else:
            continue
        if code not in names:
            continue
        if now is None:
            raise FlowError("waveform changes before its first time stamp")
        width = len(names[code][0])
        if not set(value) <= set("01xz"):
            raise FlowError(f"waveform value unreadable: {token!r}")
        value = value.rjust(width, value[0] if value[0] in "xz" else "0")[-width:]
        old = state.get(code, "x" * width)
        for bit, (before, after) in enumerate(zip(old, value)):
            key = (code, bit)
            if {before, after} == {"0", "1"}:
                toggles[key] = toggles.get(key, 0) + 1
            if before == "1" and after != "1":
                high[key] = high.get(key, 0) + now - since[key]
            if after == "1" and before != "1":
                since[key] = now
        state[code] = value
    if now is None or now <= start:
        raise FlowError("waveform has no time")
    length = now - start
    for code, value in state.items():
        for bit, level in enumerate(value):
            if level == "1":
                high[(code, bit)] = high.get((code, bit), 0) + now - since[(code, bit)]

    activity = {}
    for code, aliases in names.items():
        for bits in aliases:
            for bit, name in enumerate(bits):
                activity[name] = (toggles.get((code, bit), 0), high.get((code, bit), 0) / length)
    return activity, length


def activity_tcl(activity, length_ps):
    """A Tcl dict of density (transitions per ps, the library's unit) and duty by name."""
    if length_ps <= 0:
        raise FlowError("workload of no length")
    lines = ["set activity {"]
    for name, (count, duty) in sorted(activity.items()):
        lines.append(f"  {{{name}}} {{{count / length_ps:.6e} {duty:.4f}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


# ---- steps

def make_flow(work, cores):
    """The stock flow to the final GDS; its wall and CPU seconds, and the flow's folders."""
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", f"OPENROAD_EXE={need('openroad')}",
               f"YOSYS_EXE={need('yosys')}"]
    printed = subprocess.run(command + ["-s"] + [f"print-{name}" for name in
                                                 ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", *CORNERS.values()]],
                             capture_output=True, text=True, cwd=work)
    values = dict(re.findall(r"^(\w+): (.*)$", printed.stdout, re.M))
    if printed.returncode != 0 or len(values) != 3 + len(CORNERS):
        raise FlowError(f"the flow's Makefile did not print its folders and libraries:\n{printed.stderr}")
    before, clock = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    run(command + ["finish"], work / "make.log", cwd=work)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return time.monotonic() - clock, cpu, values


def workload(work):
    """The lock case with a waveform of dll_ctrl."""
    model = sorted((ROOT / "model").glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    image = work / "workload.vvp"
    sources = model + sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "dll_ctrl_tb.sv", DUMP]
    command = ["iverilog", "-g2012", "-s", "dll_ctrl_tb", "-s", "flow_dump", "-o", str(image)]
    run(command + [str(path) for path in sources], work / "workload_compile.log")
    arguments = {**WORKLOAD, "params": logic.params_path("tt")}
    output = logic.run_image(image, arguments, work / "workload.log")
    count, line = logic.parse_case(output.replace("VCD info: dumpfile workload.vcd opened for output.\n", ""),
                                   WORKLOAD["label"])
    if count:
        raise FlowError(f"the workload failed: {line}")
    return work / "workload.vcd"


def main():
    if len(sys.argv) > 2:
        raise FlowError("usage: flow/run.py [WORK_FOLDER]")
    folder = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("no work folder: give one or set SIGNOFF_DIR")
    work = Path(folder).resolve()
    if (work / "results").exists():
        raise FlowError(f"{work} holds an earlier flow run, which make would take as done: give an empty folder")
    work.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("FLOW_HOME") or not (Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is unset or holds no Makefile")
    for tool in ("make", "openroad", "yosys", "klayout", "iverilog", "vvp"):
        need(tool)
    cores = os.environ.get("FLOW_CORES", "2")

    wall, cpu, values = make_flow(work, cores)
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")
    print("note: make lvs is not run, because the flow's make lvs fails as installed on this machine")
    results, reports, logs = (Path(values[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
    for path in (results / "6_final.odb", results / "6_final.spef", results / "6_final.gds",
                 reports / "5_route_drc.rpt", logs / "5_2_route.log"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    # the router's violations
    report, log = (reports / "5_route_drc.rpt").read_text(), (logs / "5_2_route.log").read_text()
    print(f"drc_violations = {drc_violations(report, log)}")

    # workload
    activity, length_fs = vcd_activity(workload(work).read_text(), SCOPE)
    (work / "activity.tcl").write_text(activity_tcl(activity, length_fs / 1e3))

    # one session a corner
    text = {}
    for corner, libraries in CORNERS.items():
        env = {**os.environ, "FLOW_LIBS": values[libraries], "FLOW_ODB": str(results / "6_final.odb"),
               "FLOW_SPEF": str(results / "6_final.spef"), "FLOW_SDC": str(SDC)}
        if corner == "typical":
            env.update(FLOW_ACTIVITY=str(work / "activity.tcl"), FLOW_CLK_DIV_PS=f"{WORKLOAD_CLK_DIV_PS:.1f}",
                       FLOW_PCLK_PS=f"{WORKLOAD_PCLK_PS:.1f}")
        text[corner] = run([need("openroad"), "-exit", "-no_init", "-threads", cores, str(STA)],
                           work / f"sta_{corner}.log", env=env)

    print(f"cells = {tagged(text['slow'], 'cells'):.0f}")
    print(f"area_um2 = {tagged(text['slow'], 'area_um2'):.1f}")
    setup, hold = worst_slacks(text["slow"])
    print(f"setup_slack_ns = {setup / 1e3:.4f}")
    print(f"hold_slack_slow_ns = {hold / 1e3:.4f}")
    setup, hold = worst_slacks(text["fast"])
    print(f"setup_slack_fast_ns = {setup / 1e3:.4f}")
    print(f"hold_slack_ns = {hold / 1e3:.4f}")
    for corner in ("slow", "fast"):
        found = arrivals(text[corner])
        for group, ports in (("band", BAND), ("preset", PRESET)):
            last, window, spread = skew(found, ports)
            print(f"{group}_skew_{corner}_ps = {window:.1f}")
            print(f"{group}_spread_{corner}_ps = {spread:.1f}")
            print(f"{group}_last_{corner}_ps = {last:.1f}")

    # power
    for key in ("annotated_registers", "annotated_nets"):
        print(f"power_{key} = {tagged(text['typical'], key):.0f}")
    for origin, count in re.findall(r"^flow activity (\w+) (\d+)$", text["typical"], re.M):
        print(f"power_{origin}_pins = {count}")
    print(f"power_mw = {power_mw(text['typical']):.4f}")


if __name__ == "__main__":
    # the figure is printed on a failed run too, because the CPU was spent all the same
    status = 0
    try:
        main()
    except (FlowError, logic.BenchError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_s = {logic.cpu_seconds():.1f}", flush=True)
    sys.exit(status)

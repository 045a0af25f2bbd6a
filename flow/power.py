import argparse
import importlib.util
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "invar_spur_logic" / "base"
LOGIC = ["synchroniser", "mash111", "edge_counter", "band_search", "pump_code", "lock_detect", "regs",
         "channel_load", "sequencer", "invar_spur_logic"]
BENCH_SCOPE = "locked_bench"
DUT_SCOPE = "locked_bench.dut"
CLOCKS = {"refclk", "clk_div"}
TYPICAL_LIBERTY = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# the average clk_div period in lock is the reference period
LOCKED_PERIOD_NS = 8.0


class PowerError(Exception):
    pass


def read_vcd(text):
    """Signals and value changes of a VCD: ({code: [(scope, name, width)]}, {code: [(time, value)]},
    time unit in ns)."""
    signals = {}
    changes = {}
    scope = []
    unit_ns = None
    time_now = None
    tokens = iter(text.split())
    for token in tokens:
        if token == "$timescale":
            words = []
            for word in tokens:
                if word == "$end":
                    break
                words.append(word)
            match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", "".join(words))
            if not match:
                raise PowerError(f"unreadable timescale {' '.join(words)!r}")
            scale = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}[match.group(2)]
            unit_ns = int(match.group(1)) * scale
        elif token == "$scope":
            next(tokens)
            scope.append(next(tokens))
            if next(tokens) != "$end":
                raise PowerError("garbled $scope")
        elif token == "$upscope":
            scope.pop()
            next(tokens)
        elif token == "$var":
            words = []
            for word in tokens:
                if word == "$end":
                    break
                words.append(word)
            if len(words) < 4:
                raise PowerError(f"garbled $var {' '.join(words)!r}")
            kind, width, code, name = words[:4]
            if kind in ("real", "parameter", "event"):
                continue
            signals.setdefault(code, []).append((".".join(scope), name, int(width)))
            changes.setdefault(code, [])
        elif token in ("$comment", "$date", "$version"):
            for word in tokens:
                if word == "$end":
                    break
        elif token in ("$enddefinitions", "$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        elif token.startswith("#"):
            time_now = int(token[1:])
        elif token[0] in "bB":
            value = token[1:]
            code = next(tokens)
            if code in changes and time_now is not None:
                changes[code].append((time_now, value.lower()))
        elif token[0] in "rR":
            next(tokens)
        elif token[0] in "01xXzZ":
            code = token[1:]
            if code in changes and time_now is not None:
                changes[code].append((time_now, token[0].lower()))
        else:
            raise PowerError(f"unexpected VCD token {token!r}")
    if unit_ns is None:
        raise PowerError("VCD has no timescale")
    if not signals:
        raise PowerError("VCD has no signals")
    return signals, changes, unit_ns


def bits_of(value, width):
    """Bits of a VCD value, least significant first, extended as the VCD rules say."""
    if len(value) < width:
        fill = value[0] if value[0] in "xz" else "0"
        value = fill * (width - len(value)) + value
    return value[::-1][:width]


def bit_activity(changes, width, start, end):
    """Toggles and time high of each bit over [start, end], in VCD time units."""
    toggles = [0] * width
    high = [0.0] * width
    current = None
    since = start
    for time_point, value in changes:
        bits = bits_of(value, width)
        if time_point <= start:
            current = bits
            continue
        if time_point > end:
            break
        if current is None:
            raise PowerError("a signal has no value at the start of the window")
        for index in range(width):
            if current[index] == "1":
                high[index] += time_point - since
            if bits[index] != current[index]:
                if "x" in (bits[index], current[index]) or "z" in (bits[index], current[index]):
                    raise PowerError("unknown value in the window")
                toggles[index] += 1
        current = bits
        since = time_point
    if current is None:
        raise PowerError("a signal has no value in the window")
    for index in range(width):
        if current[index] == "1":
            high[index] += end - since
    return toggles, high


def window_of(signals, changes):
    """Start and end of the activity window, from the bench's window flag."""
    codes = [code for code, names in signals.items() if (BENCH_SCOPE, "window", 1) in names]
    if len(codes) != 1:
        raise PowerError("VCD has no window flag")
    flag = changes[codes[0]]
    rises = [time_point for time_point, value in flag if value == "1"]
    if not rises:
        raise PowerError("window flag never rises")
    start = rises[0]
    falls = [time_point for time_point, value in flag if value == "0" and time_point > start]
    if not falls:
        raise PowerError("window flag never falls")
    end = falls[0]
    return start, end


def signal_activity(text):
    """{(scope, name): (width, toggles, high fraction)} over the window, and the window in ns."""
    signals, changes, unit_ns = read_vcd(text)
    start, end = window_of(signals, changes)
    activity = {}
    for code, names in signals.items():
        width = names[0][2]
        toggles, high = bit_activity(changes[code], width, start, end)
        duty = [time_high / (end - start) for time_high in high]
        for scope, name, _ in names:
            activity[(scope, name)] = (width, toggles, duty)
    return activity, (end - start) * unit_ns


FLOP_NAME = re.compile(r"^\\?(?P<path>[A-Za-z_][\w.]*?)(\[(?P<index>\d+)\])?\$_(?P<kind>DFF|DFFE)_(?P<flags>[PN][PN][01]P?)_$")


def flop_bit(instance, activity):
    """Toggles and duty of the register bit that a flop of the flattened netlist holds."""
    match = FLOP_NAME.match(instance)
    if not match:
        raise PowerError(f"flop {instance!r} does not name a register bit")
    path = match.group("path").split(".")
    scope = ".".join([DUT_SCOPE] + path[:-1])
    name = path[-1]
    index = int(match.group("index")) if match.group("index") is not None else 0
    if (scope, name) in activity:
        width, toggles, duty = activity[(scope, name)]
        bit = index
    else:
        # an unpacked array is flattened word by word; in the locked window its words hold one value
        words = sorted(key for key in activity if key[0] == scope and key[1].startswith(f"\\{name}["))
        if not words:
            raise PowerError(f"flop {instance!r} has no signal in the VCD")
        width = activity[words[0]][0]
        word, bit = divmod(index, width)
        if word >= len(words):
            raise PowerError(f"flop {instance!r} lies beyond {name}")
        width, toggles, duty = activity[(scope, f"\\{name}[{word}]")]
    if bit >= width:
        raise PowerError(f"flop {instance!r} lies beyond {name}")
    high = duty[bit]
    # a flop that resets to one is mapped onto a reset flop between two inverters
    if match.group("flags")[2] == "1":
        high = 1.0 - high
    return toggles[bit], high


NETLIST_FLOP = re.compile(r"^\s*(sg13g2_(?:df|sdf|dl[hl])\w*)\s+(\\\S+|\w+)\s*\(", re.MULTILINE)


def netlist_flops(text):
    flops = [name for _, name in NETLIST_FLOP.findall(text)]
    if not flops:
        raise PowerError("netlist has no flops")
    return flops


def activity_commands(flops, ports, activity, window_ns):
    lines = []
    for instance in flops:
        toggles, high = flop_bit(instance, activity)
        name = instance.lstrip("\\")
        lines.append(f"set_power_activity -pins [get_pins {{{name}/Q}}] -density {toggles / window_ns:.6g} -duty {high:.6g}")
    for port in ports:
        if port in CLOCKS:
            continue
        key = (BENCH_SCOPE, port)
        if key not in activity:
            raise PowerError(f"input {port} is not in the VCD")
        width, toggles, duty = activity[key]
        for bit in range(width):
            pin = port if width == 1 else f"{port}[{bit}]"
            lines.append(f"set_power_activity -input_ports [get_ports {{{pin}}}] "
                         f"-density {toggles[bit] / window_ns:.6g} -duty {duty[bit]:.6g}")
    return lines


def parse_power(text):
    """Total power in W from report_power."""
    totals = [line for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise PowerError(f"power report has {len(totals)} Total lines")
    fields = totals[0].split()
    if len(fields) != 6 or fields[5] != "100.0%":
        raise PowerError(f"garbled Total line {totals[0]!r}")
    try:
        internal, switching, leakage, total = (float(field) for field in fields[1:5])
    except ValueError as error:
        raise PowerError(f"garbled Total line {totals[0]!r}") from error
    if not 0.0 < total < 1.0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise PowerError(f"Total line does not add up: {totals[0]!r}")
    return total


INPUTS = ["rst_n", "en", "reg_addr", "reg_wdata", "reg_we"]


def flow_bench():
    specification = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def main():
    options = argparse.ArgumentParser(description="power of the routed logic in a locked run")
    options.add_argument("--out", default=str(ROOT / "build" / "flow" / "power"))
    arguments = options.parse_args()
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    # locked run of the RTL
    vvp = out / "locked_bench.vvp"
    vcd = out / "locked.vcd"
    for stale in (vvp, vcd):
        stale.unlink(missing_ok=True)
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in LOGIC] + [str(ROOT / "flow" / "locked_bench.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp)] + sources, check=True)
    run = subprocess.run(["vvp", "-n", str(vvp), f"+vcd={vcd}"], cwd=out, capture_output=True, text=True)
    (out / "locked_bench.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "window end" not in run.stdout:
        raise PowerError(f"locked run failed:\n{run.stdout}{run.stderr}")

    activity, window_ns = signal_activity(vcd.read_text())
    if sum(activity[(DUT_SCOPE, "p")][1]) == 0:
        raise PowerError("p never moves in the window, so the channel is not fractional")

    # routed layout built from the sources as they are now
    # The build is matched by the digests that the flow bench stamps, not by file times,
    # because a source edited while the flow ran is older than its results.
    build = flow_bench()
    try:
        current = build.stamped(build.flow_inputs(), build.built_outputs(), build.STAMP)
    except build.FlowError as failure:
        raise PowerError(str(failure)) from None
    if not current:
        raise PowerError("the routed logic was not built from the sources as they are now: run the flow first")
    flops = netlist_flops((RESULTS / "6_final.v").read_text())
    commands = activity_commands(flops, INPUTS, activity, window_ns)
    (out / "activity.tcl").write_text("\n".join(commands) + "\n")
    script = out / "power.tcl"
    script.write_text(
        f"read_liberty {os.environ['FLOW_HOME']}/{TYPICAL_LIBERTY}\n"
        f"read_db {RESULTS / '6_final.odb'}\n"
        f"read_spef {RESULTS / '6_final.spef'}\n"
        f"create_clock -name refclk -period 8.0 [get_ports refclk]\n"
        f"create_clock -name clk_div -period {LOCKED_PERIOD_NS} [get_ports clk_div]\n"
        "set_propagated_clock [all_clocks]\n"
        f"source {out / 'activity.tcl'}\n"
        "report_power -digits 6\n")
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)],
                         cwd=out, capture_output=True, text=True)
    (out / "power.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^(?:\[?ERROR|Warning|\[WARNING)", run.stdout + run.stderr, re.MULTILINE):
        raise PowerError(f"OpenSTA power run failed or warned, see {out / 'power.log'}")
    total = parse_power(run.stdout)

    print(f"window_ns = {window_ns:.1f}")
    print(f"flops = {len(flops)}")
    print(f"logic_power_mw = {total * 1e3:.4f}")
    print(f"power_seconds = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (PowerError, OSError, subprocess.CalledProcessError, KeyError) as error:
        print(f"logic power cannot be found: {error}", file=sys.stderr)
        sys.exit(1)

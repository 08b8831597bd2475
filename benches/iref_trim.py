import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

TARGET = 20e-6  # A
STEP_PCT = 0.65  # nominal code step, % of TARGET
STEP = STEP_PCT / 100 * TARGET
CODES = 64
BITS = 6
RESET_CODE = 32
TRIM_TEMP = 27.0
TRIM_SUPPLY = 1.8
SWEEP_TEMPS = (-20.0, 0.0, 27.0, 55.0, 85.0)
SWEEP_SUPPLIES = (1.62, 1.8, 1.98)
FILTER_GAP = 1e-3  # V, VGF - VGM beyond which an operating point is false
STRAP = 1.0  # ohm, an inverter input tied to its rail
OPEN = 1e12  # ohm, the strap to the other rail
SEED_BASE = 1

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

NODE = re.compile(r"[a-z0-9_.]+")
ERROR = re.compile(r"(?i)\berror\b|\bfatal\b|aborted|not available|no such vector|undefined")


class BenchDataError(Exception):
    pass


# DECK
def deck(header, netlist, nodesets=None):
    lines = [
        "Trimmed reference: trim search and sweep",
        f".include {header}",
        f".include {netlist}",
        "VSUP vsrc 0 {vdd}",
        "RSUP vsrc VDD 10",
        f".include {BENCHES / 'loaded_generator.inc'}",
        f".include {BENCHES / 'op_start.inc'}",
    ]
    if nodesets:
        lines.append(f".include {nodesets}")
    return "\n".join(lines + [".end"]) + "\n"


def nodeset_lines(voltages):
    return "".join(f".nodeset v({name})={value:.10g}\n" for name, value in sorted(voltages.items()))


def mismatch_header(text, seed):
    """The corner's header with mismatch switched on and its seed set to seed."""
    switch = re.compile(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$")
    option = re.compile(r"(?im)^(\.option\b.*?\bseed\s*=\s*)\d+")
    if len(switch.findall(text)) != 1 or len(option.findall(text)) != 1:
        raise BenchDataError("the header does not set MC_MM_SWITCH=0 and a seed exactly once")
    return option.sub(lambda match: f"{match.group(1)}{seed}", switch.sub(".param MC_MM_SWITCH=1", text))


def straps(code):
    """{resistor: ohms} of the TRIM inverter inputs for a code. A high bit needs its inverter's
    input at ground."""
    if not 0 <= code < CODES:
        raise BenchDataError(f"code {code} is outside 0 to {CODES - 1}")
    values = {}
    for bit in range(BITS):
        high = (code >> bit) & 1
        values[f"rth{bit}"] = OPEN if high else STRAP
        values[f"rtl{bit}"] = STRAP if high else OPEN
    return values


# NGSPICE OUTPUT
def printed(lines, names):
    """{name: value} of the 'name = value' lines that ngspice's print writes, one for each name."""
    found = {}
    for line in lines:
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise BenchDataError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchDataError(f"bad line {line!r}")
        if not math.isfinite(found[name]):
            raise BenchDataError(f"{name} is not finite: {line!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchDataError(f"no value printed for {', '.join(missing)}")
    return found


def node_voltages(lines):
    """{node: volts} from the output of print all after an operating point. Device-internal nodes
    and branch currents carry a '#' and are left out, and so is any name that a nodeset line could
    not hold."""
    found = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if not equals or name.startswith(("ngspice", "m.")) or "#" in name:
            continue
        if not NODE.fullmatch(name):
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchDataError(f"bad line {line!r}")
    missing = [name for name in ("xdut.vgf", "xdut.vgm", "iref") if name not in found]
    if missing:
        raise BenchDataError(f"no node voltage for {', '.join(missing)}")
    if abs(found["xdut.vgf"] - found["xdut.vgm"]) > FILTER_GAP:
        raise BenchDataError("false operating point for the nodesets")
    return found


def point(lines):
    """IREF in A from one operating point's output, refused if the point is false or was reached
    only by ngspice's transient fallback, which can stop before the reference loop settles."""
    if any("Transient op" in line for line in lines):
        raise BenchDataError("operating point reached only through a transient")
    values = printed(lines, ("iref_a", "filter_gap_v"))
    if values["filter_gap_v"] > FILTER_GAP:
        raise BenchDataError(f"false operating point, VGF - VGM = {values['filter_gap_v']:.4g} V")
    if values["iref_a"] <= 0:
        raise BenchDataError(f"IREF reads {values['iref_a']:.4g} A: the reference did not start")
    return values["iref_a"]


def refuse_errors(lines, log_name):
    errors = [line for line in lines if ERROR.search(line)]
    if errors:
        raise BenchDataError(f"ngspice: {errors[0].strip()}, see {log_name}")
    return lines


# SESSION
class Session:
    """One ngspice process in pipe mode, which keeps the circuit loaded between operating points.
    Each exchange ends on an echoed mark, and any error printed before it stops the bench."""

    def __init__(self, folder, name, text):
        path = folder / f"{name}.sp"
        path.write_text(text)
        (folder / ".spiceinit").write_text(SPICEINIT)
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.code = None
        self.values = {}
        # gminsteps=10 halved the iterations, but at ss, -20 C its gmin and source stepping failed and
        # ngspice's transient fallback stopped with VX 16 mV off VE and IREF 6% low
        try:
            self.exchange([f"source {path}"])
        except (OSError, BenchDataError):
            self.close()
            raise

    def exchange(self, commands):
        self.count += 1
        mark = f"exchange {self.count} done"
        self.process.stdin.write("".join(f"{command}\n" for command in commands + [f"echo {mark}"]))
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchDataError(f"ngspice ended during {commands[-1]!r}, see {self.log.name}")
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line.rstrip("\n"))
        return refuse_errors(lines, self.log.name)

    def set_code(self, code):
        if code != self.code:
            self.exchange([f"alter {name} = {ohms:g}" for name, ohms in straps(code).items()])
            self.code = code

    def iref(self, code, temp, supply):
        if (code, temp, supply) not in self.values:
            self.set_code(code)
            self.values[code, temp, supply] = point(self.exchange([
                f"option temp={temp:g}", f"alter vsup dc={supply:g}", "destroy all", "op",
                "let iref_a = i(viref)", "let filter_gap_v = abs(v(xdut.vgf) - v(xdut.vgm))",
                "print iref_a filter_gap_v"]))
        return self.values[code, temp, supply]

    def voltages(self, code, temp, supply):
        """Every node voltage at one operating point."""
        self.set_code(code)
        return node_voltages(self.exchange([
            f"option temp={temp:g}", f"alter vsup dc={supply:g}", "destroy all", "op", "print all"]))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except OSError:
                self.process.kill()
        self.process.wait()
        self.log.close()


# TRIM SEARCH
def search(measure, target=TARGET, codes=CODES):
    """(code, {code: IREF}) of the code whose IREF is nearest target, for an IREF that rises with
    the code. A bisection finds the first code at or above target, then that code and both
    neighbours are compared, which takes at most log2(codes) + 3 points."""
    values = {}

    def value(code):
        if code not in values:
            values[code] = measure(code)
        return values[code]

    low, high = 0, codes - 1
    while low < high:
        middle = (low + high) // 2
        if value(middle) < target:
            low = middle + 1
        else:
            high = middle
    around = [code for code in (low - 1, low, low + 1) if 0 <= code < codes]
    best = min(around, key=lambda code: (abs(value(code) - target), code))
    return best, values


# FIGURES
def deviation_pct(currents, target=TARGET):
    """Signed deviation from target, in %, of the current furthest from it."""
    if not currents:
        raise BenchDataError("no currents to judge")
    worst = max(currents, key=lambda current: abs(current - target))
    return 100 * (worst / target - 1)


def step_ratios(currents, step=STEP, codes=CODES):
    """(smallest, largest) code step as a ratio to the nominal step, from {code: IREF} over every
    code. A step that falls reads negative."""
    missing = [code for code in range(codes) if code not in currents]
    if missing:
        raise BenchDataError(f"no IREF at code {missing[0]}")
    ratios = [(currents[code + 1] - currents[code]) / step for code in range(codes - 1)]
    return min(ratios), max(ratios)


def relative_sigma(samples):
    """Sample standard deviation over the mean. Samples that repeat mean that mismatch was off."""
    if len(samples) < 2:
        raise BenchDataError("a sigma needs two samples or more")
    if len(set(samples)) != len(samples):
        raise BenchDataError("mismatch samples repeat: the seeds or MC_MM_SWITCH did not take")
    mean = sum(samples) / len(samples)
    if mean <= 0:
        raise BenchDataError("mismatch samples have no positive mean")
    variance = sum((sample - mean) ** 2 for sample in samples) / (len(samples) - 1)
    return math.sqrt(variance) / mean


def spare_steps(lowest, highest, sigma, target=TARGET, step=STEP):
    """(low end, high end) margins in nominal steps: how far code 0 raised by three sigma lies
    below target, and code 63 lowered by three sigma above it."""
    below = (target - lowest * (1 + 3 * sigma)) / step
    above = (highest * (1 - 3 * sigma) - target) / step
    return below, above


# RUNS
def nominal(folder, header, netlist, steps, samples):
    """The search, the code steps and the sweep in one session. A first session finds the reset
    code's operating point from scratch, and its node voltages start every later point as nodesets,
    which cuts a code change from over a thousand iterations to about a hundred."""
    start = Session(folder, "iref_start", deck(header, netlist))
    try:
        voltages = start.voltages(RESET_CODE, TRIM_TEMP, TRIM_SUPPLY)
    finally:
        start.close()
    nodesets = folder / "iref_start_nodesets.inc"
    nodesets.write_text(nodeset_lines(voltages))

    session = Session(folder, "iref_trim", deck(header, netlist, nodesets))
    voltages = None
    try:
        code, currents = search(lambda trial: session.iref(trial, TRIM_TEMP, TRIM_SUPPLY))
        for end in (0, CODES - 1):
            if end not in currents:
                currents[end] = session.iref(end, TRIM_TEMP, TRIM_SUPPLY)
        if steps:
            for trial in range(CODES):
                if trial not in currents:
                    currents[trial] = session.iref(trial, TRIM_TEMP, TRIM_SUPPLY)
        sweep = {}
        for temp in SWEEP_TEMPS:
            for supply in SWEEP_SUPPLIES:
                sweep[temp, supply] = session.iref(code, temp, supply)
        untrimmed = {temp: session.iref(RESET_CODE, temp, TRIM_SUPPLY) for temp in SWEEP_TEMPS}
        if samples:
            voltages = session.voltages(code, TRIM_TEMP, TRIM_SUPPLY)
    finally:
        session.close()
    return code, currents, sweep, untrimmed, voltages


def mismatch(folder, header, netlist, samples, code, voltages):
    """IREF at code, 27 C and 1.8 V, for each fixed-seed mismatch sample, each started from the
    nominal node voltages at that code."""
    nodesets = folder / "iref_code_nodesets.inc"
    nodesets.write_text(nodeset_lines(voltages))
    currents = []
    for sample in range(samples):
        seed = SEED_BASE + sample
        path = folder / f"mismatch_header_{seed}.spice"
        path.write_text(mismatch_header(header.read_text(), seed))
        session = Session(folder, f"iref_mismatch_{seed}", deck(path, netlist, nodesets))
        try:
            currents.append(session.iref(code, TRIM_TEMP, TRIM_SUPPLY))
        finally:
            session.close()
    return currents


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples for the trim range")
    parser.add_argument("--steps", action="store_true", help="every code at the tt corner")
    args = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CORNER"]
    steps = args.steps and corner == "tt"
    try:
        code, currents, sweep, untrimmed, voltages = nominal(folder, header, netlist, steps, args.samples)
        if args.samples:
            sigma = relative_sigma(mismatch(folder, header, netlist, args.samples, code, voltages))
        if steps:
            step_min, step_max = step_ratios(currents)
    except (OSError, BenchDataError) as err:
        print(f"iref_trim.py: {err}", file=sys.stderr)
        return 1

    print(f"IREF at {TRIM_TEMP:g} C, {TRIM_SUPPLY:g} V (transistors):")
    for trial in sorted(currents):
        print(f"  code {trial}: {1e6 * currents[trial]:.4f} uA")
    print(f"IREF at code {code} over temperature and supply:")
    for (temp, supply), current in sweep.items():
        print(f"  {temp:g} C, {supply:g} V: {1e6 * current:.4f} uA")
    print(f"IREF at the reset code {RESET_CODE} over temperature, {TRIM_SUPPLY:g} V:")
    for temp, current in untrimmed.items():
        print(f"  {temp:g} C: {1e6 * current:.4f} uA")
    print(f"code = {code}")
    print(f"iref_trim_pct = {deviation_pct([currents[code]]):.6g}")
    print(f"iref_dev_pct = {deviation_pct(list(sweep.values())):.6g}")
    if steps:
        print(f"iref_step_min = {step_min:.6g}")
        print(f"iref_step_max = {step_max:.6g}")
    if args.samples:
        below, above = spare_steps(currents[0], currents[CODES - 1], sigma)
        print(f"mismatch over {args.samples} samples, seeds {SEED_BASE} to {SEED_BASE + args.samples - 1}, "
              f"at code {code}: sigma {100 * sigma:.3f}% of IREF")
        print(f"spare steps below the target {below:.2f}, above it {above:.2f}")
        print(f"trim_spare_steps = {min(below, above):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

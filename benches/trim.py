# Offset trim: binary search of the trim code on the offset bench, then longer runs at the chosen code
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OFFSET_DECK = os.path.join(ROOT, "benches", "offset.sp")
OFFSET_POST = ["tclsh", os.path.join(ROOT, "benches", "offset.tcl")]

LOWEST_CODE = 0
HIGHEST_CODE = 31
CENTRE_CODE = 16
# Two extracted mismatch samples at tt read, at stops of 15, 25, 40 and 63 us, -7.6233, -7.6103, -7.6002 and
# -7.5907 mV, and -5.0383, -5.0701, -5.0602 and -5.0568 mV: the search's 15 us errs by at most 0.033 mV, well
# inside half a step, and the confirming 40 us by at most 0.01 mV against 63 us.
SEARCH_STOP = "15u"
CONFIRM_STOP = "40u"
# At 1.98 V and 100 C the pinned nodes release over five cycles (cycles 3 and 4 of ff_hot sample 1 read -154.6
# and +18.5 mV against -21.7 mV from cycle 5 on), which left the fit from cycle 3 at 22 to 27 mV rms; the drift
# runs fit from cycle 6.
DRIFT_FIT_FROM = 6
TRIM_TEMP = 27.0
TRIM_VDD = 1.8

# 1 mA through 1 kohm with tc1 = 0.01/K reads 1 V at the nominal 27 C, so its voltage gives the run's temperature.
PROBE_CARDS = [
    "* temperature and supply seen by this run",
    "itsense 0 tsense 1m",
    "rtsense tsense 0 1k tc1=0.01",
]
PROBE_COMMANDS = [
    "let temp_c = 27 + (v(tsense)[0] - 1) * 100",
    "let vdd_v = v(vdd)[0]",
    "print temp_c vdd_v",
]

SPICE_ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class TrimError(Exception):
    pass


# Log parsing

def read_figure(path, name):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as problem:
        raise TrimError(f"no log {path}: {problem.strerror}")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise TrimError(f"no line '{name} = number' in {path}")
    try:
        value = float(found[-1])
    except ValueError:
        raise TrimError(f"{name} = {found[-1]} is not a number, see {path}")
    if not math.isfinite(value):
        raise TrimError(f"{name} = {found[-1]} is not finite, see {path}")
    return value


def check_spice_log(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as problem:
        raise TrimError(f"no log {path}: {problem.strerror}")
    for line in text.splitlines():
        if SPICE_ERROR.search(line):
            raise TrimError(f"ngspice: {line.strip()}, see {path}")


# Search

def nearest_code(offsets, codes):
    return min(codes, key=lambda code: (abs(offsets[code]), code))


def check_falling(offsets):
    codes = sorted(offsets)
    for lower, upper in zip(codes, codes[1:]):
        if offsets[upper] >= offsets[lower]:
            raise TrimError(f"non-monotonic DAC: {offsets[lower]:.4g} mV at code {lower} "
                            f"but {offsets[upper]:.4g} mV at code {upper}")


def search(measure, lowest=LOWEST_CODE, highest=HIGHEST_CODE, centre=CENTRE_CODE):
    """Offset falls as the code rises. Keeps offset(low) >= 0 > offset(high), with the codes just outside
    the range standing in until a measurement replaces them, and starts at the centre code."""
    offsets = {}
    low = lowest - 1
    high = highest + 1
    code = centre
    while high - low > 1:
        offsets[code] = measure(code)
        check_falling(offsets)
        if offsets[code] >= 0:
            low = code
        else:
            high = code
        code = (low + high + 1) // 2

    bracketed = low >= lowest and high <= highest
    if bracketed:
        pair = (low, high)
        final = nearest_code(offsets, pair)
    elif low < lowest:
        pair = (lowest, lowest + 1)
        final = lowest
    else:
        pair = (highest - 1, highest)
        final = highest
    return {
        "code": final,
        "offset_mv": offsets[final],
        "untrimmed_mv": offsets[centre],
        "lsb_mv": offsets[pair[0]] - offsets[pair[1]],
        "bracketed": bracketed,
        "offsets": offsets,
    }


# Simulation

def offset_deck(template, header, netlist, code, stop, temp, vdd, fit_from=None):
    lines = template.splitlines()
    deck = [f"MODISC offset at trim code {code}",
            f'.include "{header}"',
            f'.include "{netlist}"',
            "* trim conditions in place of the header's own",
            f".temp {temp:g}",
            f".param vdd={vdd:g}"]
    # the deck's own .param lines that this run sets, None keeping the deck's value
    settings = {"code": code, "stop": stop, "fit_from": fit_from}
    found = set()
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        setting = re.match(r"\.param\s+(\w+)\s*=", line, re.IGNORECASE) if keyword == ".param" else None
        if keyword == ".include":
            path = words[1].strip("\"'")
            line = f'.include "{os.path.normpath(os.path.join(os.path.dirname(OFFSET_DECK), path))}"'
        elif setting and setting.group(1).lower() in settings:
            name = setting.group(1).lower()
            if settings[name] is not None:
                line = f".param {name}={settings[name]}"
            found.add(name)
        elif keyword == ".save":
            line += " v(tsense) v(vdd)"
            found.add("save")
        elif keyword == ".control":
            deck.extend(PROBE_CARDS)
        deck.append(line)
        if keyword == "run":
            deck.extend(PROBE_COMMANDS)
            found.add("run")
    missing = (set(settings) | {"save", "run"}) - found
    if missing:
        raise TrimError(f"{OFFSET_DECK} has no {', '.join(sorted(missing))} line to adapt")
    return "\n".join(deck) + "\n"


class OffsetBench:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        with open(OFFSET_DECK) as handle:
            self.template = handle.read()
        self.runs = 0

    def run(self, name, code, stop, temp, vdd, fit_from=None):
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(offset_deck(self.template, self.header, self.netlist, code, stop, temp, vdd, fit_from))

        spice_log = os.path.join(folder, "run.log")
        with open(spice_log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
        self.runs += 1
        if status != 0:
            raise TrimError(f"ngspice exited with {status} at code {code}, see {spice_log}")
        check_spice_log(spice_log)
        seen_temp = read_figure(spice_log, "temp_c")
        seen_vdd = read_figure(spice_log, "vdd_v")
        if abs(seen_temp - temp) > 1e-3 or abs(seen_vdd - vdd) > 1e-6:
            raise TrimError(f"the run was at {seen_temp:g} C and {seen_vdd:g} V, not {temp:g} C and {vdd:g} V, "
                            f"see {spice_log}")

        post_log = os.path.join(folder, "post.log")
        with open(post_log, "w") as handle:
            status = subprocess.run(OFFSET_POST, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=folder),
                                    stdout=handle, stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise TrimError(f"the offset post script exited with {status} at code {code}, see {post_log}")
        return {"offset_mv": read_figure(post_log, "offset_mv"), "temp_c": seen_temp, "vdd_v": seen_vdd}


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CAP", "SIGNOFF_VDD", "SIGNOFF_TEMP",
              "SPICE_USERINIT_DIR"]
    missing = [name for name in needed if name not in os.environ]
    if missing:
        raise TrimError(f"{', '.join(missing)} not set")
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    bench = OffsetBench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    # Separate ngspice processes from one header draw the same sample (code 16 twice: -13.6272 mV), so a run each.
    def measure(code):
        return bench.run(f"search_code{code:02d}", code, SEARCH_STOP, TRIM_TEMP, TRIM_VDD)["offset_mv"]

    result = search(measure)
    code = result["code"]
    if not result["bracketed"]:
        print(f"trim: no pair of codes brackets zero, so the search ends on code {code} "
              f"at {result['offset_mv']:.4g} mV", file=sys.stderr)

    confirm = bench.run(f"confirm_code{code:02d}", code, CONFIRM_STOP, TRIM_TEMP, TRIM_VDD)
    figure("untrimmed_mv", result["untrimmed_mv"])
    figure("code", code)
    figure("lsb_mv", result["lsb_mv"])
    figure("search_mv", result["offset_mv"])
    figure("residual_mv", confirm["offset_mv"])
    figure("trim_temp_c", confirm["temp_c"])
    figure("trim_vdd_v", confirm["vdd_v"])

    # drift at the corner's own supply and temperature
    if abs(corner_temp - TRIM_TEMP) > 1e-9 or abs(corner_vdd - TRIM_VDD) > 1e-9:
        drift = bench.run(f"drift_code{code:02d}", code, CONFIRM_STOP, corner_temp, corner_vdd, DRIFT_FIT_FROM)
        figure("drift_mv", drift["offset_mv"])
        figure("drift_temp_c", drift["temp_c"])
        figure("drift_vdd_v", drift["vdd_v"])
    figure("offset_runs", bench.runs)


if __name__ == "__main__":
    try:
        main()
    except TrimError as problem:
        print(f"trim: {problem}", file=sys.stderr)
        sys.exit(1)

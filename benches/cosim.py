"""Decks with the SAR in d_cosim, built on the header and netlist that signoff hands a command
bench, and run in ngspice with a guard against the Icarus bridge's start-up hang."""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("opamp.sp", "feedback.sp", "bias.sp", "trim_dac.sp", "comparator.sp")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
DESIGN = "sar.vvp"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# ngspice's Icarus bridge hands control between its two threads with condition variables, and
# the Verilog thread's first wait is not covered by the mutex. Now and then the first wake-up is
# lost and both threads sleep for good. Such a run uses no CPU at all, so a run whose CPU time
# stands still over STALL_POLLS polls is ended and started again, at most ATTEMPTS times.
ATTEMPTS = 3
STALL_POLLS = 10
POLL_SECONDS = 2


def fail(text):
    print(f"error: {text}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


class Setup:
    """What signoff hands a command bench for one corner and sample."""

    def __init__(self):
        self.header = Path(environment("SIGNOFF_HEADER")).read_text()
        self.netlist = environment("SIGNOFF_NETLIST")
        self.work = Path(environment("SIGNOFF_DIR"))
        self.temperature = environment("SIGNOFF_TEMP")
        # ngspice folds the deck to lower case, paths in sim_args included, so the compiled
        # design goes into the run folder and is named there without a path
        design = ROOT / "build" / "rtl" / "sar.vvp"
        if not design.is_file():
            fail(f"{design} is missing, run make rtl")
        shutil.copy(design, self.work / DESIGN)
        write_spiceinit(self.work)


def write_spiceinit(work):
    osdi = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (work / ".spiceinit").write_text(
        "set ng_nomodcheck\nset num_threads=1\n" + "".join(f"osdi {osdi / name}\n" for name in OSDI))


def next_stage():
    """Bench supply, bias current, gain mode and next-stage load, as the plain decks include them.
    The mode is the run's gain_hi parameter, 0 (12 dB) where the row sets none."""
    mode = os.environ.get("SIGNOFF_GAIN_HI", "0")
    try:
        float(mode)
    except ValueError:
        fail(f"SIGNOFF_GAIN_HI is not a number: {mode}")
    return f".param gain_hi = {mode}\n" + (ROOT / "benches" / "next_stage.inc").read_text()


def amplifier():
    """tsuga_amp from the top level, without its includes: signoff supplies the cells."""
    text = (ROOT / "spice" / "tsuga.sp").read_text()
    match = re.search(r"(?ms)^\.subckt tsuga_amp .*?^\.ends tsuga_amp\s*$", text)
    if not match:
        fail("spice/tsuga.sp has no subcircuit tsuga_amp")
    return match.group(0)


class Amplifier:
    """Plain decks on tsuga_amp with the logic held off, built on what signoff hands a command
    bench for one corner and sample."""

    def __init__(self):
        self.header = Path(environment("SIGNOFF_HEADER")).read_text()
        self.netlist = environment("SIGNOFF_NETLIST")
        self.work = Path(environment("SIGNOFF_DIR"))
        write_spiceinit(self.work)

    def run(self, name, body):
        """Runs one deck and returns the figures it echoed as name = number."""
        deck = self.work / f"{name}.sp"
        deck.write_text(f"* tsuga {name}\n{self.header}\n.include {self.netlist}\n{amplifier()}\n"
                        f"{next_stage()}{body}\n.end\n")
        return figures(run_deck(self.work, deck), name)


def top_level():
    """tsuga.sp without the cells that signoff supplies, with the logic inlined."""
    lines = []
    for line in (ROOT / "spice" / "tsuga.sp").read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            if words[1] in CELLS:
                continue
            if words[1] == "logic.sp":
                text = (ROOT / "spice" / "logic.sp").read_text()
                if "$ROOT/build/rtl/sar.vvp" not in text:
                    fail("logic.sp does not name $ROOT/build/rtl/sar.vvp")
                lines.append(text.replace("$ROOT/build/rtl/sar.vvp", DESIGN))
                continue
            fail(f"unexpected include in tsuga.sp: {line}")
        lines.append(line)
    return "\n".join(lines)


def cpu_ticks(pid):
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return None
    return int(fields[11]) + int(fields[12])


def run_guarded(work, deck, log):
    for attempt in range(1, ATTEMPTS + 1):
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=work, stdout=output,
                                       stderr=subprocess.STDOUT, text=True)
            last, still = None, 0
            while process.poll() is None:
                time.sleep(POLL_SECONDS)
                ticks = cpu_ticks(process.pid)
                still = still + 1 if ticks is not None and ticks == last else 0
                last = ticks
                if still >= STALL_POLLS:
                    process.kill()
                    process.wait()
                    print(f"note: {deck} hung in the d_cosim bridge, attempt {attempt} of {ATTEMPTS}",
                          file=sys.stderr)
                    break
            else:
                return process.returncode, Path(log).read_text()
    fail(f"{deck} hung in the d_cosim bridge {ATTEMPTS} times")


def run_deck(work, deck):
    """Runs a deck without the logic in ngspice and returns its output; any error fails."""
    log = Path(work) / f"{Path(deck).stem}.log"
    with open(log, "w") as output:
        code = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=work, stdout=output,
                              stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if code != 0:
        fail(f"ngspice stopped with {code}, see {log}")
    # a vector of the deck's own may be named error_high, which is no ngspice error
    if re.search(r"(?mi)^\s*error(?!\w)", text):
        fail(f"ngspice reported an error, see {log}")
    return text


def run(setup, name, body, temperature=None):
    """Runs one deck and returns the figures it echoed as name = number."""
    temperature = setup.temperature if temperature is None else temperature
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temperature}", setup.header)
    if f".temp {temperature}" not in header:
        fail("the header has no .temp line")
    deck = setup.work / f"{name}.sp"
    deck.write_text(f"* tsuga {name}\n{header}\n.include {setup.netlist}\n{top_level()}\n{body}\n.end\n")
    code, text = run_guarded(setup.work, deck.name, setup.work / f"{name}.log")
    if code != 0:
        fail(f"ngspice stopped with {code} in {name}, see {name}.log")
    return figures(text, name)


def figures(text, name):
    """The figures a run echoed as name = number."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{name}: unreadable value in '{line.strip()}'")
    return values


def need(values, names, run_name):
    missing = [name for name in names if name not in values]
    if missing:
        fail(f"{run_name} printed no {', '.join(missing)}")

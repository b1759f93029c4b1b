"""Supply bench as two reads of the same deck, wave off and wave on.

The loop's hold level is never reset, so each fuse starts where the one before
it left off. A fuse under the wave is therefore compared with the same fuse of
a run with the wave off and the same history, not with another fuse of its
own run. d_cosim runs once in an ngspice process, so the two reads are two
runs of benches/supply.sp.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "supply.sp"
WAVE_LINE = "alterparam wave = 0.1"
NAMES = ("count_locked", "count_free", "wrong_decisions")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"can not be reused|failed!", re.I)


def read_counts(text, source):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match is None or match.group(1) not in NAMES:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError("%s: %s is not a number" % (source, match.group(1)))
        if value != int(value) or not 0 <= value <= 256:
            raise ValueError("%s: %s = %s is not a margin-read count" % (source, match.group(1), match.group(2)))
        if match.group(1) in found:
            raise ValueError("%s: %s printed twice" % (source, match.group(1)))
        found[match.group(1)] = int(value)
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError("%s: no %s" % (source, ", ".join(missing)))
    return found


def shifts(off, on):
    """Each waved fuse against the same fuse of the wave-off run."""
    locked = abs(on["count_locked"] - off["count_locked"])
    free = abs(on["count_free"] - off["count_free"])
    return locked, free, max(locked, free)


def deck_text(header, netlist, folder, wave_on):
    text = DECK.read_text()
    if text.count(WAVE_LINE) != 1:
        raise ValueError("benches/supply.sp must raise the wave in one line: %s" % WAVE_LINE)
    if not wave_on:
        text = text.replace(WAVE_LINE, "alterparam wave = 0")

    # ngspice lowers the case of a path in sim_args, so the controller is linked here
    link = folder / "cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT / "build/ctrl/cinfuse_ctrl.vvp")
    controller = (ROOT / "spice/controller.spice").read_text()
    if "$ROOT/build/ctrl/cinfuse_ctrl.vvp" not in controller:
        raise ValueError("spice/controller.spice names no build/ctrl/cinfuse_ctrl.vvp")
    (folder / "controller.spice").write_text(controller.replace("$ROOT/build/ctrl/cinfuse_ctrl.vvp", "./cosim.vvp"))
    bench = (ROOT / "benches/cinfuse_bench.inc").read_text()
    bench = bench.replace("$ROOT/spice/controller.spice", str(folder / "controller.spice"))
    (folder / "cinfuse_bench.inc").write_text(bench.replace("$ROOT", str(ROOT)))

    text = text.replace("$ROOT/benches/cinfuse_bench.inc", str(folder / "cinfuse_bench.inc"))
    title, body = text.split("\n", 1)
    includes = ".include %s\n.include %s\n" % (header, netlist)
    return title + "\n" + includes + body.replace("$ROOT", str(ROOT))


def simulate(folder, name, text):
    deck = folder / (name + ".sp")
    deck.write_text(text)
    with open(folder / (name + ".log"), "w") as out, open(folder / (name + ".err"), "w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    output = (folder / (name + ".log")).read_text(errors="replace")
    messages = output + "\n" + (folder / (name + ".err")).read_text(errors="replace")
    problems = [line.strip() for line in messages.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or problems:
        raise ValueError("%s failed (exit %d): %s" % (deck.name, done.returncode, "; ".join(problems[:3])))
    return output


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print("supply bench failed: the bench environment lacks %s" % error, file=sys.stderr)
        return 1
    try:
        off = read_counts(simulate(folder, "wave_off", deck_text(header, netlist, folder, False)), "wave-off run")
        on = read_counts(simulate(folder, "wave_on", deck_text(header, netlist, folder, True)), "wave-on run")
    except ValueError as error:
        print("supply bench failed: %s" % error, file=sys.stderr)
        return 1
    locked, free, worst = shifts(off, on)
    for name in NAMES[:2]:
        print("%s_off = %d" % (name, off[name]))
        print("%s_on = %d" % (name, on[name]))
    print("wrong_decisions = %d" % (off["wrong_decisions"] + on["wrong_decisions"]))
    print("shift_locked = %d" % locked)
    print("shift_free = %d" % free)
    print("count_shift = %d" % worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())

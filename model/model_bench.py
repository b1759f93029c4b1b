import dataclasses
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cinfuse_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

K_POINTS = (0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25)
K_VERIFY = (0.9, 0.95, 1.0, 1.05, 1.1)  # of R_ver
HOLD_STEP = 0.1          # V, fuse current against the hold level
PACKET_HOLDS = (-0.15, 0.0, 0.15)
SUPPLY_STEP = 0.05
# ngspice sets up a deck in a time that grows with the square of its devices,
# so the mismatch copies are run a few at a time, each run with its own seed.
MISMATCH_COPIES = 3
MISMATCH_SEEDS = (11, 12, 13, 14, 15, 16, 17, 18)
COMPARATOR_COPIES = 6
# Three comparators on one clock buffer load ck about as the StrongARM, the
# retime flop and the wire do in the IP.
CLOCK_SHARE = 3
COMPARATOR_SEED = 21
RAMP = 0.04              # comparator input swept from -RAMP to +RAMP
RAMP_CYCLES = 40
RATIO_CYCLES = 4096
FIRST_EDGE = 20e-9       # first rising clock edge of the transient block runs
PARTS = 200
SEED = 5
AGREEMENT_FUSES = (0.9, 1.1, 1.0)
# The read script samples the last count 6 cycles after busy's read ends,
# 60 ns before the end of a 7-cycle tail.
READ_TAIL = 7
SUPPLY_FUSES = (1.0, 1.0)
WAVE = 0.1               # V peak to peak
WAVE_EDGE = 2e-9
LOCK_PERIODS = 4         # clock periods of the locked wave
LOCK_AHEAD = 3e-9        # its edges end 1 ns before a rising clock edge
FREE_PERIOD = 730e-9

# Plain Newton from zero fails on most of these operating points, and gmin
# stepping then reaches the same one, so noopiter goes there at once. Over the
# three corners that halves the iterations, though the tt bias run alone
# converges faster without it.
OP_OPTIONS = "reltol=1e-6 itl1=500 noopiter"

# Three packets in two runs, then five in three, so that the charge of a
# packet inside a run and the extra charge of each run can be told apart.
PATTERN_A = "1100100000"
PATTERN_B = "1110010100"

FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"without convergence|unable to open|undefined parameter|singular matrix|"
                     r"too (few|many) parameters", re.I)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class BlockError(Exception):
    pass


# RESULTS OF A BLOCK RUN

def read_figures(text, names, source):
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match is None or match.group(1).lower() not in wanted:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BlockError("%s: %s is not a number: %s" % (source, match.group(1), line.strip()))
        if not np.isfinite(value):
            raise BlockError("%s: %s is %s" % (source, match.group(1), match.group(2)))
        found[match.group(1).lower()] = value
    missing = sorted(wanted - set(found))
    if missing:
        raise BlockError("%s: no figure %s" % (source, ", ".join(missing)))
    return found


def read_table(path, names):
    """Columns of a wrdata file written with its vector names, checked for shape and numbers."""
    path = Path(path)
    if not path.is_file():
        raise BlockError("no data file %s" % path.name)
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise BlockError("%s holds no data" % path.name)
    header = [word.lower() for word in lines[0].split()]
    columns = []
    for name in names:
        if name.lower() not in header:
            raise BlockError("%s has no column %s" % (path.name, name))
        columns.append(header.index(name.lower()))
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BlockError("%s holds a line that is not numbers" % path.name)
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BlockError("%s is not a full table of numbers" % path.name)
    return [data[:, column] for column in columns]


def simulate(folder, name, text):
    deck = folder / (name + ".sp")
    deck.write_text(text)
    log = folder / (name + ".log")
    errors = folder / (name + ".err")
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # ngspice writes its notes to stderr unbuffered, so in one file they can
    # land inside a figure line. Figures are read from stdout alone.
    with open(log, "w") as out, open(errors, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - used
    print("%s: %.1f s of CPU" % (deck.name, used), file=sys.stderr)
    output = log.read_text(errors="replace")
    messages = output + "\n" + errors.read_text(errors="replace")
    problems = [line.strip() for line in messages.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or problems:
        raise BlockError("%s failed (exit %d): %s" % (deck.name, done.returncode, "; ".join(problems[:3])))
    return output


# DECK PARTS

def header(setup, mismatch=False, sense_core=True):
    lines = [".include %s" % setup.header, ".include %s" % setup.netlist]
    if sense_core:
        # not a listed cell, so it comes from the project
        lines.append(".include %s" % (ROOT / "spice/sense_core.spice"))
    if mismatch:
        # The kit's _mm sections differ from their corners by this switch alone.
        lines.append(".param MC_MM_SWITCH=1")
    return lines


def supplies(setup, steering=True):
    vdd = setup.vdd
    lines = ["vsup vdd 0 %g" % vdd,
             "ven en_s 0 %g" % vdd, "ren en_s en 50",
             "von on_s 0 %g" % vdd, "ron on_s on 50",
             "voff off_s 0 0", "roff off_s off 50"]
    if steering:
        lines += ["vb b_s 0 0", "rb b_s b 50", "vbb bb_s 0 %g" % vdd, "rbb bb_s bb 50"]
    return lines


def core(copy, fuse, verify=False, select="on", park="off"):
    """One bias core with fuse 7 selected: replica, sense core, reference leg, column, hold capacitors and latch.

    verify selects R_ver and switches half of each mirror master out. select
    and park name the gate nodes of fuse 7 and the park leg. The comparator's
    clock is held low. Clocked in the packet run, it moved the packet by
    0.04 % at tt and cost a sixth more timepoints.
    """
    s = "_%s" % copy
    selects = " ".join(select if index == 7 else "off" for index in range(16))
    fuses = " ".join("f%d%s" % (index, s) for index in range(16))
    reference, verify_leg = ("off", "on") if verify else ("on", "off")
    lines = [
        "ibias%s vdd vg%s 5u" % (s, s),
        "xrep%s vg%s en vdd 0 replica_bias" % (s, s),
        "xcore%s vg%s bl%s rn%s hold%s vth%s 0 b bb sb%s rb%s %s %s vdd 0 sense_core"
        % (s, s, s, s, s, s, s, s, verify_leg, reference),
        "vir%s rn%s rl%s 0" % (s, s, s),
        "xref%s rl%s %s %s 0 ref_leg" % (s, s, reference, verify_leg),
        "xcol%s bl%s %s %s %s 0 fuse_column" % (s, s, park, selects, fuses),
        "xcap%s hold%s vth%s en 0 vdd hold_caps" % (s, s, s),
        "xlatch%s sb%s rb%s vdd 0 q%s qb%s sr_latch" % (s, s, s, s, s),
    ]
    lines += ["rf%d%s f%d%s 0 %s" % (index, s, index, s, fuse) for index in range(16)]
    return lines


def hold_source(name, node, level):
    # The bench holds the node through 50 ohm; the zero-volt source reads the current.
    return ["vhs%s hs%s 0 dc %g ac 0" % (name, name, level),
            "rhs%s hs%s ha%s 50 noisy=0" % (name, name, name),
            "vam%s ha%s %s 0" % (name, name, node)]


def control(lines):
    return [".control", "set num_threads=1", *lines, ".endc", ".end"]


def k_name(k):
    return "k%03d" % round(100 * k)


# BLOCK RUNS

def bias_deck(setup):
    """Joined bias core with the full column and the packet, hold held at vth: DC sweep, AC and noise."""
    vdd = setup.vdd
    lines = ["model block run: fuse current against k, hold capacitance and bias-core noise"]
    lines += header(setup)
    lines += [".include %s" % (ROOT / "build/bench/rref_copy.inc"), ".options %s" % OP_OPTIONS]
    lines += supplies(setup) + core(0, "25k") + hold_source("", "hold_0", 1.0)
    lines += ["iac 0 hold_0 dc 0 ac 1"]

    run = ["op", "let rref = v(rm)/(-i(vm))", 'set rref = "$&rref"', 'echo "rref = $rref"']
    run += ["alter rf%d_0 = $rref" % index for index in range(16)]
    run += ["op", 'set vth = "$&v(vth_0)"', "alter vhs dc = $vth", "op", 'set vth = "$&v(vth_0)"',
            "alter vhs dc = $vth", "op", 'echo "vth = $vth"', 'echo "iref = $&i(vir_0)"']

    run += ["* FUSE SWEEP"]
    for k in K_POINTS:
        run += ["let rv = %g*$rref" % k, 'set rv = "$&rv"', "alter rf7_0 = $rv", "op",
                "let current = -i(vam)", 'echo "ifuse_%s = $&current"' % k_name(k)]
    run += ["alter rf7_0 = $rref"]

    run += ["* HOLD LEVEL"]
    for name, step in (("up", HOLD_STEP), ("down", -HOLD_STEP)):
        run += ["let level = $vth + %g" % step, 'set level = "$&level"', "alter vhs dc = $level", "op",
                "let current = -i(vam)", 'echo "ifuse_hold_%s = $&current"' % name]
    run += ["alter vhs dc = $vth"]

    run += ["* SUPPLY"]
    for name, step in (("up", SUPPLY_STEP), ("down", -SUPPLY_STEP), ("mid", 0.0)):
        run += ["alter vsup dc = %g" % (vdd + step)]
        for state, b, bb in (("dump", 0, vdd), ("steer", vdd, 0)):
            run += ["alter vb dc = %g" % b, "alter vbb dc = %g" % bb, "op",
                    "let current = -i(vam)", 'echo "i%s_vdd_%s = $&current"' % (state, name),
                    'echo "vth_vdd_%s_%s = $&v(vth_0)"' % (name, state)]

    # ngspice has no periodic noise, so the hold current is taken at its two
    # steady states, dumping and steering, and the model mixes them: an estimate.
    run += ["* HOLD IMPEDANCE AND NOISE", "set wr_singlescale", "set wr_vecnames",
            "alter vb dc = 0", "alter vbb dc = %g" % vdd,
            "ac dec 10 100 1g", "let zhold = mag(v(hold_0))", "let chold = imag(1/v(hold_0))/(2*pi*frequency)",
            "meas ac c_hold find chold at=1e6", "wrdata zhold.txt zhold",
            "noise v(hold_0) vhs dec 10 100 1g", "setplot previous", "let dump_noise = onoise_spectrum",
            "wrdata noise_dump.txt dump_noise",
            "noise v(vth_0) vhs dec 10 100 1g", 'echo "vth_noise = $&onoise_total"',
            "alter vb dc = %g" % vdd, "alter vbb dc = 0",
            "noise v(hold_0) vhs dec 10 100 1g", "setplot previous", "let steer_noise = onoise_spectrum",
            "wrdata noise_steer.txt steer_noise"]
    return "\n".join(lines + control(run)) + "\n"


def bias_results(setup, text):
    names = ["rref", "vth", "iref", "c_hold", "vth_noise", "ifuse_hold_up", "ifuse_hold_down"]
    names += ["ifuse_%s" % k_name(k) for k in K_POINTS]
    names += ["i%s_vdd_%s" % (state, name) for state in ("dump", "steer") for name in ("up", "down", "mid")]
    names += ["vth_vdd_%s_%s" % (name, state) for state in ("dump", "steer") for name in ("up", "down", "mid")]
    figures = read_figures(text, names, "bias run")
    frequency, impedance = read_table(setup.folder / "zhold.txt", ["frequency", "zhold"])
    noise = {}
    for state in ("dump", "steer"):
        grid, spectrum = read_table(setup.folder / ("noise_%s.txt" % state), ["frequency", state + "_noise"])
        if len(grid) != len(frequency) or not np.allclose(grid, frequency, rtol=1e-6):
            raise BlockError("noise_%s.txt and zhold.txt are not on one frequency grid" % state)
        noise[state] = (spectrum / impedance) ** 2
    figures["noise_freq"] = frequency
    figures["noise"] = noise
    return figures


def verify_deck(setup, rref, vth):
    """The bias core in a verify read, hold held at its vth: fuse current against k of R_ver, packet and park leg."""
    vdd = setup.vdd
    lines = ["model block run: fuse current against k of R_ver, packet and park leg in a verify read"]
    lines += header(setup) + [".options %s" % OP_OPTIONS] + supplies(setup)
    lines += ["vsel sel_s 0 %g" % vdd, "rsel sel_s sel 50", "vpark park_s 0 0", "rpark park_s park 50"]
    # R_ver is ten units against the five of R_ref
    lines += core(0, "%.6g" % (2 * rref), verify=True, select="sel", park="park") + hold_source("", "hold_0", vth)

    run = ["op", 'set vth = "$&v(vth_0)"', "alter vhs dc = $vth", "op", 'set vth = "$&v(vth_0)"',
           "alter vhs dc = $vth", "op", 'echo "vth_verify = $vth"', 'echo "iref_verify = $&i(vir_0)"']

    run += ["* FUSE SWEEP"]
    for k in K_VERIFY:
        run += ["alter rf7_0 = %.6g" % (2 * k * rref), "op",
                "let current = -i(vam)", 'echo "ifuse_verify_%s = $&current"' % k_name(k)]
    run += ["alter rf7_0 = %.6g" % (2 * rref)]

    run += ["* PACKET", "alter vb dc = %g" % vdd, "alter vbb dc = 0", "op",
            "let current = -i(vam)", 'echo "isteer_verify = $&current"', "alter vb dc = 0", "alter vbb dc = %g" % vdd]

    run += ["* PARK", "alter vsel dc = 0", "alter vpark dc = %g" % vdd, "op",
            "let current = -i(vam)", 'echo "ipark_verify = $&current"']
    return "\n".join(lines + control(run)) + "\n"


def verify_results(text):
    names = ["vth_verify", "iref_verify", "isteer_verify", "ipark_verify"]
    names += ["ifuse_verify_%s" % k_name(k) for k in K_VERIFY]
    figures = read_figures(text, names, "verify run")
    packet = figures["ifuse_verify_%s" % k_name(1.0)] - figures["isteer_verify"]
    if min(figures[name] for name in names if name.startswith("ifuse")) <= 0 or figures["ipark_verify"] <= 0 \
            or figures["iref_verify"] <= 0 or packet <= 0:
        raise BlockError("verify run: a leg or the packet carries no current")
    figures["ipacket_verify"] = packet
    return figures


def edge(setup, n):
    return setup.first_edge + n * model.PERIOD


def packet_deck(setup, rref, vth):
    """The packet on its own bias core, steered by the retime flip-flop, hold held at three levels."""
    bits = "0" + PATTERN_A + PATTERN_B
    points = ["0 0"]
    level = 0
    for n, bit in enumerate(bits):
        new = setup.vdd * int(bit)
        if new != level:
            start = edge(setup, n) + 2e-9
            points += ["%.4g %g" % (start, level), "%.4g %g" % (start + 1e-9, new)]
            level = new
    # the last window ends on the edge after B
    stop = edge(setup, len(bits)) + 1e-9

    lines = ["model block run: charge of the packet, steered through retime, hold at three levels"]
    # reltol 3e-4 and 1 ns steps give the charges of 1e-4 and 0.5 ns within 0.01 %
    lines += header(setup) + [".options reltol=3e-4 noopiter"] + supplies(setup, steering=False)
    lines += ["vclk clk_s 0 pulse(0 %g %.4g 1n 1n 19n 40n)" % (setup.vdd, setup.first_edge - 0.5e-9),
              "rclk clk_s clk 50",
              "vrst rst_s 0 pwl(0 0 5n 0 6n %g)" % setup.vdd, "rrst rst_s rstb 50",
              "vq q_s 0 pwl(%s)" % " ".join(points), "rq q_s q 50",
              "xclk clk on vdd 0 ck clkbuf",
              "xret q ck rstb vdd 0 b bb retime"]
    for copy, step in enumerate(PACKET_HOLDS):
        lines += core(copy, "%.6g" % rref)
        lines += hold_source("_%d" % copy, "hold_%d" % copy, vth + step)

    run = ["save %s" % " ".join("i(vam_%d)" % copy for copy in range(len(PACKET_HOLDS)))]
    run += ["tran 0.1n %.4g 0 1n" % stop]
    # The last packet of A stands alone. The fuse current reaches the same
    # node, so it is read before the first clock edge and taken off.
    isolated = 1 + PATTERN_A.rindex("1")
    middle, end = 1 + len(PATTERN_A), 1 + len(PATTERN_A) + len(PATTERN_B)
    windows = {"a": (1, middle), "b": (middle, end), "lead": (isolated, isolated + 1), "whole": (isolated, isolated + 2)}
    for copy in range(len(PACKET_HOLDS)):
        run += ["meas tran ifuse_%d avg i(vam_%d) from=%.4g to=%.4g"
                % (copy, copy, setup.first_edge / 2, setup.first_edge - 1e-9)]
        for name, (first, last) in windows.items():
            run += ["meas tran q_%s_%d integ i(vam_%d) from=%.4g to=%.4g"
                    % (name, copy, copy, edge(setup, first), edge(setup, last))]
    return "\n".join(lines + control(run)) + "\n"


def packet_results(text):
    names = ["q_%s_%d" % (name, copy) for name in ("a", "b", "lead", "whole") for copy in range(len(PACKET_HOLDS))]
    names += ["ifuse_%d" % copy for copy in range(len(PACKET_HOLDS))]
    figures = read_figures(text, names, "packet run")
    runs = np.array([[PATTERN_A.count("1"), runs_in(PATTERN_A)], [PATTERN_B.count("1"), runs_in(PATTERN_B)]])
    packet, run_charge, lead = [], [], []
    for copy in range(len(PACKET_HOLDS)):
        # i(vam) flows into hold, so the fuse charge of a period is negative
        quiet = figures["ifuse_%d" % copy] * model.PERIOD
        charges = np.array([figures["q_a_%d" % copy] - len(PATTERN_A) * quiet,
                            figures["q_b_%d" % copy] - len(PATTERN_B) * quiet])
        inside, extra = np.linalg.solve(runs, charges)
        packet.append(inside)
        run_charge.append(extra)
        lead.append((figures["q_lead_%d" % copy] - quiet) / (figures["q_whole_%d" % copy] - 2 * quiet))
    if min(packet) <= 0:
        raise BlockError("packet run: no packet charge reached hold")
    return np.array(packet), np.array(run_charge), np.array(lead)


def runs_in(pattern):
    return len([run for run in pattern.split("0") if run])


def mismatch_deck(setup, rref, vth, seed):
    """Copies of the bias core and packet, each with its own mismatch, at DC."""
    lines = ["model block run: mismatch of the fuse to packet current ratio and of vth"]
    # ngspice keeps the first seed that it reads, so this one goes ahead of the header's
    lines += [".option seed=%d" % seed] + header(setup, mismatch=True)
    lines += [".options %s" % OP_OPTIONS] + supplies(setup) + ["vhs hs 0 %.6g" % vth]
    for copy in range(MISMATCH_COPIES):
        lines += core(copy, "%.6g" % rref)
        lines += ["rhs_%d hs ha_%d 50" % (copy, copy), "vam_%d ha_%d hold_%d 0" % (copy, copy, copy)]
    run = ["op"]
    run += ['echo "dump_%d = $&i(vam_%d)"' % (copy, copy) for copy in range(MISMATCH_COPIES)]
    run += ['echo "vth_%d = $&v(vth_%d)"' % (copy, copy) for copy in range(MISMATCH_COPIES)]
    run += ["alter vb dc = %g" % setup.vdd, "alter vbb dc = 0", "op"]
    run += ['echo "steer_%d = $&i(vam_%d)"' % (copy, copy) for copy in range(MISMATCH_COPIES)]
    return "\n".join(lines + control(run)) + "\n"


def mismatch_results(text):
    names = ["%s_%d" % (name, copy) for name in ("dump", "steer", "vth") for copy in range(MISMATCH_COPIES)]
    figures = read_figures(text, names, "mismatch run")
    # i(vam) flows into hold, so the fuse current is -dump and the packet steer - dump
    fuse = -np.array([figures["dump_%d" % copy] for copy in range(MISMATCH_COPIES)])
    packet = np.array([figures["steer_%d" % copy] for copy in range(MISMATCH_COPIES)]) + fuse
    vth = np.array([figures["vth_%d" % copy] for copy in range(MISMATCH_COPIES)])
    if np.any(fuse <= 0) or np.any(packet <= 0):
        raise BlockError("mismatch run: a copy carries no fuse or packet current")
    return fuse / packet, vth


def comparator_deck(setup, vth):
    """Copies of the clock buffer, StrongARM and latch, each with its own mismatch, under a slow input ramp."""
    start, stop = edge(setup, 1), edge(setup, RAMP_CYCLES + 1)
    lines = ["model block run: comparator offset from a slow input ramp"]
    lines += [".option seed=%d" % COMPARATOR_SEED] + header(setup, mismatch=True) + [".options reltol=1e-4"]
    lines += ["vsup vdd 0 %g" % setup.vdd, "vckon ckon_s 0 %g" % setup.vdd, "rckon ckon_s ckon 50",
              "vclk clk_s 0 pulse(0 %g %.4g 1n 1n 19n 40n)" % (setup.vdd, setup.first_edge - 0.5e-9),
              "vcm cm 0 %.6g" % vth,
              "vramp ramp cm pwl(0 %g %.4g %g %.4g %g)" % (-RAMP, start, -RAMP, stop, RAMP)]
    for copy in range(COMPARATOR_COPIES):
        s = "_%d" % copy
        clock = "_%d" % (copy // CLOCK_SHARE)
        if copy % CLOCK_SHARE == 0:
            lines += ["rclk%s clk_s clk%s 50" % (clock, clock), "xclk%s clk%s ckon vdd 0 ck%s clkbuf" % (clock, clock, clock)]
        lines += ["rinp%s ramp inp%s 100" % (s, s), "cinp%s inp%s 0 5p" % (s, s),
                  "rinn%s cm inn%s 100" % (s, s), "cinn%s inn%s 0 5p" % (s, s),
                  "xsa%s inp%s inn%s ck%s vdd 0 sb%s rb%s strongarm" % (s, s, s, clock, s, s),
                  "xlatch%s sb%s rb%s vdd 0 q%s qb%s sr_latch" % (s, s, s, s, s)]
    outputs = " ".join("v(q_%d)" % copy for copy in range(COMPARATOR_COPIES))
    run = ["set wr_singlescale", "set wr_vecnames", "save %s" % outputs,
           "tran 0.1n %.4g 0 1n" % edge(setup, RAMP_CYCLES + 2), "wrdata decisions.txt %s" % outputs]
    return "\n".join(lines + control(run)) + "\n"


def comparator_results(setup):
    names = ["time"] + ["v(q_%d)" % copy for copy in range(COMPARATOR_COPIES)]
    time, *outputs = read_table(setup.folder / "decisions.txt", names)
    # each decision is read halfway through its period, where the latch holds it
    edges = np.arange(1, RAMP_CYCLES + 2)
    sample = np.array([edge(setup, n) for n in edges]) + model.PERIOD / 2
    if sample[-1] > time[-1]:
        raise BlockError("decisions.txt ends before the last decision")
    start, stop = edge(setup, 1), edge(setup, RAMP_CYCLES + 1)
    ramp = -RAMP + 2 * RAMP * (np.array([edge(setup, n) for n in edges]) - start) / (stop - start)
    offsets = []
    for copy, output in enumerate(outputs):
        high = np.interp(sample, time, output) > setup.vdd / 2
        if high[0] or not high[-1]:
            raise BlockError("comparator copy %d does not flip within +-%g mV" % (copy, 1e3 * RAMP))
        last_low = np.nonzero(~high)[0][-1]
        first_high = np.nonzero(high)[0][0]
        offsets.append(0.5 * (ramp[last_low] + ramp[first_high]))
    return np.array(offsets)


# FIT

def fit(bias, packet, mismatch=None, offsets=None):
    period = model.PERIOD
    k = np.array(K_POINTS)
    fuse = np.array([bias["ifuse_%s" % k_name(value)] for value in K_POINTS])
    at_one = fuse[K_POINTS.index(1.0)]
    charges, run_charges, leads = packet
    middle = PACKET_HOLDS.index(0.0)
    loop = model.Loop(
        k=k,
        fuse_charge=fuse * period,
        packet_charge=charges[middle],
        c_hold=bias["c_hold"],
        run_charge=run_charges[middle],
        lead=leads[middle],
        fuse_slope=(bias["ifuse_hold_up"] - bias["ifuse_hold_down"]) / (2 * HOLD_STEP * at_one),
        packet_slope=(charges[-1] - charges[0]) / ((PACKET_HOLDS[-1] - PACKET_HOLDS[0]) * charges[middle]),
    )

    # The steered share of the time weights the steering spectrum. The decision
    # noise is that of vth alone, since the StrongARM's own noise needs a
    # periodic analysis.
    density = at_one * period / loop.packet_charge
    loop.noise_freq = bias["noise_freq"]
    loop.noise_psd = (1 - density) * bias["noise"]["dump"] + density * bias["noise"]["steer"]
    loop.decision_noise = bias["vth_noise"]

    # with b high the bench takes the packet less the fuse current from hold
    ratio = {}
    for name in ("up", "down", "mid"):
        fuse_current = bias["idump_vdd_%s" % name]
        ratio[name] = fuse_current / (fuse_current - bias["isteer_vdd_%s" % name])
    loop.supply_slope = (ratio["up"] - ratio["down"]) / (2 * SUPPLY_STEP * ratio["mid"])

    if mismatch is not None:
        ratios, vth = mismatch
        loop.ratio_sigma = np.std(ratios / np.mean(ratios), ddof=1)
        loop.offset_mean = np.mean(offsets) + np.mean(vth) - bias["vth"]
        loop.offset_sigma = np.hypot(np.std(offsets, ddof=1), np.std(vth, ddof=1))
    return loop


def fit_verify(loop, bias, verify):
    """The loop of a verify read: fuse table against R_ver, packet scaled by its DC current against a
    normal read's, park leg at its own current. Timing, slopes, noise and mismatch stay a normal read's."""
    scale = verify["ipacket_verify"] / (bias["idump_vdd_mid"] - bias["isteer_vdd_mid"])
    fuse = np.array([verify["ifuse_verify_%s" % k_name(k)] for k in K_VERIFY])
    return dataclasses.replace(loop, k=np.array(K_VERIFY), fuse_charge=fuse * model.PERIOD,
                               packet_charge=loop.packet_charge * scale, run_charge=loop.run_charge * scale,
                               park_charge=verify["ipark_verify"] * model.PERIOD)


def read_controller(rtl_text):
    values = {}
    for name in ("SETTLE_CYCLES", "PARK_CYCLES", "FREE_CYCLES", "POWERUP_LENGTH", "MARGIN_LENGTH",
                 "POWERUP_LIMIT", "MARGIN_LIMIT"):
        match = re.search(r"localparam\s+int\s+%s\s*=\s*(\d+)\s*;" % name, rtl_text)
        if match is None:
            raise BlockError("no localparam %s in the controller" % name)
        values[name.lower()] = int(match.group(1))
    return model.Controller(**values)


# TRANSISTOR READ FOR THE AGREEMENT

def read_start(text):
    """Supply ramp, reset and start times of the margin bench, which the agreement read repeats."""
    match = re.search(r"^\.param\s+(tramp=[\d.]+u\s+trst=[\d.]+u\s+tstart=[\d.]+u)\s", text, re.M)
    if match is None:
        raise BlockError("the margin bench sets no tramp, trst and tstart")
    return match.group(1)


def read_deck(setup):
    """A margin read of three fuses on the whole IP, as the margin bench runs it."""
    text = (ROOT / "benches/cinfuse_bench.inc").read_text()
    controller = (ROOT / "spice/controller.spice").read_text()
    # ngspice lowers the case of a path in sim_args, so the controller is linked into the run folder
    link = setup.folder / "cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT / "build/ctrl/cinfuse_ctrl.vvp")
    controller = controller.replace("$ROOT/build/ctrl/cinfuse_ctrl.vvp", "./cosim.vvp")
    if "./cosim.vvp" not in controller:
        raise BlockError("spice/controller.spice names no build/ctrl/cinfuse_ctrl.vvp")
    (setup.folder / "controller.spice").write_text(controller)
    text = text.replace("$ROOT/spice/controller.spice", str(setup.folder / "controller.spice"))
    text = text.replace("$ROOT", str(ROOT))

    count = len(AGREEMENT_FUSES)
    kfuse = list(AGREEMENT_FUSES) + [1] * (16 - count)
    lines = ["model agreement: margin read of fuses at %s" % ", ".join("%g" % k for k in AGREEMENT_FUSES)]
    lines += header(setup, sense_core=False)
    timing = read_start((ROOT / "benches/margin.sp").read_text())
    lines += [".param %s single=0 margin=1 addr=%d verify=0 confirm=0" % (timing, count - 1), text]
    run = ["set kfuse = ( %s )" % " ".join("%g" % k for k in kfuse),
           "set judge = ( %s )" % " ".join(["1"] * count + ["0"] * (16 - count)),
           "set first = 0", "set last = %d" % (count - 1), "set ncount = 256", "set tail = %d" % READ_TAIL,
           "source %s" % (ROOT / "benches/read.ngs")]
    run += ['echo "transistor_%s = $&fuse_count%d"' % (k_name(k), index) for index, k in enumerate(AGREEMENT_FUSES)]
    return "\n".join(lines + control(run)) + "\n"


# SUPPLY WAVES OF THE SUPPLY BENCH

def supply_waves(controller):
    """Mean vdd change in each period of the supply bench's read: fuse 0 under the wave locked
    to clk/4 and fuse 1 under the free-running wave, each ending within its fuse."""
    fuse_cycles = controller.park_cycles + controller.free_cycles + controller.margin_length
    cycles = controller.settle_cycles + len(SUPPLY_FUSES) * fuse_cycles
    first = controller.settle_cycles * model.PERIOD
    locked = model.square_wave(cycles, first - LOCK_AHEAD, LOCK_PERIODS * model.PERIOD,
                               WAVE_EDGE, fuse_cycles // LOCK_PERIODS, WAVE)
    free = model.square_wave(cycles, first + fuse_cycles * model.PERIOD, FREE_PERIOD, WAVE_EDGE,
                             int(fuse_cycles * model.PERIOD // FREE_PERIOD), WAVE)
    return locked + free


# BENCH

class Setup:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            raise BlockError("the bench environment lacks %s" % error)
        self.first_edge = FIRST_EDGE


def fit_blocks(setup, statistics=True):
    bias = bias_results(setup, simulate(setup.folder, "bias", bias_deck(setup)))
    packet = packet_results(simulate(setup.folder, "packet", packet_deck(setup, bias["rref"], bias["vth"])))
    if not statistics:
        return fit(bias, packet), bias, packet
    ratios, vth = [], []
    for seed in MISMATCH_SEEDS:
        deck = mismatch_deck(setup, bias["rref"], bias["vth"], seed)
        results = mismatch_results(simulate(setup.folder, "mismatch_%d" % seed, deck))
        ratios.append(results[0])
        vth.append(results[1])
    mismatch = np.concatenate(ratios), np.concatenate(vth)
    simulate(setup.folder, "comparator", comparator_deck(setup, bias["vth"]))
    offsets = comparator_results(setup)
    return fit(bias, packet, mismatch, offsets), bias, packet


def report(loop, bias):
    print("packet_units = %.5g" % (loop.packet_charge / (bias["iref"] * model.PERIOD)))
    print("packet_lead = %.4g" % loop.lead)
    print("run_charge_pct = %.4g" % (100 * loop.run_charge / loop.packet_charge))
    print("fuse_slope_pct_per_v = %.4g" % (100 * loop.fuse_slope))
    print("packet_slope_pct_per_v = %.4g" % (100 * loop.packet_slope))
    print("c_hold_pf = %.4g" % (1e12 * loop.c_hold))
    print("vth_noise_uv = %.4g" % (1e6 * loop.decision_noise))
    print("supply_ratio_pct_per_100mv = %.4g" % (10 * loop.supply_slope))


def part_reads(loop, verify_loop, controller):
    """Ratio error on long records, then margin and verify reads of the same fixed-seed parts under the same noise."""
    rng = np.random.default_rng(SEED)
    ratio = model.ratio_error_pct(loop, controller, K_POINTS, RATIO_CYCLES, rng)
    parts = model.draw_parts(loop, PARTS, rng)
    drawn = rng.bit_generator.state
    margin = model.margin_errors(loop, controller, parts, rng)
    rng.bit_generator.state = drawn
    return ratio, margin, model.margin_errors(verify_loop, controller, parts, rng)


def model_bench(setup, controller):
    loop, bias, _ = fit_blocks(setup)
    verify = verify_results(simulate(setup.folder, "verify", verify_deck(setup, bias["rref"], bias["vth"])))
    verify_loop = fit_verify(loop, bias, verify)
    report(loop, bias)
    print("ratio_sigma_pct = %.4g" % (100 * loop.ratio_sigma))
    print("offset_mean_mv = %.4g" % (1e3 * loop.offset_mean))
    print("offset_sigma_mv = %.4g" % (1e3 * loop.offset_sigma))
    print("note: the supply enters the model only as the DC slope of the fuse to packet ratio, applied to the mean "
          "supply of each period. Coupling of its edges into hold and vth, and the DC change of vth with vdd, "
          "are not modelled.")

    (worst, errors), (wrong, counts), verify_reads = part_reads(loop, verify_loop, controller)
    for k, error in zip(K_POINTS, errors):
        print("ratio_error_%s_pct = %.4g" % (k_name(k), error))

    nominal = model.margin_read(loop, controller, [0.9, 1.1], model.nominal_parts(1))[0]
    print("count_k090 = %d" % nominal[0])
    print("count_k110 = %d" % nominal[1])
    print("count_k090_min = %d" % counts[:, 0].min())
    print("count_k110_max = %d" % counts[:, 1].max())
    print("parts = %d" % PARTS)
    print("ratio_error_pct = %.4g" % worst)
    print("margin_errors = %d" % wrong)

    wrong, counts = verify_reads
    nominal = model.margin_read(verify_loop, controller, [0.9, 1.1], model.nominal_parts(1))[0]
    print("vth_verify_shift_mv = %.4g" % (1e3 * (verify["vth_verify"] - bias["vth"])))
    print("verify_packet_ratio = %.5g" % (verify_loop.packet_charge / loop.packet_charge))
    print("count_verify_k090 = %d" % nominal[0])
    print("count_verify_k110 = %d" % nominal[1])
    print("count_verify_k090_min = %d" % counts[:, 0].min())
    print("count_verify_k110_max = %d" % counts[:, 1].max())
    print("verify_errors = %d" % wrong)

    shifts = model.supply_shift(loop, controller, SUPPLY_FUSES, supply_waves(controller))
    print("supply_shift_locked = %d" % shifts[0])
    print("supply_shift_free = %d" % shifts[1])
    print("supply_shift = %d" % shifts.max())


def agreement_bench(setup, controller):
    loop, bias, _ = fit_blocks(setup, statistics=False)
    report(loop, bias)
    counts = model.margin_read(loop, controller, list(AGREEMENT_FUSES), model.nominal_parts(1))[0]
    names = ["transistor_%s" % k_name(k) for k in AGREEMENT_FUSES]
    transistor = read_figures(simulate(setup.folder, "read", read_deck(setup)), names + ["wrong_decisions"],
                              "transistor read")
    differences = []
    for index, k in enumerate(AGREEMENT_FUSES):
        measured = transistor[names[index]]
        print("model_%s = %d" % (k_name(k), counts[index]))
        print("transistor_%s = %d" % (k_name(k), measured))
        differences.append(abs(counts[index] - measured))
    print("count_diff = %d" % max(differences))
    print("wrong_decisions = %d" % transistor["wrong_decisions"])


def main(arguments):
    try:
        setup = Setup()
        controller = read_controller((ROOT / "rtl/cinfuse_ctrl.sv").read_text())
        if arguments == ["agreement"]:
            agreement_bench(setup, controller)
        elif not arguments:
            model_bench(setup, controller)
        else:
            raise BlockError("usage: model_bench.py [agreement]")
    except BlockError as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import contextlib
import dataclasses
import io
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import cinfuse_model as model  # noqa: E402
import model_bench as bench  # noqa: E402

IREF = 11e-6
CONTROLLER = model.Controller(settle_cycles=39, park_cycles=1, free_cycles=20, powerup_length=32,
                              margin_length=256, powerup_limit=13, margin_limit=102)
K = np.array(bench.K_POINTS)


def ideal_loop(units=model.PACKET_UNITS):
    charge = IREF * model.PERIOD
    return model.Loop(k=K, fuse_charge=charge / K, packet_charge=units * charge, c_hold=9e-12)


def fails(function, *arguments):
    try:
        function(*arguments)
    except (bench.BlockError, ValueError):
        return True
    return False


class Setup:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.vdd = 1.8
        self.first_edge = 20e-9


# LOOP

def check_ideal(failed):
    loop = ideal_loop()
    one = model.nominal_parts(1)
    for fuses in (list(K), list(K[::-1])):
        counts = model.margin_read(loop, CONTROLLER, fuses, one)[0]
        expected = 256 / (2.5 * np.array(fuses))
        if np.any(np.abs(counts - expected) > 1):
            failed.append("ideal margin read: %s for %s" % (counts, np.round(expected, 1)))
    counts = model.powerup_read(loop, CONTROLLER, [0.8, 1.25], one)[0]
    if np.any(np.abs(counts - 32 / (2.5 * np.array([0.8, 1.25]))) > 1):
        failed.append("ideal power-up read: %s" % counts)
    if not fails(model.margin_read, loop, CONTROLLER, [0.7], one):
        failed.append("a fuse ratio outside the table must fail")


def check_packet_size(failed):
    single = model.margin_read(ideal_loop(), CONTROLLER, [1.0], model.nominal_parts(1))[0, 0]
    double = model.margin_read(ideal_loop(2 * model.PACKET_UNITS), CONTROLLER, [1.0], model.nominal_parts(1))[0, 0]
    if abs(double - single / 2) > 1:
        failed.append("a packet twice as large must halve the count: %d and %d" % (single, double))


def check_offset_sign(failed):
    # A packet 20 %/V larger at a higher hold and +-50 mV of offset move the
    # ratio by -+1 %, about 14 counts of 1638 on a 4096-cycle record at k = 1.
    # A fuse current 20 %/V larger moves it the other way.
    fuse_k, counted = model.read_schedule(CONTROLLER, [1.0], 4096, 3)
    parts = model.Parts(np.zeros(3), np.array([0.05, 0.0, -0.05]))
    for name, sign in (("packet_slope", -1), ("fuse_slope", 1)):
        loop = ideal_loop()
        setattr(loop, name, 0.2)
        high, middle, low = model.run(loop, fuse_k, counted, parts)[:, 0]
        if not (10 <= sign * (high - middle) <= 20 and 10 <= sign * (middle - low) <= 20):
            failed.append("%s: +-50 mV of offset must move the count by %+d: %d, %d, %d"
                          % (name, sign * 14, high, middle, low))


def check_supply(failed):
    # 10 %/V of supply slope and a 100 mV step raise the ratio by 1 %, 16 counts of 1638.
    loop = ideal_loop()
    loop.supply_slope = 0.1
    fuse_k, counted = model.read_schedule(CONTROLLER, [1.0], 4096, 2)
    parts = model.nominal_parts(2)
    clean = model.run(loop, fuse_k, counted, parts)[0, 0]
    for step in (0.1, -0.1):
        moved = model.run(loop, fuse_k, counted, parts, supply=np.full(fuse_k.shape, step))[0, 0]
        if abs(moved - clean - 16.4 * step / 0.1) > 2.5:
            failed.append("a %+g V supply step must move the count by %+.0f: %d to %d" % (step, 164 * step, clean, moved))


def check_park(failed):
    # Counting the settle cycles shows what the loop reads while parked.
    controller = model.Controller(settle_cycles=1000, park_cycles=1, free_cycles=20, powerup_length=32,
                                  margin_length=256, powerup_limit=13, margin_limit=102)
    fuse_k, _ = model.read_schedule(controller, [1.25], 32, 1)
    counted = np.where(np.arange(fuse_k.shape[1]) < 1000, 0, -1)
    loop = ideal_loop()
    default = model.run(loop, fuse_k, counted, model.nominal_parts(1))[0, 0]
    loop.park_charge = 0.5 * IREF * model.PERIOD
    halved = model.run(loop, fuse_k, counted, model.nominal_parts(1))[0, 0]
    if abs(default - 400) > 1 or abs(halved - 200) > 1:
        failed.append("park leg at k = 1 must count 400 of 1000, at half the current 200: %d and %d" % (default, halved))


def check_supply_wave(failed):
    # a wave starting 3 ns before the edge of cycle 4, one pulse of 160 ns
    wave = 1e3 * model.square_wave(9, 157e-9, 160e-9, 2e-9, 1, 0.1)
    expected = [0, 0, 0, -2.5, -50, -45, 50, 47.5, 0]
    if not np.allclose(wave, expected, atol=1e-6):
        failed.append("square wave means %s mV, expected %s" % (np.round(wave, 3).tolist(), expected))

    controller = CONTROLLER
    fuse = controller.park_cycles + controller.free_cycles + controller.margin_length
    waves = 1e3 * bench.supply_waves(controller)
    start = controller.settle_cycles
    if len(waves) != start + 2 * fuse:
        failed.append("supply waves last %d cycles, the read %d" % (len(waves), start + 2 * fuse))
    elif not (np.all(waves[:start - 1] == 0) and np.isclose(waves[start - 1], -2.5)
              and np.allclose(waves[start:start + 4], [-50, -45, 50, 45])
              and np.isclose(waves[start + fuse - 2], 47.5) and waves[start + fuse - 1] == 0
              and np.isclose(waves[start + fuse], -48.75) and np.isclose(waves[start + fuse + 8], -50)
              and np.isclose(waves[start + fuse + 9], 35) and np.isclose(waves[start + fuse + 10], 50)
              and np.all(waves[start + fuse + 274:] == 0)):
        failed.append("supply waves: the locked wave from fuse 0, the free one from fuse 1: %s"
                      % np.round(waves[start - 2:start + 6], 2).tolist())


def check_supply_shift(failed):
    # 50 %/V of slope: +0.1 V over one fuse adds 5 %, 5 counts of 102, and -0.2 V takes 10
    loop = ideal_loop()
    loop.supply_slope = 0.5
    fuse = CONTROLLER.park_cycles + CONTROLLER.free_cycles + CONTROLLER.margin_length
    cycles = CONTROLLER.settle_cycles + 3 * fuse
    for first, second in ((0.1, -0.2), (-0.2, 0.1)):
        supply = np.zeros(cycles)
        supply[CONTROLLER.settle_cycles + fuse:CONTROLLER.settle_cycles + 2 * fuse] = first
        supply[CONTROLLER.settle_cycles + 2 * fuse:] = second
        shifts = model.supply_shift(loop, CONTROLLER, [1.0, 1.0, 1.0], supply)
        expected = [0, 102.4 * 0.5 * abs(first), 102.4 * 0.5 * abs(second)]
        if np.any(np.abs(shifts - expected) > 1) or shifts.max() != max(shifts[1], shifts[2]):
            failed.append("supply steps of %g and %g V must shift the counts by %s: %s"
                          % (first, second, np.round(expected, 1).tolist(), shifts.tolist()))
    moved = model.margin_read(loop, CONTROLLER, [1.0], model.nominal_parts(1), supply=np.full(CONTROLLER.settle_cycles + fuse, 0.1))
    clean = model.margin_read(loop, CONTROLLER, [1.0], model.nominal_parts(1))
    if not 4 <= moved[0, 0] - clean[0, 0] <= 6:
        failed.append("a higher supply with a positive slope must raise the count by 5: %d to %d" % (clean[0, 0], moved[0, 0]))
    if not fails(model.supply_shift, loop, CONTROLLER, [1.0, 1.0, 1.0], np.zeros(cycles - 1)):
        failed.append("a supply wave shorter than the read must fail")


def check_ratio_error(failed):
    loop = ideal_loop(2.55)
    worst, errors = model.ratio_error_pct(loop, CONTROLLER, K, 4096)
    if abs(worst - 100 * (1 - 2.5 / 2.55)) > 0.1:
        failed.append("a packet of 2.55 must give a 1.96 %% ratio error: %.3f" % worst)
    loop = ideal_loop()
    loop.fuse_charge = loop.fuse_charge * (1 + 0.04 * (K - 1))
    forward = model.ratio_error_pct(loop, CONTROLLER, K, 4096)[0]
    backward = model.ratio_error_pct(loop, CONTROLLER, K[::-1], 4096)[0]
    if abs(forward - 1.0) > 0.1 or abs(backward - 1.0) > 0.1:
        failed.append("worst ratio error must be 1 %% at k = 1.25 in either order: %.3f %.3f" % (forward, backward))


def check_margin_errors(failed):
    parts = model.nominal_parts(4)
    if model.margin_errors(ideal_loop(), CONTROLLER, parts)[0] != 0:
        failed.append("an ideal loop must read 0.9 intact and 1.1 blown")
    if model.margin_errors(ideal_loop(2.0), CONTROLLER, parts)[0] != 4:
        failed.append("a packet of 2 units must read 1.1 intact on every part")
    for order in ([0.15, 0.0], [0.0, 0.15]):
        parts = model.Parts(np.array(order), np.zeros(2))
        wrong, counts = model.margin_errors(ideal_loop(), CONTROLLER, parts)
        if wrong != 1:
            failed.append("a part with 15 %% more fuse current must read 1.1 intact: %s" % counts.tolist())


def check_noise(failed):
    loop = ideal_loop()
    loop.noise_freq = np.array([1e2, 1e10])
    loop.noise_psd = np.array([1e-23, 1e-23])
    charge = model.charge_noise(loop, 64, 2048, np.random.default_rng(1))
    expected = np.sqrt(1e-23 / 2 * model.PERIOD)
    if abs(charge.std() / expected - 1) > 0.05:
        failed.append("white current noise must give %.3g C a period: %.3g" % (expected, charge.std()))


# BLOCK RESULTS

def check_figures(failed):
    text = (CASES / "model_packet.log").read_text()
    charges, extras, leads = bench.packet_results(text)
    if not (np.allclose(charges, [1.09e-12, 1.10e-12, 1.11e-12], rtol=1e-5)
            and np.allclose(extras, [-5e-15, 10e-15, 20e-15], atol=1e-18) and np.allclose(leads, 0.46, rtol=1e-5)):
        failed.append("packet run: charges %s, runs %s, leads %s" % (charges, extras, leads))
    for broken in (text.replace("q_b_1 ", "q_x_1 "), text.replace("ifuse_2 ", "ifuse "),
                   text.replace("1.035000e-12", "1.03.5000e-12"), text.replace("1.035000e-12", "nan")):
        if broken == text:
            failed.append("packet case lacks the line that the test breaks")
        elif not fails(bench.packet_results, broken):
            failed.append("a packet run with a missing or garbled figure must fail")

    text = (CASES / "model_mismatch.log").read_text()
    ratios, vth = bench.mismatch_results(text)
    if not (np.allclose(ratios, [11.0 / 27.5, 10.8 / 27.9, 11.3 / 27.0], rtol=1e-5) and np.allclose(vth, [1.021, 1.030, 1.015])):
        failed.append("mismatch run: ratios %s, vth %s" % (ratios, vth))
    if not fails(bench.mismatch_results, text.replace("steer_2", "steer")):
        failed.append("a mismatch run with a missing copy must fail")


def check_comparator(failed):
    with tempfile.TemporaryDirectory() as folder:
        setup = Setup(folder)
        if not fails(bench.comparator_results, setup):
            failed.append("comparator: a missing decisions file must fail")
        shutil.copy(CASES / "model_decisions.txt", Path(folder) / "decisions.txt")
        offsets = bench.comparator_results(setup)
        if not np.allclose(1e3 * offsets, [-9, 5, -21, 13, -1, 31], atol=1e-6):
            failed.append("comparator offsets read as %s mV" % np.round(1e3 * offsets, 3))
        text = (CASES / "model_decisions.txt").read_text()
        lines = text.splitlines()
        for broken in ("\n".join(lines[:-4]) + "\n", text.replace("v(q_3)", "v(q_9)"),
                       "\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]) + "\n"):
            (Path(folder) / "decisions.txt").write_text(broken)
            if not fails(bench.comparator_results, setup):
                failed.append("comparator: a short, misnamed or garbled decisions file must fail")
        # a copy that never decides high has its offset outside the ramp
        stuck = [line.rsplit(None, 1)[0] + " 0.00000000e+00" for line in lines[1:]]
        (Path(folder) / "decisions.txt").write_text("\n".join(lines[:1] + stuck) + "\n")
        if not fails(bench.comparator_results, setup):
            failed.append("comparator: a copy that never flips must fail")


def check_bias_and_fit(failed):
    with tempfile.TemporaryDirectory() as folder:
        setup = Setup(folder)
        text = (CASES / "model_bias.log").read_text()
        for name in ("zhold", "noise_dump"):
            shutil.copy(CASES / ("model_%s.txt" % name), Path(folder) / ("%s.txt" % name))
        if not fails(bench.bias_results, setup, text):
            failed.append("bias run: a missing noise file must fail")
        shutil.copy(CASES / "model_noise_steer.txt", Path(folder) / "noise_steer.txt")
        bias = bench.bias_results(setup, text)
        if not np.allclose(bias["noise"]["steer"], (3e-9 / 25) ** 2, rtol=1e-6):
            failed.append("bias run: noise current must be the noise voltage over the hold impedance")
        if not fails(bench.bias_results, setup, text.replace("ifuse_k110", "ifuse_k11")):
            failed.append("bias run: a missing fuse point must fail")

    packet = bench.packet_results((CASES / "model_packet.log").read_text())
    mismatch = bench.mismatch_results((CASES / "model_mismatch.log").read_text())
    offsets = np.array([-9, 5, -21, 13, -1, 31]) * 1e-3
    loop = bench.fit(bias, packet, mismatch, offsets)
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        bench.report(loop, bias)
    units = bench.read_figures(printed.getvalue(), ["packet_units"], "report")["packet_units"]
    if abs(units - 2.75) > 1e-3:
        failed.append("packet of 1.1 pC against I_ref of 10 uA must print 2.75 units: %.4g" % units)
    expected = {"packet_charge": 1.10e-12, "run_charge": 10e-15, "lead": 0.46, "fuse_slope": -0.01,
                "packet_slope": 0.02 / (0.3 * 1.10), "supply_slope": 0.02 / 1.1, "c_hold": 9.05e-12,
                "decision_noise": 9.1e-5, "offset_mean": 5e-3, "offset_sigma": np.sqrt(324.8e-6 + 57e-6)}
    for name, value in expected.items():
        if not np.isclose(getattr(loop, name), value, rtol=2e-3):
            failed.append("fit: %s is %.5g, expected %.5g" % (name, getattr(loop, name), value))
    if not np.allclose(loop.fuse_charge, IREF * model.PERIOD / K, rtol=1e-5):
        failed.append("fit: fuse charge is not I_fuse T")


def check_verify(failed):
    # The verify packet is 3.0 against 2.75 uA in a normal read, and the fuse
    # current 12 uA at k = 1 against 11, so the loop reads as the ideal one.
    bias = {"idump_vdd_mid": 1.1e-5, "isteer_vdd_mid": -1.65e-5}
    text = (CASES / "model_verify.log").read_text()
    verify = bench.verify_results(text)
    loop = bench.fit_verify(ideal_loop(), bias, verify)
    scale = 3.0 / 2.75
    if not (np.allclose(loop.k, bench.K_VERIFY) and np.allclose(loop.fuse_charge, 12e-6 * model.PERIOD / loop.k, rtol=1e-6)
            and np.isclose(loop.packet_charge, scale * model.PACKET_UNITS * IREF * model.PERIOD, rtol=1e-6)
            and np.isclose(loop.park_charge, 24e-6 * model.PERIOD, rtol=1e-6)):
        failed.append("verify fit: k %s, packet %.4g, park %.4g" % (loop.k, loop.packet_charge, loop.park_charge))
    counts = model.margin_read(loop, CONTROLLER, [0.9, 1.1], model.nominal_parts(1))[0]
    if np.any(np.abs(counts - 256 / (2.5 * np.array([0.9, 1.1]))) > 1):
        failed.append("verify read of 0.9 and 1.1 of R_ver: %s" % counts)
    parts = model.nominal_parts(3)
    if model.margin_errors(loop, CONTROLLER, parts)[0] != 0:
        failed.append("an ideal verify loop must read 0.9 intact and 1.1 blown")

    # a verify packet of 2.4 uA, a fifth under the normal read's, reads 1.1 intact
    small = bench.fit_verify(ideal_loop(), bias, bench.verify_results(text.replace("-1.800000E-05", "-9.600000E-06")))
    if model.margin_errors(small, CONTROLLER, parts)[0] != 3:
        failed.append("a verify packet a fifth too small must read 1.1 intact on every part")

    for broken in (text.replace("ifuse_verify_k105", "ifuse_verify_k10"), text.replace("2.400000E-05", "2.4.00E-05"),
                   text.replace("ipark_verify = 2.400000E-05", "ipark_verify = nan"),
                   text.replace("-1.800000E-05", "1.300000E-05"), text.replace("2.400000E-05", "0")):
        if broken == text:
            failed.append("verify case lacks the line that the test breaks")
        elif not fails(bench.verify_results, broken):
            failed.append("a verify run with a missing, garbled or dead figure must fail")


def check_part_reads(failed):
    # the verify reads take the same parts and noise, so an equal loop gives equal counts
    loop = ideal_loop()
    loop.ratio_sigma, loop.offset_sigma = 0.02, 0.01
    loop.noise_freq, loop.noise_psd = np.array([1e2, 1e10]), np.array([1e-23, 1e-23])
    (worst, _), (wrong, counts), (verify_wrong, verify_counts) = bench.part_reads(loop, loop, CONTROLLER)
    if wrong != verify_wrong or not np.array_equal(counts, verify_counts) or counts.shape != (bench.PARTS, 2):
        failed.append("verify reads of an equal loop must repeat the margin reads exactly")
    if len(np.unique(counts[:, 0])) < 3:
        failed.append("parts with 2 %% ratio sigma must spread the counts: %s" % np.unique(counts[:, 0]))
    shifted = dataclasses.replace(loop, packet_charge=1.25 * loop.packet_charge)
    verify_wrong = bench.part_reads(loop, shifted, CONTROLLER)[2][0]
    if verify_wrong < bench.PARTS:
        failed.append("a verify packet a quarter too large must read 0.9 blown on every part: %d" % verify_wrong)


def check_simulate(failed):
    with tempfile.TemporaryDirectory() as folder:
        text = bench.simulate(Path(folder), "tiny", (CASES / "model_tiny.sp").read_text())
        if abs(bench.read_figures(text, ["divided"], "tiny")["divided"] - 1.35) > 1e-6:
            failed.append("simulate: the divider must give 1.35 V")
        if not fails(bench.simulate, Path(folder), "broken", (CASES / "model_broken.sp").read_text()):
            failed.append("simulate: a deck that ngspice rejects must fail")


def check_read_start(failed):
    text = (ROOT / "benches" / "margin.sp").read_text()
    timing = bench.read_start(text)
    if not (timing.startswith("tramp=") and "tstart=" in timing):
        failed.append("margin bench timing read as %s" % timing)
    if bench.read_start(".param tramp=0.2u trst=0.3u tstart=0.42u single=0\n") != "tramp=0.2u trst=0.3u tstart=0.42u":
        failed.append("start times of a known line read wrongly")
    for broken in (".param tramp=0.2u tstart=0.42u single=0\n", "* .param tramp=0.2u trst=0.3u tstart=0.42u x\n",
                   ".param tramp=0.2u trst=0.3u tstart=0.4x2u single=0\n"):
        if not fails(bench.read_start, broken):
            failed.append("a margin bench without its start times must fail: %s" % broken.strip())


def check_controller(failed):
    rtl = (CASES / "model_ctrl.sv").read_text()
    expected = model.Controller(settle_cycles=40, park_cycles=2, free_cycles=17, powerup_length=32,
                                margin_length=128, powerup_limit=12, margin_limit=51)
    if bench.read_controller(rtl) != expected:
        failed.append("controller timing read as %s" % bench.read_controller(rtl))
    if not fails(bench.read_controller, rtl.replace("MARGIN_LIMIT", "MARGIN_BOUND")):
        failed.append("a controller without MARGIN_LIMIT must fail")


def main():
    failed = []
    checks = [check_ideal, check_packet_size, check_offset_sign, check_supply, check_park, check_supply_wave,
              check_supply_shift, check_ratio_error, check_margin_errors,
              check_noise, check_figures, check_comparator, check_bias_and_fit, check_verify, check_part_reads,
              check_simulate, check_read_start, check_controller]
    for check in checks:
        check(failed)
    for line in failed:
        print("FAIL", line)
    print("model: %d failures in %d groups of checks" % (len(failed), len(checks)))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Known-answer tests of the scripts that the benches source or that write their files."""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import bench_files  # noqa: E402
import supply_pair  # noqa: E402
import probes  # noqa: E402


def run(deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=CASES, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def raises(function, *arguments):
    try:
        function(*arguments)
    except ValueError:
        return True
    return False


def check_bench_files(failed):
    rtl = (CASES / "ctrl_timing.sv").read_text()
    values = bench_files.read_timing(rtl)
    expected = {"settle_cycles": 40, "park_cycles": 2, "free_cycles": 17,
                "powerup_length": 32, "margin_length": 256}
    if values != expected:
        failed.append("bench_files: timing read as %s" % values)
    if not raises(bench_files.read_timing, rtl.replace("FREE_CYCLES", "FREE_TIME")):
        failed.append("bench_files: a missing localparam must fail")

    netlist = (CASES / "ref_leg_units.spice").read_text()
    if bench_files.read_reference_units(netlist) != ("sky130_fd_pr__res_high_po_0p69", 4.5, 3):
        failed.append("bench_files: reference units misread")
    if not raises(bench_files.read_reference_units, netlist.replace("L=4.5", "L=9", 1)):
        failed.append("bench_files: unequal reference units must fail")
    if not raises(bench_files.read_reference_units, netlist.replace(".subckt ref_leg", ".subckt other")):
        failed.append("bench_files: a netlist without ref_leg must fail")
    without = re.sub(r"^XM1 .*\n", "", netlist, flags=re.M)
    if not raises(bench_files.read_reference_units, without):
        failed.append("bench_files: a ref_leg without an R_ref select must fail")
    branched = netlist.replace("XRDM1 dummy vss", "XRDM1 rf1 vss")
    if not raises(bench_files.read_reference_units, branched):
        failed.append("bench_files: a unit hung on the R_ref chain must fail")

    with tempfile.TemporaryDirectory() as folder:
        bench_files.main(CASES / "ctrl_timing.sv", CASES / "ref_leg_units.spice", folder)
        copy = (Path(folder) / "rref_copy.inc").read_text()
        chain = re.findall(r"^xm\d+ (\S+) (\S+) 0 sky130_fd_pr__res_high_po_0p69 L=4.5$", copy, re.M)
        if chain != [("rm", "m1"), ("m1", "m2"), ("m2", "0")]:
            failed.append("bench_files: reference copy is not one chain of three units: %s" % chain)
        timing = (Path(folder) / "ctrl_timing.inc").read_text()
        if ".param settle_cycles=40 park_cycles=2 free_cycles=17" not in timing or "free_cycles={free_cycles}" not in timing:
            failed.append("bench_files: timing include lacks its parameters or vectors")


def check_supply_pair(failed):
    log = "fuse 0 k 1 count 101 bit 0 expected 0\ncount_locked = 101\ncount_free = 103\nwrong_decisions = 2\n"
    off = supply_pair.read_counts(log, "case")
    if off != {"count_locked": 101, "count_free": 103, "wrong_decisions": 2}:
        failed.append("supply_pair: counts misread as %s" % off)
    on = {"count_locked": 104, "count_free": 102}
    if supply_pair.shifts(off, on) != (3, 1, 3):
        failed.append("supply_pair: locked shift of 3 and free shift of 1 give %s" % (supply_pair.shifts(off, on),))
    if supply_pair.shifts(on, off) != (3, 1, 3):
        failed.append("supply_pair: the shift must not depend on which run is larger")
    swapped = {"count_locked": 100, "count_free": 107}
    if supply_pair.shifts(off, swapped)[2] != 4:
        failed.append("supply_pair: the worst shift must come from the free wave here")
    for garbled in [log.replace("count_free = 103", "count_free = x"), log.replace("count_locked = 101\n", ""),
                    log.replace("count_locked = 101", "count_locked = 101.5"),
                    log.replace("wrong_decisions = 2\n", ""), log + "wrong_decisions = 0\n"]:
        if not raises(supply_pair.read_counts, garbled, "case"):
            failed.append("supply_pair: a garbled, missing or repeated figure must fail")


def fuses(log):
    return {int(m.group(1)): (int(float(m.group(2))), int(float(m.group(3))))
            for m in re.finditer(r"^fuse (\d+) k \S+ count (\S+) bit (\S+)", log, re.M)}


def errors(log):
    match = re.search(r"^errors = ([0-9.eE+-]+)\s*$", log, re.M)
    return None if match is None else float(match.group(1))


def check_probes(failed):
    cells = (CASES / "probe_cells.spice").read_text()
    script = probes.write_script(cells, ["master=xdut.xm:mirror:dfuse:vdd:af", "cascode=xdut.xm:mirror:vcp:hold:af",
                                         "follower=xf:follower:vg:bl:dfuse"])
    lists = dict(re.findall(r"^set (\w+) = \( (.*) \)$", script, re.M))
    if lists.get("master") != "@m.xdut.xm.x0.msky130_fd_pr__pfet_01v8_lvt @m.xdut.xm.x1.msky130_fd_pr__pfet_01v8_lvt":
        failed.append("probes: both master fingers, either way round, and nothing else: %s" % lists.get("master"))
    if lists.get("cascode") != "@m.xdut.xm.x2.msky130_fd_pr__pfet_01v8_lvt":
        failed.append("probes: cascode misread")
    if lists.get("follower") != "@m.xf.x0.msky130_fd_pr__nfet_01v8":
        failed.append("probes: continued device line misread")
    if len(lists.get("probe_saves", "").split()) != 8:
        failed.append("probes: saves must hold vds and vdsat of the four devices")
    if not script.startswith("*ng_script"):
        failed.append("probes: the script must open as a control script")
    for group in ["gate=xdut.xm:mirror:vcp:vdd:af", "cell=xdut.xm:absent:dfuse:vdd:af", "garbled=xdut.xm:mirror:dfuse"]:
        if not raises(probes.write_script, cells, [group]):
            failed.append("probes: %s must fail" % group)
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "probes.ngs"
        output.write_text("stale")
        try:
            probes.main([str(Path(folder) / "missing.spice"), str(output), "master=x:mirror:dfuse:vdd:af"])
            failed.append("probes: a missing cells file must exit with an error")
        except SystemExit as stop:
            if not stop.code or output.exists():
                failed.append("probes: a missing cells file must fail and leave no script")


def decisions(log):
    found = re.findall(r"^wrong_decisions = (\S+)$", log, re.M)
    if len(found) > 1:
        return "printed %d times" % len(found)
    return float(found[0]) if found else None


def main():
    failed = []

    log = run("read_known.sp")
    if fuses(log) != {0: (13, 0), 1: (9, 1)} or errors(log) != 0:
        failed.append("read_known: expected counts 13 and 9, bits 0 and 1, no errors")

    log = run("read_wrong_bit.sp")
    if fuses(log).get(1) != (9, 0) or errors(log) != 1:
        failed.append("read_wrong_bit: expected one error on fuse 1")

    log = run("read_no_busy.sp")
    if errors(log) is not None or "Error" not in log:
        failed.append("read_no_busy: a read with no busy edge must not print an error count")
    if decisions(log) is not None:
        failed.append("read_no_busy: a read with no busy edge must not print wrong decisions")

    if decisions(run("read_known.sp")) != 0:
        failed.append("read_known: hold 200 mV below vth with b low must give no wrong decision")
    if decisions(run("read_decisions.sp")) != 2:
        failed.append("read_decisions: expected two wrong decisions, one of each sign")
    if decisions(run("read_decisions_no_b.sp")) is not None:
        failed.append("read_decisions_no_b: a read with no b must not print wrong decisions")

    log = run("worst_order.sp")
    values = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", log, re.M)}
    expected = {"max_pqr": 0.7, "max_rqp": 0.7, "min_pqr": -0.4, "min_qpr": -0.4, "min_rpq": -0.4}
    if any(values.get(name) != value for name, value in expected.items()):
        failed.append("worst_order: largest or smallest depends on the order")
    if "Error" not in log:
        failed.append("worst_order: a missing candidate must raise an error")

    check_bench_files(failed)
    check_supply_pair(failed)
    check_probes(failed)

    for line in failed:
        print("FAIL", line)
    print("bench scripts: %d of 30 checks failed" % len(failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

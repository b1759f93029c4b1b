"""Known-answer tests of the read and worst-of scripts that the benches source."""
import re
import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def run(deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=CASES, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def fuses(log):
    return {int(m.group(1)): (int(float(m.group(2))), int(float(m.group(3))))
            for m in re.finditer(r"^fuse (\d+) k \S+ count (\S+) bit (\S+)", log, re.M)}


def errors(log):
    match = re.search(r"^errors = ([0-9.eE+-]+)\s*$", log, re.M)
    return None if match is None else float(match.group(1))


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

    log = run("worst_order.sp")
    values = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", log, re.M)}
    expected = {"max_pqr": 0.7, "max_rqp": 0.7, "min_pqr": -0.4, "min_qpr": -0.4, "min_rpq": -0.4}
    if any(values.get(name) != value for name, value in expected.items()):
        failed.append("worst_order: largest or smallest depends on the order")
    if "Error" not in log:
        failed.append("worst_order: a missing candidate must raise an error")

    for line in failed:
        print("FAIL", line)
    print("read and worst scripts: %d of 5 checks failed" % len(failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

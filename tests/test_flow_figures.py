import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "figures.py"

FIGURES = (CASES / "flow_figures.rpt").read_text()
DRC = (CASES / "flow_drc_three.rpt").read_text()
SDC = (CASES / "flow_final.sdc").read_text()
FINISH = (CASES / "flow_finish.rpt").read_text()

SLACKS = ["setup_slack_ns = 25.8941", "hold_slack_ns = 0.1655"]
POWER = ["read_power_uw = 228.0"]


def run(figures=FIGURES, drc=DRC, sdc=SDC, finish=FINISH):
    with tempfile.TemporaryDirectory() as folder:
        paths = []
        for name, text in (("figures.rpt", figures), ("drc.rpt", drc), ("final.sdc", sdc),
                           ("finish.rpt", finish)):
            path = Path(folder) / name
            if text is not None:
                path.write_text(text)
            paths.append(str(path))
        result = subprocess.run([sys.executable, str(SCRIPT), *paths], capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines()


def expect(failed, label, outcome, code, lines):
    if outcome != (code, lines):
        failed.append(f"{label}: expected exit {code} and {lines}, got {outcome}")


def expect_failure(failed, label, outcome, printed):
    code, lines = outcome
    if code == 0:
        failed.append(f"{label}: must exit non-zero")
    if lines != printed:
        failed.append(f"{label}: must print only {printed}, printed {lines}")


# KNOWN ANSWERS
def check_known(failed):
    expect(failed, "slow first", run(), 0, SLACKS + ["violations = 3"] + POWER)
    expect(failed, "fast first", run(figures=(CASES / "flow_figures_fast_first.rpt").read_text()),
           0, SLACKS + ["violations = 3"] + POWER)
    expect(failed, "clean drc", run(drc=""), 0, SLACKS + ["violations = 0"] + POWER)
    expect(failed, "negative slack", run(figures=(CASES / "flow_figures_negative.rpt").read_text()),
           0, ["setup_slack_ns = -0.3120", "hold_slack_ns = -0.0480", "violations = 5"] + POWER)

    slow, fast = FINISH.split("Corner: fast\n")
    fast_first = slow.replace("Corner: slow\n", "Corner: fast\n" + fast + "Corner: slow\n")
    expect(failed, "power, fast corner first", run(finish=fast_first), 0, SLACKS + ["violations = 3"] + POWER)
    smaller = FINISH.replace("2.28e-04 100.0%", "4.81e-05 100.0%")
    smaller = smaller.replace("1.48e-04   7.97e-05", "2.81e-05   2.00e-05")
    expect(failed, "smaller power", run(finish=smaller), 0, SLACKS + ["violations = 3", "read_power_uw = 48.1"])


# BROKEN INPUTS
def check_broken(failed):
    no_fast = "".join(line for line in FIGURES.splitlines(True) if not line.startswith("fast "))
    expect_failure(failed, "missing corner", run(figures=no_fast), ["violations = 3"] + POWER)
    no_fast_hold = FIGURES.replace("fast hold_slack_ns 0.1655\n", "")
    expect_failure(failed, "missing hold at one corner", run(figures=no_fast_hold),
                   ["setup_slack_ns = 25.8941", "violations = 3"] + POWER)
    expect_failure(failed, "garbled slack", run(figures=FIGURES.replace("0.1655", "0.16.55")), POWER)
    expect_failure(failed, "unknown line", run(figures=FIGURES + "typ setup_slack_ns 20.0\n"), POWER)
    expect_failure(failed, "second line for a corner", run(figures=FIGURES + "slow hold_slack_ns 9.0\n"),
                   POWER)
    expect_failure(failed, "unconstrained corner", run(figures=FIGURES.replace("30.2715", "1e39")), POWER)
    expect_failure(failed, "no antenna line", run(figures=FIGURES.replace("antenna_nets 0\n", "")),
                   SLACKS + POWER)
    expect_failure(failed, "missing figures report", run(figures=None), POWER)

    garbled_drc = DRC.replace("violation type: Short", "violation Short")
    expect_failure(failed, "garbled drc", run(drc=garbled_drc), SLACKS + POWER)
    no_box = "".join(line for line in DRC.splitlines(True) if "(44.7650, 59.0350)" not in line)
    expect_failure(failed, "drc violation without bbox", run(drc=no_box), SLACKS + POWER)
    expect_failure(failed, "missing drc report", run(drc=None), SLACKS + POWER)

    expect_failure(failed, "no derate", run(sdc=SDC.replace("set_timing_derate -late 1.0500\n", "")),
                   ["violations = 3"] + POWER)
    expect_failure(failed, "derate undone", run(sdc=SDC + "set_timing_derate -early 1.0000\n"),
                   ["violations = 3"] + POWER)
    expect_failure(failed, "missing sdc", run(sdc=None), ["violations = 3"] + POWER)

    # power lines of the finish report
    clean = SLACKS + ["violations = 3"]
    slow_total = "Total                  1.48e-04   7.97e-05   4.67e-10   2.28e-04 100.0%\n"
    zero_total = "Total                  0.00e+00   0.00e+00   0.00e+00   0.00e+00 100.0%\n"
    broken = {
        "no power section": FINISH.replace("finish report_power", "finish report"),
        "second power section": FINISH + FINISH,
        "no slow table": FINISH.replace("Corner: slow", "Corner: typ"),
        "second slow table": FINISH.replace("Corner: fast", "Corner: slow"),
        "no slow total": FINISH.replace(slow_total, ""),
        "garbled slow total": FINISH.replace("2.28e-04 100.0%", "2.28e-0x 100.0%"),
        "short slow total": FINISH.replace("4.67e-10   2.28e-04", "2.28e-04"),
        "parts off the total": FINISH.replace("2.28e-04 100.0%", "2.48e-04 100.0%"),
        "negative power": FINISH.replace("4.67e-10", "-4.67e-10"),
        "not in watts": FINISH.replace("Power (Watts)", "Power (mW)", 1),
        "zero power": FINISH.replace(slow_total, zero_total),
    }
    for label, finish in broken.items():
        if finish == FINISH:
            failed.append(f"{label}: the case leaves the report unchanged")
        expect_failure(failed, label, run(finish=finish), clean)
    expect_failure(failed, "missing finish report", run(finish=None), clean)


def main():
    failed = []
    check_known(failed)
    check_broken(failed)
    for message in failed:
        print(f"FAIL {message}")
    print(f"test_flow_figures: {len(failed)} failures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

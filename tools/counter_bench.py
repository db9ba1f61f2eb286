import os
import re
import shutil
import subprocess
import sys

RTL = ("rtl/lfc_counter.sv", "rtl/lfc_channel_model.sv")
TIMEOUT_S = 900

SUMMARY = re.compile(r"^counter_tb: (\d+) words checked, (\d+) failures$", re.M)
CASE = re.compile(r"^case (\S+): (pass|FAIL), ", re.M)
RESET = re.compile(r"^counter_reset_tb: (\d+) cycles from reset, (\d+) with an unknown output$", re.M)


def bench_figures(log, status):
    """failures and words from the self-checking bench's log and exit status."""
    found = SUMMARY.findall(log)
    if len(found) != 1:
        raise ValueError("counter_tb printed no summary, so it did not run to its end")
    words, failures = (int(x) for x in found[0])
    cases = CASE.findall(log)
    if not cases:
        raise ValueError("counter_tb printed no case")
    failed = [name for name, verdict in cases if verdict == "FAIL"]
    if failures == 0 and (failed or status != 0):
        raise ValueError(f"counter_tb reports no failure, but exit status {status} and failed cases {failed}")
    if failures > 0 and status == 0:
        raise ValueError("counter_tb reports failures but exits 0")
    return {"failures": failures, "words": words}


def reset_figures(log, status):
    """unknown_outputs from the reset run's log and exit status."""
    found = RESET.findall(log)
    if len(found) != 1:
        raise ValueError("counter_reset_tb printed no summary, so it did not run to its end")
    cycles, unknown = (int(x) for x in found[0])
    if cycles == 0:
        raise ValueError("counter_reset_tb ran no cycle after reset")
    if (unknown == 0) != (status == 0):
        raise ValueError(f"counter_reset_tb counts {unknown} unknown cycles but exits {status}")
    return {"unknown_outputs": unknown, "reset_cycles": cycles}


def run(folder, top, bench, name):
    """Compiles one Icarus run in folder and runs it; returns its log and exit status."""
    vvp = os.path.abspath(os.path.join(folder, name + ".vvp"))
    log_path = os.path.join(folder, name + ".log")
    sources = [os.path.abspath(path) for path in RTL + (bench,)]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", vvp] + sources,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode or not os.path.exists(vvp):
        raise ValueError(f"iverilog failed on {bench}:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", vvp], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    log = ran.stdout + ran.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    return log, ran.returncode


def main():
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise ValueError(f"{tool} is not installed")
        folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "counter_bench")
        os.makedirs(folder, exist_ok=True)
        log, status = run(folder, "lfc_counter_tb", "benches/counter_tb.sv", "counter_tb")
        figures = bench_figures(log, status)
        for name, verdict in CASE.findall(log):
            print(f"case {name}: {verdict}", file=sys.stderr)
        log, status = run(folder, "lfc_counter_reset_tb", "benches/counter_reset_tb.sv", "counter_reset_tb")
        figures.update(reset_figures(log, status))
    except (ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"counter_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

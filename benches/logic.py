"""Icarus benches of the conversion control, printed as figures for signoff."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
LINE_MODEL = ROOT / "tests" / "rtl" / "line_model.sv"
BENCHES = ["decode_sweep", "reset_test", "sequence_test"]


class BenchError(Exception):
    pass


def compile_design(top, sources, output):
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if not sources or missing:
        raise BenchError(f"missing sources: {missing or 'none given'}")
    result = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "tests" / "rtl"), "-s", top,
         "-o", str(output), *map(str, sources)],
        capture_output=True, text=True, timeout=120,
    )
    log = result.stdout + result.stderr
    # iverilog reports unsupported constructs as "sorry" and may still write a file
    if result.returncode != 0 or re.search(r"\b(sorry|error)\b", log, re.I):
        raise BenchError(f"{top} does not compile:\n{log}")
    return log


def run_bench(name, folder):
    output = Path(folder) / f"{name}.vvp"
    compile_design(name, [*RTL, LINE_MODEL, ROOT / "tests" / "rtl" / f"{name}.sv"], output)
    result = subprocess.run(["vvp", "-n", str(output)], capture_output=True, text=True,
                            timeout=600, cwd=folder)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"{name} exited with {result.returncode}:\n{log}")
    return log


def summary(name, log):
    """(checks, failures) from the one summary line of a bench."""
    found = re.findall(rf"^{name}: (\d+) checks, (\d+) failures, (PASS|FAIL)$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} summary lines, not one")
    checks, failures, verdict = found[0]
    checks, failures = int(checks), int(failures)
    if checks == 0 or (failures == 0) != (verdict == "PASS"):
        raise BenchError(f"{name}: summary '{checks} checks, {failures} failures, {verdict}' is inconsistent")
    return checks, failures


def reset_unknowns(log):
    found = re.findall(r"^reset_test: (\d+) samples with an unknown output$", log, re.M)
    if len(found) != 1:
        raise BenchError("reset_test printed no count of unknown outputs")
    return int(found[0])


def worst_decode_error(log):
    """Largest magnitude of the decode error over the swept tau values, in LSB."""
    found = re.findall(r"^tau (\d+) ps: worst error (-?\d+(?:\.\d+)?) LSB$", log, re.M)
    if not found:
        raise BenchError("decode_sweep printed no worst error")
    return max(abs(float(error)) for _, error in found)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic")
    logs = {name: run_bench(name, folder) for name in BENCHES}
    failures = {name: summary(name, log)[1] for name, log in logs.items()}
    print(f"reset_unknowns = {reset_unknowns(logs['reset_test'])}")
    print(f"reset_failures = {failures['reset_test']}")
    print(f"decode_failures = {failures['decode_sweep']}")
    print(f"decode_worst_lsb = {worst_decode_error(logs['decode_sweep']):.3f}")
    print(f"sequence_failures = {failures['sequence_test']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)

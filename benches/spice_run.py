"""Runs one of the project's plain decks inside a command bench, through the netlists that signoff supplies."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def kit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2"
    if not path.is_dir():
        raise ValueError(f"{path} does not exist")
    return path


def spiceinit(folder):
    """One thread and the kit's compiled device models, as every run of the project uses."""
    models = kit() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {models / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def assemble(deck, header, netlist, params=None):
    """The deck's text behind the corner's header, the cells and the kit's standard cells, with its own includes
    made absolute and $ROOT filled in; params replace the deck's .param lines of the same name."""
    lines = Path(deck).read_text().splitlines()
    title, body = lines[0], lines[1:]
    cells = kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    text = [title, f".include {header}", f".include {netlist}", f".include {cells}"]
    for line in body:
        include = re.match(r"\.include\s+(\S+)\s*$", line)
        if include and not os.path.isabs(include.group(1)):
            line = f".include {(Path(deck).parent / include.group(1)).resolve()}"
        text.append(line.replace("$ROOT", str(ROOT)))
    text = "\n".join(text) + "\n"
    for name, value in (params or {}).items():
        text, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", text)
        if count != 1:
            raise ValueError(f"{deck}: {count} lines '.param {name}=...', not one")
    return text


def run(folder, name, text, minutes=30):
    """Runs the deck text as NAME.sp in folder and returns its log; raises on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, ROOT=str(ROOT))
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"{name}: ngspice ran past {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {done.returncode}")
    check_log(name, log)
    return log


def check_log(name, log):
    for line in log.splitlines():
        if (re.match(r"\s*(error|fatal)\b", line, re.I) or "failed" in line.lower() or "non-existent" in line
                or "Timestep too small" in line or "could not be found" in line):
            raise RuntimeError(f"{name}: ngspice: {line.strip()}")


def values(log, names):
    """{name: value} for each name printed once as 'name = number'; raises on a missing, repeated or garbled one."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
        if len(hits) != 1:
            raise ValueError(f"the log holds {len(hits)} lines '{name} = ...', not one")
        if not re.fullmatch(NUMBER, hits[0]) or not math.isfinite(float(hits[0])):
            raise ValueError(f"{name} = {hits[0]} is not a number")
        found[name] = float(hits[0])
    return found


def cpu_line():
    """CPU seconds, user and system, of every ngspice run that this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return f"run cpu seconds: {usage.ru_utime + usage.ru_stime:.1f}"

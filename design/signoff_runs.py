"""signoff sim runs of the cal bench for the design sweeps, and the figures that each run printed."""
import json
import os
import pathlib
import re
import shlex
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/berquadcal.toml"
INPUTS = (("build/logic/sar_cal.vvp", "make logic"), ("build/extracted/qcore_merged.spice", "make extract"))


class RunError(RuntimeError):
    """A run folder that holds no usable record of a run."""


def problems():
    """What keeps any cal run from starting, as lines to print."""
    found = []
    if shutil.which("signoff") is None:
        found.append("the signoff command is not on PATH")
    if not (ROOT / CONFIG).exists():
        found.append(f"{CONFIG} is missing")
    for needed, target in INPUTS:
        if not (ROOT / needed).exists():
            found.append(f"{needed} is missing ({target})")
    return found


def provenance():
    """Commit of the tree the runs start from, marked when files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=ROOT, check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with uncommitted changes" if changed.strip() else "")


def invocation():
    """This script's command line, as a table names what made it."""
    return " ".join(["python3", shown(sys.argv[0]), *map(shlex.quote, sys.argv[1:])])


def beside(folder, suffix):
    return folder.parent / (folder.name + suffix)


def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_cal(options, folder, tree):
    """One signoff sim of the cal bench into its own folder, with the CPU time of the whole tree.

    The log, the command and the outcome go beside the folder, since signoff empties its --out.
    """
    if folder.exists():
        shutil.rmtree(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, "cal", *options, "--out", shown(folder)]
    beside(folder, ".cmd").write_text(" ".join(command) + "\n")
    with open(beside(folder, ".log"), "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        # wait4 rather than wait, so the children's CPU time comes back with the status
        _, status, usage = os.wait4(process.pid, 0)
    outcome = {"returncode": os.waitstatus_to_exitcode(status),
               "cpu_s": usage.ru_utime + usage.ru_stime, "tree": tree, "command": " ".join(command)}
    beside(folder, ".json").write_text(json.dumps(outcome) + "\n")
    return outcome


def recorded(folder):
    """The outcome of an earlier run into this folder."""
    saved = beside(folder, ".json")
    if not saved.exists():
        raise RunError(f"{shown(saved)} is missing (no earlier run into {shown(folder)})")
    return json.loads(saved.read_text())


def cal_runs(folder):
    """Run folders of the cal bench under a signoff --out folder, by their names."""
    return {run.name: run for run in sorted((folder / "spec/cal").glob("*")) if run.is_dir()}


def figures(run):
    """Every 'name = number' line of the run's post script."""
    found = {}
    log = run / "post.log"
    if not log.exists():
        return found
    for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(errors="replace"), re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def failure(run, folder):
    """Why a run stopped before its post script's end, in the script's own words or else signoff's,
    or "" for a run that went through."""
    log = run / "post.log"
    if log.exists():
        text = log.read_text(errors="replace")
        said = re.findall(r"^cal_post: (.+)$", text, re.MULTILINE)
        if said:
            return said[-1].strip()
        if "Traceback" in text:
            return f"the post script crashed (see {shown(log)})"
        return ""
    summary = beside(folder, ".log")
    if summary.exists():
        for line in summary.read_text(errors="replace").splitlines():
            if line.startswith("cal ") and ("failed" in line or "exited" in line or "ngspice" in line):
                return line.split(": ", 1)[-1].strip()
    if not (run / "run.log").exists():
        return "ngspice never ran"
    return f"no post script output (see {shown(run / 'run.log')})"

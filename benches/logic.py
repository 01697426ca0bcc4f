"""The logic bench: the sequencer's self-checking bench around the model, and its reset test.

Compiles and runs, in Icarus (iverilog -g2012, vvp):
  benches/logic_bench.sv  with rtl/munsdm_seq.sv and rtl/munsdm_model.sv (ideal loop: no +params)
  benches/logic_reset.sv  with rtl/munsdm_seq.sv
in $SIGNOFF_DIR, or build/logic when that is unset, and prints

    failures = N        checks that failed in the bench
    checks = M          checks made
    reset_unknown = K   unknown outputs (and flops) after reset and over the first clocks

Anything that can't run ends it with a non-zero status and no figure: a missing tool or source,
an Icarus error (compile or run time, a $fatal), a run that does not reach its $finish, or a
figure line missing, repeated or garbled.

usage (from the project root): python3 benches/logic.py
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RUNS = (
    ("logic_bench", ["benches/logic_bench.sv", "rtl/munsdm_seq.sv", "rtl/munsdm_model.sv"],
     ("failures", "checks")),
    ("logic_reset", ["benches/logic_reset.sv", "rtl/munsdm_seq.sv"], ("reset_unknown",)),
)
# Icarus's messages: "file:line: error: ...", "sorry: ...", vvp's "ERROR: ..." and "FATAL: ..."
ERROR = re.compile(r"(^|\s|:)(error|sorry|fatal)\s*:", re.IGNORECASE)


class BenchError(Exception):
    pass


def figures(text, names):
    """The 'NAME = INTEGER' lines for the given names: each exactly once, a non-negative integer.
    A line that starts with one of the names but does not parse fails."""
    found = {}
    for line in text.splitlines():
        s = line.strip()
        for name in names:
            if s.split("=")[0].strip() != name:
                continue
            m = re.fullmatch(rf"{name} = ([0-9]+)", s)
            if not m:
                raise BenchError(f"unparsed figure line: {line!r}")
            if name in found:
                raise BenchError(f"{name} printed twice")
            found[name] = int(m.group(1))
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)}")
    return found


def check_run(text, rc, what):
    """Raises unless the run ended at its $finish with status 0 and no error message."""
    if rc != 0:
        raise BenchError(f"{what} exited with status {rc}")
    bad = [line for line in text.splitlines() if ERROR.search(line)]
    if bad:
        raise BenchError(f"{what}: {bad[0].strip()}")
    if "$finish called" not in text:
        raise BenchError(f"{what} did not reach its $finish")


def run(cmd, cwd):
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return p.returncode, p.stdout


def main(root=ROOT, out=None):
    """Runs both benches with the sources under root; returns the figures."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    if out is None:
        out = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "logic")
    out = os.path.abspath(out)
    os.makedirs(out, exist_ok=True)
    result = {}
    for name, sources, names in RUNS:
        paths = [os.path.join(root, s) for s in sources]
        for p in paths:
            if not os.path.isfile(p):
                raise BenchError(f"missing source {os.path.relpath(p, root)}")
        image = os.path.join(out, name + ".vvp")
        if os.path.exists(image):
            os.remove(image)
        rc, text = run(["iverilog", "-g2012", "-s", name, "-o", image] + paths, out)
        with open(os.path.join(out, name + ".compile.log"), "w") as f:
            f.write(text)
        if rc != 0 or ERROR.search(text) or not os.path.isfile(image):
            raise BenchError(f"iverilog {name} (status {rc}):\n{text.strip()}")
        rc, text = run(["vvp", "-n", image], out)
        with open(os.path.join(out, name + ".log"), "w") as f:
            f.write(text)
        check_run(text, rc, name)
        result.update(figures(text, names))
        for line in text.splitlines():
            if line.startswith(("FAIL", "unknown:", "normal wake", "DC ")):
                print(f"{name}: {line}", file=sys.stderr)
    return result


if __name__ == "__main__":
    try:
        result = main()
        for name in ("failures", "checks", "reset_unknown"):
            print(f"{name} = {result[name]}")
    except BenchError as e:
        print(f"logic: {e}", file=sys.stderr)
        sys.exit(1)

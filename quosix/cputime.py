"""CPU time of the receive bench, which runs two whole-receiver transients.

Runs the bench through the sign-off tool at tt (fLO = 1 GHz) and at ss_cold with
fLO = 1.5 GHz, nominal devices, in this project tree and in any other trees named on the
command line (an earlier commit's worktree, with its core extracted), all at once so that
they share the machine alike. Prints the CPU seconds per transient of each run, and the
ratio of each other tree's to this one's.
"""

import os
import subprocess
import sys

from quosix.bench import ROOT

CASES = [("tt", []), ("ss_cold", ["--at", "flo=1.5e9"])]
TRANSIENTS = 2


def start(tree, corner, extra):
    out = os.path.join(ROOT, "build", "cputime", f"{os.path.basename(os.path.abspath(tree))}_{corner}")
    command = ["signoff", "sim", "signoff/quosix.toml", "receive", "--corner", corner, "--samples", "0",
               "--out", out, *extra]
    return subprocess.Popen(command, cwd=tree, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def wait(process):
    """Exit code, output and CPU seconds of a run, with the ngspice runs that it waited for."""
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, output, usage.ru_utime + usage.ru_stime


def main(argv):
    trees = [ROOT] + [os.path.abspath(tree) for tree in argv]
    runs = {(tree, corner): start(tree, corner, extra) for tree in trees for corner, extra in CASES}
    spent = {}
    for (tree, corner), process in runs.items():
        code, output, seconds = wait(process)
        if code != 0 or "receive " not in output:
            print(f"cputime: the receive bench failed at {corner} in {tree}:\n{output}", file=sys.stderr)
            return 1
        spent[tree, corner] = seconds / TRANSIENTS
    for tree in trees:
        print(f"# {tree}")
        for corner, extra in CASES:
            label = f"{corner}{'_1g5' if extra else ''}"
            print(f"cpu_{label}_transient_s = {spent[tree, corner]:.0f}")
            if tree != ROOT:
                print(f"ratio_{label} = {spent[ROOT, corner] / spent[tree, corner]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

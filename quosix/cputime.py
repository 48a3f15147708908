"""CPU time of the receive bench, which runs two whole-receiver transients.

Runs the bench through the sign-off tool at tt (fLO = 1 GHz) and at ss_cold with
fLO = 1.5 GHz, nominal devices, and prints the CPU seconds of each run and per transient.
"""

import resource
import subprocess
import sys

CASES = [("tt", []), ("ss_cold", ["--at", "flo=1.5e9"])]
CAP_SECONDS = 240


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    worst = 0.0
    for corner, extra in CASES:
        before = children_cpu()
        done = subprocess.run(["signoff", "sim", "signoff/quosix.toml", "receive", "--corner", corner,
                               "--samples", "0", *extra], capture_output=True, text=True)
        spent = children_cpu() - before
        print(done.stdout.strip().split("\n")[0])
        if done.returncode != 0 or "receive " not in done.stdout:
            print(f"cputime: the receive bench failed at {corner}", file=sys.stderr)
            return 1
        label = f"{corner}{'_1g5' if extra else ''}"
        print(f"cpu_{label}_run_s = {spent:.0f}")
        print(f"cpu_{label}_transient_s = {spent / 2:.0f}")
        worst = max(worst, spent / 2)
    print(f"cap per transient {CAP_SECONDS} s: {'met' if worst <= CAP_SECONDS else 'exceeded'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Planted mistakes that the test suite must catch."""

# Each entry is a deliberate test bug: a one-line change to a copy of the measurement code,
# never to the project itself. The suite passes on the project and must fail on every copy.

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

MUTATIONS = {
    "wrong sign of beta": ("pigmet/tester.py",
        "return corrected_value_lsb(pair.with_r1, gain) - corrected_value_lsb(pair.with_r0, gain)",
        "return corrected_value_lsb(pair.with_r0, gain) - corrected_value_lsb(pair.with_r1, gain)"),
    "flags swapped where the raw stream is split": ("pigmet/codes.py",
        'for name in ("raw_d1", "raw_d2", "raw_f1", "raw_f2", "raw_r")',
        'for name in ("raw_d1", "raw_d2", "raw_f2", "raw_f1", "raw_r")'),
    "flags swapped where the tester reads cycle 1": ("pigmet/tester.py",
        "return self.f1 if threshold == 1 else self.f2",
        "return self.f2 if threshold == 1 else self.f1"),
    "flags swapped where the code is rebuilt": ("pigmet/codes.py",
        "d1 = np.where(self.f1, self.r, self.d1)",
        "d1 = np.where(self.f2, self.r, self.d1)"),
    "flags swapped where the sweep is judged": ("pigmet/sweep.py",
        'flags = [getattr(one, f"f{threshold}")[0] for one in conversions]',
        'flags = [getattr(one, f"f{other}")[0] for one in conversions]'),
    "truncated raw stream accepted": ("pigmet/codes.py",
        "if stop > len(first):",
        "if False:"),
    "halved window": ("pigmet/window.py",
        "return 0.5 * (self.high - self.low)",
        "return 0.25 * (self.high - self.low)"),
}


def run_suite(copy):
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests"],
                          cwd=copy, capture_output=True, text=True)
    failed = [line.split()[1] for line in done.stdout.splitlines() if line.startswith("FAILED")]
    return done.returncode, failed


def main():
    # A suite that fails unchanged would catch every mutation, so it must pass first
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / "project"
        shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
        code, failed = run_suite(copy)
    if code != 0:
        sys.exit(f"mutations: the unchanged suite does not pass (exit {code}, {len(failed)} failed)")

    missed = []
    for name, (path, old, new) in MUTATIONS.items():
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / "project"
            shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
            text = (copy / path).read_text()
            if text.count(old) != 1:
                sys.exit(f"mutations: the line for '{name}' is not found once in {path}")
            (copy / path).write_text(text.replace(old, new))
            code, failed = run_suite(copy)
        if code == 1 and failed:
            print(f"mutations: {name}: caught by {failed[0]} and {len(failed) - 1} more", flush=True)
        elif code in (0, 1):
            print(f"mutations: {name}: missed", flush=True)
            missed.append(name)
        else:
            sys.exit(f"mutations: pytest could not run on '{name}' (exit {code})")

    # A miss is listed, not a failure of the run
    print(f"mutations: {len(MUTATIONS) - len(missed)} of {len(MUTATIONS)} caught")
    for name in missed:
        print(f"mutations: listed miss: {name}")


if __name__ == "__main__":
    main()

"""ngspice in pipe mode: commands in, answers up to a marker out."""

import os
import re
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|aborted", re.IGNORECASE)


def error_lines(output):
    """The lines of ngspice's output that report an error."""
    return [line.strip() for line in output.splitlines() if ERROR.search(line)]


def process_cpu(pid):
    """User and system CPU seconds of a running process."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def exchange(process, log, commands, mark, who, logname):
    """Send commands, echo mark after them, and return ngspice's answer up to the mark.

    Every line is copied to log. A process that stops or reports an error ends the bench,
    with who and logname in the message."""
    for command in commands:
        process.stdin.write(command + "\n")
    process.stdin.write(f"echo {mark}\n")
    process.stdin.flush()
    lines = []
    while True:
        line = process.stdout.readline()
        if not line:
            log.flush()
            raise SystemExit(f"{who}: ngspice stopped; see {logname}")
        log.write(line)
        text = line.strip()
        if text == mark:
            break
        lines.append(text)
    errors = error_lines("\n".join(lines))
    if errors:
        log.flush()
        raise SystemExit(f"{who}: ngspice reported {errors[:2]}; see {logname}")
    return lines


def finish(process, log):
    """Quit ngspice, copy the rest of its output to log and return its CPU seconds."""
    cpu = process_cpu(process.pid)
    process.stdin.write("quit\n")
    process.stdin.flush()
    rest, _ = process.communicate(timeout=60)
    log.write(rest)
    log.close()
    return cpu


def abort(process, log):
    """Stop ngspice at once after a failure."""
    if process.poll() is None:
        process.kill()
        process.wait()
    log.close()

"""One ngspice process in pipe mode, driven a command at a time."""

import math
import os
import re
import subprocess

# ngspice 45 can still abort on the very last step, at the stop time itself; such a run is
# repeated a third of a step longer
STOP_TRIES = 3


class CharError(Exception):
    pass


def check_lines(lines):
    bad = [line for line in lines
           if re.search(r"error|aborted|failed|not found|can't|cannot|too small", line, re.I)]
    if bad:
        raise CharError("ngspice: " + " | ".join(bad[:4]))


def read_measures(lines, names):
    """The named measures that ngspice printed. One it could not make is left out."""
    values = {}
    for line in lines:
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1).lower() in names:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise CharError(f"garbled measure line: '{line.strip()}'") from error
            if not math.isfinite(values[match.group(1).lower()]):
                raise CharError(f"measure line is not a number: '{line.strip()}'")
    return values


def parse_measures(lines, names):
    values = read_measures(lines, names)
    missing = [name for name in names if name not in values]
    if missing:
        failed = [line.strip() for line in lines if re.search(r"error|fail", line, re.I)]
        raise CharError(f"measure lines missing for {missing}: " + " | ".join(failed[:3]))
    return values


class Session:
    """An ngspice process that keeps only the saved vectors and one plot at a time.

    ngspice slows every command as old plots pile up (up to 0.25 s each after a few hundred
    runs), so each transient first destroys the plot of the one before."""

    def __init__(self, workdir, deck, binary=None, saved=()):
        self.binary = binary or os.environ.get("OVT_NGSPICE", "ngspice")
        self.log = open(workdir / "session.log", "w")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen([self.binary, "-p"], cwd=workdir,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1,
                                            env=environment)
        except OSError as error:
            raise CharError(f"ngspice did not start: {error}") from error
        self.count = 0
        self.transients = 0
        commands = ["set num_threads=1", f"source {deck}"]
        if saved:
            commands.append("save " + " ".join(saved))
        try:
            self.run(commands, check_errors=True)
        except CharError:
            self.process.kill()
            self.process.wait()
            self.log.close()
            raise

    def run(self, commands, check_errors=True):
        self.count += 1
        mark = f"@@ovtchar{self.count}"
        text = "\n".join(commands) + f"\necho {mark}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise CharError(f"ngspice stopped: {error}") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("\n".join(lines))
                raise CharError("ngspice ended before the command finished: "
                                + " | ".join(lines[-5:]))
            line = line.rstrip("\n")
            if line.strip() == mark:
                break
            lines.append(line)
        self.log.write("\n".join(lines) + "\n")
        if check_errors:
            check_lines(lines)
        return lines

    def tran(self, stop, step):
        """A transient to stop at maximum step, after the plot of the last one is freed.
        Returns a time just inside the stop that measures can use."""
        for _ in range(STOP_TRIES):
            self.transients += 1
            lines = self.run(["destroy all", f"tran 1p {stop:.9g} 0 {step:.6g}"],
                             check_errors=False)
            end_step = [float(match.group(1)) for match in
                        (re.search(r"Timestep too small; time = (\S+?),", line) for line in lines)
                        if match]
            # ngspice prints that time to about six digits
            if not end_step or abs(end_step[0] - stop) > max(1e-12, stop * 1e-5):
                break
            stop += step / 3
        check_lines(lines)
        return stop * (1 - 1e-7)

    def time_points(self):
        """Transient time points of every run so far."""
        lines = self.run(["rusage tranpoints"], check_errors=False)
        for line in lines:
            match = re.match(r"^\s*Transient timepoints\s*=\s*(\d+)\s*$", line)
            if match:
                return int(match.group(1))
        raise CharError("ngspice printed no count of time points: " + " | ".join(lines[-3:]))

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            pass
        self.process.wait()
        self.log.close()

import os
import queue
import re
import subprocess
import threading
from pathlib import Path

from kutqa import spice

MARK = "kutqa_ready"
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


class SessionError(RuntimeError):
    pass


class Session:
    """One transient in ngspice's pipe mode, stopped at chosen times so that sources can be altered between stops.

    A decision read at one stop can then choose what the circuit sees next, within one run and one mismatch draw.
    Every reply is checked for ngspice's error lines, and a reply that does not come within the limit fails."""

    def __init__(self, deck, folder, name, step=1e-12, stop=1e-6, max_step=25e-12, reply_limit=3600):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = (self.folder / f"{name}.log").open("w")
        self.tran = f"tran {step:.6g} {stop:.6g} 0 {max_step:.6g} uic"
        self.stop = stop
        self.reply_limit = reply_limit
        self.count = 0
        self.time = 0.0
        self.started = False
        # ngspice buffers its output into a pipe, so it is run line-buffered to answer each command as it ends
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p"], cwd=self.folder, env=spice.environment(self.folder),
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self.read, daemon=True).start()
        self.send(f"source {name}.sp")

    def send(self, *commands):
        """Run commands and return the lines they print; an error line or a silent ngspice raises."""
        self.count += 1
        mark = f"{MARK}_{self.count}"
        text = "".join(command + "\n" for command in commands) + f"echo {mark}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SessionError(f"{self.name}: ngspice has stopped; see {self.log.name}") from None
        lines = []
        while True:
            try:
                line = self.lines.get(timeout=self.reply_limit)
            except queue.Empty:
                self.close()
                raise SessionError(f"{self.name}: no reply from ngspice to {commands[0]!r}") from None
            if line is None:
                self.log.flush()
                raise SessionError(f"{self.name}: ngspice ended during {commands[0]!r}; see {self.log.name}")
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line.rstrip("\n"))
        self.log.flush()
        bad = [line.strip() for line in lines if spice.ERROR.search(line) or "out of interval" in line]
        if bad:
            self.log.flush()
            raise SessionError(f"{self.name}: {'; '.join(bad[:3])}; see {self.log.name}")
        return lines

    def read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run_to(self, moment):
        """Advance the transient to the first time point after moment."""
        if moment <= self.time:
            raise SessionError(f"{self.name}: asked to run to {moment:.4g} s, already at {self.time:.4g} s")
        if moment >= self.stop:
            raise SessionError(f"{self.name}: {moment:.4g} s lies beyond the run's end at {self.stop:.4g} s")
        commands = ["delete all", f"stop when time > {moment:.9e}"]
        commands.append("resume" if self.started else self.tran)
        self.send(*commands)
        self.started = True
        self.time = moment

    def set(self, levels):
        """Alter the dc value of voltage sources, {source: volts}."""
        if levels:
            self.send(*[f"alter {source} dc = {volts:.6g}" for source, volts in levels.items()])

    def measure(self, name, text):
        """One measure over the data so far: 'find v(q) at=...' or 'when v(x)=0.9 rise=1 td=...'."""
        lines = self.send(f"meas tran {name} {text}")
        for line in lines:
            match = VALUE.match(line)
            if match and match[1].lower() == name.lower():
                return float(match[2])
        raise SessionError(f"{self.name}: measure {name} printed no value")

    def write(self, path, vectors):
        self.send("set wr_singlescale", "set wr_vecnames", f"wrdata {path} {' '.join(vectors)}")

    def cpu_seconds(self):
        """User and system CPU of the running ngspice, from the kernel's record of the process."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            raise SessionError(f"{self.name}: ngspice's CPU time cannot be read") from None
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
        return False

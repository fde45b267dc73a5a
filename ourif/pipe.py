import re
import subprocess

MARKER = "@@ourif-done@@"
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"interrupted due to error|no such command|Unable to open")


class SpiceError(RuntimeError):
    pass


class Ngspice:
    """An interactive ngspice session on a pipe, one command at a time."""

    def __init__(self, deck, folder, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        for setting in ("num_threads=1", "wr_singlescale", "wr_vecnames"):
            self.command(f"set {setting}")

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {MARKER}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SpiceError(f"ngspice ended during '{text}'")
            self.log.write(line)
            if line.strip() == MARKER:
                break
            if FATAL.search(line):
                raise SpiceError(f"ngspice: {line.strip()} (during '{text}')")
            lines.append(line)
        return "".join(lines)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()

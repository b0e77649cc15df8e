"""ngspice runs and their results"""

import os
import re
import subprocess

import numpy as np

from measure.waveform import MeasureError

FAULT = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open input file|"
    r"singular matrix|no such vector|measure .* failed|^\s*too (few|many) parameters",
    re.IGNORECASE | re.MULTILINE)
MARKER = "@@done"
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def faults(text):
    """Lines of an ngspice log that make its results worthless."""
    return [match.group(0).strip() for match in FAULT.finditer(text)]


class Batch:
    """A deck running in batch mode in folder, in the background until finish."""

    def __init__(self, deck, folder, name):
        self.name = name
        self.folder = folder
        path = os.path.join(folder, name + ".sp")
        with open(path, "w") as handle:
            handle.write(deck)
        self.log = open(os.path.join(folder, name + ".log"), "w+")
        self.process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=self.log,
                                        stderr=subprocess.STDOUT, text=True)

    def finish(self):
        """Wait for the run and return its log; any ngspice fault raises."""
        code = self.process.wait()
        self.log.seek(0)
        log = self.log.read()
        self.log.close()
        found = faults(log)
        if code != 0 or found:
            reason = found[0] if found else f"exit code {code}"
            raise MeasureError(f"ngspice failed on {self.name} ({reason}); see {self.name}.log")
        return log

    def close(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if not self.log.closed:
            self.log.close()


def run_batch(deck, folder, name):
    """Run a deck in batch mode in folder; any ngspice fault raises."""
    return Batch(deck, folder, name).finish()


class Session:
    """One ngspice process in pipe mode, fed a group of commands at a time."""

    def __init__(self, deck, folder, name):
        self.name = name
        path = os.path.join(folder, name + ".sp")
        with open(path, "w") as handle:
            handle.write(deck)
        self.log = open(os.path.join(folder, name + ".log"), "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", path], cwd=folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send("set num_threads=1")

    def send(self, *commands):
        """Run commands and return what ngspice printed; a fault or an exit raises."""
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {MARKER}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise MeasureError(f"ngspice session {self.name} has exited; see {self.name}.log") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                self.log.flush()
                raise MeasureError(f"ngspice session {self.name} has exited; see {self.name}.log")
            if line.strip() == MARKER:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        found = faults(text)
        if found:
            raise MeasureError(f"ngspice failed in session {self.name} ({found[0]}); see {self.name}.log")
        return text

    def values(self, *expressions):
        """Real values of expressions in the current plot, in order."""
        result = []
        for index, expression in enumerate(expressions):
            text = self.send(f"let probe{index} = {expression}", f"print probe{index}")
            found = [VALUE.match(line) for line in text.splitlines()]
            found = [match.group(2) for match in found if match and match.group(1) == f"probe{index}"]
            if len(found) != 1:
                raise MeasureError(f"ngspice printed no value for {expression}; see {self.name}.log")
            try:
                result.append(float(found[0].rstrip(",")))
            except ValueError as error:
                raise MeasureError(f"unparsed value {found[0]!r} for {expression}") from error
        return result

    def plot_named(self, kind):
        """Name of the newest plot whose description holds kind."""
        for line in self.send("setplot").splitlines():
            if kind in line:
                words = line.replace("Current", "").split()
                if words:
                    return words[0]
        raise MeasureError(f"ngspice lists no plot of {kind}; see {self.name}.log")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.communicate(timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        self.log.close()


def read_raw(path):
    """Names and values (points by variables) of a binary ngspice raw file."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    split = content.find(b"Binary:\n")
    if split < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = content[:split].decode("latin-1").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise MeasureError(f"{path}: unparsed variable line {line!r}")
            names.append(words[1])
        elif line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, text = line.split(":", 1)
            fields[key.strip()] = text.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: incomplete header") from error
    if count != len(names):
        raise MeasureError(f"{path}: lists {len(names)} variables, header says {count}")
    width = 2 if "complex" in flags else 1
    data = np.frombuffer(content[split + len("Binary:\n"):], dtype="<f8")
    if data.size != points * count * width:
        raise MeasureError(f"{path}: {data.size} values, expected {points * count * width}")
    data = data.reshape(points, count * width)
    if width == 2:
        data = data[:, 0::2] + 1j * data[:, 1::2]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not numbers")
    return names, data


def read_netlist(path):
    """Subcircuits of a SPICE file: {name: (ports, [(instance, nodes, model)])}, all in lower case."""
    try:
        with open(path) as handle:
            raw = handle.read().lower().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    # join continuations, drop comments
    lines = []
    for line in raw:
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())

    # collect each subcircuit's instances
    circuits = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"{path}: unnamed subcircuit")
            ports = [word for word in words[2:] if "=" not in word]
            current = circuits.setdefault(words[1], (ports, []))
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            positional = []
            for word in words:
                if "=" in word:
                    break
                positional.append(word)
            if words[0].startswith("x"):
                if len(positional) < 2:
                    raise MeasureError(f"{path}: unparsed instance {line!r}")
                current[1].append((words[0], positional[1:-1], positional[-1]))
            else:
                terminals = 4 if words[0][0] in "mgef" else 2
                current[1].append((words[0], positional[1:1 + terminals], words[0][0]))
    return circuits


def net_exists(circuits, top, path):
    """Whether a dotted path such as xcore.xp names a net under subcircuit top."""
    *instances, net = path.lower().split(".")
    cell = top
    for instance in instances:
        if cell not in circuits:
            return False
        models = [model for name, _, model in circuits[cell][1] if name == instance]
        if len(models) != 1:
            return False
        cell = models[0]
    if cell not in circuits:
        return False
    ports, members = circuits[cell]
    return net in ports or any(net in nodes for _, nodes, _ in members)

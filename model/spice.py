import math
import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation interrupted|timestep too small|no such vector|"
                   r"unable to find definition|could not be simulated|no simulations run|transient op started", re.I | re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def write_environment(folder, header, netlist):
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"{path} does not exist")
    Path(folder, "model_env.inc").write_text(f'.include "{Path(header).resolve()}"\n.include "{Path(netlist).resolve()}"\n')


def run(deck, folder, parameters=None, outputs=(), minutes=5):
    folder = Path(folder)
    lines = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    (folder / "model_params.inc").write_text("\n".join(["* set by the model"] + lines) + "\n")
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    try:
        done = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, capture_output=True,
                              text=True, timeout=60 * minutes, env=os.environ.copy())
    except subprocess.TimeoutExpired as stop:
        raise SimulationError(f"{Path(deck).name} ran past {minutes} minutes") from stop
    log = done.stdout + done.stderr
    (folder / f"{Path(deck).stem}.log").write_text(log)
    if done.returncode != 0 or (found := ERROR.search(log)):
        line = found.group(0).strip() if done.returncode == 0 else f"exit {done.returncode}"
        raise SimulationError(f"{Path(deck).name} failed ({line}), see {folder / Path(deck).stem}.log")
    for name in outputs:
        if not (folder / name).is_file():
            raise SimulationError(f"{Path(deck).name} wrote no {name}")
    return log


def value(log, name):
    found = [text for key, text in VALUE.findall(log) if key == name]
    if len(found) != 1:
        raise SimulationError(f"{name} printed {len(found)} times, not once")
    try:
        number = float(found[0])
    except ValueError:
        raise SimulationError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(number):
        raise SimulationError(f"{name} is not finite")
    return number


def table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} does not exist")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise SimulationError(f"{path} holds {max(len(rows) - 1, 0)} rows")
    width = len(rows[0])
    if width != columns or any(len(row) != width for row in rows):
        raise SimulationError(f"{path} is not a table of {columns} columns")
    try:
        data = [[float(word) for word in row] for row in rows[1:]]
    except ValueError:
        raise SimulationError(f"{path} holds a word that is not a number") from None
    if not all(math.isfinite(number) for row in data for number in row):
        raise SimulationError(f"{path} holds a value that is not finite")
    return [list(column) for column in zip(*data)]


def node_voltages(path, instance):
    """Voltages of an instance's own nodes from an ngspice 'print all' file, without the devices' internal nodes."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} does not exist")
    voltages = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        if not (found := PRINTED.match(line)):
            raise SimulationError(f"{path} holds a line that is not 'name = value': {line.strip()}")
        name, text = found.groups()
        if "#" in name or not name.startswith(f"{instance}."):
            continue
        try:
            number = float(text)
        except ValueError:
            raise SimulationError(f"{path}: {name} = {text} is not a number") from None
        if not math.isfinite(number):
            raise SimulationError(f"{path}: {name} is not finite")
        voltages[name] = number
    if not voltages:
        raise SimulationError(f"{path} holds no node of {instance}")
    return voltages


def write_nodesets(path, voltages):
    Path(path).write_text("".join(f".nodeset v({name})={number:.9g}\n" for name, number in voltages.items()))

# ==============================================================================================
# model_sim.py  the model's testbenches in Icarus or Verilator
# ==============================================================================================

import math
import pathlib
import shutil
import subprocess

SIMULATORS = ("icarus", "verilator")
COMMANDS = {"icarus": ("iverilog", "vvp"), "verilator": ("verilator",)}


class SimulationError(Exception):
    pass


# ---- choice ----------------------------------------------------------------------------------

def present(simulator):
    """True when every command of the simulator is on PATH."""
    if simulator not in COMMANDS:
        raise SimulationError(f"no simulator {simulator!r}; one of {', '.join(SIMULATORS)}")
    return all(shutil.which(command) for command in COMMANDS[simulator])


def preferred():
    """Verilator where it is present, else Icarus."""
    for simulator in ("verilator", "icarus"):
        if present(simulator):
            return simulator
    raise SimulationError("neither Verilator nor Icarus is on PATH")


def version(simulator):
    """The simulator's own version line."""
    if not present(simulator):
        raise SimulationError(f"{simulator} is not on PATH")
    command = ["verilator", "--version"] if simulator == "verilator" else ["iverilog", "-V"]
    answer = subprocess.run(command, capture_output=True, text=True)
    lines = (answer.stdout + answer.stderr).strip().splitlines()
    if answer.returncode not in (0, 1) or not lines:
        raise SimulationError(f"{command[0]} gave no version")
    return lines[0].strip()


# ---- parameter values ------------------------------------------------------------------------

def literal(name, value):
    """A parameter's value as both simulators' command lines take it."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SimulationError(f"parameter {name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise SimulationError(f"parameter {name} = {value!r} is not finite")
    return repr(value)


# ---- build and run ---------------------------------------------------------------------------

def build(folder, top, sources, parameters, simulator):
    """Builds top from sources with parameters overridden, in folder; the command that runs it.

    Any message from the build fails it.
    """
    if not present(simulator):
        raise SimulationError(f"{simulator} is not on PATH")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    values = {name: literal(name, value) for name, value in parameters.items()}
    files = [str(pathlib.Path(source).resolve()) for source in sources]

    if simulator == "icarus":
        image = folder / f"{top}.vvp"
        command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
        command += [f"-P{top}.{name}={value}" for name, value in values.items()]
        runner = ["vvp", "-n", str(image)]
    else:
        objects = folder / "obj"
        if objects.exists():
            shutil.rmtree(objects)
        command = ["verilator", "--binary", "--timing", "--build-jobs", "1", "--top-module", top,
                   "-Mdir", str(objects)]
        command += [f"-G{name}={value}" for name, value in values.items()]
        runner = [str(objects / f"V{top}")]

    built = subprocess.run(command + files, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise SimulationError(f"{command[0]} exited {built.returncode}; see {folder}/build.log")
    if simulator == "icarus" and built.stderr.strip():
        raise SimulationError(f"iverilog: {built.stderr.strip()}")
    if simulator == "verilator" and "%Warning" in built.stdout + built.stderr:
        raise SimulationError(f"verilator warned; see {folder}/build.log")
    return runner


def run(folder, runner, plusargs=()):
    """Runs a built testbench in folder, where it reads and writes its files; its output.

    A run that does not reach $finish fails.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ran = subprocess.run(list(runner) + list(plusargs), cwd=folder, capture_output=True,
                         text=True)
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SimulationError(f"{runner[0]} exited {ran.returncode}; see {folder}/run.log")
    if "$finish" not in ran.stdout + ran.stderr:
        raise SimulationError(f"the run ended before $finish; see {folder}/run.log")
    return ran.stdout


def simulate(folder, top, sources, parameters, simulator):
    """Builds and runs top in folder; its output."""
    return run(folder, build(folder, top, sources, parameters, simulator))

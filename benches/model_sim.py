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


# ---- parameter values ------------------------------------------------------------------------

def literal(name, value):
    """A parameter's value as both simulators' command lines take it."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SimulationError(f"parameter {name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise SimulationError(f"parameter {name} = {value!r} is not finite")
    return repr(value)


# ---- one run ---------------------------------------------------------------------------------

def simulate(folder, top, sources, parameters, simulator):
    """Builds top from sources with parameters overridden, runs it in folder; its output.

    Both simulators run in folder, so files that the testbench opens are read and written there.
    Any message from the build fails it, as does a run that does not reach $finish.
    """
    if not present(simulator):
        raise SimulationError(f"{simulator} is not on PATH")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    values = {name: literal(name, value) for name, value in parameters.items()}
    files = [str(pathlib.Path(source).resolve()) for source in sources]

    # ---- build ----
    if simulator == "icarus":
        image = folder / f"{top}.vvp"
        build = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
        build += [f"-P{top}.{name}={value}" for name, value in values.items()]
        run = ["vvp", "-n", str(image)]
    else:
        objects = folder / "obj"
        if objects.exists():
            shutil.rmtree(objects)
        build = ["verilator", "--binary", "--timing", "--build-jobs", "1", "--top-module", top,
                 "-Mdir", str(objects)]
        build += [f"-G{name}={value}" for name, value in values.items()]
        run = [str(objects / f"V{top}")]
    built = subprocess.run(build + files, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise SimulationError(f"{build[0]} exited {built.returncode}; see {folder}/build.log")
    if simulator == "icarus" and built.stderr.strip():
        raise SimulationError(f"iverilog: {built.stderr.strip()}")
    if simulator == "verilator" and "%Warning" in built.stdout + built.stderr:
        raise SimulationError(f"verilator warned; see {folder}/build.log")

    # ---- run ----
    ran = subprocess.run(run, cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SimulationError(f"{simulator} run exited {ran.returncode}; see {folder}/run.log")
    if "$finish" not in ran.stdout + ran.stderr:
        raise SimulationError(f"{simulator} run ended before $finish; see {folder}/run.log")
    return ran.stdout

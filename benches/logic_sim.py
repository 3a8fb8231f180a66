import os
import shutil
import subprocess

import measure

ROOT = os.getcwd()


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise measure.MeasureError("SIGNOFF_DIR is not set; run this bench through signoff")
    return path


def compile_bench(name, sources):
    """Compiles the sources into the run folder and returns the binary's path."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise measure.MeasureError(f"{tool} is not installed")
    binary = os.path.join(folder(), name)
    paths = [os.path.join(ROOT, source) for source in sources]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + paths, capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {result.stderr.strip()[-2000:]}")
    return binary


def simulate(binary, tag, arguments=()):
    """Runs vvp, keeps its output as TAG.log in the run folder and returns it."""
    result = subprocess.run(["vvp", "-n", binary] + list(arguments), capture_output=True, text=True,
                            cwd=folder())
    with open(os.path.join(folder(), f"{tag}.log"), "w") as log:
        log.write(result.stdout)
        log.write(result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"vvp exited with {result.returncode}: {result.stderr.strip()[-2000:]}")
    return result.stdout


def summary(text, names):
    """Integer values of the one line 'summary NAME VALUE ...', which must give exactly these names."""
    lines = [line for line in text.splitlines() if line.startswith("summary ")]
    if len(lines) != 1:
        raise measure.MeasureError(f"expected one summary line, found {len(lines)}")
    fields = lines[0].split()[1:]
    if len(fields) != 2 * len(names) or fields[0::2] != list(names):
        raise measure.MeasureError(f"summary line does not read {' '.join(names)}: {lines[0]}")
    values = {}
    for name, field in zip(fields[0::2], fields[1::2]):
        try:
            values[name] = int(field)
        except ValueError:
            raise measure.MeasureError(f"summary value of {name} is not a whole number: {field}")
        if values[name] < 0:
            raise measure.MeasureError(f"summary value of {name} is negative")
    return values


def listed_failures(text):
    """Number of lines that report a failed check."""
    return sum(1 for line in text.splitlines() if line.startswith("FAIL "))


def model_parameters(text, frequencies):
    """A model parameter file: the named values of text, with its f_free table replaced."""
    if len(frequencies) != 64:
        raise measure.MeasureError(f"need 64 free-running frequencies, have {len(frequencies)}")
    kept = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "f_free":
            continue
        if len(fields) != 2:
            raise measure.MeasureError(f"parameter line {number} does not read NAME VALUE: {line}")
        try:
            float(fields[1])
        except ValueError:
            raise measure.MeasureError(f"parameter line {number} has no number: {line}")
        kept.append(f"{fields[0]} {fields[1]}")
    if not kept:
        raise measure.MeasureError("the parameter file holds no named values")
    table = [f"f_free {code} {frequency:.9g}" for code, frequency in enumerate(frequencies)]
    return "\n".join(kept + table) + "\n"

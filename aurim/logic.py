"""Offset search logic bench"""

import os
import pathlib
import re
import subprocess
import sys

SOURCES = ["tb/aurim_macro_model.sv", "tb/aurim_cal_tb.sv", "rtl/aurim_cal.sv"]
FIGURES = ("logic_failures", "logic_cases")
BUILD_FOLDER = pathlib.Path("build/logic")

# a line that the sign-off tool would read as a figure
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class LogicError(Exception):
    """A bench that did not compile, did not run to its end or printed no clean figures."""


def build_folder():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or BUILD_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def start(command, **options):
    try:
        return subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, bufsize=1, **options)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not on PATH") from None


def compile_bench(folder, sources):
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise LogicError(f"{source} is missing")
    image = folder / "logic.vvp"
    image.unlink(missing_ok=True)

    # compile, echoing Icarus's warnings
    print(f"logic: compiling {' '.join(sources)} into {image}", flush=True)
    process = start(["iverilog", "-g2012", "-Wall", "-o", str(image), *sources])
    output = process.stdout.read()
    process.wait()
    (folder / "compile.log").write_text(output)
    for line in output.splitlines():
        print(f"logic: iverilog: {line}", flush=True)
    if process.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog ended with status {process.returncode}; see {folder / 'compile.log'}")
    return image


def simulate(folder, image):
    """Run the bench, passing its progress through and holding back its figure lines."""
    print(f"logic: running vvp {image}", flush=True)
    held = []
    log = folder / "logic.log"
    with log.open("w") as record:
        process = start(["vvp", "-n", str(image)])
        for line in process.stdout:
            record.write(line)
            if FIGURE_LINE.match(line):
                held.append(line.strip())
            else:
                print(line, end="", flush=True)
        process.wait()
    if process.returncode != 0:
        raise LogicError(f"vvp ended with status {process.returncode}; see {log}")
    return held


def figures(lines):
    """The two figures from the bench's figure lines, each printed once as a whole count."""
    found = {}
    for line in lines:
        name, value = FIGURE_LINE.match(line).groups()
        if name not in FIGURES:
            raise LogicError(f"the bench printed an unexpected figure line '{line}'")
        if name in found:
            raise LogicError(f"the bench printed {name} twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"the bench printed '{line}', which is not a whole count")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LogicError(f"the bench printed no {' and no '.join(missing)} line")
    return found


def main(argv):
    sources = argv or SOURCES
    folder = build_folder()
    image = compile_bench(folder, sources)
    found = figures(simulate(folder, image))

    # print the figures only once both are clean
    for name in FIGURES:
        print(f"{name} = {found[name]}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LogicError, OSError) as error:
        sys.exit(f"logic: {error}")

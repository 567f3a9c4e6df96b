"""Runner of the logic's self-checking bench and reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys

SOURCE = "rtl/sar.sv"
BENCH = "benches/logic/sar_bench.sv"
RESET_TEST = "benches/logic/sar_reset.sv"
BUILD_SECONDS = 900
RUN_SECONDS = 300
FIGURE = re.compile(r"\s*([a-z_][a-z0-9_]*)\s*=\s*(-?[0-9]+)\s*$")


class LogicError(Exception):
    pass


def run_folder(out):
    """The folder to build and run in, from --out or else $SIGNOFF_DIR."""
    folder = out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogicError("no run folder, so give --out FOLDER or run through signoff, which sets SIGNOFF_DIR")
    os.makedirs(folder, exist_ok=True)
    return folder


def require_file(path, what):
    if not os.path.isfile(path):
        raise LogicError(f"{what} {path} is missing")


def require_tools(names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise LogicError(f"{', '.join(missing)} not found on PATH")


def tool_environment():
    """The environment with -march=native taken out of the compiler flags."""
    environment = dict(os.environ)
    for name in ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS"):
        if name in environment:
            flags = environment[name].split()
            environment[name] = " ".join(flag for flag in flags if flag != "-march=native")
    return environment


def run(command, folder, log_name, timeout, what):
    """Run command, keep its output in folder/log_name and return it, failing on any bad exit."""
    log = os.path.join(folder, log_name)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout,
                                env=tool_environment())
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{what} ran past {timeout} s") from error
    except OSError as error:
        raise LogicError(f"cannot run {command[0]}: {error}") from error
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + output)
    if result.returncode != 0:
        if result.returncode < 0:
            status = f"crashed with signal {-result.returncode}"
        else:
            status = f"failed with status {result.returncode}"
        tail = "\n".join(output.splitlines()[-15:])
        raise LogicError(f"{what} {status}, see {log}\n{tail}")
    return output


def figures(output, names):
    """The integer figures among the 'name = number' lines, each of names exactly once."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise LogicError(f"the simulation printed {match.group(1)} twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"the simulation printed no {' or '.join(missing)} line")
    return {name: found[name] for name in names}


def pass_through(output, prefix):
    """Print the simulation's own progress and failure lines."""
    for line in output.splitlines():
        if line.startswith(prefix):
            print(line)


def bench(source, test, folder):
    """Build the self-checking bench with Verilator on one job and run it."""
    require_file(source, "the logic source")
    require_file(test, "the bench")
    require_tools(["verilator", "make", os.environ.get("CXX", "c++")])

    # fresh build, so that a failed one never leaves an old binary to run
    build = os.path.join(folder, "verilator")
    shutil.rmtree(build, ignore_errors=True)
    os.makedirs(build)
    print(f"logic: verilating {source} with {test} into {build}, one job", flush=True)
    run(["verilator", "--binary", "--timing", "-j", "1", "-Wall", "--top-module", "sar_bench",
         "--Mdir", build, "-o", "sar_bench", test, source],
        folder, "verilator.log", BUILD_SECONDS, "the Verilator build")
    binary = os.path.join(build, "sar_bench")
    if not os.path.isfile(binary):
        raise LogicError(f"the Verilator build made no {binary}")

    # The precompiled headers take 140 MB and serve only a rebuild, which never
    # happens here, so they are removed to keep the run folder small.
    for name in os.listdir(build):
        if name.endswith(".gch"):
            os.remove(os.path.join(build, name))

    print("logic: running the bench", flush=True)
    output = run([binary], folder, "bench.log", RUN_SECONDS, "the bench")
    pass_through(output, "sar_bench:")
    return figures(output, ["failures", "cases_run", "latest_done_cycle"])


def reset(source, test, folder):
    """Compile the reset test with Icarus and run it."""
    require_file(source, "the logic source")
    require_file(test, "the reset test")
    require_tools(["iverilog", "vvp"])

    # fresh build
    program = os.path.join(folder, "sar_reset.vvp")
    if os.path.exists(program):
        os.remove(program)
    print(f"logic: compiling {source} with {test} in Icarus", flush=True)
    run(["iverilog", "-g2012", "-o", program, test, source],
        folder, "iverilog.log", BUILD_SECONDS, "the Icarus compile")
    if not os.path.isfile(program):
        raise LogicError(f"iverilog made no {program}")

    print("logic: running the reset test", flush=True)
    output = run(["vvp", "-n", program], folder, "reset.log", RUN_SECONDS, "the reset test")
    pass_through(output, "sar_reset:")
    return figures(output, ["unknown_outputs"])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.logic",
                                     description="Build and run the logic's bench or reset test.")
    parser.add_argument("kind", choices=["bench", "reset"],
                        help="bench runs the self-checking bench in Verilator, reset the reset test in Icarus")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--source", default=SOURCE, help=f"the logic's RTL (default: {SOURCE})")
    parser.add_argument("--test", help=f"the bench or test (default: {BENCH} or {RESET_TEST})")
    options = parser.parse_args(arguments)

    try:
        folder = run_folder(options.out)
        if options.kind == "bench":
            found = bench(options.source, options.test or BENCH, folder)
        else:
            found = reset(options.source, options.test or RESET_TEST, folder)
    except LogicError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Run each block's shortest bench at the crossings of the specification's ranges, and write doc/crossings.md."""

import argparse
import concurrent.futures
import csv
import os
import re
import subprocess
import sys

CORNERS = ["slow_cold_high", "fast_hot_low", "slow_devices_fast_passives", "fast_devices_slow_passives", "fast_hot_high"]
BENCHES = ["core_gain", "core_pole", "buffer_rout", "port_impedance", "bias_levels", "replica_match", "dac_compliance",
           "dac_settle", "comparator_trip", "comparator_kickback", "comparator_decision", "trim_offset"]
CONDITIONS = {
    "slow_cold_high": "ss, res, cap and hbt wcs, -20 C, vdd 3.45 V, vdd_lv 1.32 V",
    "fast_hot_low": "ff, res, cap and hbt bcs, 85 C, vdd 3.15 V, vdd_lv 1.08 V",
    "slow_devices_fast_passives": "ss, hbt wcs, res and cap bcs, -20 C, vdd 3.15 V, vdd_lv 1.08 V",
    "fast_devices_slow_passives": "ff, hbt bcs, res and cap wcs, 85 C, vdd 3.45 V, vdd_lv 1.32 V",
    "fast_hot_high": "ff, res, cap and hbt bcs, 85 C, vdd 3.45 V, vdd_lv 1.32 V",
}
OUT = "build/crossings"


def run(config, bench, corner):
    folder = f"{OUT}/{corner}/{bench}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", folder]
    print(f"crossings: running {bench} at {corner}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    with open(f"{folder}.log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    return bench, corner, " ".join(command), folder, result


def rows_of(folder, result):
    """Rows from the run's table, or the error that stopped it."""
    table = os.path.join(folder, "spec", "table.md")
    if not os.path.exists(table):
        if result is None:
            return [("no table", "", "", "", f"no earlier run in {folder}")]
        lines = (result.stdout + result.stderr).strip().splitlines()
        return [("no table", "", "", "", lines[0] if lines else f"exit status {result.returncode}")]
    rows = []
    with open(table) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) != 8 or cells[0] in ("Row", "---"):
                continue
            about, limit, worst, unit, where, _, _, status = cells
            rows.append((about, limit, worst, unit, status))
    if not rows:
        return [("no rows", "", "", "", "the table holds no row")]
    return rows


def dac_high_bias():
    """The bias cell with its DAC reference resistor a fifth shorter."""
    text = open("cells/bias.spice").read()
    pattern = r"^(xrd vdd vg_dac vss rppd w=\S+ l=)(\S+)e-6"
    match = re.search(pattern, text, re.M)
    if not match:
        raise SystemExit("crossings: cells/bias.spice has no xrd line to shorten")
    length = float(match.group(2)) * 0.8
    os.makedirs(OUT, exist_ok=True)
    with open(f"{OUT}/bias_dac_high.spice", "w") as handle:
        handle.write(re.sub(pattern, lambda m: f"{m.group(1)}{length:.4g}e-6", text, flags=re.M))


def main():
    parser = argparse.ArgumentParser(prog="python3 crossings/run.py")
    parser.add_argument("--jobs", type=int, default=4, help="signoff runs at once (default 4)")
    parser.add_argument("--report", default="doc/crossings.md")
    parser.add_argument("--reuse", action="store_true", help="run nothing; write the report from the earlier runs")
    parser.add_argument("--only", default="",
                        help="BENCH,BENCH: rerun these and take the others from the earlier runs in build/crossings")
    options = parser.parse_args()
    if subprocess.run(["signoff", "validate", "crossings/crossings.toml"], capture_output=True).returncode:
        raise SystemExit("crossings: crossings/crossings.toml does not validate")

    if not options.reuse:
        dac_high_bias()
    jobs = [("crossings/crossings.toml", bench, corner) for corner in CORNERS for bench in BENCHES]
    jobs.append(("crossings/dac_high.toml", "convert", "slow_hot"))
    only = [name for name in options.only.split(",") if name]
    unknown = [name for name in only if name not in BENCHES + ["convert"]]
    if unknown:
        raise SystemExit(f"crossings: no bench {', '.join(unknown)} in the crossing runs")

    def run_or_reuse(job):
        config, bench, corner = job
        if options.reuse or (only and bench not in only):
            command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
                       "--out", f"{OUT}/{corner}/{bench}"]
            print(f"crossings: taking {bench} at {corner} from the earlier run", flush=True)
            return bench, corner, " ".join(command), f"{OUT}/{corner}/{bench}", None
        return run(*job)

    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(run_or_reuse, jobs))

    lines = ["# Crossings", "",
             "Each block's shortest bench was run once at the crossings of the specification's ranges, "
             "outside CI, by `make crossings` (crossings/run.py, which also wrote this file). "
             "Figures come from the schematic, or from the extracted layout of each cell that "
             "signoff/dowqcal.toml gives a layout.", "",
             "| Crossing | Conditions |", "|---|---|"]
    lines += [f"| {corner} | {CONDITIONS[corner]} |" for corner in CORNERS]
    lines += ["| slow_hot, DAC high | slow_hot with the DAC reference resistor a fifth shorter (crossings/dac_high.toml) |", ""]
    lines += ["| Crossing | Bench | Row | Limit | Value | Unit | Status | Command |", "|---|---|---|---|---|---|---|---|"]
    misses = 0
    for bench, corner, command, folder, result in results:
        label = "slow_hot, DAC high" if "dac_high" in command else corner
        for about, limit, worst, unit, status in rows_of(folder, result):
            if not status.startswith(("met", "measured")):
                misses += 1
            lines.append(f"| {label} | {bench} | {about} | {limit} | {worst} | {unit} | {status} | `{command}` |")
    lines += ["", f"{misses} of the rows above are not met; rows marked measured have no limit."]
    if os.path.exists("crossings/findings.md"):
        with open("crossings/findings.md") as handle:
            lines += ["", handle.read().strip()]
    with open(options.report, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"crossings: wrote {options.report}, {misses} rows not met")


if __name__ == "__main__":
    main()

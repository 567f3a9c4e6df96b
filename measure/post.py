"""Figures of the converter benches, from the raw file that each deck writes."""

import argparse
import os
import re
import sys

from measure import mixer, rawfile, spectrum


def table_row(text):
    """Corner and code of the one 'code table: corner NAME, code N' line of a deck's log."""
    found = re.findall(r"(?m)^code table: corner (\S+), code (\d+)\s*$", text)
    if len(found) != 1:
        raise mixer.MeasureError(f"the run log holds {len(found)} code table lines, not one")
    return found[0][0], int(found[0][1])


def check_table_corner(folder, log):
    """Fail unless the deck's code table matched the corner that signoff ran; return the row's code."""
    corner = os.environ.get("SIGNOFF_CORNER", "").strip()
    if not corner:
        raise mixer.MeasureError("SIGNOFF_CORNER is not set, so the held code cannot be checked")
    path = os.path.join(folder, log)
    with open(path) as handle:
        matched, code = table_row(handle.read())
    if matched != corner:
        raise mixer.MeasureError(f"the code table matched the row of {matched} at the corner {corner}; "
                                 f"give {corner} a row of its own")
    print(f"post: the code table's row is that of {corner}, code {code}")
    return code


def code_nodes(text):
    """The code that an AC deck read off its code nodes, from its one 'code_nodes = N' line."""
    found = re.findall(r"(?m)^code_nodes = (\d+)\s*$", text)
    if len(found) != 1:
        raise mixer.MeasureError(f"the run log holds {len(found)} code_nodes lines, not one")
    return int(found[0])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post")
    parser.add_argument("kind", choices=["convert", "isolation", "stages", "held", "stress"],
                        help="held checks an AC deck's code table row and code nodes, and reads no raw file; "
                             "stress prints the HBT stress of a run that must end in reset")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding the raw file and the netlists (default: $SIGNOFF_DIR)")
    parser.add_argument("--raw", default="bench.raw")
    parser.add_argument("--netlist", action="append", default=[],
                        help="netlist files in the run folder that hold the macro and its cells")
    parser.add_argument("--macro", default="xdut", help="instance name of the macro in the deck")
    parser.add_argument("--rf", type=float, default=42e9)
    parser.add_argument("--lo", type=float, default=30e9)
    parser.add_argument("--intermediate", type=float, default=12e9)
    parser.add_argument("--source", default="rf_source_p,rf_source_n",
                        help="the two EMF nodes of the driven port")
    parser.add_argument("--load", default="load_p,load_n", help="the two nodes of the IF load")
    parser.add_argument("--base", default="rf_p,rf_n", help="the two RF base nodes, for stages")
    parser.add_argument("--core", default="if_p,if_n", help="the two core output nodes, for stages")
    parser.add_argument("--source-ohms", type=float, default=100.0)
    parser.add_argument("--load-ohms", type=float, default=100.0)
    parser.add_argument("--supply", action="append", default=[],
                        help="SOURCE:NODE of a supply whose power counts")
    parser.add_argument("--no-vce", action="store_true", help="skip the HBT stress figure")
    parser.add_argument("--table-corner", action="store_true",
                        help="check that the row of the deck's code table is that of $SIGNOFF_CORNER "
                             "and that the code nodes hold its code")
    parser.add_argument("--log", default="run.log", help="the deck's log in the run folder")
    options = parser.parse_args(arguments)

    try:
        table_code = check_table_corner(options.folder, options.log) if options.table_corner else None
        if options.kind == "held":
            if table_code is None:
                raise mixer.MeasureError("held needs --table-corner")
            with open(os.path.join(options.folder, options.log)) as handle:
                held = code_nodes(handle.read())
            if held != table_code:
                raise mixer.MeasureError(f"the code nodes hold {held} at the operating point, not the table's {table_code}")
            print(f"post: the code nodes hold {held}")
            return 0

        path = os.path.join(options.folder, options.raw)
        print(f"post: reading {path}")
        data = rawfile.read_raw(path)
        if table_code is not None:
            held = mixer.code_at_end(data)
            if held != table_code:
                raise mixer.MeasureError(f"the code nodes hold {held} at the end of the run, not the table's {table_code}")
            print(f"post: the code nodes hold {held}")
        source = options.source.split(",")
        load = options.load.split(",")
        if len(source) != 2 or len(load) != 2:
            raise mixer.MeasureError("--source and --load each take two nodes")

        if options.kind == "stress":
            if options.no_vce:
                raise mixer.MeasureError("stress prints the HBT stress figure alone, so --no-vce leaves it nothing")
            held = mixer.code_at_end(data)
            enabled = mixer.waveform(data, "en")[-1] > mixer.waveform(data, "vdd_lv")[-1] / 2
            if held != 0 or enabled:
                raise mixer.MeasureError(f"the run ends at code {held} with en {'high' if enabled else 'low'}, "
                                         "not in reset")
            print("post: the run ends in reset, code 0 and en low")
        elif options.kind in ("convert", "stages"):
            gain = mixer.conversion_gain_db(data, source, load, options.rf, options.intermediate,
                                            options.source_ohms, options.load_ohms)
            print(f"gain_db = {gain:.4f}")
            if options.kind == "stages":
                pairs = [options.base.split(","), options.core.split(",")]
                if any(len(pair) != 2 for pair in pairs):
                    raise mixer.MeasureError("--base and --core each take two nodes")
                stages = mixer.stage_gains_db(data, source, pairs[0], pairs[1], load,
                                              options.rf, options.intermediate)
                for name, value in stages.items():
                    print(f"{name} = {value:.4f}")
        else:
            isolation = mixer.isolation_db(data, source, load, options.lo,
                                           options.source_ohms, options.load_ohms)
            print(f"lo_if_db = {isolation:.4f}")

        if options.supply:
            supplies = [tuple(item.split(":")) for item in options.supply]
            if any(len(item) != 2 for item in supplies):
                raise mixer.MeasureError("--supply takes SOURCE:NODE")
            print(f"power_mw = {1e3 * mixer.supply_power(data, supplies):.4f}")

        if not options.no_vce:
            if not options.netlist:
                raise mixer.MeasureError("the HBT stress figure needs --netlist")
            texts = []
            for name in options.netlist:
                with open(os.path.join(options.folder, name)) as handle:
                    texts.append(handle.read())
            hbts = mixer.hbt_list(texts, options.macro)
            peak, device = mixer.worst_vce(data, hbts)
            print(f"post: {len(hbts)} HBTs, highest collector-emitter voltage in {device}")
            print(f"vce_max_v = {peak:.4f}")
    except (OSError, rawfile.RawFileError, spectrum.SpectrumError, mixer.MeasureError) as error:
        print(f"post: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

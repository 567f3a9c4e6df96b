"""Figures of the converter benches, from the raw file that each deck writes."""

import argparse
import os
import sys

from measure import mixer, rawfile, spectrum


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post")
    parser.add_argument("kind", choices=["convert", "isolation", "stages"])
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
    options = parser.parse_args(arguments)

    try:
        path = os.path.join(options.folder, options.raw)
        print(f"post: reading {path}")
        data = rawfile.read_raw(path)
        source = options.source.split(",")
        load = options.load.split(",")
        if len(source) != 2 or len(load) != 2:
            raise mixer.MeasureError("--source and --load each take two nodes")

        if options.kind in ("convert", "stages"):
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

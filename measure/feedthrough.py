"""LO-to-IF feedthrough of the core alone."""

import argparse
import math
import os
import sys

from measure import mixer, rawfile, spectrum


class FeedthroughError(Exception):
    pass


def feedthrough_db(data, lo_nodes, if_nodes, frequency, start, length):
    """Differential LO tone at the LO ports against the differential tone at the IF nodes, in dB."""
    try:
        lo_tone = mixer.differential_tone(data, *lo_nodes, frequency, start, length)
        if_tone = mixer.differential_tone(data, *if_nodes, frequency, start, length)
    except mixer.MeasureError as error:
        raise FeedthroughError(str(error)) from error
    if not lo_tone > 0:
        raise FeedthroughError("the LO ports carry no tone at the LO frequency")
    if if_tone == 0:
        raise FeedthroughError("the IF tone is exactly zero, which no simulation gives")
    return 20 * math.log10(lo_tone / if_tone), lo_tone, if_tone


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.feedthrough")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--raw", default="bench.raw")
    parser.add_argument("--lo", default="lo_p,lo_n", help="the two LO port nodes")
    parser.add_argument("--core", default="if_p,if_n", help="the two IF nodes")
    parser.add_argument("--frequency", type=float, default=30e9)
    parser.add_argument("--start", type=float, default=1e-9, help="start of the window, s")
    parser.add_argument("--length", type=float, default=1e-9, help="length of the window, s")
    options = parser.parse_args(arguments)
    try:
        lo_nodes = options.lo.split(",")
        if_nodes = options.core.split(",")
        if len(lo_nodes) != 2 or len(if_nodes) != 2:
            raise FeedthroughError("--lo and --core each take two nodes")
        path = os.path.join(options.folder, options.raw)
        print(f"feedthrough: reading {path}")
        data = rawfile.read_raw(path)
        value, lo_tone, if_tone = feedthrough_db(data, lo_nodes, if_nodes, options.frequency,
                                                 options.start, options.length)
    except (FeedthroughError, rawfile.RawFileError, spectrum.SpectrumError) as error:
        print(f"feedthrough: {error}", file=sys.stderr)
        return 1
    print(f"lo_port_mv = {1e3 * lo_tone:.4g}")
    print(f"if_tone_uv = {1e6 * if_tone:.4g}")
    print(f"feedthrough_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

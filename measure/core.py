import argparse
import sys

from measure.pairs import fit_pairs
from measure.waveform import read_record, run, supply_voltage

COLUMNS = ["v(hap)", "v(han)", "v(hbp)", "v(hbn)", "v(srcp)", "v(srcn)", "v(clk)"]
TONE = 17.5e6


def measure(path, vdd):
    record = read_record(path, COLUMNS)
    held = {"a": record["v(hap)"] - record["v(han)"], "b": record["v(hbp)"] - record["v(hbn)"]}
    source = record["v(srcp)"] - record["v(srcn)"]
    fits = fit_pairs(record.time, record["v(clk)"], source, held, vdd, tone=TONE)
    # the fitted offset is each pair's mean held value over a cycle of the tone, even-order terms included,
    # which is what the fs/2 bin of both pairs together carries
    return {
        "skew_ps": (fits["b"]["delay"] - fits["a"]["delay"]) * 1e12,
        "delay_a_ps": fits["a"]["delay"] * 1e12,
        "delay_b_ps": fits["b"]["delay"] * 1e12,
        "gain_a": fits["a"]["gain"],
        "gain_b": fits["b"]["gain"],
        "offset_a_mv": fits["a"]["offset"] * 1e3,
        "offset_b_mv": fits["b"]["offset"] * 1e3,
        "offset_difference_mv": (fits["b"]["offset"] - fits["a"]["offset"]) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.core",
                                     description="skew and offset difference of the pairs on the held nodes")
    parser.add_argument("record")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure(args.record, supply_voltage(args.vdd)))


if __name__ == "__main__":
    sys.exit(main())

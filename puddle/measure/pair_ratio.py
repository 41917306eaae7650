import re
import sys
from pathlib import Path

from .. import mismatch, params
from ..primitives import cc_pair
from . import post

VALUE = re.compile(r"(?m)^\s*(pair_offset_mv|pair_gm_id)_(\w+)\s*=\s*(\S+)\s*$")


class RatioError(ValueError):
    pass


def figures(text):
    """{cell suffix: {figure: value}} from a run's log; the last value printed under a name counts."""
    found = {}
    for figure, suffix, number in VALUE.findall(text):
        value = post.number(f"{figure}_{suffix}", number, RatioError)
        found.setdefault(suffix, {})[figure] = value
    if not found:
        raise RatioError("the log holds no pair_offset_mv or pair_gm_id figure")
    for suffix, pair in found.items():
        for figure in ("pair_offset_mv", "pair_gm_id"):
            if figure not in pair:
                raise RatioError(f"the log gives no {figure}_{suffix}")
        if pair["pair_gm_id"] <= 0:
            raise RatioError(f"pair_gm_id_{suffix} = {pair['pair_gm_id']} is not positive")
    return found


def ratios(text, cells_folder, coefficients):
    """{suffix: (offset over the kit's sigma, that sigma in mV)} of each pair in the log."""
    found = {}
    for suffix, pair in figures(text).items():
        table = params.read(Path(cells_folder) / f"cc_pair_{suffix}.toml")
        width, length, units = cc_pair.check(table)
        sigma = mismatch.pair_sigma_mv(width / 1000, length / 1000, units, pair["pair_gm_id"], coefficients)
        found[suffix] = (pair["pair_offset_mv"] / sigma, sigma)
    return found


def main(argv=None):
    def figures(text, cells):
        lines = []
        for suffix, (ratio, sigma) in sorted(ratios(text, cells, mismatch.kit_parameters()).items()):
            lines += [(f"pair_offset_ratio_{suffix}", ratio), (f"pair_sigma_kit_mv_{suffix}", sigma)]
        return lines

    return post.run("pair_ratio", figures, argv)


if __name__ == "__main__":
    sys.exit(main())

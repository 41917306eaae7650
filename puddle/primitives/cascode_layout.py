from . import mirror_layout
from .cascode import check, groups, nets, pattern


def build(table):
    kind, width, length, units, reference = check(table)
    rails = ([(f"s{group}", mirror_layout.SOURCE_RAIL) for group in groups(reference)]
             + [(f"d{group}", mirror_layout.DRAIN_RAIL) for group in groups(reference)])
    return mirror_layout.draw(table["name"], kind, width, length, pattern(units, reference), rails, nets)


def write(table, path):
    canvas = build(table)
    canvas.write(path)
    return canvas

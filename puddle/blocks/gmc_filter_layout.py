from . import gm_cell_layout, gmc_filter


def build(table):
    return gm_cell_layout.build(table, gmc_filter)


def write(table, path):
    canvas = build(table)
    canvas.write(path)
    return canvas

from . import gm_cell_layout, gmc_integrator


def build(table):
    return gm_cell_layout.build(table, gmc_integrator)


def write(table, path):
    canvas = build(table)
    canvas.write(path)
    return canvas

import klayout.db as db


class CheckError(Exception):
    pass


def read_layout(path, cell_name):
    layout = db.Layout()
    try:
        with open(path, "rb") as gds:
            if not gds.read(1):
                raise CheckError(f"{path}: the layout file is empty")
        layout.read(path)
    except (OSError, RuntimeError) as error:
        raise CheckError(f"{path}: cannot read the layout: {error}")

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path}: the layout has no cell {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(top.name for top in tops) or "none"
        raise CheckError(f"{path}: expected one top cell, found {names}; choose one with --cell")
    return layout, tops[0]

import sys

import klayout.db as db

LIMIT_UM = 300.0


# Width of the drawn core against the floor plan's 300 um, from the GDS that `make layout` writes.
def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rq_core.gds"
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell("rq_core")
    if cell is None:
        sys.exit(f"no cell rq_core in {path}")
    box = cell.dbbox()
    print(f"rq_core width_um = {box.width():.3f}, height_um = {box.height():.3f} (limit {LIMIT_UM:g} um wide)")
    if box.width() > LIMIT_UM:
        sys.exit("rq_core is wider than its floor plan")


if __name__ == "__main__":
    main()

"""geo2gds.py OUT.gds IN.geo...: write the engine's cells into one GDS (klayout.db, no timestamps)."""
import sys

from geo import GeoError, add_cell, new_layout, read_geo, save


def main(argv):
    if len(argv) < 3:
        print("usage: geo2gds.py OUT.gds IN.geo [IN.geo ...]", file=sys.stderr)
        return 2
    ly = new_layout()
    try:
        for p in argv[2:]:
            add_cell(ly, read_geo(p))
    except (GeoError, OSError) as e:
        print(f"geo2gds: {e}", file=sys.stderr)
        return 1
    save(ly, argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

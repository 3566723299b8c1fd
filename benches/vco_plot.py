import sys

from benches import spice, vco


def main():
    corner = spice.local_corner("tt", folder=spice.ROOT / "build" / "vco" / "plot" / "tt")
    vco.plot(corner, spice.ROOT / "doc" / "vco_tuning.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

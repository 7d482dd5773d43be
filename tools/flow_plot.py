"""Writes a small PNG of the routed logic from the flow's final GDS: the routing layers M2 to M7 over the cell
outline, drawn from the GDS alone. Run with the Python that has the klayout module ($PYTHON_EXE).

usage: $PYTHON_EXE tools/flow_plot.py WORK_FOLDER OUTPUT.png
"""
import pathlib
import sys

import klayout.lay as lay

# asap7 GDS layer numbers of the routing metals, and a colour each
METALS = [(20, "M2", 0x1f77b4), (30, "M3", 0xd62728), (40, "M4", 0x2ca02c), (50, "M5", 0xff7f0e),
          (60, "M6", 0x9467bd), (70, "M7", 0x8c564b)]


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    work, output = pathlib.Path(argv[0]), pathlib.Path(argv[1])
    gds = work / "results" / "asap7" / "fwdclk_logic" / "base" / "6_final.gds"
    if not gds.is_file():
        print(f"no routed layout at {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    for number, name, colour in METALS:
        layer = lay.LayerProperties()
        layer.source = f"{number}/0@1"
        layer.name = name
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = 1
        layer.transparent = True
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), 480, 480)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

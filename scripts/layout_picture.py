import argparse
import os
import sys

import klayout.lay as lay

LONGER_SIDE_PIXELS = 1600
MARGIN = 0.04


def fail(message):
    print(f"layout_picture: {message}", file=sys.stderr)
    sys.exit(1)


def arguments():
    parser = argparse.ArgumentParser(prog="layout_picture.py", description="draws a cell's layout into a PNG")
    parser.add_argument("gds", help="the layout to draw")
    parser.add_argument("png", help="the picture to write")
    parser.add_argument("--layers", help="layer properties (.lyp) to draw with; default colours without it")
    parser.add_argument("--cell", help="the cell to draw; default the layout's only top cell")
    return parser.parse_args()


def main():
    options = arguments()
    if not os.path.isfile(options.gds):
        fail(f"there is no file {options.gds}")

    view = lay.LayoutView()
    try:
        index = view.load_layout(options.gds, True)
    except RuntimeError as error:
        fail(f"cannot read {options.gds}: {error}")
    layout = view.cellview(index).layout()

    # which cell
    if options.cell:
        cell = layout.cell(options.cell)
        if cell is None:
            fail(f"{options.gds} has no cell {options.cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            fail(f"{options.gds} has {len(tops)} top cells ({names}); name one with --cell")
        cell = tops[0]
    view.cellview(index).cell = cell

    # colours
    if options.layers:
        try:
            view.load_layer_props(options.layers)
        except RuntimeError as error:
            print(f"layout_picture: drawn in default colours, as {options.layers} did not load: {error}",
                  file=sys.stderr)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    # the picture takes the cell's proportions, with a small margin all round
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"cell {cell.name} of {options.gds} is empty")
    margin = MARGIN * min(box.width(), box.height())
    framed = box.enlarged(margin, margin)
    scale = LONGER_SIDE_PIXELS / max(framed.width(), framed.height())
    width_pixels = max(1, round(framed.width() * scale))
    height_pixels = max(1, round(framed.height() * scale))

    folder = os.path.dirname(options.png)
    if folder:
        os.makedirs(folder, exist_ok=True)
    view.save_image_with_options(options.png, width_pixels, height_pixels, 0, 0, 0, framed, False)
    if not os.path.isfile(options.png):
        fail(f"KLayout wrote no {options.png}")


if __name__ == "__main__":
    main()

import argparse
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

HERE = Path(__file__).resolve().parent
CELLS = ("hoats_extractor", "hoats_offset", "hoats_feedback", "hoats_startup", "hoats_buffer")
MACRO = "hoats"
COLORS = {  # GDS layer and datatype: fill colour
    (64, 18): 0x8000ff,  # deep n-well
    (64, 20): 0x00c000,  # n-well
    (65, 20): 0xff8000,  # diffusion
    (66, 20): 0xff0000,  # poly
    (67, 20): 0x8080ff,  # local interconnect
    (68, 20): 0x0000ff,  # metal 1
    (69, 20): 0xff00ff,  # metal 2
    (70, 20): 0x00ffff,  # metal 3
    (71, 20): 0xffff00,  # metal 4
    (72, 20): 0xc08040,  # metal 5
    (89, 44): 0x808080,  # MIM cap
    (97, 44): 0x606060,  # second MIM cap
}
PIXELS_PER_UM = 24


def fail(message):
    sys.exit(f"layout_plot: {message}")


def render(gds, path):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None or top.name != gds.stem:
        fail(f"{gds} has no top cell {gds.stem}")
    box = top.dbbox()

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        color = COLORS.get((properties.source_layer, properties.source_datatype))
        properties.visible = color is not None
        if color is not None:
            properties.fill_color = properties.frame_color = color
            properties.dither_pattern = 5
        view.set_layer_properties(layers, properties)
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box)
    view.save_image(str(path), int(box.width() * PIXELS_PER_UM), int(box.height() * PIXELS_PER_UM))
    return box


def leaves(gds):
    """Name and outline of each leaf placed in the macro."""
    layout = db.Layout()
    layout.read(str(gds))
    return [(instance.cell.name, instance.dbbox()) for instance in layout.top_cell().each_inst()]


def show(axis, gds, folder, title_size):
    if not gds.exists():
        fail(f"{gds} is missing, run make layout")
    png = Path(folder) / f"{gds.stem}.png"
    box = render(gds, png)
    axis.imshow(plt.imread(png), extent=(box.left, box.right, box.bottom, box.top))
    axis.set_title(f"{gds.stem}\n{box.width():.1f} x {box.height():.1f} um", fontsize=title_size)
    axis.set_xlabel("um", fontsize=8)
    axis.tick_params(labelsize=7)
    return box


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds_folder", type=Path, nargs="?", default=HERE.parent / "build" / "layout")
    args = parser.parse_args()

    figure = plt.figure(figsize=(10, 9))
    grid = figure.add_gridspec(2, len(CELLS), height_ratios=[2.2, 1.0])
    with tempfile.TemporaryDirectory() as folder:
        macro = figure.add_subplot(grid[0, :])
        gds = args.gds_folder / f"{MACRO}.gds"
        show(macro, gds, folder, 10)
        for name, box in leaves(gds):
            macro.add_patch(plt.Rectangle((box.left, box.bottom), box.width(), box.height(), fill=False,
                                          edgecolor="black", linewidth=1.0, linestyle="--"))
            macro.text(box.left + 0.5, box.top - 0.5, name, fontsize=8, va="top",
                       bbox={"facecolor": "white", "alpha": 0.7, "linewidth": 0})
        for index, cell in enumerate(CELLS):
            show(figure.add_subplot(grid[1, index]), args.gds_folder / f"{cell}.gds", folder, 8)
    figure.tight_layout()
    figure.savefig(HERE / "layout.png", dpi=80)
    plt.close(figure)


if __name__ == "__main__":
    main()

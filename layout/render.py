"""Generates the layout pictures under doc/ from the GDS that `make layout` builds."""

import sys

import klayout.lay as lay


def render(gds, png, size=800):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])

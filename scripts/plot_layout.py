# Renders a drawn block's GDS (build/gds/certa_*.gds) to a PNG in doc/ with KLayout, for the datasheet.
"""Run with $PYTHON_EXE (it has the klayout module):

    $PYTHON_EXE scripts/plot_layout.py build/gds/certa_array.gds doc/certa_array_layout.png
"""
import sys
import klayout.db as db
import klayout.lay as lay

# (layer, datatype, name, colour): wells and implants faint, then diffusion, poly, metals
LAYERS = [
    (31, 0, "NWell", 0xa0a0ff),
    (14, 0, "pSD", 0xffd080),
    (1, 0, "Activ", 0x00c000),
    (5, 0, "GatPoly", 0xff0000),
    (6, 0, "Cont", 0x000000),
    (8, 0, "Metal1", 0x0050ff),
    (19, 0, "Via1", 0x404040),
    (10, 0, "Metal2", 0xc000c0),
    (29, 0, "Via2", 0x404040),
    (30, 0, "Metal3", 0xff8000),
]


def main():
    src, out = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(src, False)
    view.clear_layers()
    for layer, dt, name, colour in LAYERS:
        p = lay.LayerPropertiesNode()
        p.source = f"{layer}/{dt}@{idx + 1}"
        p.name = name
        p.fill_color = colour
        p.frame_color = colour
        p.dither_pattern = 1 if layer in (31, 14) else 5
        p.transparent = True
        view.insert_layer(view.end_layers(), p)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(out, 900, 745, 0, 1, 0, db.DBox(), False)   # colour, no oversampling: about 200 kB
    print(out)


if __name__ == "__main__":
    main()

import os
import sys
from pathlib import Path

import klayout.lay as lay

LONG_SIDE = 600  # pixels
SHORT_SIDE = 240
WIDEST = 900
LABELLED = 500  # um; a longer cell is drawn without labels, which would cover it
MARGIN = 0.04
BACKGROUND = "#000000"  # the kit's colours are chosen for a dark canvas

# FALLBACK LAYER COLOURS
# Used only when the kit's layer properties cannot be loaded, as (layer, datatype, colour, dither)
FALLBACK = [
    (64, 18, 0x9a9a9a, 2),   # dnwell
    (64, 20, 0x8fb3d9, 2),   # nwell
    (65, 20, 0x2eaa2e, 5),   # diff
    (65, 44, 0x7ac943, 5),   # tap
    (93, 44, 0xd9a13b, 9),   # nsdm
    (94, 20, 0xc66bd6, 9),   # psdm
    (95, 20, 0xb0b0b0, 1),   # npc
    (86, 20, 0xff8c1a, 10),  # rpm
    (66, 20, 0xd62728, 3),   # poly
    (66, 13, 0x8c1c13, 4),   # poly.res
    (66, 44, 0x202020, 0),   # licon
    (67, 20, 0xa86cc1, 7),   # li
    (67, 44, 0x404040, 0),   # mcon
    (68, 20, 0x1f5fd6, 6),   # met1
    (68, 44, 0x101060, 0),   # via
    (69, 20, 0xe377c2, 8),   # met2
    (68, 5, 0xffffff, 1),    # met1 label
    (69, 5, 0xffffff, 1),    # met2 label
    (235, 4, 0x606060, 1),   # boundary
]


def fail(message):
    print(f"render: {message}", file=sys.stderr)
    sys.exit(1)


def kit_layer_properties():
    pdk_root = os.environ.get("PDK_ROOT", "")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(pdk_root, pdk, "libs.tech", "klayout", "tech", f"{pdk}.lyp")
    return path if pdk_root and path.is_file() else None


def apply_fallback(view):
    view.clear_layers()
    for layer, datatype, colour, dither in FALLBACK:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)


def render(gds, png, lyp):
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#ffffff")
    view.set_config("default-font-size", "2")

    try:
        index = view.load_layout(str(gds), False)
    except Exception as error:
        raise RuntimeError(f"cannot read {gds}: {error}")
    layout = view.cellview(index).layout()
    if not layout.top_cells():
        raise RuntimeError(f"{gds} holds no cell")

    # LAYER COLOURS
    loaded = False
    if lyp is not None:
        try:
            view.load_layer_props(str(lyp))
            loaded = True
        except Exception as error:
            print(f"render: kit layer properties not loaded ({error}), using own colours", file=sys.stderr)
    if not loaded:
        apply_fallback(view)
    view.remove_unused_layers()
    view.max_hier()

    # FRAME
    box = view.cellview(index).cell.dbbox()
    if box.empty():
        raise RuntimeError(f"{gds} top cell is empty")
    view.set_config("text-visible", "true" if max(box.width(), box.height()) < LABELLED else "false")
    box = box.enlarged(max(box.width(), box.height()) * MARGIN)
    # A long, flat cell is widened up to WIDEST so its short side stays readable
    long_side = max(box.width(), box.height())
    short_side = min(box.width(), box.height())
    scale = max(LONG_SIDE / long_side, min(SHORT_SIDE / short_side, WIDEST / long_side))
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))

    # A picture left from an earlier run must not pass for this one
    try:
        png.unlink(missing_ok=True)
        view.save_image_with_options(str(png), width, height, 0, 2, 0, box, False)
    except Exception as error:
        raise RuntimeError(f"cannot write {png}: {error}")
    if not png.is_file() or png.stat().st_size == 0:
        raise RuntimeError(f"cannot write {png}")
    return loaded


def main():
    if len(sys.argv) != 3:
        fail("usage: render.py GDS_FOLDER PNG_FOLDER")
    source = Path(sys.argv[1])
    target = Path(sys.argv[2])

    layouts = sorted(source.glob("*.gds")) if source.is_dir() else []
    if not layouts:
        fail(f"no GDS file in {source}")
    try:
        target.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        fail(f"cannot create {target}: {error}")

    lyp = kit_layer_properties()
    for gds in layouts:
        png = target / (gds.stem + ".png")
        try:
            kit_colours = render(gds, png, lyp)
        except RuntimeError as error:
            fail(str(error))
        print(f"rendered {png} ({'kit' if kit_colours else 'own'} colours)")


if __name__ == "__main__":
    main()

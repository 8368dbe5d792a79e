import argparse
import math
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay
import numpy as np

# LAYERS
# KLayout paints its layer list in order, each entry over the ones before it.
DRAWING = [
    ("nwell", 64, 20, 0xb5a020, 3, False),
    ("diff", 65, 20, 0x2ab84a, 2, False),
    ("tap", 65, 44, 0x1b8f4a, 3, False),
    ("poly", 66, 20, 0xe8202a, 2, False),
    ("licon1", 66, 44, 0x202020, 1, True),
    ("li1", 67, 20, 0x8c5cff, 5, False),
    ("mcon", 67, 44, 0x0040b0, 1, True),
    ("met1", 68, 20, 0x2e7dff, 11, False),
    ("via", 68, 44, 0x6a1fb0, 1, True),
    ("met2", 69, 20, 0xd42ad4, 7, False),
    ("via2", 69, 44, 0x804000, 1, True),
    ("met3", 70, 20, 0xf08c00, 9, False),
    ("via3", 70, 44, 0x105050, 1, True),
    ("met4", 71, 20, 0x00a0a0, 1, False),
]
OUTLINE = (235, 4)
LABELS = [(64, 59), (64, 5), (65, 6), (66, 5), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5)]
TEXTS = (255, 0)  # free in SKY130, like LINES and TAGS
LINES = (255, 1)
TAGS = (255, 2)

# SIZES, in pixels
TEXT = 13
LABEL = 20  # port names written over the layout
ADVANCE = {"i": 0.43, "j": 0.43, "l": 0.43, "t": 0.52, ".": 0.52, "f": 0.67, "r": 0.67, "m": 1.48, "w": 1.14}
LINE_PITCH = 1.35
MARGIN = 20
SLICE_GAP = 24
BRACKET = 8
LEADER = 22
DOT = 4
SWATCH = 14
LEGEND_PITCH = 110
LEGEND_ROW = 24
LEGEND_GAP = 18
SCALE_BAR = 120  # longest
COLORS = 256


def text_width(text, size=TEXT):
    """Width of a string in the stick font, from its advances in text heights."""
    return size * sum(ADVANCE.get(character, 0.9) for character in text)


def ports(layout, cell):
    found = []
    for layer, datatype in LABELS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text_string, shape.dtext.position()))
    return found


def blocks(cell, outline):
    """Runs of abutting instances of one cell, bottom up, as [name, bottom, top]."""
    placed = []
    for instance in cell.each_inst():
        box = instance.cell.dbbox_per_layer(outline)
        if box.empty():
            box = instance.cell.dbbox()
        box = box.transformed(instance.dcplx_trans)
        placed.append((box.bottom, box.top, instance.cell.name))
    runs = []
    for bottom, top, name in sorted(placed):
        if runs and runs[-1][0] == name and bottom <= runs[-1][2] + 1e-6:
            runs[-1][2] = max(runs[-1][2], top)
        else:
            runs.append([name, bottom, top])
    return runs


def crowded(labels, scale):
    boxes = []
    for name, point in labels:
        half_width = text_width(name, LABEL) / 2 / scale
        half_height = LINE_PITCH * LABEL / 2 / scale
        boxes.append(db.DBox(point.x - half_width, point.y - half_height, point.x + half_width, point.y + half_height))
    return any(first.overlaps(second) for number, first in enumerate(boxes) for second in boxes[number + 1:])


def stack(wanted, pitch, ceiling):
    """Label heights as close to wanted as a pitch apart allows, below ceiling."""
    heights = []
    for y in wanted:
        heights.append(max(y, heights[-1] + pitch) if heights else y)
    for number in reversed(range(len(heights))):
        limit = ceiling if number == len(heights) - 1 else heights[number + 1] - pitch
        heights[number] = min(heights[number], limit)
    return heights


def scale_length(scale):
    for length in (100, 50, 20, 10, 5, 2, 1, 0.5, 0.2, 0.1):
        if length * scale <= SCALE_BAR:
            return length
    return 0.05


class Sheet:
    """Notes drawn in pixels, entered in microns at the chosen scale."""

    def __init__(self, layout, top, scale):
        self.layout = layout
        self.top = top
        self.pixel = 1 / scale
        self.texts = top.shapes(layout.layer(*TEXTS))
        self.lines = top.shapes(layout.layer(*LINES))
        self.tags = top.shapes(layout.layer(*TAGS))
        self.bounds = db.DBox()

    def place(self, cell_index, shift):
        instance = self.top.insert(db.DCellInstArray(cell_index, db.DTrans(shift)))
        self.bounds += instance.dbbox()

    def text(self, string, x, y, align=db.HAlign.HAlignLeft, size=TEXT, tag=False):
        text = db.DText(string, db.DTrans(db.DVector(x, y)))
        text.size = size * self.pixel
        text.halign = align
        text.valign = db.VAlign.VAlignCenter
        self.texts.insert(text)
        width = text_width(string, size) * self.pixel
        left = {db.HAlign.HAlignLeft: x, db.HAlign.HAlignCenter: x - width / 2, db.HAlign.HAlignRight: x - width}[align]
        box = db.DBox(left, y - size * self.pixel, left + width, y + size * self.pixel)
        self.bounds += box
        if tag:
            self.tags.insert(box.enlarged(2 * self.pixel, -0.4 * size * self.pixel))

    def line(self, x1, y1, x2, y2):
        self.lines.insert(db.DEdge(x1, y1, x2, y2))
        self.bounds += db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def dot(self, point):
        half = DOT / 2 * self.pixel
        self.lines.insert(db.DBox(point.x - half, point.y - half, point.x + half, point.y + half))

    def swatch(self, layer, datatype, x, y):
        box = db.DBox(x, y, x + SWATCH * self.pixel, y + SWATCH * self.pixel)
        self.top.shapes(self.layout.layer(layer, datatype)).insert(box)
        self.bounds += box


def view_layer(source, color, dither=1, cross=False, width=1):
    node = lay.LayerPropertiesNode()
    node.source = source
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = dither
    node.xfill = cross
    node.width = width
    return node


def channels(colors):
    return np.stack([(colors >> shift) & 0xFF for shift in (16, 8, 0)], axis=-1)


def write_png(pixels, path):
    """Indexed PNG of the most frequent colours, each other colour taking its nearest."""
    data = pixels.to_bytes()
    width, height = struct.unpack("<II", data[:8])
    rgb = np.frombuffer(data, dtype="<u4", offset=8).reshape(height, width) & 0xFFFFFF
    colors, inverse, counts = np.unique(rgb, return_inverse=True, return_counts=True)
    palette = colors[np.argsort(counts)[::-1][:COLORS]]
    distance = ((channels(colors)[:, None, :].astype(float) - channels(palette)[None, :, :]) ** 2).sum(axis=-1)
    indices = distance.argmin(axis=1).astype(np.uint8)[inverse].reshape(height, width)
    rows = np.hstack([np.zeros((height, 1), np.uint8), indices]).tobytes()

    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))

    with open(path, "wb") as file:
        file.write(b"\x89PNG\r\n\x1a\n")
        file.write(chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0)))
        file.write(chunk(b"PLTE", channels(palette).astype(np.uint8).tobytes()))
        file.write(chunk(b"IDAT", zlib.compress(rows, 9)))
        file.write(chunk(b"IEND", b""))


def plot(gds, cell_name, png, scale=0.0, slices=1, long_side=800):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        sys.exit(f"{gds}: no cell named {cell_name}")

    outline = layout.layer(*OUTLINE)
    extent = cell.dbbox()
    frame = cell.dbbox_per_layer(outline)
    if frame.empty():
        frame = extent
        cell.shapes(outline).insert(frame)
    labels = ports(layout, cell)
    runs = blocks(cell, outline)
    present = []
    for entry in DRAWING:
        index = layout.find_layer(entry[1], entry[2])
        if index is not None and not cell.dbbox_per_layer(index).empty():
            present.append(entry)

    # SLICES
    # A tall cell is cut into pieces of equal, whole-micron height, laid side by side from the bottom up.
    height = frame.height() / slices
    if slices > 1:
        height = math.ceil(height)
    pieces = []
    for number in range(slices):
        bottom, ceiling = frame.bottom + number * height, frame.bottom + (number + 1) * height
        low = extent.bottom if number == 0 else bottom
        high = extent.top if number == slices - 1 else ceiling
        pieces.append((bottom, ceiling, low, high))
    floor = min(low - bottom for bottom, _, low, _ in pieces)
    drawing_height = max(high - bottom for bottom, _, _, high in pieces) - floor

    # SCALE
    # Text and margins are fixed in pixels, so a scale that fits long_side is found by iteration.
    names_width = max((text_width(name) for name, _, _ in runs), default=0) + (2 * BRACKET if runs else 0)
    fitted = scale or (long_side - 2 * MARGIN) / max(extent.width() * slices, drawing_height)
    for _ in range(4):
        callouts = crowded(labels, fitted)
        callout_width = LEADER + max((text_width(name) for name, _ in labels), default=0) if callouts else 0
        fixed_width = 2 * MARGIN + slices * (names_width + callout_width) + (slices - 1) * SLICE_GAP
        columns = max(1, int((fixed_width - 2 * MARGIN + slices * extent.width() * fitted) // LEGEND_PITCH))
        rows = math.ceil(len(present) / columns) + 1
        fixed_height = 2 * MARGIN + LEGEND_GAP + rows * LEGEND_ROW + (LEGEND_ROW if slices > 1 else 0)
        if scale:
            break
        fitted = min((long_side - fixed_width) / (slices * extent.width()), (long_side - fixed_height) / drawing_height)
        if fitted <= 0:
            sys.exit(f"{long_side} px leaves no room for the layout beside the notes of {slices} slices")
    scale = fitted
    pixel = 1 / scale
    pitch = LINE_PITCH * TEXT * pixel

    top = layout.create_cell(cell_name + "_plot")
    sheet = Sheet(layout, top, scale)

    # PIECES
    x = 0.0
    for number, (bottom, ceiling, low, high) in enumerate(pieces):
        piece = cell.cell_index()
        if slices > 1:
            piece = layout.clip(piece, db.DBox(extent.left, low, extent.right, high))
        left = x + names_width * pixel
        shift = db.DVector(left - extent.left, -bottom)
        sheet.place(piece, shift)
        right = extent.right + shift.x

        # Block names
        for name, start, end in runs:
            seen_bottom, seen_top = max(start, low), min(end, high)
            if seen_top - seen_bottom < 3 * pixel:
                continue
            seen_bottom, seen_top = seen_bottom - bottom + pixel, seen_top - bottom - pixel
            stem = left - BRACKET * pixel
            sheet.line(stem, seen_bottom, stem, seen_top)
            if start >= low:
                sheet.line(stem, seen_bottom, stem + BRACKET / 2 * pixel, seen_bottom)
            if end <= high:
                sheet.line(stem, seen_top, stem + BRACKET / 2 * pixel, seen_top)
            if seen_top - seen_bottom >= pitch:
                sheet.text(name, stem - 4 * pixel, (seen_bottom + seen_top) / 2, db.HAlign.HAlignRight)

        # Ports
        mine = sorted((point.y, -point.x, name, point + shift) for name, point in labels
                      if bottom <= point.y < ceiling or (number == 0 and point.y < bottom)
                      or (number == slices - 1 and point.y >= ceiling))
        if callouts:
            heights = stack([point.y for *_, point in mine], pitch, high - bottom - pitch / 2)
            for (*_, name, point), y in zip(mine, heights):
                sheet.dot(point)
                sheet.line(point.x, point.y, right + (LEADER - 4) * pixel, y)
                sheet.text(name, right + LEADER * pixel, y)
        else:
            for *_, name, point in mine:
                sheet.text(name, point.x, point.y, db.HAlign.HAlignCenter, LABEL, tag=True)

        if slices > 1:
            caption = f"{bottom - frame.bottom:g} to {min(ceiling, frame.top) - frame.bottom:.4g} um"
            sheet.text(caption, (left + right) / 2, floor - LEGEND_ROW * pixel, db.HAlign.HAlignCenter)
        x = right + (callout_width + SLICE_GAP) * pixel

    # LEGEND
    start = sheet.bounds.left
    y = sheet.bounds.bottom - (LEGEND_GAP + SWATCH) * pixel
    for number, (name, layer, datatype, *_) in enumerate(present):
        row, column = divmod(number, columns)
        left = start + column * LEGEND_PITCH * pixel
        bottom = y - row * LEGEND_ROW * pixel
        sheet.swatch(layer, datatype, left, bottom)
        sheet.text(name, left + (SWATCH + 6) * pixel, bottom + SWATCH / 2 * pixel)

    # Scale bar
    length = scale_length(scale)
    y -= (math.ceil(len(present) / columns) * LEGEND_ROW - SWATCH / 2) * pixel
    sheet.line(start, y, start + length, y)
    for end in (start, start + length):
        sheet.line(end, y - 4 * pixel, end, y + 4 * pixel)
    sheet.text(f"{length:g} um", start + length + 8 * pixel, y)

    # IMAGE
    whole = sheet.bounds.enlarged(MARGIN * pixel, MARGIN * pixel)
    width = round(whole.width() * scale)
    height = round(whole.height() * scale)
    view = lay.LayoutView(True)
    settings = {
        "background-color": "#ffffff",
        "grid-visible": "false",
        "grid-show-ruler": "false",
        "text-visible": "true",
        "text-color": "#000000",
        "text-font": "2",
        "apply-text-trans": "true",
        "stipple-offset": "false",
    }
    for key, value in settings.items():
        view.set_config(key, value)
    index = view.show_layout(layout, False)
    view.cellview(index).cell = top
    view.clear_layers()
    for name, layer, datatype, color, dither, cross in DRAWING:
        node = view_layer(f"{layer}/{datatype}", color, dither, cross, 2 if dither == 1 else 1)
        node.name = name
        view.insert_layer(view.end_layers(), node)
    view.insert_layer(view.end_layers(), view_layer(f"{OUTLINE[0]}/{OUTLINE[1]}", 0x000000, width=2))
    view.insert_layer(view.end_layers(), view_layer(f"{LINES[0]}/{LINES[1]}", 0x000000, dither=0))
    view.insert_layer(view.end_layers(), view_layer(f"{TAGS[0]}/{TAGS[1]}", 0xffffff, dither=0))
    # Every text has a dot at its origin in its layer's frame colour, which is white here to hide it.
    view.insert_layer(view.end_layers(), view_layer(f"{TEXTS[0]}/{TEXTS[1]}", 0xffffff))
    view.max_hier()

    # Draw at three times the resolution and let KLayout average it down, which softens the stipples into tints.
    write_png(view.get_pixels_with_options(width, height, 0, 3, 0, whole), png)
    return width, height


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m zamline.layout_plot", description="Draw one cell of a GDS file to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--scale", type=float, default=0.0, help="pixels per micron, fitted to --long-side if not given")
    parser.add_argument("--slices", type=int, default=1, help="pieces a tall cell is cut into, laid side by side")
    parser.add_argument("--long-side", type=int, default=800, help="pixels along the longer side of the image")
    options = parser.parse_args(argv)
    width, height = plot(options.gds, options.cell, options.png, options.scale, options.slices, options.long_side)
    print(f"{options.png}: {width} x {height} px")


if __name__ == "__main__":
    main(sys.argv[1:])

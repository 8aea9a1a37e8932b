#!/usr/bin/python3
# Schematic picture generator: writes doc/CELL_sch.png from xschem/CELL.sch

import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RCFILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"


def export_svg(schematic, svg):
    # Print the whole sheet to SVG in batch; xschem writes no PNG without a display
    command = f"xschem zoom_full; xschem print svg {svg} 3000 1000; exit"
    subprocess.run(["xschem", "-q", "-x", "--rcfile", str(RCFILE), "--tcl", "set dark_colorscheme 0",
                    "--command", command, str(schematic)], check=True, capture_output=True)
    if not svg.is_file():
        raise SystemExit(f"xschem wrote no SVG for {schematic}")


def rasterize(svg, png):
    # Rasterize in chunks of 100 elements: ImageMagick drops elements from one large SVG
    lines = svg.read_text().rstrip("\n").split("\n")
    body = [i for i, line in enumerate(lines)
            if line.startswith("<") and not line.startswith(("<svg", "<style", "</style", "</svg"))]
    skipped = set(body)
    frame = [line for i, line in enumerate(lines) if i not in skipped and line != "</svg>"]
    layers = []
    for start in range(0, len(body), 100):
        chunk = [lines[i].replace("<text ", '<text font-family="DejaVu Sans" ') for i in body[start:start + 100]]
        part = svg.with_name(f"part{start}.svg")
        part.write_text("\n".join(frame + chunk + ["</svg>"]) + "\n")
        layer = part.with_suffix(".png")
        subprocess.run(["convert", "-background", "none", str(part), str(layer)], check=True)
        layers.append(str(layer))
    subprocess.run(["convert", "-background", "white"] + layers + ["-flatten", "-trim", "+repage", "-colors", "32", str(png)],
                   check=True)


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "erramp"
    schematic = ROOT / "xschem" / f"{cell}.sch"
    target = ROOT / "doc" / f"{cell}_sch.png"
    with tempfile.TemporaryDirectory() as folder:
        svg = Path(folder) / f"{cell}.svg"
        print(f"exporting {schematic.name}")
        export_svg(schematic, svg)
        print(f"rasterizing to {target.relative_to(ROOT)}")
        rasterize(svg, target)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env bash
# Figures of the drawn cells
set -euo pipefail
cd "$(dirname "$0")/.."

xschemrc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
lyp=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
work=build/figures
mkdir -p "$work/home/.xschem"

for cell in hs_quant hs_ota; do
    # draw the schematic as SVG, then convert it, because ImageMagick fails on xschem's SVG
    echo "figures: schematic of $cell"
    HOME=$PWD/$work/home xschem -q -x --rcfile "$xschemrc" \
        --tcl 'set undo_type memory; set dark_colorscheme 0' \
        --svg --plotfile "$PWD/$work/${cell}_schematic.svg" "xschem/$cell.sch" >"$work/xschem.log" 2>&1
    test -s "$work/${cell}_schematic.svg" || { echo "figures: xschem wrote no SVG of $cell"; exit 1; }

    # crop to the drawing and keep 32 colours, so the PNG stays small
    python3 - "$work/${cell}_schematic.svg" "doc/${cell}_schematic.png" <<'PY'
import sys
import cairosvg
from PIL import Image, ImageOps
svg, png = sys.argv[1:]
cairosvg.svg2png(url=svg, write_to=png + ".full", output_width=2400, background_color="white")
image = Image.open(png + ".full").convert("RGB")
left, top, right, bottom = ImageOps.invert(image).getbbox()
image = image.crop((max(left - 20, 0), max(top - 20, 0), right + 20, bottom + 20))
image.quantize(32).save(png, optimize=True)
PY
    rm -f "doc/${cell}_schematic.png.full"
    echo "figures: wrote doc/${cell}_schematic.png"

    # render the layout with the kit's layer colours
    echo "figures: layout of $cell"
    test -s "build/layout/$cell.gds" || { echo "figures: build/layout/$cell.gds is missing, run make layout"; exit 1; }
    "${PYTHON_EXE:-python3}" doc/layout_png.py "build/layout/$cell.gds" "$lyp" "$work/${cell}_layout.png" \
        --width 1600
    python3 -c "import sys; from PIL import Image; Image.open(sys.argv[1]).convert('RGB').quantize(64).save(sys.argv[2], optimize=True)" \
        "$work/${cell}_layout.png" "doc/${cell}_layout.png"
done

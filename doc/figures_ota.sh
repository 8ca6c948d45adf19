#!/bin/sh
# hs_ota figures
set -e
cd "$(dirname "$0")/.."
mkdir -p build/figures build/xschem_home/.xschem

# Draw the schematic as SVG, then as PNG
echo "figures_ota: schematic"
HOME=$PWD/build/xschem_home xschem -q -x --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
    --tcl 'set undo_type memory; set dark_colorscheme 0' \
    --svg --plotfile "$PWD/build/figures/hs_ota_schematic.svg" xschem/hs_ota.sch >build/figures/xschem.log 2>&1
test -s build/figures/hs_ota_schematic.svg || { echo "figures_ota: xschem wrote no SVG"; exit 1; }
python3 -c "
import cairosvg
from PIL import Image
cairosvg.svg2png(url='build/figures/hs_ota_schematic.svg', write_to='build/figures/hs_ota_schematic.png',
                 output_width=3200, background_color='white')
from PIL import ImageOps
image = Image.open('build/figures/hs_ota_schematic.png').convert('RGB')
left, top, right, bottom = ImageOps.invert(image).getbbox()
image = image.crop((max(left - 20, 0), max(top - 20, 0), right + 20, bottom + 20))
image.quantize(32).save('doc/hs_ota_schematic.png', optimize=True)
"

# Render the layout from its GDS
if [ "$1" != "--schematic-only" ]; then
    echo "figures_ota: layout"
    test -s build/layout/hs_ota.gds || { echo "figures_ota: build/layout/hs_ota.gds is missing, run make layout"; exit 1; }
    "$PYTHON_EXE" doc/render_gds.py build/layout/hs_ota.gds build/figures/hs_ota_layout.png
    python3 -c "
from PIL import Image
Image.open('build/figures/hs_ota_layout.png').convert('RGB').quantize(64).save('doc/hs_ota_layout.png', optimize=True)
"
fi
echo "figures_ota: done"

#!/usr/bin/env bash
# Figures of hs_quant
set -euo pipefail
cd "$(dirname "$0")/.."

xschemrc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
work=build/figures
mkdir -p "$work/home/.xschem"

# draw the schematic as SVG, then convert it, because ImageMagick fails on xschem's SVG
echo "figures: schematic of hs_quant"
HOME=$PWD/$work/home xschem -q -x --rcfile "$xschemrc" \
    --tcl 'set undo_type memory; set dark_colorscheme 0' \
    --svg --plotfile "$PWD/$work/hs_quant_schematic.svg" xschem/hs_quant.sch >"$work/xschem.log" 2>&1
test -s "$work/hs_quant_schematic.svg" || { echo "figures: xschem wrote no SVG"; exit 1; }
python3 -c "
import cairosvg
cairosvg.svg2png(url='$work/hs_quant_schematic.svg', write_to='doc/hs_quant_schematic.png',
                 output_width=2000, background_color='white')
"
echo "figures: wrote doc/hs_quant_schematic.png"

# render the layout with the kit's layer colours
echo "figures: layout of hs_quant"
test -s build/layout/hs_quant.gds || { echo "figures: build/layout/hs_quant.gds is missing, run make layout"; exit 1; }
"${PYTHON_EXE:-python3}" doc/layout_png.py build/layout/hs_quant.gds \
    "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp" doc/hs_quant_layout.png --width 2000

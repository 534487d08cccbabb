# Layout plot of the stage-1 MDAC

import os
import klayout.db as db
import klayout.lay as lay

gds = "build/layout/mdac1.gds"
png = "doc/plots/mdac1_layout.png"
if not os.path.exists(gds):
    raise SystemExit(f"{gds} is missing; run make layout first")

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# Write the PNG, which is generated from the GDS and never edited
width = 640
box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height}), generated from {gds}")

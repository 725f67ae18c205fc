# Layout picture of the first integrator

import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# Load the GDS with the kit's layer colours where they exist
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Render at a fixed size
print(f"writing {png}")
view.save_image(png, 1400, 420)

# DAMSEL core layout picture

import sys

import klayout.lay as lay

# Render every layer of the flattened view on white
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(sys.argv[1], True)
view.max_hier()
view.add_missing_layers()
view.zoom_fit()
view.save_image(sys.argv[2], 900, 1200)
print(f"render: wrote {sys.argv[2]}")

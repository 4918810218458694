# Sampler layout picture, doc/sampler_layout.png

import os

import pya

gds = os.environ.get("GDS", "build/layout/hawtrak_sampler.gds")
png = os.environ.get("PNG", "doc/sampler_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Render every layer in the kit's colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 560)
print(f"render: wrote {png} from {gds}")

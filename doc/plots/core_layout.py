import os
import klayout.lay as lay

root = os.getcwd()
gds = os.path.join(root, "build", "dac_core.gds")
png = os.path.join(root, "doc", "plots", "dac_core_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.exists(gds):
    raise SystemExit("no layout at " + gds + "; run make layout first")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 700)
print("wrote " + png)

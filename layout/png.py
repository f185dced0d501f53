import os
import pya

view = pya.LayoutView()
view.load_layout("build/layout/ravix_int1.gds", "sg13g2")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
os.makedirs("doc/img", exist_ok=True)
view.save_image("doc/img/ravix_int1.png", 900, 1000)

# Slice array picture

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/slice_array.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# load the layout with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# hide layers that only hide the devices underneath
# (Cont, Via1 to Via3, pSD, nSD, EXTBlock)
hidden = {6, 19, 29, 49, 14, 7, 111}
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    if props.source_layer in hidden or props.source_datatype != 0:
        props.visible = False
        view.set_layer_properties(iterator, props)
    iterator.next()

# write a small picture, the array is about four times wider than tall
print(f"drawing {gds}")
view.save_image(png, 1800, 450)
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")

# Draws doc/column_layout.png from build/layout/column.gds with the kit's KLayout layer colours:
# the slice turned on its side, once whole and once without the MIM loads' layers, so that the
# devices below them show.
# usage: $PYTHON_EXE scripts/plot_layout.py
import os
import klayout.db as db
import klayout.lay as lay

tech = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
mim_layers = {(70, 20), (71, 20), (89, 44), (75, 20), (70, 44), (71, 44)}  # met3, via3, capm, met4

layout = db.Layout()
layout.read("build/layout/column.gds")
column = layout.cell("column")
turned = layout.create_cell("column_turned")
turned.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, False)
view.active_cellview().cell = turned
view.load_layer_props(tech)
view.max_hier()
view.zoom_fit()
view.save_image("build/layout/column_full.png", 1400, 240)
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in mim_layers:
        layer.visible = False
view.save_image("build/layout/column_devices.png", 1400, 240)

# Writes doc/megring_core_layout.png from the core's GDS: klayout -zz -r scripts/layout_png.py -rd gds=... -rd png=...
import klayout.lay as lay

gds = globals().get("gds", "build/layout/megring_core.gds")
png = globals().get("png", "doc/megring_core_layout.png")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()

# Image sized to the layout, long side 1800 pixels.
box = view.active_cellview().layout().top_cell().dbbox()
scale = 1800 / max(box.width(), box.height())
view.save_image(png, max(200, int(box.width() * scale)), max(200, int(box.height() * scale)))

# ============================================================================
# layout.py : ring layout view (doc/plots/layout.png)
# ============================================================================
"""Usage: klayout -b -r doc/plots/layout.py

Reads build/layout/tiavo_ring.gds from make layout and writes doc/plots/layout.png, every
level of the hierarchy shown. Run from the repository root.
"""
import pya

view = pya.LayoutView()
view.load_layout("build/layout/tiavo_ring.gds", True)
view.max_hier()
view.zoom_fit()
view.save_image("doc/plots/layout.png", 300, 1400)

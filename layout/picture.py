"""Draws doc/hb_core_layout.png from build/layout/hb_core.gds; run with the Python that has
the klayout module ($PYTHON_EXE)."""

from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

view = lay.LayoutView()
view.load_layout(str(ROOT / "build" / "layout" / "hb_core.gds"), True)
view.max_hier()
view.zoom_fit()
view.save_image(str(ROOT / "doc" / "hb_core_layout.png"), 900, 700)

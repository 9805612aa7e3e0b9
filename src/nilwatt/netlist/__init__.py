# ============================================================================
# __init__.py    Jinja2 rendering of cell netlists and benches
# ============================================================================

from nilwatt.netlist.render import RenderError, emit, render_all

__all__ = ["RenderError", "emit", "render_all"]

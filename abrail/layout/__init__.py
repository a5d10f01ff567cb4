"""Layout of abrail blocks on the kit's PCells: placement, ties, routing, GDS, CDL and LEF."""
from abrail.layout.block import Block, PinUse, Placement, Row
from abrail.layout.views import Views, cdl_text, generate, wrapper_cdl_text

__all__ = ["Block", "PinUse", "Placement", "Row", "Views", "cdl_text", "generate", "wrapper_cdl_text"]

"""Runners and parsers for the kit's flows: DRC and LVS (KLayout decks)."""

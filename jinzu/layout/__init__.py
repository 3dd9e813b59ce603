"""Layout helpers for the IHP SG13G2 kit: PCells, contacts, vias, rails, ties and matched pairs."""

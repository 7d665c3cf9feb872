"""aldrift: aged delay calculator for the IHP sg13g2 standard cells."""

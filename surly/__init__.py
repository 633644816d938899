"""SURLY 2.4 GHz LNA: measurements, kit access and design scripts."""

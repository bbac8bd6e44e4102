"""Avequad measurement tools (tools.meas: edges, frequency, duty, phase, TIE, spur, power)."""

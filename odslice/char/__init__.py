"""char: characterization from our own ngspice runs on the extracted netlists: arcs, one measurement procedure per
file (char/measure), the Liberty model (writer, reader, diff), the temperature sweep, crowbar and driver benches."""

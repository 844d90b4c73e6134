"""block: a pad-pitch strip placed and routed with OpenROAD from our LEF, merged with our GDS, signed off with the
kit's DRC and LVS and timed with OpenSTA."""

"""layout: drawing primitives, the stick planner and klayout.db generator, the lclayout path and the driver blocks.
Nothing here verifies; odslice.build chooses a cell's layout path with the verify stage."""

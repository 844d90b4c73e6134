"""verify: the kit's DRC and LVS runners with parsed results, context rows and batches, the kit-copy XOR, Magic
extraction with netgen, the ngspice runner, and the post-extraction function check."""

Cruvia fine-segment INL over the highest segment, pairs drawn
.include common/static.spice
.include common/schematic_blocks.spice

.include common/hold_codes.spice
.include common/fine_sweep.spice
.end

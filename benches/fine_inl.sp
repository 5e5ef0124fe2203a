Cruvia fine-segment INL over the highest segment
.include common/static.spice
.include common/hold_codes.spice
.include common/fine_sweep.spice
.end

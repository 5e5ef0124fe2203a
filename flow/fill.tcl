# Fill cells go in before detailed routing. Placed afterwards they can land on wires the
# router has already drawn, while placed first the router sees them and stays clean.
log_cmd filler_placement $::env(FILL_CELLS)
check_placement

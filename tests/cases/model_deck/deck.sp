test deck of the model bench's inliner
.include level.spice
.include sources.inc
xtop a b level
.end

* deck whose parameters file may leave out supply
* parameters: supply
.include "decks_missing_parameter.param"
v1 1 0 {supply}
r1 1 0 1k
.control
op
let supply_out = v(1)
print supply_out
.endc
.end

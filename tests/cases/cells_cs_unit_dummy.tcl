# Deliberate test bug (planted fault): one of Cs's four active MiM units (row 1, column 2) drawn as a
# dummy, its top plate strapped to BOT: the array holds 3 units between TOP and BOT and 13 dummies
# against the schematic's 4 and 12. Every net and device class still pairs up (netgen merges
# parallel units), so only the multiplier differs. LVS must fail on cs_array's properties.
replace cs_array.tcl "{D D D D}\n        {D A A D}\n" "{D D D D}\n        {D A D D}\n"

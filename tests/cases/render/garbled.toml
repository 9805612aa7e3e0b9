# a design point cut off in the middle of a table
[resistor
w = 0.35

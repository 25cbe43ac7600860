# Matched group that names a device the test netlist does not hold
substrate = "VSS"

[groups.pair]
a = "xamp/XM1A"
b = "xamp/XM9B"

# Matched group with an unclosed table header
substrate = "VSS"

[groups.pair
a = "xamp/XM1A"
b = "xamp/XM1B"

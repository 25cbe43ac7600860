# Matched group of the test pair
substrate = "VSS"

[groups.pair]
a = "xamp/XM1A"
b = "xamp/XM1B"

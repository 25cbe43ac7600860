# Matched group of the test sinks
substrate = "VSS"

[groups.sinks]
a = "xamp/XM2A"
b = "xamp/XM2B"

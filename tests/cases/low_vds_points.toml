# Off-grid points of the low-VDS lookup check
#
# Each row is one device at one corner, temperature, length and VSB. Its first VGS is meant to lie in weak
# inversion and its second in moderate inversion, and the test checks that from its own sweep. Every VGS is
# taken with every VDS below. Voltages are in the device's own sense (VSG, VSD and VBS on a PMOS).

vds = [0.0625, 0.07, 0.0875, 0.1125, 0.1625, 0.2125, 0.2625, 0.2875]

[[row]]
kit = "sky130"
device = "nfet_01v8"
corner = "ss"
temp = 85.0
l = 1.3
vsb = 0.2
vgs = [0.5125, 0.7375]

[[row]]
kit = "sky130"
device = "nfet_01v8"
corner = "tt"
temp = 37.0
l = 16.0
vsb = 0.6
vgs = [0.5625, 0.7625]

[[row]]
kit = "sky130"
device = "pfet_01v8"
corner = "tt"
temp = 37.0
l = 1.25
vsb = 0.2
vgs = [0.7125, 1.0875]

[[row]]
kit = "sky130"
device = "pfet_01v8_lvt"
corner = "tt"
temp = 85.0
l = 3.5
vsb = 0.6
vgs = [0.2625, 0.5875]

[[row]]
kit = "ihp-sg13g2"
device = "sg13_lv_nmos"
corner = "tt"
temp = 37.0
l = 1.25
vsb = 0.2
vgs = [0.2125, 0.3375]

[[row]]
kit = "ihp-sg13g2"
device = "sg13_lv_nmos"
corner = "ss"
temp = 85.0
l = 0.35
vsb = 0.6
vgs = [0.3125, 0.4625]

[[row]]
kit = "ihp-sg13g2"
device = "sg13_lv_pmos"
corner = "tt"
temp = 37.0
l = 1.25
vsb = 0.2
vgs = [0.3375, 0.4625]

[[row]]
kit = "ihp-sg13g2"
device = "sg13_lv_pmos"
corner = "ff"
temp = -20.0
l = 0.6
vsb = 0.6
vgs = [0.3875, 0.4875]

# Rows at -20 C, where UT shrinks to 21.8 mV and the triode knee of gds/ID and Cgd/W is too narrow for the 25 mV
# grid on SG13G2. The SG13G2 rows miss 2 % and stand as a listed miss, and every row is also held to the best
# figures that doc/tables.md gives for them.

[[cold]]
kit = "ihp-sg13g2"
device = "sg13_lv_nmos"
corner = "tt"
temp = -20.0
l = 3.5
vsb = 0.2
vgs = [0.2125, 0.3125]

[[cold]]
kit = "ihp-sg13g2"
device = "sg13_lv_pmos"
corner = "tt"
temp = -20.0
l = 3.5
vsb = 0.2
vgs = [0.3375, 0.4375]

[[cold]]
kit = "sky130"
device = "nfet_01v8"
corner = "tt"
temp = -20.0
l = 3.5
vsb = 0.2
vgs = [0.5625, 0.6875]

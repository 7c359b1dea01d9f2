.subckt coil la lb ct
* a coil is a model outside every drawn block, so ideal r, l and c stand in for the spiral here
* each half 0.3 nh, and 1.714 ohm in series sets q = 11 at 10 ghz
la la na 0.3n
ra na ct 1.714
lb lb nb 0.3n
rb nb ct 1.714

* pi shunt capacitance
ca la ct 10f
cb lb ct 10f
.ends coil

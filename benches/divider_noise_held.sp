divider noise: one block's gates, each with the block held at its state at the gate's crossing
.include @HEADER@
.include @NETLIST@

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd} ac 1

* the block under test, as the transient deck places it
@BLOCK@

* Every net of the block that drives a gate or a base is held by a noiseless source at its value at one
* instant of the transient, so each operating point is that instant's. Stack and emitter nets are left
* free. The current in the source on a gate's output is the current that slews the output, and its
* noise is the gate's own.
@HOLDS@

.control
@POINTS@
.endc
.end

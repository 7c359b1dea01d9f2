control logic in standby: the routed netlist as the kit's standard cells, held in ASLEEP
.include @HEADER@
.include @CELLS@
.include @NETLIST@
.include @PRESET@

* The logic starts in ASLEEP of rtl/standby_controller.sv. Reaching it at transistor level takes a
* lock, about 10 us of windows, so the state comes from a gate-level run of the same netlist (Icarus,
* the kit's Verilog models) through reset, a lock and an entry by the standby pin. In ASLEEP only the
* two divide-by-4 flops, the reset and standby synchronisers' four flops and the three clock-gate
* latches see clock edges.
*
* xlogic holds every cell with an input that changes in ASLEEP, wired as in the netlist, its flops and
* latches preset to their ASLEEP values and each net that none of its cells drives tied to its level.
* Every other cell holds still, so it draws only its leakage. Those cells are counted by group, one
* cell of each cell type, input levels and stored value on its own supply (leakage file), and the post
* weights each group's current by its count. The whole netlist in one transient at tt gave the same
* power within 0.01 % in 2,250 CPU s, against 37 s for this deck.

vlogic vdd 0 {vdd}
vss vss 0 0

* reference, 312.5 MHz with 30 ps edges through 100 ohm as in benches/standby.sp
* The reference comes from outside the IP, so an ideal source drives clk_ref. Its own charge is not
* counted, and the logic's first gate on clk_ref draws its switching current from vdd as on chip.
.param ref_start=0.2n ref_period=3.2n ref_edge=30p
vref ref_src 0 pulse(0 {vdd} {ref_start} {ref_edge} {ref_edge} {ref_period/2 - ref_edge} {ref_period})
rref ref_src clk_ref 100

* analog inputs at the levels that the standby deck reads in its last logic cycle
vfb fb 0 @FB@
vnear near 0 @NEAR@
vvlo vlo 0 @VLO@
vvhi vhi 0 @VHI@

* system inputs held: out of reset, standby requested, status register addressed, no write
vrst_n rst_n 0 {vdd}
vstandby standby 0 {vdd}
vaddr_3 addr_3 0 0
vaddr_2 addr_2 0 0
vaddr_1 addr_1 0 {vdd}
vaddr_0 addr_0 0 0
vwe we 0 0
vwdata_7 wdata_7 0 0
vwdata_6 wdata_6 0 0
vwdata_5 wdata_5 0 0
vwdata_4 wdata_4 0 0
vwdata_3 wdata_3 0 0
vwdata_2 wdata_2 0 0
vwdata_1 wdata_1 0 0
vwdata_0 wdata_0 0 0

xlogic @PORTS@ vdd vss opal_logic_active

* two logic cycles to settle from the preset, then four measured
.param stop_at={ref_start + 24*ref_period + ref_edge + ref_period/4}
.options method=trap
.save i(vlogic) v(vdd) v(clk_ref) @SAVES@
.tran 10p {stop_at}
.control
run
let steps = length(time)
echo "tran_steps = $&steps"
write standby_logic.raw
source @LEAKAGE@
op
write standby_leakage.raw
.endc
.end

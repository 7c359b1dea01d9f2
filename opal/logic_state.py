import subprocess
from pathlib import Path

from opal.logic_netlist import STORAGE, LogicNetlistError, bit_name, kit_verilog

CLOCK_PINS = ("CLK", "GATE", "GATE_N")
REFERENCE_NS = 3.2
LOCK_TIMEOUT_NS = 30000
SETTLE_CYCLES = 8
COUNT_CYCLES = 16
ANALOG_INPUTS = ("fb", "near", "vlo", "vhi")

# The gate-level netlist is taken through reset, a lock with fb copying the reference and near high,
# and an entry by the standby pin. From the fall of div_en the analog inputs sit at their standby
# levels and fb stops. The status register (address 2) stays on rdata, so rdata[3] is ASLEEP.
TESTBENCH = """`timescale 1ns / 1ps
module standby_state;
    reg clk_ref = 0, fb = 0, near = 1, vlo = 0, vhi = 0, rst_n = 0, standby = 0, we = 0;
    reg [3:0] addr = 4'd2;
    reg [7:0] wdata = 8'd0;
    reg fb_running = 1, counting = 0;
    integer reference_edges = 0, file;
    wire [7:0] rdata;
    wire [2:0] bank;
    wire [1:0] vsel;
    wire vco_en, div_en, cp_en, vwin_en, prech, restart, lock, cal_fail;

    opal_logic dut (.clk_ref(clk_ref), .fb(fb), .near(near), .vlo(vlo), .vhi(vhi), .rst_n(rst_n),
        .standby(standby), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata), .bank(bank), .vco_en(vco_en),
        .div_en(div_en), .cp_en(cp_en), .vwin_en(vwin_en), .prech(prech), .vsel(vsel), .restart(restart),
        .lock(lock), .cal_fail(cal_fail));

    always #(@HALF@) clk_ref = !clk_ref;
    always @(posedge clk_ref) if (rst_n) reference_edges <= reference_edges + 1;
    always @(clk_ref) if (fb_running) fb <= #0.1 clk_ref;

@COUNTERS@

    initial begin
        file = $fopen("@OUTPUT@");
        #20 rst_n = 1;
        fork : wait_lock
            begin wait (lock); disable wait_lock; end
            begin #(@TIMEOUT@) $fdisplay(file, "timeout: no lock"); $fclose(file); $finish; end
        join
        #100 standby = 1;
        @(negedge div_en);
        fb_running = 0;
        fb = @FB@;
        near = @NEAR@;
        vlo = @VLO@;
        vhi = @VHI@;
        repeat (@SETTLE@) @(posedge clk_ref);
        counting = 1;
        repeat (@COUNT@) @(posedge clk_ref);
        counting = 0;

        // sampled with clk_ref and the divided clock low
        @(negedge clk_ref);
        while (reference_edges % 4 != 0) @(negedge clk_ref);
        #(@QUARTER@);
@DUMPS@
        $fdisplay(file, "end");
        $fclose(file);
        $finish;
    end
endmodule
"""


def reference(bit):
    # a hierarchical name of one netlist bit, escaped whatever it holds
    _, name, index = bit
    return f"dut.\\{name} " + ("" if index is None else f"[{index}]")


def net_bits(module):
    bits = []
    for name, width in module["nets"].items():
        for index in [None] if width is None else range(min(width), max(width) + 1):
            bits.append(("net", name, index))
    return bits


def sequential(design):
    # every flop and latch as instance, cell and clock pin
    found = []
    for cell, instance, _ in design.cells:
        if not design.kit_pins[cell]["stores"]:
            continue
        if cell not in STORAGE:
            raise LogicNetlistError(f"{instance}: no storage nodes known for {cell}")
        pins = design.kit_pins[cell]["pins"]
        clocks = [pin for pin in CLOCK_PINS if pin in pins]
        if len(clocks) != 1 or "Q" not in pins:
            raise LogicNetlistError(f"{instance}: {cell} has no single clock pin and Q")
        found.append((instance, cell, clocks[0]))
    if not found:
        raise LogicNetlistError("the netlist holds no flop or latch")
    return found


def testbench(design, levels, output):
    counters = []
    dumps = []
    for k, bit in enumerate(net_bits(design.module)):
        counters.append(f"    integer net_{k} = 0;\n    always @({reference(bit)}) if (counting) net_{k} = net_{k} + 1;")
        dumps.append(f'        $fdisplay(file, "net %s %b %0d", "{bit_name(bit)}", {reference(bit)}, net_{k});')
    for k, (instance, _, clock) in enumerate(sequential(design)):
        path = reference(("net", instance, None))
        counters.append(f"    integer cell_{k} = 0;\n    always @({path}.{clock}) if (counting) cell_{k} = cell_{k} + 1;")
        dumps.append(f'        $fdisplay(file, "cell %s %b %0d", "{instance}", {path}.Q, cell_{k});')
    values = {"HALF": REFERENCE_NS / 2, "QUARTER": REFERENCE_NS / 4, "TIMEOUT": LOCK_TIMEOUT_NS,
              "SETTLE": 4 * SETTLE_CYCLES, "COUNT": 4 * COUNT_CYCLES, "OUTPUT": output,
              "COUNTERS": "\n".join(counters), "DUMPS": "\n".join(dumps)}
    for name in ANALOG_INPUTS:
        if levels.get(name) not in (0, 1):
            raise LogicNetlistError(f"{name} level {levels.get(name)} is not a logic level")
        values[name.upper()] = f"1'b{levels[name]}"
    text = TESTBENCH
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    return text


def read_state(text, design):
    # net levels and changes, stored values and clock edges, as the testbench wrote them
    lines = text.splitlines()
    if not lines or lines[-1] != "end":
        raise LogicNetlistError(f"gate-level run stopped early: {lines[-1] if lines else 'nothing written'}")
    nets, cells = {}, {}
    for line in lines[:-1]:
        words = line.split()
        if len(words) != 4 or words[0] not in ("net", "cell") or not words[3].isdigit():
            raise LogicNetlistError(f"gate-level run: cannot read {line!r}")
        level = int(words[2]) if words[2] in ("0", "1") else None
        if words[0] == "cell":
            if level is None:
                raise LogicNetlistError(f"gate-level run: {words[1]} holds {words[2]}")
            cells[words[1]] = (level, int(words[3]))
        else:
            nets[words[1]] = (level, int(words[3]))
    missing = [instance for instance, _, _ in sequential(design) if instance not in cells]
    missing += [bit_name(bit) for bit in net_bits(design.module) if bit_name(bit) not in nets]
    if missing:
        raise LogicNetlistError(f"gate-level run gave nothing for {', '.join(missing[:5])}")
    asleep = {"rdata[3]": 1, "vco_en": 0, "div_en": 0, "cp_en": 0, "vwin_en": 0, "prech": 0, "restart": 0, "lock": 0}
    wrong = [f"{name} {nets.get(name, (None,))[0]}" for name, level in asleep.items()
             if nets.get(name, (None,))[0] != level]
    if wrong:
        raise LogicNetlistError(f"the logic is not asleep at the end of the gate-level run: {', '.join(wrong)}")
    return {"nets": nets, "cells": cells}


def run(design, netlist, folder, levels, pdk_root=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models, primitives = kit_verilog(pdk_root)
    (folder / "standby_state.v").write_text(testbench(design, levels, "standby_state.txt"))
    output = folder / "standby_state.txt"
    output.unlink(missing_ok=True)
    steps = (["iverilog", "-o", "standby_state.vvp", "standby_state.v", str(Path(netlist).resolve()), str(models),
              str(primitives)], ["vvp", "-n", "standby_state.vvp"])
    for command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise LogicNetlistError(f"{command[0]} failed: {result.stderr.strip()[-300:]}")
    if not output.is_file():
        raise LogicNetlistError("gate-level run wrote nothing")
    return read_state(output.read_text(), design)


def node_levels(design, state):
    # the level of every node whose nets hold one level through the counted cycles
    levels = {}
    for label, node in design.net_nodes().items():
        level, changes = state["nets"].get(label, (None, 0))
        if changes == 0 and level is not None:
            levels[node] = level
    return levels


def active_cells(design, state):
    # cells with an input that changes in ASLEEP
    moving = {label for label, (_, changes) in state["nets"].items() if changes}
    found = set()
    for cell, instance, pins in design.cells:
        for pin, bit in pins.items():
            if bit is not None and bit[0] == "net" and design.kit_pins[cell]["pins"].get(pin) == "input" \
                    and bit_name(bit) in moving:
                found.add(instance)
    return found

"""csdac_logic as XSPICE digital primitives, from the gate netlist that Yosys writes as JSON.

The whole-DAC benches simulate the synthesised logic inside ngspice's own event-driven kernel, so
no second thread or co-simulation handshake can stall a run. A record segment that starts at a
given clock of a slot sets every flip-flop's initial state (ic) to that clock's register values.
"""

import json
import sys
from pathlib import Path

# every XSPICE delay defaults to 1 ns; a flip-flop's output moves after clk_delay plus rise_delay
GATE_DELAY = 1e-12
CLOCK_TO_Q = 249e-12

GATES = {
    "$_AND_": "d_and", "$_NAND_": "d_nand", "$_OR_": "d_or", "$_NOR_": "d_nor",
    "$_XOR_": "d_xor", "$_XNOR_": "d_xnor",
}

# flip-flop type: (clock on the falling edge, reset or set, active level of that input)
FLOPS = {
    "$_DFF_P_": (False, None), "$_DFF_N_": (True, None),
    "$_DFF_PN0_": (False, "reset"), "$_DFF_NN0_": (True, "reset"),
    "$_DFF_PN1_": (False, "set"), "$_DFF_NN1_": (True, "set"),
}

# bench node names of the ports, bit 0 first
PORTS = {"CLK": "clkl", "RST_N": "rst_n", "D": "d", "T": "t", "B": "b", "SEL": "sel", "HOLD": "hold"}

# register names whose values fix every flip-flop's state, searched in this order
REGISTERS = ("reset_meta_n", "reset_n", "code", "T", "B", "sequencer.slot", "sequencer.count", "SEL", "HOLD")

HOLD_CLOSE, HOLD_OPEN = 16, 240
LAST_SLOT, LAST_CLOCK = 16, 255


class NetlistError(ValueError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing; run make build")
    modules = json.loads(path.read_text())["modules"]
    if "csdac_logic" not in modules:
        raise NetlistError(f"{path} holds no csdac_logic module")
    return modules["csdac_logic"]


def restart_state(slot, count):
    """Register values at the given clock of a slot, as the sequencer holds them after that clock's edge."""
    if not (0 <= slot <= LAST_SLOT and 0 <= count <= LAST_CLOCK):
        raise NetlistError(f"no clock {count} of slot {slot}")
    select = 1 << slot
    return {
        "reset_meta_n": 1, "reset_n": 1, "code": 0, "T": 0, "B": 0,
        "sequencer.slot": slot, "sequencer.count": count, "SEL": select,
        "HOLD": select if HOLD_CLOSE <= count < HOLD_OPEN else 0,
    }


def reset_state():
    """Register values that the reset holds: the last clock of slot 16 with HOLD low."""
    return {
        "reset_meta_n": 0, "reset_n": 0, "code": 0, "T": 0, "B": 0,
        "sequencer.slot": LAST_SLOT, "sequencer.count": LAST_CLOCK, "SEL": 1 << LAST_SLOT, "HOLD": 0,
    }


def _node_names(module):
    names = {}
    for port, stem in PORTS.items():
        bits = module["ports"][port]["bits"]
        for index, bit in enumerate(bits):
            names[bit] = f"{stem}_bit" if len(bits) == 1 else f"{stem}{index}_bit"
    return names


def _register_bits(module):
    """Each flip-flop output bit with its register name and bit index."""
    found = {}
    netnames = module["netnames"]
    for register in REGISTERS:
        if register not in netnames:
            raise NetlistError(f"the netlist has no register {register}")
        for index, bit in enumerate(netnames[register]["bits"]):
            found.setdefault(bit, (register, index))
    return found


def netlist(module, state):
    """XSPICE lines of the logic with every flip-flop starting in the given state (its ic)."""
    names = _node_names(module)
    registers = _register_bits(module)
    lines, inverted, constants = [], {}, set()

    def node(bit):
        if bit in ("0", "1"):
            constants.add(bit)
            return f"logic_{'one' if bit == '1' else 'zero'}"
        if bit in ("x", "z"):
            raise NetlistError(f"the netlist drives an undefined constant {bit!r}")
        return names.get(bit, f"n{bit}")

    def inverse(bit):
        if bit not in inverted:
            inverted[bit] = f"{node(bit)}_inv"
            lines.append(f"ainv_{len(inverted)} {node(bit)} {inverted[bit]} logic_inverter")
        return inverted[bit]

    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind, pins = cell["type"], cell["connections"]
        if kind == "$_NOT_":
            lines.append(f"agate{number} {node(pins['A'][0])} {node(pins['Y'][0])} logic_inverter")
        elif kind in GATES:
            lines.append(f"agate{number} [{node(pins['A'][0])} {node(pins['B'][0])}] {node(pins['Y'][0])} "
                         f"logic_{GATES[kind][2:]}")
        elif kind in FLOPS:
            falling, control = FLOPS[kind]
            output = pins["Q"][0]
            if output not in registers:
                raise NetlistError(f"flip-flop {name} drives no named register")
            register, index = registers[output]
            if register not in state:
                raise NetlistError(f"no starting value for register {register}")
            level = (state[register] >> index) & 1
            clock = inverse(pins["C"][0]) if falling else node(pins["C"][0])
            reset = inverse(pins["R"][0]) if control == "reset" else "NULL"
            preset = inverse(pins["R"][0]) if control == "set" else "NULL"
            lines.append(f"aflop{number} {node(pins['D'][0])} {clock} {preset} {reset} {node(output)} NULL "
                         f"logic_flop_ic{level}")
        else:
            raise NetlistError(f"cell {name} has type {kind}, which has no XSPICE primitive here")

    if "1" in constants:
        lines.append("aone logic_one logic_high")
    if "0" in constants:
        lines.append("azero logic_zero logic_low")
    models = [f".model logic_{kind[2:]} {kind} rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g}"
              for kind in sorted(set(GATES.values()) | {"d_inverter"})]
    models += [f".model logic_flop_ic{level} d_dff clk_delay={CLOCK_TO_Q:g} set_delay={CLOCK_TO_Q:g} "
               f"reset_delay={CLOCK_TO_Q:g} rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g} ic={level}"
               for level in (0, 1)]
    models += [".model logic_high d_pullup", ".model logic_low d_pulldown"]
    return lines + models


def write(json_path, output, state):
    text = "\n".join(netlist(load(json_path), state)) + "\n"
    Path(output).write_text(text)
    return text


def main(argv):
    if len(argv) not in (3, 5):
        print("usage: logic_netlist.py LOGIC.json OUT.sp [SLOT COUNT]", file=sys.stderr)
        return 2
    state = restart_state(int(argv[3]), int(argv[4])) if len(argv) == 5 else reset_state()
    write(argv[1], argv[2], state)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except NetlistError as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        sys.exit(1)

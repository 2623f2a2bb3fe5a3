"""The cell descriptions: the one place where the flow learns what a cell is.

Every cell of the library has a folder ``cells/<cell>/`` holding its description
(``cell.yaml``), its hand-written schematic (``<cell>.cdl``) and its functional Verilog model
(``<cell>.v``). The cells of the library, in order, are the lines of ``cells/list.txt``
(blank lines and lines starting with ``#`` are skipped). Adding a domino cell is adding its
folder and one line there.

    from cells.describe import load, cell_names
    c = load("<cell>")          # a Cell, validated; DescriptionError names what is wrong

No stage of the flow names a cell, a pin, a net or a device: it asks a Cell (tests/
test_descriptions.py fails on a module outside cells/ and tests/ that does).

A ``Cell`` of kind ``domino_footed`` (a footed single-rail domino stage) holds:
  ports        inputs (data), clock, output, power, ground; port_order (the .SUBCKT order)
  function     the boolean function of the inputs and the clock (names, &, |, !/~, 0, 1)
  network      parallel series stacks between the dynamic node and the foot node, each from
               the dynamic node down: Stack(inputs, devices, inner)
  nets         dynamic, foot (inner nets are those of the stacks)
  roles        precharge, keeper, foot, inverter device names (evaluation: the stacks')
  sizes        L, Wn, Wp, Wk, Lk (um); optionally Wf, Wno, Wpo (um), nfo and nff (counts):
               the foot (nff fingers of Wf), the output inverter's NMOS and PMOS (nfo fingers of
               Wpo); see pcells/domino.py and pcells/dual_rail.py for what each draws
  input_rules  optional: {at_most_one_high: [pins]}: at most one of these inputs is high in
               evaluation (a one-hot select); the other patterns are illegal: the Verilog model
               gives X for them, and no characterised state or pattern may use one
  char         what is characterised (states as dicts input -> 0/1)
  counterpart  the kit cell it is compared with
  faults       its entries of the fixed fault list
A ``Cell`` of kind ``domino_dual_rail`` (a footed dual-rail domino stage, e.g. a DCVS gate)
holds the same, but
  rails        one entry per output (``Rail``): output, dynamic node, function, liberty
               function, its precharge, keeper and inverter devices and its own ``char`` keys
               (clock_arc_states, data_arcs, keeper_state, charge_sharing_patterns)
  network      the evaluation tree as a list of devices: device, input (gate), top (the net
               towards the dynamic nodes), bottom, optionally fingers (parallel fingers of Wn
               each, default 1); a device may lie on paths of both rails
  roles        foot only (the other roles are the rails')
  input_rules  dual_rail: [[p, p_n], ...]: each pair low in precharge, at most one of a pair
               high (both high is illegal), both low the pair not yet arrived; the model gives
               x on every output in evaluation unless every pair is complementary ("complete")
A description of kind ``endcap`` (``EndCap``: an end-cap of a slice row, with the row's
ntap1 and ptap1 devices) holds supplies, bodies (the NWell and substrate body nets, the slice
template's NWELL_BODY / SUB_BODY), port_order, width (sites) and the schematic names of its
two tap devices; it has no function. ``cell_names()`` lists the row cells (ROW_KINDS), the
ones every per-cell stage of the row flow runs on; ``cell_names(kinds=("endcap",))`` the
end-caps. A row cell's slice form is named ``slice_name(cell)``.
A description of kind ``static_dff`` (``DffCell``: a static D flip-flop, drawn in the row and
slice forms like a row cell) holds one data input, the clock, the capturing edge, one output,
supplies, port_order, function (the next state), nets (clock_b, clock_bb, master, slave,
master_fb, slave_fb), its transistors (``MosDevice``: name, type, drain, gate, source, size
key), their roles and sizes, char, counterpart and faults. The loader checks every device's
type and nets against its role in the circuit DFF_ROLES (a transmission-gate master-slave with
a local two-inverter clock and clocked-inverter feedback), every net against the ports and the
declared nets, and every size against the kit's least width, the grid and the template's bands.
Its kinds are SEQ_KINDS, kept out of ROW_KINDS (the per-cell stages of the row flow do not take
them yet): ``cell_names(kinds=SEQ_KINDS)`` lists them.
The flow's per-output stages take one rail at a time: ``c.rail_cell(output)`` (or
``c.rail_cells()``) gives a single-rail view of the cell (``output``, ``dynamic``,
``function``, ``roles`` and ``char`` of that rail, the cell-wide ``char`` keys merged in);
a ``domino_footed`` cell is its own one rail. ``c.outputs`` lists the outputs in port order.

The loader checks the description against itself: for a ``domino_footed`` cell the function
equals clock & OR(AND(stack)) of the network on every pattern and every input sits in exactly
one stack; for a ``domino_dual_rail`` cell each rail's function equals clock & its pull-down
network (``Cell.pulldown``: the devices whose input is high join the rail's dynamic node to
the foot node) on every pattern, every legal pattern raises exactly one output once every pair
has arrived and none before, and every device lies on a pull-down path; for both kinds every
characterised state does what its role needs (a clock-arc state makes the output 1, a
data-arc state makes the output follow its pin, ...). It does not read the schematic; the
structure check (extract/structure.py) and LVS compare the schematic with it.
"""
from __future__ import annotations

import ast
from dataclasses import dataclass, field
from pathlib import Path

import yaml

CELLS_DIR = Path(__file__).resolve().parent
LIST_FILE = CELLS_DIR / "list.txt"
# kinds of the row cells (drawn in two forms: the row form with kit-style taps, for rows beside
# kit cells, and the slice form without, for slice rows between end-caps)
ROW_KINDS = ("domino_footed", "domino_dual_rail")
# kinds of the sequential cells (static flip-flops, ``DffCell``); drawn in the row and slice
# forms like the row cells and run through their physical gates, LEF, extraction and
# characterisation (LIB_ROW_KINDS), but kept out of ROW_KINDS, which the domino stages (the
# structure check, the domino benches, the block) iterate: ``cell_names(kinds=SEQ_KINDS)``
SEQ_KINDS = ("static_dff",)
# every cell drawn in a row form and a slice form (the physical gates of a row cell run on all)
LIB_ROW_KINDS = ROW_KINDS + SEQ_KINDS
KINDS = ROW_KINDS + ("endcap",) + SEQ_KINDS
# the slice form of a row cell is a GDS cell and a schematic subcircuit of this name
SLICE_SUFFIX = "_slice"
# char keys that a dual-rail description gives per rail (the others are cell-wide)
RAIL_CHAR_KEYS = ("clock_arc_states", "data_arcs", "keeper_state", "charge_sharing_patterns")


class DescriptionError(ValueError):
    """A cell description that is missing, incomplete or inconsistent."""


class FunctionError(DescriptionError):
    """A boolean function that does not parse or uses names that are not pins."""


# -- boolean functions ------------------------------------------------------------------------
def compile_function(expr: str, names: list[str]):
    """A callable f(dict name->bool) for an expression of names, &, |, ~/!, parentheses."""
    try:
        tree = ast.parse(str(expr).replace("!", "~"), mode="eval")
    except SyntaxError as e:
        raise FunctionError(f"function {expr!r} does not parse: {e}") from None

    def ev(node, env):
        if isinstance(node, ast.Expression):
            return ev(node.body, env)
        if isinstance(node, ast.BinOp) and isinstance(node.op, ast.BitAnd):
            return ev(node.left, env) and ev(node.right, env)
        if isinstance(node, ast.BinOp) and isinstance(node.op, ast.BitOr):
            return ev(node.left, env) or ev(node.right, env)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.Invert):
            return not ev(node.operand, env)
        if isinstance(node, ast.Name):
            if node.id not in env:
                raise FunctionError(f"function {expr!r} uses {node.id}, not a pin of the cell")
            return bool(env[node.id])
        if isinstance(node, ast.Constant) and node.value in (0, 1):
            return bool(node.value)
        raise FunctionError(f"function {expr!r}: operator or token not allowed: "
                            f"{ast.dump(node)[:60]}")

    # every node of the tree is checked here (evaluation alone short-circuits past some)
    for node in ast.walk(tree):
        if isinstance(node, (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Name, ast.Constant,
                             ast.BitAnd, ast.BitOr, ast.Invert, ast.Load)):
            if isinstance(node, ast.BinOp) and not isinstance(node.op, (ast.BitAnd, ast.BitOr)):
                raise FunctionError(f"function {expr!r}: operator not allowed")
            if isinstance(node, ast.UnaryOp) and not isinstance(node.op, ast.Invert):
                raise FunctionError(f"function {expr!r}: operator not allowed")
            if isinstance(node, ast.Name) and node.id not in names:
                raise FunctionError(f"function {expr!r} uses {node.id}, not a pin of the cell")
            if isinstance(node, ast.Constant) and node.value not in (0, 1):
                raise FunctionError(f"function {expr!r}: constant {node.value!r} not allowed")
            continue
        raise FunctionError(f"function {expr!r}: token not allowed: {type(node).__name__}")
    return lambda env: ev(tree, env)


# -- the description -------------------------------------------------------------------------
@dataclass(frozen=True)
class Stack:
    inputs: tuple[str, ...]      # gate inputs, from the dynamic node down
    devices: tuple[str, ...]     # schematic instances, same order
    inner: tuple[str, ...]       # nets between consecutive devices (len(inputs) - 1)


@dataclass(frozen=True)
class EvalDevice:
    """One device of the evaluation tree: gate input, channel from ``top`` (towards the
    dynamic nodes) to ``bottom`` (towards the foot node)."""
    name: str
    input: str
    top: str
    bottom: str
    fingers: int = 1         # parallel fingers of width Wn each (dual-rail network entries)


@dataclass
class Rail:
    """One output of a domino cell with its dynamic node and the devices that serve it alone."""
    output: str
    dynamic: str
    function: str
    liberty_function: str
    precharge: list[str]
    keeper: list[str]
    inverter: list[str]
    char: dict = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    kind: str
    folder: Path
    function: str
    liberty_function: str
    footprint: str
    drive: int
    inputs: list[str]
    clock: str
    output: str
    power: str
    ground: str
    port_order: list[str]
    dynamic: str
    foot_net: str
    network: list[Stack]
    roles: dict[str, list[str]]
    sizes: dict[str, float]
    char: dict = field(default_factory=dict)
    counterpart: dict = field(default_factory=dict)
    faults: dict = field(default_factory=dict)
    at_most_one_high: list = field(default_factory=list)   # groups of inputs (input_rules)
    dual_rail: list = field(default_factory=list)          # input pairs (input_rules)
    rails: list = field(default_factory=list)              # list[Rail], in port order
    devices: list = field(default_factory=list)            # list[EvalDevice]
    all_dynamic_nets: list = field(default_factory=list)   # of the whole cell (a rail view too)

    # -- rails -------------------------------------------------------------------------------
    @property
    def outputs(self) -> list[str]:
        return [r.output for r in self.rails]

    @property
    def dynamic_nets(self) -> list[str]:
        return [r.dynamic for r in self.rails]

    def rail_cell(self, output: str) -> "Cell":
        """The single-rail view of the cell for one output: output, dynamic node, function,
        roles (foot, and this rail's precharge, keeper, inverter) and char (the cell-wide keys
        and this rail's) of that rail; the evaluation network stays the whole tree."""
        import copy
        r = next((x for x in self.rails if x.output == output), None)
        if r is None:
            raise DescriptionError(f"{self.name}: {output} is not an output")
        if len(self.rails) == 1:
            return self
        v = copy.copy(self)
        v.output, v.dynamic = r.output, r.dynamic
        v.function, v.liberty_function = r.function, r.liberty_function
        v.roles = {"precharge": list(r.precharge), "keeper": list(r.keeper),
                   "foot": list(self.roles["foot"]), "inverter": list(r.inverter)}
        v.char = {**self.char, **r.char}
        v.rails = [r]
        return v

    def rail_cells(self) -> list["Cell"]:
        return [self.rail_cell(o) for o in self.outputs]

    def evaluate_all(self, bits, clk: int = 1) -> dict[str, int]:
        """Every output for an input state (dict or pattern number) and a clock level."""
        if isinstance(bits, int):
            bits = self.pattern_bits(bits)
        return {r.output: self.rail_cell(r.output).evaluate(bits, clk) for r in self.rails}

    # -- the evaluation tree -----------------------------------------------------------------
    @property
    def eval_devices(self) -> list[EvalDevice]:
        """The evaluation tree as devices (a footed cell's stacks, from the dynamic node
        down)."""
        if self.devices:
            return list(self.devices)
        out = []
        for s in self.network:
            nets = [self.dynamic] + list(s.inner) + [self.foot_net]
            out += [EvalDevice(d, p, nets[i], nets[i + 1])
                    for i, (p, d) in enumerate(zip(s.inputs, s.devices))]
        return out

    def pulldown(self, bits: dict, dynamic: str | None = None) -> int:
        """1 when the devices whose input is high join ``dynamic`` (default: this view's
        dynamic node) to the foot node.

        Every path of those devices counts, also one through another rail's dynamic node; the
        structure check (extract/structure.py ``_evaluation``) stops a rail's paths there. The
        two agree on every pattern the input rules allow: a conducting path through the other
        rail's dynamic node joins that node to the foot as well, so both outputs would rise,
        which ``_check`` refuses on every legal pattern of a dual-rail cell (exactly one output
        once every pair has arrived, none before). Following those paths here lets the loader
        see such a sneak path in a description."""
        start = dynamic or self.dynamic
        on = [d for d in self.eval_devices if bits.get(d.input)]
        seen, todo = {start}, [start]
        while todo:
            n = todo.pop()
            for d in on:
                for a, b in ((d.top, d.bottom), (d.bottom, d.top)):
                    if a == n and b not in seen:
                        seen.add(b)
                        todo.append(b)
        return int(self.foot_net in seen)

    # -- files beside the description --------------------------------------------------------
    @property
    def yaml_path(self) -> Path:
        return self.folder / "cell.yaml"

    @property
    def schematic(self) -> Path:
        return self.folder / f"{self.name}.cdl"

    @property
    def verilog(self) -> Path:
        return self.folder / f"{self.name}.v"

    # -- pins, nets, devices -----------------------------------------------------------------
    @property
    def signals(self) -> list[str]:
        """Ports that are not supplies, in port order."""
        return [p for p in self.port_order if p not in (self.power, self.ground)]

    @property
    def inner_nets(self) -> list[str]:
        if self.devices:
            out = []
            for d in self.devices:
                for n in (d.top, d.bottom):
                    if n not in out and n not in self.all_dynamic_nets and n != self.foot_net:
                        out.append(n)
            return out
        return [n for s in self.network for n in s.inner]

    @property
    def evaluation_devices(self) -> list[str]:
        return [d.name for d in self.eval_devices]

    @property
    def all_devices(self) -> list[str]:
        """Every device of the schematic, by role: evaluation, foot, each rail's."""
        out = self.evaluation_devices + list(self.roles.get("foot", []))
        for r in self.rails:
            out += list(r.precharge) + list(r.keeper) + list(r.inverter)
        return out

    # -- patterns ----------------------------------------------------------------------------
    @property
    def n_patterns(self) -> int:
        return 1 << len(self.inputs)

    def pattern_bits(self, k: int) -> dict[str, int]:
        """Pattern k: the first input is the most significant bit."""
        n = len(self.inputs)
        if not 0 <= k < (1 << n):
            raise ValueError(f"pattern {k} out of range for {n} inputs")
        return {p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(self.inputs)}

    def pattern_name(self, k: int) -> str:
        b = self.pattern_bits(k)
        return "".join(str(b[p]) for p in self.inputs)

    def legal(self, bits) -> bool:
        """True when the input state (a dict, or a pattern number) keeps the input rules: at
        most one input of each at_most_one_high group and of each dual-rail pair high."""
        if isinstance(bits, int):
            bits = self.pattern_bits(bits)
        return all(sum(bits[p] for p in g) <= 1 for g in self.at_most_one_high + self.dual_rail)

    def complete(self, bits) -> bool:
        """True when every dual-rail pair is complementary (a legal state with every pair
        arrived); always true for a cell without dual-rail pairs."""
        if isinstance(bits, int):
            bits = self.pattern_bits(bits)
        return all(sum(bits[p] for p in g) == 1 for g in self.dual_rail)

    def model_x_patterns(self) -> list[int]:
        """Patterns for which the Verilog model must give x on every output in evaluation
        (and 0 in precharge): illegal ones, and for dual-rail inputs the incomplete ones."""
        return [k for k in range(self.n_patterns) if not (self.legal(k) and self.complete(k))]

    def complete_patterns(self) -> list[int]:
        return [k for k in self.legal_patterns() if self.complete(k)]

    def legal_patterns(self) -> list[int]:
        return [k for k in range(self.n_patterns) if self.legal(k)]

    def illegal_patterns(self) -> list[int]:
        return [k for k in range(self.n_patterns) if not self.legal(k)]

    def pattern_index(self, bits: dict[str, int]) -> int:
        k = 0
        for p in self.inputs:
            k = (k << 1) | (1 if bits[p] else 0)
        return k

    def state(self, high) -> dict[str, int]:
        """Input state with the listed inputs high and the others low."""
        high = list(high)
        bad = [p for p in high if p not in self.inputs]
        if bad:
            raise DescriptionError(f"{self.name}: state names {bad}, not data inputs")
        return {p: int(p in high) for p in self.inputs}

    def evaluate(self, bits: dict[str, int], clk: int = 1) -> int:
        """The output for an input state and a clock level, from the function (of a
        single-rail view: see rail_cell)."""
        if self.function is None:
            raise DescriptionError(f"{self.name}: {len(self.rails)} outputs: evaluate one rail "
                                   f"(rail_cell) or every output (evaluate_all)")
        f = compile_function(self.function, self.inputs + [self.clock])
        return int(f({**{p: bits[p] for p in self.inputs}, self.clock: clk}))

    def true_patterns(self) -> list[int]:
        """Legal patterns whose output is 1 in evaluation."""
        return [k for k in self.legal_patterns() if self.evaluate(self.pattern_bits(k))]

    def false_patterns(self) -> list[int]:
        """Legal patterns whose output is 0 in evaluation."""
        return [k for k in self.legal_patterns() if not self.evaluate(self.pattern_bits(k))]

    # -- what is characterised (states as dicts) ---------------------------------------------
    def clock_arc_states(self) -> list[dict[str, int]]:
        return [self.state(s) for s in self.char["clock_arc_states"]]

    def data_arc_state(self, pin: str) -> dict[str, int]:
        """The other inputs while ``pin`` rises (``pin`` itself not in the dict)."""
        st = self.state(self.char["data_arcs"][pin])
        st.pop(pin)
        return st

    @property
    def data_arc_pins(self) -> list[str]:
        return list(self.char["data_arcs"])

    @property
    def constraint_kinds(self) -> list[str]:
        return list(self.char.get("constraints", []))

    @property
    def constraint_groups(self) -> list[list[str]]:
        return [list(g) for g in self.char.get("constraint_groups", [])]

    def keeper_state(self) -> dict[str, int]:
        return self.state(self.char["keeper_state"])

    def clock_cap_state(self) -> dict[str, int]:
        return self.state(self.char["clock_cap_state"])

    def leakage_patterns(self) -> list[int]:
        return self._patterns("leakage_states")

    def function_patterns(self) -> list[int]:
        return self._patterns("function_patterns")

    def charge_sharing_patterns(self) -> list[int]:
        return self._patterns("charge_sharing_patterns")

    def _patterns(self, key: str) -> list[int]:
        v = self.char[key]
        if v == "all":
            return self.legal_patterns()
        if v == "complete":
            return self.complete_patterns()
        if v is False or v == "false":
            return self.false_patterns()
        if isinstance(v, list):
            out = []
            for s in v:
                if not (isinstance(s, str) and len(s) == len(self.inputs) and set(s) <= {"0", "1"}):
                    raise DescriptionError(f"{self.name}: char.{key} entry {s!r} is not a "
                                           f"pattern of {len(self.inputs)} bits")
                if not self.legal(int(s, 2)):
                    raise DescriptionError(f"{self.name}: char.{key} entry {s} breaks the "
                                           f"input rules (at most one of "
                                           f"{self.at_most_one_high + self.dual_rail} high)")
                out.append(int(s, 2))
            return out
        raise DescriptionError(f"{self.name}: char.{key} must be 'all', 'complete', false or a "
                               f"list of patterns, not {v!r}")


def _need(d: dict, key: str, where: str):
    if not isinstance(d, dict) or key not in d or d[key] is None:
        raise DescriptionError(f"{where}: {key} missing")
    return d[key]


def _names(v, where: str) -> list[str]:
    if not isinstance(v, list) or not all(isinstance(x, str) and x for x in v):
        raise DescriptionError(f"{where}: expected a list of names, got {v!r}")
    if len(set(v)) != len(v):
        raise DescriptionError(f"{where}: repeated name in {v}")
    return list(v)


@dataclass
class EndCap:
    """An end-cap of a slice row (kind ``endcap``): rails, an ntap1 under the power rail and a
    ptap1 under the ground rail, no logic."""
    name: str
    kind: str
    folder: Path
    power: str
    ground: str
    nwell_body: str
    sub_body: str
    port_order: list
    width_sites: int
    devices: dict        # {"ntap": schematic instance, "ptap": schematic instance}
    faults: dict = field(default_factory=dict)

    @property
    def schematic(self) -> Path:
        return self.folder / f"{self.name}.cdl"

    @property
    def yaml_path(self) -> Path:
        return self.folder / "cell.yaml"


def slice_name(name: str) -> str:
    """Name of the slice form (GDS top cell and schematic subcircuit) of a row cell."""
    return name + SLICE_SUFFIX


def _supplies(d: dict, where: str) -> tuple[str, str]:
    """The description's (power, ground), which must be the slice template's rails."""
    from pdk.template import GROUND, POWER
    sup = _need(d, "supplies", where)
    power, ground = _need(sup, "power", where + " supplies"), _need(sup, "ground", where + " supplies")
    if (power, ground) != (POWER, GROUND):
        raise DescriptionError(f"{where}: supplies {power}/{ground} are not the slice "
                               f"template's rails {POWER}/{GROUND}")
    return power, ground


def _endcap_from_dict(d: dict, folder: Path, where: str) -> EndCap:
    from pdk.template import NWELL_BODY, SUB_BODY
    power, ground = _supplies(d, where)
    bod = _need(d, "bodies", where)
    nw, sub = _need(bod, "nwell", where + " bodies"), _need(bod, "substrate", where + " bodies")
    if (nw, sub) != (NWELL_BODY, SUB_BODY):
        raise DescriptionError(f"{where}: bodies {nw}/{sub} are not the slice template's body "
                               f"nets {NWELL_BODY}/{SUB_BODY}")
    order = _names(_need(d, "port_order", where), where + " port_order")
    if sorted(order) != sorted([power, ground, nw, sub]):
        raise DescriptionError(f"{where}: port_order {order} must hold {power}, {ground}, {nw} "
                               f"and {sub}, each once")
    w = _need(d, "width", where)
    if not isinstance(w, int) or isinstance(w, bool) or w < 1:
        raise DescriptionError(f"{where}: width {w!r} is not a positive number of sites")
    dev = _need(d, "devices", where)
    for k in ("ntap", "ptap"):
        v = _need(dev, k, where + " devices")
        if not isinstance(v, str) or not v:
            raise DescriptionError(f"{where}: devices.{k} is not a schematic instance name")
    if dev["ntap"] == dev["ptap"]:
        raise DescriptionError(f"{where}: devices.ntap and devices.ptap name the same instance")
    return EndCap(name=d["name"], kind="endcap", folder=folder, power=power, ground=ground,
                  nwell_body=nw, sub_body=sub, port_order=order, width_sites=w,
                  devices={"ntap": dev["ntap"], "ptap": dev["ptap"]},
                  faults=dict(d.get("faults") or {}))


# -- static flip-flops (kind static_dff) -------------------------------------------------------
@dataclass(frozen=True)
class MosDevice:
    """One transistor of a transistor-level description: type (nmos|pmos), drain, gate,
    source, and the key of ``sizes`` that gives its width (its length is ``sizes["L"]``)."""
    name: str
    type: str
    d: str
    g: str
    s: str
    size: str

    @property
    def channel(self) -> frozenset:
        return frozenset((self.d, self.s))


# The circuit of kind static_dff, per role: its devices as (type, gate, channel) over symbolic
# nets: D the data input, C the clock, CB / CBB the local clock (nets.clock_b = !C,
# nets.clock_bb = !CB), M1 / M2 the master's storage node and its inverse (nets.master), S1 / S2
# the slave's (nets.slave), X1 / Y1 and X2 / Y2 the PMOS and NMOS inner nodes of the master's and
# the slave's feedback tristate (nets.master_fb, nets.slave_fb), Q the output, P / G the
# supplies. The master is transparent while C is low (its transmission gate's NMOS is gated by
# CB, high while C is low) and its feedback drives M1 while C is high; the slave the other way
# round: Q = !S1 takes D at the rising edge of C.
DFF_ROLES = {
    "clock_inverters": (("nmos", "C", ("CB", "G")), ("pmos", "C", ("CB", "P")),
                        ("nmos", "CB", ("CBB", "G")), ("pmos", "CB", ("CBB", "P"))),
    "master_tg": (("nmos", "CB", ("D", "M1")), ("pmos", "CBB", ("D", "M1"))),
    "master_inverter": (("nmos", "M1", ("M2", "G")), ("pmos", "M1", ("M2", "P"))),
    "master_feedback": (("pmos", "M2", ("P", "X1")), ("pmos", "CB", ("X1", "M1")),
                        ("nmos", "CBB", ("M1", "Y1")), ("nmos", "M2", ("Y1", "G"))),
    "slave_tg": (("nmos", "CBB", ("M2", "S1")), ("pmos", "CB", ("M2", "S1"))),
    "slave_inverter": (("nmos", "S1", ("S2", "G")), ("pmos", "S1", ("S2", "P"))),
    "slave_feedback": (("pmos", "S2", ("P", "X2")), ("pmos", "CBB", ("X2", "S1")),
                       ("nmos", "CB", ("S1", "Y2")), ("nmos", "S2", ("Y2", "G"))),
    "output_inverter": (("nmos", "S1", ("Q", "G")), ("pmos", "S1", ("Q", "P"))),
}
DFF_ROLE_TEXT = {
    "clock_inverters": "the local clock buffer: clock -> clock_b -> clock_bb, two inverters",
    "master_tg": "the master transmission gate, on while the clock is low: NMOS gated by "
                 "clock_b (high while the clock is low), PMOS by clock_bb, both between the data "
                 "input and the first master node",
    "master_inverter": "the master inverter, first master node in, second out",
    "master_feedback": "the master's clocked feedback inverter, driving the first master node "
                       "while the clock is high: supply - PMOS (gate: second master node) - "
                       "PMOS (gate clock_b) - first master node - NMOS (gate clock_bb) - NMOS "
                       "(gate: second master node) - ground",
    "slave_tg": "the slave transmission gate, on while the clock is high: NMOS gated by "
                "clock_bb, PMOS by clock_b, both between the second master node and the first "
                "slave node",
    "slave_inverter": "the slave inverter, first slave node in, second out",
    "slave_feedback": "the slave's clocked feedback inverter, driving the first slave node "
                      "while the clock is low: supply - PMOS (gate: second slave node) - PMOS "
                      "(gate clock_bb) - first slave node - NMOS (gate clock_b) - NMOS (gate: "
                      "second slave node) - ground",
    "output_inverter": "the output inverter, first slave node in, the output out",
}
DFF_NET_KEYS = {"clock_b": 1, "clock_bb": 1, "master": 2, "slave": 2, "master_fb": 2,
                "slave_fb": 2}
DFF_EDGES = ("rising",)


@dataclass
class DffCell:
    """A static D flip-flop (kind ``static_dff``): one data input, a clock, one output, its
    transistors by role and their sizes (see DFF_ROLES)."""
    name: str
    kind: str
    folder: Path
    footprint: str
    drive: int
    inputs: list
    clock: str
    output: str
    power: str
    ground: str
    port_order: list
    edge: str
    function: str            # the next state (Liberty next_state) of the data input
    nets: dict               # the description's nets mapping (clock_b, clock_bb, master, ...)
    devices: list            # list[MosDevice], in description (schematic) order
    roles: dict              # role -> device names
    sizes: dict              # L and the width keys (um)
    char: dict = field(default_factory=dict)
    counterpart: dict = field(default_factory=dict)
    faults: dict = field(default_factory=dict)

    @property
    def outputs(self) -> list[str]:
        return [self.output]

    @property
    def signals(self) -> list[str]:
        """Ports that are not supplies, in port order."""
        return [p for p in self.port_order if p not in (self.power, self.ground)]

    @property
    def clock_b(self) -> str:
        return self.nets["clock_b"]

    @property
    def clock_bb(self) -> str:
        return self.nets["clock_bb"]

    @property
    def inner_nets(self) -> list[str]:
        """Every net that is not a port: clock_b, clock_bb, master, slave, master_fb,
        slave_fb."""
        out = []
        for k in DFF_NET_KEYS:
            v = self.nets[k]
            out += [v] if isinstance(v, str) else list(v)
        return out

    @property
    def all_devices(self) -> list[str]:
        return [d.name for d in self.devices]

    def device(self, name: str) -> MosDevice:
        for d in self.devices:
            if d.name == name:
                return d
        raise DescriptionError(f"{self.name}: no device {name}")

    def body(self, dev: MosDevice) -> str:
        """The body net of a device in the row form (the slice form's are VPB / VNB)."""
        return self.ground if dev.type == "nmos" else self.power

    def width(self, dev: MosDevice) -> float:
        return float(self.sizes[dev.size])

    @property
    def length(self) -> float:
        return float(self.sizes["L"])

    def symbols(self) -> dict:
        """The symbolic nets of DFF_ROLES -> this cell's nets."""
        n = self.nets
        return {"D": self.inputs[0], "C": self.clock, "Q": self.output, "P": self.power,
                "G": self.ground, "CB": n["clock_b"], "CBB": n["clock_bb"],
                "M1": n["master"][0], "M2": n["master"][1], "S1": n["slave"][0],
                "S2": n["slave"][1], "X1": n["master_fb"][0], "Y1": n["master_fb"][1],
                "X2": n["slave_fb"][0], "Y2": n["slave_fb"][1]}

    @property
    def yaml_path(self) -> Path:
        return self.folder / "cell.yaml"

    @property
    def schematic(self) -> Path:
        return self.folder / f"{self.name}.cdl"

    @property
    def verilog(self) -> Path:
        return self.folder / f"{self.name}.v"


def _dff_sizes(d: dict, devices: list, where: str) -> dict:
    """The sizes of a static_dff: L and one width per key that a device names; each on the
    kit's grid, L at least Gat.a, each width at least the least contacted width (Act.a, and
    Cnt.a + 2 Cnt.c for a contact) and inside the template's band of its device type."""
    from pdk.rules import GRID_NM, default_rules
    from pdk.template import template
    r = default_rules()
    t = template(r)
    sizes = _need(d, "sizes", where)
    if not isinstance(sizes, dict):
        raise DescriptionError(f"{where}: sizes must be a mapping")
    used: dict[str, set] = {}
    for dv in devices:
        used.setdefault(dv.size, set()).add(dv.type)
    missing = sorted(k for k in set(used) | {"L"} if k not in sizes)
    if missing:
        raise DescriptionError(f"{where}: size {', '.join(missing)} missing (named by a device "
                               f"or the length L)")
    unused = sorted(k for k in sizes if k != "L" and k not in used)
    if unused:
        raise DescriptionError(f"{where}: size {', '.join(unused)} sizes no device")
    for k, types in used.items():
        if len(types) > 1:
            raise DescriptionError(f"{where}: size {k} sizes both NMOS and PMOS devices")
    least_w = max(r.dbu("Act_a"), r.dbu("Cnt_a") + 2 * r.dbu("Cnt_c"))
    band = {"nmos": t.nmos_band[1] - t.nmos_band[0], "pmos": t.pmos_band[1] - t.pmos_band[0]}
    out = {}
    for k, v in sizes.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
            raise DescriptionError(f"{where}: size {k}={v!r} is not a positive number (um)")
        nm = round(v * 1000)
        if abs(v * 1000 - nm) > 1e-6 or nm % GRID_NM:
            raise DescriptionError(f"{where}: size {k}={v} um is off the kit's {GRID_NM} nm "
                                   f"manufacturing grid")
        if k == "L":
            if nm < r.dbu("Gat_a"):
                raise DescriptionError(f"{where}: size L={v} um is below rule Gat_a "
                                       f"({r.um('Gat_a')} um)")
        else:
            if nm < least_w:
                raise DescriptionError(f"{where}: size {k}={v} um is below the least contacted "
                                       f"width {least_w / 1000} um (rules Act.a, Cnt.a, Cnt.c)")
            typ = next(iter(used[k]))
            if nm > band[typ]:
                raise DescriptionError(f"{where}: size {k}={v} um does not fit the template's "
                                       f"{typ.upper()} band ({band[typ] / 1000} um, "
                                       f"pdk/template.py)")
        out[k] = float(v)
    return out


def _dff_from_dict(d: dict, folder: Path, where: str) -> DffCell:
    name, kind = d["name"], d["kind"]
    power, ground = _supplies(d, where)
    inputs = _names(_need(d, "inputs", where), where + " inputs")
    if len(inputs) != 1:
        raise DescriptionError(f"{where}: a static_dff has one data input, not {inputs}")
    clock, output = _need(d, "clock", where), _need(d, "output", where)
    for what, v in (("clock", clock), ("output", output)):
        if not isinstance(v, str) or not v:
            raise DescriptionError(f"{where}: {what} {v!r} is not a name")
    order = _names(_need(d, "port_order", where), where + " port_order")
    want = inputs + [clock, output, power, ground]
    if len(set(want)) != len(want):
        raise DescriptionError(f"{where}: ports {want} repeat a name")
    if sorted(order) != sorted(want):
        raise DescriptionError(f"{where}: port_order {order} is not the ports {sorted(want)} "
                               f"(inputs, clock, output, supplies)")
    edge = _need(d, "edge", where)
    if edge not in DFF_EDGES:
        raise DescriptionError(f"{where}: edge {edge!r}: this circuit (master transparent while "
                               f"the clock is low) captures on the rising edge")
    function = _need(d, "function", where)
    try:
        f = compile_function(function, inputs)
    except FunctionError as e:
        raise FunctionError(f"{where}: {e}") from None
    if any(int(f({inputs[0]: b})) != b for b in (0, 1)):
        raise DescriptionError(f"{where}: function {function!r} is not the next state of the "
                               f"circuit, {inputs[0]}")
    nets = _need(d, "nets", where)
    if not isinstance(nets, dict) or set(nets) != set(DFF_NET_KEYS):
        raise DescriptionError(f"{where}: nets must hold {sorted(DFF_NET_KEYS)}, not "
                               f"{sorted(nets) if isinstance(nets, dict) else nets!r}")
    flat = []
    for k, n in DFF_NET_KEYS.items():
        v = nets[k]
        if n == 1:
            if not isinstance(v, str) or not v:
                raise DescriptionError(f"{where}: nets.{k} {v!r} is not a net name")
            flat.append(v)
        else:
            v = _names(v, f"{where} nets.{k}")
            if len(v) != n:
                raise DescriptionError(f"{where}: nets.{k} must name {n} nets, not {v}")
            flat += v
    if len(set(flat)) != len(flat) or set(flat) & set(want):
        raise DescriptionError(f"{where}: nets {flat} repeat or name a port")
    known = set(flat) | set(want)
    dl = _need(d, "devices", where)
    if not isinstance(dl, list) or not dl:
        raise DescriptionError(f"{where}: devices must be a non-empty list")
    devices = []
    for i, e in enumerate(dl):
        w = f"{where} devices[{i}]"
        keys = ("name", "type", "d", "g", "s", "size")
        if not isinstance(e, dict) or set(e) != set(keys):
            raise DescriptionError(f"{w}: a device is {{name, type, d, g, s, size}}, not {e!r}")
        if not all(isinstance(e[k], str) and e[k] for k in keys):
            raise DescriptionError(f"{w}: every field of a device is a name: {e!r}")
        dv = MosDevice(*(e[k] for k in keys))
        if dv.type not in ("nmos", "pmos"):
            raise DescriptionError(f"{w}: device {dv.name} type {dv.type!r} is not nmos or pmos")
        for term, n in (("drain", dv.d), ("gate", dv.g), ("source", dv.s)):
            if n not in known:
                raise DescriptionError(f"{w}: device {dv.name} {term} {n} is neither a port nor "
                                       f"a net of nets")
        devices.append(dv)
    names = [dv.name for dv in devices]
    if len(set(names)) != len(names):
        raise DescriptionError(f"{where}: device names repeat: {names}")
    roles = _need(d, "roles", where)
    if not isinstance(roles, dict) or set(roles) != set(DFF_ROLES):
        raise DescriptionError(f"{where}: roles must be {sorted(DFF_ROLES)}, not "
                               f"{sorted(roles) if isinstance(roles, dict) else roles!r}")
    seen = []
    for role in DFF_ROLES:
        rd = _names(roles[role], f"{where} roles.{role}")
        bad = [x for x in rd if x not in names]
        if bad:
            raise DescriptionError(f"{where}: roles.{role} names {bad}, not devices")
        seen += rd
    if len(set(seen)) != len(seen):
        raise DescriptionError(f"{where}: a device has two roles: {seen}")
    if sorted(seen) != sorted(names):
        raise DescriptionError(f"{where}: devices {sorted(set(names) - set(seen))} have no "
                               f"role")
    sizes = _dff_sizes(d, devices, where)
    char = d.get("char") or {}
    if not isinstance(char, dict):
        raise DescriptionError(f"{where}: char must be a mapping")
    cp = d.get("counterpart") or {}
    if not isinstance(cp, dict) or (cp and not cp.get("cell")):
        raise DescriptionError(f"{where}: counterpart must be a mapping with the kit cell")
    faults = d.get("faults") or {}
    if not isinstance(faults, dict):
        raise DescriptionError(f"{where}: faults must be a mapping")
    c = DffCell(name=name, kind=kind, folder=folder, footprint=_need(d, "footprint", where),
                drive=int(_need(d, "drive", where)), inputs=inputs, clock=clock, output=output,
                power=power, ground=ground, port_order=order, edge=edge, function=function,
                nets={k: (nets[k] if DFF_NET_KEYS[k] == 1 else list(nets[k]))
                      for k in DFF_NET_KEYS},
                devices=devices, roles={k: list(roles[k]) for k in DFF_ROLES}, sizes=sizes,
                char=dict(char), counterpart=dict(cp), faults=dict(faults))
    _check_dff_roles(c, where)
    _check_faults(c.faults, c.signals, c.inner_nets, c.all_devices, where)
    return c


def _check_dff_roles(c: DffCell, where: str) -> None:
    """Every role's devices are the devices DFF_ROLES gives it, each device one of them."""
    sym = c.symbols()

    def show(t):
        typ, g, ch = t
        return f"{typ} gate {sym[g]} between {sym[ch[0]]} and {sym[ch[1]]}"
    for role, temps in DFF_ROLES.items():
        need = [(typ, sym[g], frozenset(sym[x] for x in ch)) for typ, g, ch in temps]
        devs = [c.device(n) for n in c.roles[role]]
        free = list(range(len(need)))
        for dv in devs:
            hit = [i for i in free if need[i] == (dv.type, dv.g, dv.channel)]
            if not hit:
                fits = [i for i in range(len(need)) if need[i] == (dv.type, dv.g, dv.channel)]
                what = ("a second device for the same place" if fits else
                        f"{dv.type} gate {dv.g} between {dv.d} and {dv.s}")
                raise DescriptionError(
                    f"{where}: device {dv.name} ({what}) does not fit role {role}, "
                    f"{DFF_ROLE_TEXT[role]}: it needs "
                    f"{'; '.join(show(temps[i]) for i in free) or 'no more devices'}")
            free.remove(hit[0])
        if free:
            raise DescriptionError(f"{where}: role {role} lacks "
                                   f"{'; '.join(show(temps[i]) for i in free)} "
                                   f"({DFF_ROLE_TEXT[role]})")


def from_dict(d: dict, folder: Path) -> Cell:
    """Build and check a Cell (or an EndCap, or a DffCell) from the parsed YAML (folder: where
    its files stand)."""
    where = f"{folder.name}/cell.yaml"
    if not isinstance(d, dict):
        raise DescriptionError(f"{where}: not a mapping")
    name = _need(d, "name", where)
    if name != folder.name:
        raise DescriptionError(f"{where}: name {name!r} differs from its folder {folder.name!r}")
    kind = _need(d, "kind", where)
    if kind not in KINDS:
        raise DescriptionError(f"{where}: kind {kind!r} is not one of {KINDS}")
    if kind == "endcap":
        return _endcap_from_dict(d, folder, where)
    if kind in SEQ_KINDS:
        return _dff_from_dict(d, folder, where)
    dual = kind == "domino_dual_rail"
    power, ground = _supplies(d, where)
    inputs = _names(_need(d, "inputs", where), where + " inputs")
    clock = _need(d, "clock", where)
    nets = _need(d, "nets", where)
    foot = _need(nets, "foot", where + " nets")
    roles = _need(d, "roles", where)
    if not isinstance(roles, dict):
        raise DescriptionError(f"{where}: roles must be a mapping")
    rails: list[Rail] = []
    if dual:
        for key in ("output", "function", "liberty_function"):
            if key in d:
                raise DescriptionError(f"{where}: a dual-rail cell gives {key} per rail (rails)")
        if "dynamic" in nets or set(roles) != {"foot"}:
            raise DescriptionError(f"{where}: a dual-rail cell names its dynamic nodes and its "
                                   f"precharge, keeper and inverter devices per rail; roles "
                                   f"holds foot only")
        rl = _need(d, "rails", where)
        if not isinstance(rl, list) or len(rl) != 2:
            raise DescriptionError(f"{where}: a dual-rail cell has two rails, not {rl!r}")
        for i, r in enumerate(rl):
            w = f"{where} rails[{i}]"
            if not isinstance(r, dict):
                raise DescriptionError(f"{w}: not a mapping")
            rr = _need(r, "roles", w)
            devs = {k: _names(_need(rr, k, w + " roles"), f"{w} roles.{k}")
                    for k in ("precharge", "keeper", "inverter")}
            if set(rr) - set(devs):
                raise DescriptionError(f"{w}: roles {sorted(set(rr) - set(devs))} are not "
                                       f"roles of a rail")
            ch = r.get("char") or {}
            if not isinstance(ch, dict) or set(ch) - set(RAIL_CHAR_KEYS):
                raise DescriptionError(f"{w}: char may hold {RAIL_CHAR_KEYS} only")
            rails.append(Rail(output=_need(r, "output", w), dynamic=_need(r, "dynamic", w),
                              function=_need(r, "function", w),
                              liberty_function=_need(r, "liberty_function", w),
                              precharge=devs["precharge"], keeper=devs["keeper"],
                              inverter=devs["inverter"], char=dict(ch)))
        cell_char = _need(d, "char", where)
        bad = set(cell_char) & set(RAIL_CHAR_KEYS) if isinstance(cell_char, dict) else None
        if bad:
            raise DescriptionError(f"{where}: char.{sorted(bad)} are given per rail")
    else:
        if "rails" in d:
            raise DescriptionError(f"{where}: rails belong to a dual-rail cell")
        r_roles = {k: _names(_need(roles, k, where + " roles"), f"{where} roles.{k}")
                   for k in ("precharge", "keeper", "foot", "inverter")}
        rails.append(Rail(output=_need(d, "output", where), dynamic=_need(nets, "dynamic",
                                                                           where + " nets"),
                          function=_need(d, "function", where),
                          liberty_function=_need(d, "liberty_function", where),
                          precharge=r_roles["precharge"], keeper=r_roles["keeper"],
                          inverter=r_roles["inverter"]))
    outputs = [r.output for r in rails]
    dyns = [r.dynamic for r in rails]
    order = _names(_need(d, "port_order", where), where + " port_order")
    want = set(inputs) | {clock, power, ground} | set(outputs)
    if (set(order) != want or len(order) != len(want) or len(set(outputs)) != len(outputs)
            or len(want) != len(inputs) + 3 + len(outputs)):
        raise DescriptionError(f"{where}: port_order {order} is not the ports {sorted(want)}")
    rails.sort(key=lambda r: order.index(r.output))
    if len(set(dyns)) != len(dyns) or set(dyns) & (want | {foot}):
        raise DescriptionError(f"{where}: dynamic nodes {dyns} repeat or name a port or the "
                               f"foot node")
    net_list = _need(d, "network", where)
    if not isinstance(net_list, list) or not net_list:
        raise DescriptionError(f"{where}: network must be a non-empty list")
    stacks, devices, seen_in, seen_dev = [], [], [], []
    if dual:
        for i, e in enumerate(net_list):
            w = f"{where} network[{i}]"
            if (not isinstance(e, dict) or not {"device", "input", "top", "bottom"} <= set(e)
                    or set(e) - {"device", "input", "top", "bottom", "fingers"}):
                raise DescriptionError(f"{w}: a device of the tree is {{device, input, top, "
                                       f"bottom[, fingers]}}, not {e!r}")
            nf = e.get("fingers", 1)
            if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
                raise DescriptionError(f"{w}: fingers={nf!r} is not a count of one or more")
            dv = EvalDevice(*(str(e[k]) for k in ("device", "input", "top", "bottom")), nf)
            if dv.input not in inputs:
                raise DescriptionError(f"{w}: input {dv.input} is not a data input")
            for n in (dv.top, dv.bottom):
                if n in want:
                    raise DescriptionError(f"{w}: net {n} is a port")
            if dv.top == dv.bottom or dv.top == foot or dv.bottom in dyns:
                raise DescriptionError(f"{w}: top {dv.top} / bottom {dv.bottom}: the channel "
                                       f"runs from a dynamic or inner node down to an inner or "
                                       f"the foot node")
            devices.append(dv)
            seen_in.append(dv.input)
            seen_dev.append(dv.name)
        if sorted(set(seen_in)) != sorted(inputs):
            raise DescriptionError(f"{where}: every input must gate a device of the tree "
                                   f"(the tree's gates are {sorted(set(seen_in))})")
    else:
        seen_net = [dyns[0], foot]
        for i, s in enumerate(net_list):
            w = f"{where} network[{i}]"
            ins = _names(_need(s, "inputs", w), w + " inputs")
            devs = _names(_need(s, "devices", w), w + " devices")
            inner = _names(s.get("inner", []) or [], w + " inner")
            if len(devs) != len(ins) or len(inner) != len(ins) - 1:
                raise DescriptionError(f"{w}: {len(ins)} inputs need {len(ins)} devices and "
                                       f"{len(ins) - 1} inner nets")
            stacks.append(Stack(tuple(ins), tuple(devs), tuple(inner)))
            seen_in += ins
            seen_dev += devs
            seen_net += inner
        if sorted(seen_in) != sorted(inputs) or len(set(seen_in)) != len(seen_in):
            raise DescriptionError(f"{where}: every input must sit in exactly one stack "
                                   f"(stacks hold {seen_in}, inputs are {inputs})")
        if len(set(seen_net)) != len(seen_net) or set(seen_net) & want:
            raise DescriptionError(f"{where}: inner nets {seen_net} repeat or name a port")
    seen_dev += _names(_need(roles, "foot", where + " roles"), f"{where} roles.foot")
    for r in rails:
        seen_dev += list(r.precharge) + list(r.keeper) + list(r.inverter)
    if len(set(seen_dev)) != len(seen_dev):
        raise DescriptionError(f"{where}: a device has two roles: {seen_dev}")
    sizes = _need(d, "sizes", where)
    for k in ("L", "Wn", "Wp", "Wk", "Lk"):
        v = _need(sizes, k, where + " sizes")
        if not isinstance(v, (int, float)) or v <= 0:
            raise DescriptionError(f"{where}: size {k}={v!r} is not a positive number (um)")
    for k, v in sizes.items():
        if k not in ("L", "Wn", "Wp", "Wk", "Lk", "Wf", "Wno", "Wpo", "nfo", "nff"):
            raise DescriptionError(f"{where}: size {k} is not a size of a domino cell")
        if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
            raise DescriptionError(f"{where}: size {k}={v!r} is not a positive number")
        if k in ("nfo", "nff") and not isinstance(v, int):
            raise DescriptionError(f"{where}: size {k}={v!r} is not a finger count")
    rules = d.get("input_rules") or {}
    if not isinstance(rules, dict) or set(rules) - {"at_most_one_high", "dual_rail"}:
        raise DescriptionError(f"{where}: input_rules may hold at_most_one_high and dual_rail "
                               f"only, not {rules!r}")
    groups = rules.get("at_most_one_high") or []
    if groups and isinstance(groups[0], str):
        groups = [groups]
    for g in groups:
        g = _names(g, where + " input_rules.at_most_one_high")
        if len(g) < 2 or not set(g) <= set(inputs):
            raise DescriptionError(f"{where}: input_rules.at_most_one_high {g} must name two or "
                                   f"more data inputs")
    pairs = rules.get("dual_rail") or []
    if dual != bool(pairs):
        raise DescriptionError(f"{where}: input_rules.dual_rail (the input pairs) is given for "
                               f"a dual-rail cell and only for one")
    flat = []
    for g in pairs:
        g = _names(g, where + " input_rules.dual_rail")
        if len(g) != 2 or not set(g) <= set(inputs):
            raise DescriptionError(f"{where}: input_rules.dual_rail {g} must name a pair of "
                                   f"data inputs")
        flat += g
    if pairs and sorted(flat) != sorted(inputs):
        raise DescriptionError(f"{where}: input_rules.dual_rail must hold every data input "
                               f"once, not {pairs}")
    r0 = rails[0]
    c = Cell(name=name, kind=kind, folder=folder,
             function=None if dual else r0.function,
             liberty_function=None if dual else r0.liberty_function,
             footprint=_need(d, "footprint", where), drive=int(_need(d, "drive", where)),
             inputs=inputs, clock=clock, output=None if dual else r0.output, power=power,
             ground=ground, port_order=order, dynamic=None if dual else r0.dynamic,
             foot_net=foot, network=stacks,
             roles=({"foot": list(roles["foot"])} if dual else
                    {k: list(v) for k, v in roles.items()}),
             sizes=dict(sizes),
             char=dict(_need(d, "char", where)), counterpart=dict(d.get("counterpart") or {}),
             faults=dict(d.get("faults") or {}),
             at_most_one_high=[list(g) for g in groups], dual_rail=[list(g) for g in pairs],
             rails=rails, devices=devices, all_dynamic_nets=list(dyns))
    _check(c, where)
    return c


def _check(c: Cell, where: str) -> None:
    names = c.inputs + [c.clock]
    for r in c.rails:
        wr = where if len(c.rails) == 1 else f"{where} rail {r.output}"
        f = compile_function(r.function, names)
        g = compile_function(r.liberty_function, names)
        for k in range(c.n_patterns):
            b = c.pattern_bits(k)
            net = c.pulldown(b, r.dynamic)
            for clk in (0, 1):
                env = {**b, c.clock: clk}
                if int(f(env)) != net * clk:
                    raise DescriptionError(f"{wr}: function gives {int(f(env))} "
                                           f"for inputs {c.pattern_name(k)} {c.clock}={clk}; the "
                                           f"network gives {net * clk}")
                if int(g(env)) != int(f(env)):
                    raise DescriptionError(f"{wr}: liberty_function differs from "
                                           f"function at {c.pattern_name(k)} {c.clock}={clk}")
    if c.dual_rail:
        # dual-rail outputs: exactly one high on every complete pattern, none on the others
        # (a rail that evaluates before both pairs arrived would not be dual-rail)
        for k in c.legal_patterns():
            ys = c.evaluate_all(k)
            n_high = sum(ys.values())
            if n_high != (1 if c.complete(k) else 0):
                raise DescriptionError(f"{where}: outputs {ys} at {c.pattern_name(k)}: a dual-rail "
                                       f"cell raises exactly one output once every pair has "
                                       f"arrived, and none before")
        # every evaluation device lies on a simple path from a dynamic node to the foot node
        on_path: set = set()

        def walk(net, used_nets, path):
            for dv in c.devices:
                if dv.name in path:
                    continue
                nxt = dv.bottom if dv.top == net else dv.top if dv.bottom == net else None
                if nxt is None or nxt in used_nets or nxt in c.dynamic_nets:
                    continue
                if nxt == c.foot_net:
                    on_path.update(path + [dv.name])
                else:
                    walk(nxt, used_nets | {nxt}, path + [dv.name])
        for x in c.dynamic_nets:
            walk(x, {x}, [])
        for dv in c.devices:
            if dv.name not in on_path:
                raise DescriptionError(f"{where}: device {dv.name} lies on no pull-down path")
    for v in c.rail_cells():
        _check_rail(v, where if len(c.rails) == 1 else f"{where} rail {v.output}")
    cp = c.char
    for key in ("leakage_states", "function_patterns", "constraints"):
        if key not in cp:
            raise DescriptionError(f"{where}: char.{key} missing")
    st = c.clock_cap_state()
    if not c.legal(st):
        raise DescriptionError(f"{where}: clock_cap_state {st} breaks the input rules")
    if not any(c.evaluate_all(st).values()):
        raise DescriptionError(f"{where}: clock_cap_state does not make an output switch")
    if 0 not in c._patterns("leakage_states"):
        raise DescriptionError(f"{where}: char.leakage_states must hold the standby pattern "
                               f"{'0' * len(c.inputs)} (every input low)")
    fp = c._patterns("function_patterns")
    for o in c.outputs:
        vals = [c.evaluate_all(k)[o] for k in fp]
        if not any(vals) or all(vals):
            raise DescriptionError(f"{where}: char.function_patterns must make {o} both high "
                                   f"and low in evaluation")
    if c.dual_rail and sorted(fp) != c.complete_patterns():
        raise DescriptionError(f"{where}: char.function_patterns of a dual-rail cell must be "
                               f"every complete pattern ('complete')")
    _check_faults(c.faults, c.signals, c.inner_nets, c.all_devices, where)


def _check_faults(fl: dict, signals: list, inner_nets: list, devices: list, where: str) -> None:
    """A description's entries of the fixed fault list name what the cell has."""
    for key in ("label_swap", "port_swap"):
        if key in fl and (len(fl[key]) != 2 or not set(fl[key]) <= set(signals)):
            raise DescriptionError(f"{where}: faults.{key} must name two signal ports")
    if "inner_cut" in fl and fl["inner_cut"] not in inner_nets:
        raise DescriptionError(f"{where}: faults.inner_cut {fl['inner_cut']!r} is not an inner net")
    for key in ("contact_removed", "lef_pin"):
        if key in fl and fl[key] not in signals:
            raise DescriptionError(f"{where}: faults.{key} {fl[key]!r} is not a signal port")
    if "size_faults" in fl:
        devs = set(devices)
        sf = fl["size_faults"]
        if not isinstance(sf, list) or not all(
                isinstance(e, dict) and e.get("device") in devs and e.get("param") in ("w", "l")
                for e in sf):
            raise DescriptionError(f"{where}: faults.size_faults must be a list of "
                                   f"{{device: <a device of the description>, param: w|l}}")

def _check_rail(c: Cell, where: str) -> None:
    """The checks of one rail (a single-rail view, rail_cell)."""
    ch = c.char
    for key in ("clock_arc_states", "data_arcs", "keeper_state", "clock_cap_state",
                "leakage_states", "function_patterns", "charge_sharing_patterns"):
        if key not in ch:
            raise DescriptionError(f"{where}: char.{key} missing")
    states = [("clock-arc state", s) for s in c.clock_arc_states()]
    states += [(f"data-arc state of {p}", {**c.data_arc_state(p), p: 1})
               for p in ch["data_arcs"] if p in c.inputs]
    states += [("keeper_state", c.keeper_state())]
    for what, s in states:
        if not c.legal(s):
            raise DescriptionError(f"{where}: {what} {s} breaks the input rules (at most one "
                                   f"of {c.at_most_one_high + c.dual_rail} high)")
    for s in c.clock_arc_states():
        if not c.evaluate(s):
            raise DescriptionError(f"{where}: clock-arc state {s} does not make "
                                   f"{c.output} high in evaluation")
    for pin in ch["data_arcs"]:
        if pin not in c.inputs:
            raise DescriptionError(f"{where}: data arc of {pin}, not a data input")
        st = c.data_arc_state(pin)
        if c.evaluate({**st, pin: 0}) or not c.evaluate({**st, pin: 1}):
            raise DescriptionError(f"{where}: with state {st} the output does not follow {pin}")
    groups = c.constraint_groups
    flat = [p for g in groups for p in g]
    if c.constraint_kinds and sorted(flat) != sorted(ch["data_arcs"]):
        raise DescriptionError(f"{where}: constraint_groups {groups} must hold every data-arc "
                               f"pin once")
    for kind in c.constraint_kinds:
        if kind not in ("setup_falling", "hold_falling"):
            raise DescriptionError(f"{where}: constraint {kind!r} is not setup_falling or "
                                   f"hold_falling")
    # the least that a footed domino cell is characterised with: a rising arc from every
    # data input, setup and hold of every data input, the standby state (every input low)
    # in the leakage table, a function check that sees the output both high and low, and at
    # least one charge-sharing pattern
    if sorted(ch["data_arcs"]) != sorted(c.inputs):
        raise DescriptionError(f"{where}: char.data_arcs must hold every data input "
                               f"{c.inputs}, it holds {list(ch['data_arcs'])}")
    if sorted(c.constraint_kinds) != ["hold_falling", "setup_falling"]:
        raise DescriptionError(f"{where}: char.constraints must be setup_falling and "
                               f"hold_falling, not {c.constraint_kinds}")
    if not c._patterns("charge_sharing_patterns"):
        raise DescriptionError(f"{where}: char.charge_sharing_patterns is empty")
    if not c.evaluate(c.keeper_state()):
        raise DescriptionError(f"{where}: keeper_state does not discharge the dynamic node")
    for key in ("leakage_states", "function_patterns", "charge_sharing_patterns"):
        c._patterns(key)
    if any(c.evaluate(c.pattern_bits(k)) for k in c.charge_sharing_patterns()):
        raise DescriptionError(f"{where}: a charge-sharing pattern discharges the dynamic node")


def _read_yaml(name: str, folder: Path):
    y = folder / "cell.yaml"
    if not y.is_file():
        raise DescriptionError(f"no description {y}")
    try:
        return yaml.safe_load(y.read_text())
    except yaml.YAMLError as e:
        raise DescriptionError(f"{name}/cell.yaml does not parse: {e}") from None


def _kind_of(name: str, cells_dir: Path) -> str:
    d = _read_yaml(name, cells_dir / name)
    kind = d.get("kind") if isinstance(d, dict) else None
    if kind not in KINDS:
        raise DescriptionError(f"{name}/cell.yaml: kind {kind!r} is not one of {KINDS}")
    return kind


def all_cell_names(list_file: Path | None = None) -> list[str]:
    """Every cell of cells/list.txt, in its order, whatever its kind."""
    p = Path(list_file) if list_file else LIST_FILE
    if not p.is_file():
        raise DescriptionError(f"cell list missing: {p}")
    out = []
    for ln in p.read_text().splitlines():
        s = ln.split("#", 1)[0].strip()
        if s:
            if s in out:
                raise DescriptionError(f"{p.name}: {s} listed twice")
            out.append(s)
    if not out:
        raise DescriptionError(f"{p.name} lists no cell")
    return out


def cell_names(list_file: Path | None = None, kinds: tuple = ROW_KINDS) -> list[str]:
    """The library's cells of the given kinds (default: the row cells), in the order of
    cells/list.txt. The kind is read from each cell's description; a listed cell without one
    fails."""
    p = Path(list_file) if list_file else LIST_FILE
    names = all_cell_names(p)
    bad = [k for k in kinds if k not in KINDS]
    if bad:
        raise DescriptionError(f"kinds {bad} are not among {KINDS}")
    out = [n for n in names if _kind_of(n, p.parent) in kinds]
    if not out and kinds == ROW_KINDS:
        raise DescriptionError(f"{p.name} lists no row cell")
    return out


def load(name: str, cells_dir: Path | None = None) -> Cell:
    folder = (Path(cells_dir) if cells_dir else CELLS_DIR) / name
    return from_dict(_read_yaml(name, folder), folder)


def load_all(cells_dir: Path | None = None) -> list[Cell]:
    """The row cells, loaded (end-caps: ``load`` each of ``cell_names(kinds=("endcap",))``)."""
    base = Path(cells_dir) if cells_dir else CELLS_DIR
    return [load(n, base) for n in cell_names(base / "list.txt")]


def main(argv=None) -> int:
    """``python -m cells.describe``: print the row cells (for the Makefile); with --kinds, the
    cells of those kinds (comma list); with --check, load and check every description."""
    import argparse
    import sys
    ap = argparse.ArgumentParser(description=main.__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true")
    ap.add_argument("--kinds", help=f"comma list of kinds among {', '.join(KINDS)}")
    a = ap.parse_args(argv)
    try:
        kinds = tuple(a.kinds.split(",")) if a.kinds else ROW_KINDS
        names = cell_names(kinds=kinds)
        if a.check:
            for n in all_cell_names():
                load(n)
    except DescriptionError as e:
        print(f"cell description error: {e}", file=sys.stderr)
        return 1
    print(" ".join(names))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

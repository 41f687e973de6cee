import ast
import math
import operator
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lna import measure, post
from lna.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"
BENCHES = ROOT / "benches"
DECKS = BENCHES / "blocks"
CENTRE = {"low": 125e9, "high": 140e9}
SWEEP = (105e9, 175e9, 71)
SOURCE_IMPEDANCES = [50, 20, 20 + 30j, 20 - 30j, 10 + 15j, 35 + 40j, 100 - 50j]
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
CORE = "lna_core"
CORE_PORTS = ("in1", "a", "in2", "b", "w", "cb1", "cb2", "vcc", "vddl", "gnd", "en", "band")
NETWORKS = ("lna_imn", "lna_ismn", "lna_omn")


class NetlistError(ValueError):
    pass


# spice netlists

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?$", re.I)
NUMBER_IN_TEXT = re.compile(
    r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])(?![\w])", re.I)


def parse_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"unparsable value {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow}


def evaluate(text, names):
    """Value of a number or a {braced} arithmetic expression over names."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return parse_number(text)
    body = NUMBER_IN_TEXT.sub(lambda m: repr(parse_number(m.group(0))), text[1:-1])
    try:
        tree = ast.parse(body, mode="eval")
    except SyntaxError:
        raise NetlistError(f"unparsable expression {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise NetlistError(f"{text}: unknown parameter {node.id!r}")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        raise NetlistError(f"unsupported expression {text!r}")

    return walk(tree)


@dataclass
class Element:
    name: str
    nodes: tuple
    model: str = ""
    value: str = ""
    params: dict = field(default_factory=dict)
    line: str = ""


@dataclass
class Subckt:
    name: str
    ports: tuple
    params: dict
    elements: dict


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    return lines


def split_params(tokens, where):
    params = {}
    for token in tokens:
        if token.count("=") != 1:
            raise NetlistError(f"{where}: expected name=value, got {token!r}")
        name, value = token.split("=")
        if not name or not value:
            raise NetlistError(f"{where}: expected name=value, got {token!r}")
        params[name.lower()] = value
    return params


TOKEN = re.compile(r"(?:[^\s{]|\{[^}]*\})+")


def tokens_of(line):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", line))


def parse_element(line, where):
    tokens = tokens_of(line)
    name = tokens[0].lower()
    kind = name[0]
    if kind == "x":
        positional = [t for t in tokens[1:] if "=" not in t]
        named = [t for t in tokens[1:] if "=" in t]
        if tokens[1:len(positional) + 1] != positional or len(positional) < 2:
            raise NetlistError(f"{where}: unparsable instance {line!r}")
        return Element(name, tuple(n.lower() for n in positional[:-1]), positional[-1].lower(),
                       params=split_params(named, where), line=line)
    if kind in "rlc":
        if len(tokens) < 4:
            raise NetlistError(f"{where}: unparsable element {line!r}")
        params = split_params(tokens[4:], where)
        return Element(name, (tokens[1].lower(), tokens[2].lower()), value=tokens[3],
                       params=params, line=line)
    raise NetlistError(f"{where}: element {name!r} is not supported here")


def read_netlist(path, subckts=None):
    """Subcircuits of a netlist and of the files that it includes."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    subckts = {} if subckts is None else subckts
    current = None
    for number, line in enumerate(logical_lines(path), start=1):
        where = f"{path.name}:{number}"
        word = line.split()[0].lower()
        if word == ".include":
            target = line.split(None, 1)[1].strip().strip("'\"")
            read_netlist(path.parent / target, subckts)
        elif word == ".subckt":
            tokens = tokens_of(line)
            ports = [t.lower() for t in tokens[2:] if "=" not in t]
            params = split_params([t for t in tokens[2:] if "=" in t], where)
            current = Subckt(tokens[1].lower(), tuple(ports), params, {})
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            subckts[current.name] = current
            current = None
        elif word.startswith("."):
            raise NetlistError(f"{where}: unexpected control line {line!r}")
        else:
            if current is None:
                raise NetlistError(f"{where}: element outside a subcircuit")
            element = parse_element(line, where)
            if element.name in current.elements:
                raise NetlistError(f"{where}: {element.name} appears twice")
            current.elements[element.name] = element
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return subckts


def element_values(subckt, instance_params):
    """Each element's value (or parameters) inside one instance of subckt."""
    names = {key: parse_number(value) for key, value in subckt.params.items()}
    for key, value in instance_params.items():
        if key not in names:
            raise NetlistError(f"{subckt.name} has no parameter {key!r}")
        names[key] = evaluate(value, names)
    values = {}
    for element in subckt.elements.values():
        if element.model:
            values[element.name] = {k: evaluate(v, names) for k, v in element.params.items()}
        else:
            values[element.name] = evaluate(element.value, names)
    return values


# the ip as the model sees it

@dataclass
class Design:
    top: Subckt
    subckts: dict

    @classmethod
    def read(cls, path=NETLIST / "lna.spice"):
        subckts = read_netlist(path)
        if "lna" not in subckts:
            raise NetlistError(f"{path} holds no subcircuit lna")
        return cls(subckts["lna"], subckts)

    def instance_of(self, cell):
        found = [e for e in self.top.elements.values() if e.model == cell]
        if len(found) != 1:
            raise NetlistError(f"lna holds {len(found)} instances of {cell}, not one")
        return found[0]

    def core_node(self, port):
        """The net of lna that a port of the core is wired to."""
        nodes = self.instance_of(CORE).nodes
        if len(nodes) != len(CORE_PORTS):
            raise NetlistError(f"{CORE} has {len(nodes)} nodes, its ports are {CORE_PORTS}")
        return nodes[CORE_PORTS.index(port)]

    def wire_loads(self):
        loads = {}
        for element in self.top.elements.values():
            if element.name.startswith("c"):
                if element.nodes[1] != "gnd":
                    raise NetlistError(f"{element.name} does not load a node to gnd")
                loads[element.nodes[0]] = parse_number(element.value)
        return loads

    def rf_nodes(self):
        nodes = set()
        for cell in NETWORKS:
            nodes.update(n for n in self.instance_of(cell).nodes
                         if n not in ("gnd", "vcc", "rfin", "rfout"))
        return nodes


def local_name(node):
    return "0" if node == "gnd" else node


def feed_lines(design, network, cell_node, tag):
    """The dc path from a network node to vcc or gnd, behind an ideal choke, as spice lines.

    The network's inductors, lines and resistors on that path are copied, so
    the block sees the same collector and return drop as inside lna.
    """
    instance = design.instance_of(network)
    subckt = design.subckts[network]
    outer = dict(zip(subckt.ports, instance.nodes))
    inner = [p for p, n in outer.items() if n == cell_node]
    if len(inner) != 1:
        raise NetlistError(f"{network} does not reach {cell_node}")
    start = inner[0]
    rails = {p for p, n in outer.items() if n in ("vcc", "gnd")}

    conductive = {e.name: e.nodes[:2] for e in subckt.elements.values()
                  if e.model in ("ind_q", "line", "rppd")}
    while True:
        degree = {}
        for a, b in conductive.values():
            degree[a] = degree.get(a, 0) + 1
            degree[b] = degree.get(b, 0) + 1
        dead = [name for name, nodes in conductive.items()
                if any(degree[n] == 1 and n != start and n not in rails for n in nodes)]
        if not dead:
            break
        for name in dead:
            del conductive[name]

    reached, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for a, b in conductive.values():
            if node in (a, b):
                other = b if node == a else a
                if other not in reached and other not in rails:
                    reached.add(other)
                    frontier.append(other)
    path = [subckt.elements[name] for name, nodes in conductive.items()
            if set(nodes) & reached]
    if not any(set(e.nodes[:2]) & rails for e in path):
        raise NetlistError(f"{network}: no dc path from {cell_node} to vcc or gnd")

    def rename(node):
        if node in outer and outer[node] in ("vcc", "gnd"):
            return local_name(outer[node])
        return f"{tag}_{node}"

    lines = [f"lchoke_{tag} {cell_node} {tag}_{start} 1u"]
    for element in path:
        nodes = " ".join(rename(n) for n in element.nodes)
        params = " ".join(f"{k}={v}" for k, v in element.params.items())
        lines.append(f"{element.name}_{tag} {nodes} {element.model} {params}")
    return lines


def fixture(design):
    """The core as lna wires it, with its supply, bypasses and dc feeds but no network."""
    lines = []
    rf = design.rf_nodes()
    for element in design.top.elements.values():
        if element.model in NETWORKS:
            continue
        if element.name.startswith("c") and element.nodes[0] in rf:
            continue
        kind = [element.model] if element.model else [element.value]
        params = [f"{key}={text}" for key, text in element.params.items()]
        lines.append(" ".join([element.name, *map(local_name, element.nodes), *kind, *params]))

    lines += feed_lines(design, "lna_ismn", design.core_node("a"), "feed1")
    lines += feed_lines(design, "lna_omn", design.core_node("b"), "feed2")
    lines += feed_lines(design, "lna_ismn", design.core_node("w"), "return")
    return "\n".join(lines)


def rf_ports(design):
    """Stage inputs and outputs, then the switch node, in port order."""
    return [design.core_node(port) for port in ("in1", "a", "in2", "b", "w")]


def sp_ports(design):
    lines = []
    for number, node in enumerate(rf_ports(design), start=1):
        lines.append(f"cblock{number} {node} port{number} 1n")
        lines.append(f"vport{number} port{number} 0 dc 0 ac {int(number == 1)} "
                     f"portnum {number} z0 50")
    return "\n".join(lines)


def quiet_ports(nodes):
    """50 ohm ports with no drive, so an s-parameter run can go before a noise run."""
    lines = []
    for number, node in enumerate(nodes, start=1):
        lines.append(f"cblock{number} {node} port{number} 1n")
        lines.append(f"vport{number} port{number} 0 dc 0 ac 0 portnum {number} z0 50")
    return "\n".join(lines)


def terminations(nodes):
    lines = []
    for node in nodes:
        lines.append(f"cblock_{node} {node} end_{node} 1n")
        lines.append(f"rend_{node} end_{node} 0 50 noisy=0")
    return "\n".join(lines)


def noise_sources(design):
    in1, out1, in2, out2, switch = rf_ports(design)
    lines = []
    for stage, (node, load) in enumerate([(in1, out1), (in2, out2)], start=1):
        lines += [f"vsource{stage} source{stage} 0 dc 0 ac 1",
                  f"rsource{stage} source{stage} series{stage} 50 noisy=0",
                  f"lsource{stage} series{stage} tune{stage} 1p",
                  f"csource{stage} tune{stage} {node} 1n",
                  f"cblock_{load} {load} load{stage} 1n",
                  f"rload{stage} load{stage} 0 50 noisy=0"]
    return "\n".join(lines) + "\n" + terminations([switch])


# decks

def fill(template, **fields):
    text = (DECKS / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise NetlistError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def spiceinit(header):
    """osdi lines for the kit whose models the header loads."""
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib":
            folder = Path(words[1]).parent.parent / "osdi"
            files = [folder / name for name in OSDI]
            missing = [str(f) for f in files if not f.is_file()]
            if missing:
                raise MeasureError(f"no kit model {', '.join(missing)}")
            return "set num_threads=1\n" + "".join(f"osdi {f}\n" for f in files)
    raise MeasureError(f"{header}: loads no model library")


@dataclass
class Job:
    folder: Path
    name: str
    outputs: list
    process: subprocess.Popen
    log: object


def start(folder, name, text, outputs):
    """An ngspice run in the background, for finish to check."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, text=True)
    return Job(folder, name, outputs, process, log)


def finish(job):
    returncode = job.process.wait()
    job.log.close()
    log = (job.folder / f"{job.name}.log").read_text(errors="replace")
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {returncode}"
        raise MeasureError(f"{job.name}.sp failed: {detail}")
    for output in job.outputs:
        if not (job.folder / output).is_file():
            raise MeasureError(f"{job.name}.sp wrote no {output}")


def stop(job):
    if job.process.poll() is None:
        job.process.kill()
        job.process.wait()
    job.log.close()


def run(folder, name, text, outputs):
    finish(start(folder, name, text, outputs))


@dataclass
class Corner:
    folder: Path
    header: Path
    netlist: Path
    design: Design

    def common(self):
        return dict(HEADER=self.header, NETLIST=self.netlist, NETWORKS=NETLIST / "networks.spice")


def sweep_card():
    start, stop, points = SWEEP
    return f"lin {points} {start:.6g} {stop:.6g}"


def simulate_passives(corner):
    """Impedance of each kit device that the networks hold, as a one-port to gnd."""
    devices = {}
    for network in ("lna_imn", "lna_ismn", "lna_omn", "lna_supply"):
        subckt = corner.design.subckts[network]
        for element in subckt.elements.values():
            if element.model == "mim_q":
                values = element_values(corner.design.subckts["mim_q"], element.params)
                inner = [v for v in values.values() if isinstance(v, dict)]
                for params in inner:
                    devices[("cap_cmim", params["w"], params["l"])] = params
            elif element.model == "rppd":
                params = {k: parse_number(v) for k, v in element.params.items()}
                devices[("rppd", params["w"], params["l"])] = params

    lines, names = [], {}
    for index, (key, params) in enumerate(sorted(devices.items())):
        model = key[0]
        text = " ".join(f"{k}={v:.6g}" for k, v in params.items())
        bulk = " 0" if model == "rppd" else ""
        lines.append(f"vdevice{index} p{index} 0 dc 0 ac 1")
        lines.append(f"xdevice{index} p{index} 0{bulk} {model} {text}")
        names[key] = f"i(vdevice{index})"
    run(corner.folder, "passives",
        fill("passives.sp", **corner.common(), DEVICES="\n".join(lines), SWEEP=sweep_card(),
             PROBES=" ".join(names.values())), ["passives.txt"])
    freq, vectors = measure.read_wrdata(corner.folder / "passives.txt", "frequency")
    measure.require(vectors, list(names.values()), "passives.txt")

    # a source's current flows out of its positive node, into the device
    return freq, {key: -1 / vectors[name] for key, name in names.items()}


# the fixture feeds each stage's collector through its own choke
COLLECTOR_FEEDS = {"stage1": "lchoke_feed1", "stage2": "lchoke_feed2"}


def simulate_stages(corner):
    """Stage two-ports and switch impedance for each band state."""
    text = fill("blocks.sp", **corner.common(), FIXTURE=fixture(corner.design),
                PORTS=sp_ports(corner.design), SWEEP=sweep_card(),
                FEEDS=" ".join(f"i({choke})" for choke in COLLECTOR_FEEDS.values()))
    outputs = [f"blocks_{state}.txt" for state in CENTRE] + ["blocks_op.txt"]
    run(corner.folder, "blocks", text, outputs)
    result = {}
    for state in CENTRE:
        freq, vectors = measure.read_wrdata(corner.folder / f"blocks_{state}.txt", "frequency")
        names = ["s_1_1", "s_2_1", "s_1_2", "s_2_2", "s_3_3", "s_4_3", "s_3_4", "s_4_4", "s_5_5"]
        measure.require(vectors, names, f"blocks_{state}.txt")
        stage1 = np.stack([np.stack([vectors["s_1_1"], vectors["s_1_2"]], -1),
                           np.stack([vectors["s_2_1"], vectors["s_2_2"]], -1)], -2)
        stage2 = np.stack([np.stack([vectors["s_3_3"], vectors["s_3_4"]], -1),
                           np.stack([vectors["s_4_3"], vectors["s_4_4"]], -1)], -2)
        switch = 50 * (1 + vectors["s_5_5"]) / (1 - vectors["s_5_5"])
        result[state] = dict(freq=freq, stage1=stage1, stage2=stage2, switch=switch)
    return result


def stage_currents(folder):
    """Each stage's collector current at the operating point of the stage bench (low state)."""
    _, vectors = measure.read_wrdata(folder / "blocks_op.txt", "point")
    names = {stage: f"i({choke})" for stage, choke in COLLECTOR_FEEDS.items()}
    measure.require(vectors, list(names.values()), "blocks_op.txt")
    currents = {}
    for stage, name in names.items():
        if len(vectors[name]) != 1:
            raise MeasureError(f"blocks_op.txt holds {len(vectors[name])} points, not one")

        # a choke's current runs from the collector towards the supply
        currents[stage] = -float(vectors[name][0])
        if not currents[stage] > 0:
            raise MeasureError(f"{stage} collector current is {currents[stage]:g} A")
    return currents


def source_elements(impedance, frequency):
    """Series R, L and C of an ideal source network that shows impedance at frequency.

    The unused reactive element is kept as a near short, so one set of
    alter commands serves every point.
    """
    omega = 2 * math.pi * frequency
    if impedance.imag >= 0:
        capacitance = 1e-9
        inductance = (impedance.imag + 1 / (omega * capacitance)) / omega
    else:
        inductance = 1e-15
        capacitance = 1 / (omega * (omega * inductance - impedance.imag))
    return impedance.real, inductance, capacitance


def source_impedance(resistance, inductance, capacitance, freq):
    omega = 2 * np.pi * np.asarray(freq)
    return resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)


def simulate_stage_noise(corner):
    """Input-referred noise of each stage for a set of source impedances."""
    middle = sum(CENTRE.values()) / len(CENTRE)
    points = [source_elements(complex(z), middle) for z in SOURCE_IMPEDANCES]
    steps, outputs = [], []
    for stage in (1, 2):
        for index, (resistance, inductance, capacitance) in enumerate(points):
            name = f"noise_stage{stage}_{index}.txt"
            outputs.append(name)
            steps += [f"alter rsource{stage} = {resistance:.9g}",
                      f"alter lsource{stage} = {inductance:.9g}",
                      f"alter csource{stage} = {capacitance:.9g}",
                      f"noise v(load{stage}) vsource{stage} lin 2 {CENTRE['low']:.6g} "
                      f"{CENTRE['high']:.6g}",
                      "setplot noise1", f"wrdata {name} inoise_spectrum", "destroy all"]
    text = fill("stage_noise.sp", **corner.common(), FIXTURE=fixture(corner.design),
                PORTS=noise_sources(corner.design), STEPS="\n".join(steps))
    run(corner.folder, "stage_noise", text, outputs)

    result = {}
    for stage in (1, 2):
        impedances, factors = [], []
        for index, point in enumerate(points):
            freq, vectors = measure.read_wrdata(
                corner.folder / f"noise_stage{stage}_{index}.txt", "frequency")
            measure.require(vectors, ["inoise_spectrum"], f"noise_stage{stage}_{index}.txt")
            impedances.append(source_impedance(*point, freq))
            factors.append(measure.noise_factor(vectors["inoise_spectrum"], resistance=point[0]))
        result[f"stage{stage}"] = dict(freq=freq, impedance=np.array(impedances).T,
                                       factor=np.array(factors).T)
    return result


def simulate_switch_noise(corner):
    """Open-circuit noise voltage of the switch at its rf node, each band state."""
    text = fill("switch_noise.sp", **corner.common(), FIXTURE=fixture(corner.design),
                PORTS=quiet_ports(rf_ports(corner.design)[:4]),
                NODE=corner.design.core_node("w"),
                LOW=CENTRE["low"], HIGH=CENTRE["high"])
    outputs = [f"switch_noise_{state}.txt" for state in CENTRE]
    run(corner.folder, "switch_noise", text, outputs)
    result = {}
    for state in CENTRE:
        freq, vectors = measure.read_wrdata(corner.folder / f"switch_noise_{state}.txt",
                                            "frequency")
        measure.require(vectors, ["onoise_spectrum"], f"switch_noise_{state}.txt")
        result[state] = dict(freq=freq, voltage2=vectors["onoise_spectrum"] ** 2)
    return result


def testbench(name, corner):
    """A testbench deck of the whole amplifier, with the corner's header and the core's netlist.

    The corner's supplies must follow the deck's nominal .param line to take its place.
    """
    path = BENCHES / f"{name}.sp"
    text = path.read_text()
    include = ".include ../netlist/lna.spice\n"
    params = re.search(r"^\.param .*\n", text, re.M)
    if text.count(include) != 1 or params is None:
        raise NetlistError(f"{path}: no single include of the amplifier and .param line")
    text = (text[:params.end()] + f".include {corner.header}\n" + text[params.end():])
    return text.replace(include, f".include {corner.netlist}\n.include {NETLIST / 'lna.spice'}\n")


def simulate_lna(corner):
    """S-parameters of the whole amplifier on transistors, and its noise figure from the deck
    of the noise testbench, measured as that testbench's post measures it."""
    run(corner.folder, "lna_sp",
        fill("lna_sp.sp", **corner.common(), LNA=NETLIST / "lna.spice", SWEEP=sweep_card()),
        [f"lna_sp_{s}.txt" for s in CENTRE])
    run(corner.folder, "lna_noise",
        testbench("noise", corner),
        [f"noise_{s}.txt" for s in CENTRE])
    noise = post.noise(corner.folder)
    result = {}
    for state in CENTRE:
        freq, s = measure.read_wrdata(corner.folder / f"lna_sp_{state}.txt", "frequency")
        measure.require(s, ["s_1_1", "s_2_1"], f"lna_sp_{state}.txt")
        result[state] = dict(freq=freq, s11=s["s_1_1"], s21=s["s_2_1"],
                             nf_db=noise[f"nf_{state}_db"])
    return result


def start_lna_wakeup(corner):
    """The deck of the wake-up testbench on the whole amplifier, started in the background."""
    return start(corner.folder, "lna_wakeup",
                 testbench("wakeup", corner),
                 [f"wake_{s}.txt" for s in CENTRE])


def finish_lna_wakeup(job):
    """Wake-up of each band state, measured as the wake-up testbench's post measures it."""
    finish(job)
    figures = post.wakeup(job.folder)
    return {state: figures[f"settle_{state}_ns"] * 1e-9 for state in CENTRE}


def bias_nodes(design):
    """The enable level shift output, then the base and cascode bias of each stage."""
    core = design.instance_of(CORE).name
    return f"{core}.enh", [f"{core}.{net}" for net in ("vb1", "vcas1", "vb2", "vcas2")]


def simulate_wakeup(corner, ramp=2e-9, edge=40e-9, stop=190e-9):
    """Step response of the bias nodes to the enable edge, from the edge on."""
    enable, bias = bias_nodes(corner.design)
    probes = " ".join(f"v({node})" for node in [enable] + bias)
    text = fill("wakeup.sp", **corner.common(), FIXTURE=fixture(corner.design),
                PORTS=terminations(rf_ports(corner.design)), PROBES=probes,
                RAMP=f"{ramp:.6g}", EDGE=f"{edge:.6g}", RISEN=f"{edge + 100e-12:.6g}",
                STOP=f"{stop:.6g}")
    run(corner.folder, "wakeup", text, ["wakeup.txt"])
    time, vectors = measure.read_wrdata(corner.folder / "wakeup.txt", "time")
    measure.require(vectors, probes.split(), "wakeup.txt")
    after = time >= edge
    return dict(time=time[after], edge=edge + 50e-12, enable=vectors[f"v({enable})"][after],
                bias={node: vectors[f"v({node})"][after] for node in bias})


# self-heating

STAGE_INPUTS = {"stage1": "in1", "stage2": "in2"}
HBT = "npn13g2"


def devices_on_base(subckts, cell, port):
    """Nx of every HBT whose base is port of cell, through the cells below it."""
    sizes = []
    for element in subckts[cell].elements.values():
        if port not in element.nodes:
            continue
        if element.model == HBT:
            if element.nodes[1] == port:
                sizes.append(parse_number(element.params.get("nx", "1")))
        elif element.model in subckts:
            inner = subckts[element.model]
            if len(inner.ports) != len(element.nodes):
                raise NetlistError(f"{element.name} has {len(element.nodes)} nodes, "
                                   f"{inner.name} has {len(inner.ports)} ports")
            for node, inner_port in zip(element.nodes, inner.ports):
                if node == port:
                    sizes += devices_on_base(subckts, element.model, inner_port)
    return sizes


def stage_sizes(netlist):
    """Nx of each stage's common-emitter device, the HBT on the core's stage input."""
    subckts = read_netlist(netlist)
    if CORE not in subckts:
        raise NetlistError(f"{netlist} holds no subcircuit {CORE}")
    sizes = {}
    for stage, port in STAGE_INPUTS.items():
        found = devices_on_base(subckts, CORE, port)
        if len(found) != 1:
            raise NetlistError(f"{CORE}: {len(found)} HBTs with their base on {port}, not one")
        sizes[stage] = found[0]
    return sizes


def read_thermal(folder, edge):
    time, vectors = measure.read_wrdata(folder / "thermal.txt", "time")
    names = {stage: f"v(b{number})" for number, stage in enumerate(STAGE_INPUTS, start=1)}
    measure.require(vectors, list(names.values()), "thermal.txt")
    return dict(time=time, edge=edge, vbe={stage: vectors[name] for stage, name in names.items()})


def simulate_thermal(corner, currents, sizes, edge=1e-9, stop=80e-9):
    """Base-emitter voltage of an HBT of each stage's size after a step to its stage current."""
    fields = {}
    for number, stage in enumerate(STAGE_INPUTS, start=1):
        if not currents[stage] > 0:
            raise MeasureError(f"{stage} current {currents[stage]:g} A is not positive")
        fields[f"CURRENT{number}"] = f"{currents[stage]:.6g}"
        fields[f"SIZE{number}"] = f"{sizes[stage]:g}"
    run(corner.folder, "thermal",
        fill("thermal.sp", **corner.common(), **fields, EDGE=f"{edge:.6g}",
             RISEN=f"{edge + 10e-12:.6g}", STOP=f"{stop:.6g}"),
        ["thermal.txt"])
    return read_thermal(corner.folder, edge)

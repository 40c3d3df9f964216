"""ngspice runs of the command benches (stab, op).

signoff gives a command bench the kit header ($SIGNOFF_HEADER) and the cells netlist
($SIGNOFF_NETLIST) of its corner. These helpers read that netlist, move chosen pins of one
instance onto new nodes (a loop break), write a bench deck behind the header and the netlist,
run it in $SIGNOFF_DIR and read the figures it echoes. A run that ngspice reports an error in,
or whose operating point came only from ngspice's transient fallback, is refused.
"""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice's own words for a failed run, and for an operating point it found only by its
# transient fallback (which can leave a latch or a start-up loop in any state)
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)
FALLBACK = re.compile(r"transient op started", re.I)
# benches/int_phase.inc: the phase repeats, and the operating point holds its output CM, to this
OCM_TOLERANCE = 2e-3


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError("the netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def subcircuits(lines):
    """{name: [(ports, first body line, line after the last)]}, names in lower case; a name
    may be defined more than once (signoff writes each listed cell with its children)."""
    found, current = {}, None
    for number, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            if current is not None:
                raise ValueError(f"line {number + 1}: .subckt inside {current[0]}")
            if len(tokens) < 2:
                raise ValueError(f"line {number + 1}: .subckt without a name")
            ports = [t for t in tokens[2:] if "=" not in t and t.lower() != "params:"]
            current = (tokens[1].lower(), ports, number + 1)
        elif word == ".ends":
            if current is None:
                raise ValueError(f"line {number + 1}: .ends outside a subcircuit")
            name, ports, start = current
            found.setdefault(name, []).append((ports, start, number))
            current = None
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return found


def definition(subs, name):
    if name.lower() not in subs:
        raise ValueError(f"the netlist defines no subcircuit {name}")
    return subs[name.lower()][0]


def instances(lines, subs, cell):
    """(name, nodes, model, parameters) of each X instance in the first definition of cell."""
    ports, start, stop = definition(subs, cell)
    found = []
    for line in lines[start:stop]:
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        plain = [t for t in tokens[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
        if not plain:
            raise ValueError(f"{cell}: instance {tokens[0]} names no subcircuit")
        found.append((tokens[0], plain[:-1], plain[-1], params))
    return found


def break_pins(lines, cell, child, pins, suffix="_BRK"):
    """Lines with the nodes on `pins` of the one `child` instance in each definition of `cell`
    moved to NODE + suffix, and {pin: (node, new node)}. Everything else stays as it was."""
    subs = subcircuits(lines)
    child_ports = [p.upper() for p in definition(subs, child)[0]]
    index = {}
    for pin in pins:
        if pin.upper() not in child_ports:
            raise ValueError(f"{child} has no pin {pin}")
        index[pin] = child_ports.index(pin.upper())
    if cell.lower() not in subs:
        raise ValueError(f"the netlist defines no subcircuit {cell}")
    out = list(lines)
    moved = {}
    for _, start, stop in subs[cell.lower()]:
        hits = []
        for number in range(start, stop):
            tokens = out[number].split()
            if (tokens and tokens[0].lower().startswith("x")
                    and len(tokens) > len(child_ports)
                    and tokens[len(child_ports) + 1].lower() == child.lower()):
                hits.append(number)
        if len(hits) != 1:
            raise ValueError(f"{cell} holds {len(hits)} instances of {child}, not one")
        tokens = out[hits[0]].split()
        for pin, i in index.items():
            node = tokens[1 + i]
            if node.upper().endswith(suffix.upper()):
                raise ValueError(f"{cell}: pin {pin} of {child} is already broken")
            tokens[1 + i] = node + suffix
            moved[pin] = (node, node + suffix)
        out[hits[0]] = " ".join(tokens)
    return out, moved


def mos_devices(lines, cell):
    """(instance, model, W in um, L in um, fingers) of each kit MOS in cell, in netlist order."""
    subs = subcircuits(lines)
    found = []
    for name, nodes, model, params in instances(lines, subs, cell):
        if model.lower() not in MOS_MODELS:
            continue
        try:
            w = si_value(params["w"]) * 1e6
            length = si_value(params["l"]) * 1e6
        except KeyError:
            raise ValueError(f"{cell}: {name} has no w or l") from None
        found.append((name, model.lower(), w, length, int(si_value(params.get("ng", "1")))))
    if not found:
        raise ValueError(f"{cell} holds no MOS")
    return found


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def si_value(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def compose(deck, header, netlist):
    """The bench deck behind the kit header and an .include of the netlist; the deck's own
    .include of a benches/ file is made absolute, so the run folder can be anywhere."""
    text = pathlib.Path(deck).read_text().splitlines()
    if not text:
        raise ValueError(f"{deck} is empty")
    body = []
    for line in text[1:]:
        match = re.match(r"\s*\.include\s+(benches/\S+)\s*$", line, re.I)
        body.append(f".include {ROOT / match.group(1)}" if match else line)
    return "\n".join([text[0], pathlib.Path(header).read_text().rstrip(), f".include {netlist}",
                      *body, ""])


def run(text, workdir, name):
    """Run the deck in workdir as NAME.sp; return ngspice's output, kept in NAME.log."""
    workdir = pathlib.Path(workdir)
    (workdir / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    check_log(log, result.returncode, workdir / f"{name}.log")
    return log


def check_log(log, returncode, where):
    if returncode != 0:
        raise RuntimeError(f"ngspice exited with {returncode}; see {where}")
    bad = FAILED.search(log)
    if bad:
        raise RuntimeError(f"ngspice reports '{bad.group(0).strip()}'; see {where}")
    if FALLBACK.search(log):
        raise RuntimeError(f"an operating point came only from ngspice's transient fallback; see {where}")


def echoed(log):
    """{name: value} of every 'name = number' line of a run's output; a name echoed twice
    with different values is refused."""
    found = {}
    for match in re.finditer(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", log, re.M):
        name, value = match.group(1).lower(), float(match.group(2))
        if name in found and found[name] != value:
            raise ValueError(f"{name} is printed twice with different values")
        found[name] = value
    return found


def need(values, names):
    missing = [n for n in names if n not in values]
    if missing:
        raise ValueError(f"the run printed no {', '.join(missing)}")
    return [values[n] for n in names]


def environment():
    """The run folder, header and netlist that signoff gives a command bench."""
    try:
        return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise ValueError(f"{missing.args[0]} is not set: run the bench through signoff") from None


def phase_operating_point(values):
    """The operating-point figures that benches/int_phase.inc echoes, refused where the phase
    does not yet repeat (third and fourth cycle) or the operating point's output CM is not
    where the transient put it."""
    out = {}
    for k in ("1", "2"):
        tr_ocm, op_ocm, tr_cmc, op_cmc, tr_vg, outp = need(
            values, [f"tr_ocm{k}_v", f"op_ocm{k}_v", f"tr_cmc{k}_v", f"op_cmc{k}_v",
                     f"tr_vg{k}_v", f"op_outp{k}_v"])
        prev = need(values, [f"pr_ocm{k}_v"])[0]
        if abs(tr_ocm - prev) > OCM_TOLERANCE:
            raise ValueError(f"OTA{k}'s output CM at the phase end moves {(tr_ocm - prev) * 1e3:.1f} mV "
                             "from the third cycle to the fourth: the phase does not yet repeat")
        if abs(op_ocm - tr_ocm) > OCM_TOLERANCE:
            raise ValueError(f"OTA{k}'s output CM at the operating point is {op_ocm:.4f} V, "
                             f"{(op_ocm - tr_ocm) * 1e3:.1f} mV from the phase's {tr_ocm:.4f} V")
        out.update({f"op_outp{k}_v": outp, f"op_ocm{k}_v": op_ocm, f"tr_cmc{k}_v": tr_cmc,
                    f"op_cmc{k}_v": op_cmc, f"tr_vg{k}_v": tr_vg})
    return out

# ------------------------------------------------------------------
# spice.py                  flat MOS list from a rendered netlist
# ------------------------------------------------------------------
import re
from dataclasses import dataclass

from sailet import kit

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    fingers: int
    length: float


def _value(words, key, unit=""):
    for word in words:
        if word.startswith(key + "="):
            text = word[len(key) + 1:]
            if unit and text.endswith(unit):
                text = text[:-len(unit)]
            try:
                return float(text)
            except ValueError:
                break
    raise kit.KitError(f"no readable {key}= in {' '.join(words)!r}")


def subcircuits(text):
    """Each subcircuit as (ports, lines), keyed by name."""
    found, current = {}, None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current:
                raise kit.KitError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            found[current] = (words[2:], [])
        elif head == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    if current:
        raise kit.KitError(f"subcircuit {current} is not closed")
    return found


def flatten(text, top):
    """Every MOS of subcircuit `top`, instances expanded, names and inner nets joined by '/'."""
    circuits = subcircuits(text)
    if top not in circuits:
        raise kit.KitError(f"no subcircuit {top}")

    def walk(name, prefix, nets):
        ports, lines = circuits[name]
        devices = []
        for words in lines:
            card = words[0]
            if not card.upper().startswith("X") or len(words) < 2:
                raise kit.KitError(f"{name}: unreadable line {' '.join(words)!r}")
            params = [word for word in words if "=" in word]
            plain = [word for word in words[1:] if "=" not in word]
            model = plain[-1]

            def net(local):
                return nets.get(local, prefix + local)

            if model in MODELS:
                if len(plain) != 5:
                    raise kit.KitError(f"{name}: {card} needs drain, gate, source and bulk")
                if _value(params, "m") != 1:
                    raise kit.KitError(f"{name}: {card} has m other than 1")
                drain, gate, source, _ = (net(word) for word in plain[:4])
                devices.append(Mos(prefix + card, MODELS[model], drain, gate, source,
                                   _value(params, "w", "u"), int(_value(params, "ng")), _value(params, "l", "u")))
            elif model in circuits:
                inner_ports = circuits[model][0]
                if len(plain) - 1 != len(inner_ports):
                    raise kit.KitError(f"{name}: {card} gives {len(plain) - 1} nets to {model}, "
                                       f"which has {len(inner_ports)} ports")
                mapping = dict(zip(inner_ports, (net(word) for word in plain[:-1])))
                devices += walk(model, f"{prefix}{card}/", mapping)
            else:
                raise kit.KitError(f"{name}: {card} names {model}, neither a kit MOS nor a subcircuit")
        return devices

    ports = circuits[top][0]
    return walk(top, "", {port: port for port in ports})


def ports(text, top):
    circuits = subcircuits(text)
    if top not in circuits:
        raise kit.KitError(f"no subcircuit {top}")
    return list(circuits[top][0])


def instance_of(name):
    """The instance path of a flattened device: 'Xd3/XMN_d' gives 'Xd3'."""
    return name.rsplit("/", 1)[0] if "/" in name else ""


def device_tag(name):
    return re.sub(r"^.*/", "", name)

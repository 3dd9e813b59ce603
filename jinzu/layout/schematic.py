from dataclasses import dataclass, field


class SchematicError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]

    @property
    def body(self):
        return self.nets[3]

    @property
    def w(self):
        return self.params["w"]

    @property
    def l(self):
        return self.params["l"]

    @property
    def ng(self):
        return int(self.params.get("ng", 1))


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise SchematicError(f"continuation with nothing to continue: {raw!r}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def read(path, subckt):
    """Ports and transistors of one subcircuit of a SPICE file, by instance name."""
    with open(path) as handle:
        lines = _lines(handle.read())
    ports = None
    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            if inside:
                ports = [w for w in words[2:] if "=" not in w]
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if not inside:
            continue
        if keyword[0] not in "xm":
            raise SchematicError(f"{path}: {subckt}: cannot place {words[0]}")
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if len(positional) != 5:
            raise SchematicError(f"{path}: {words[0]} needs four nets and a model: {line!r}")
        if "m" in params and params["m"] != "1":
            raise SchematicError(f"{path}: {words[0]} has m={params['m']}; draw each unit as its own instance")
        for key in ("w", "l"):
            if key not in params:
                raise SchematicError(f"{path}: {words[0]} has no {key}")
        devices[words[0]] = Device(words[0], positional[:4], positional[4], params)
    if ports is None:
        raise SchematicError(f"{path}: no subcircuit {subckt}")
    return ports, devices

import json
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

QUANTITIES = ("id", "gm", "gds", "gmb", "vdsat", "vth", "cgg", "cgs", "cgd", "cgb")
AXES = ("lengths", "widths", "vsb", "vds", "vgs")
BIAS_AXES = ("vsb", "vds", "vgs")

# conductances and capacitances are interpolated as asinh(x / scale), which is log(2 x / scale) for every
# value of interest but passes through zero where gate leakage and GIDL turn gm or gmb negative
SCALES = {"gm": 1e-16, "gds": 1e-16, "gmb": 1e-16, "cgg": 1e-22, "cgs": 1e-22, "cgd": 1e-22, "cgb": 1e-22}

# axis values within this of an end of an axis count as on it
EDGE = 1e-9


class OutOfTable(ValueError):
    def __init__(self, axis, value, low, high):
        self.axis = axis
        self.value = value
        self.low = low
        self.high = high
        super().__init__(f"{axis} = {value:g} is outside the table, which covers {low:g} to {high:g}")


class TableError(ValueError):
    pass


@dataclass
class Sizing:
    w: float
    vgs: float
    point: dict
    l: float
    w_finger: float

    @property
    def fingers(self):
        return self.w / self.w_finger


def file_name(device, process, temp):
    return f"{device}.{process}.{float(temp):g}.npz"


def load(folder, device, process, temp):
    return Table.load(Path(folder) / file_name(device, process, temp))


def bracket(axis, value, name, logarithmic=False):
    low, high = float(axis[0]), float(axis[-1])
    if not math.isfinite(value) or value < low - EDGE * max(1.0, abs(low)) or value > high + EDGE * max(1.0, abs(high)):
        raise OutOfTable(name, value, low, high)
    if len(axis) == 1:
        return 0, 0.0
    value = min(max(value, low), high)
    index = min(int(np.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
    left, right = float(axis[index]), float(axis[index + 1])
    if logarithmic:
        weight = math.log(value / left) / math.log(right / left)
    else:
        weight = (value - left) / (right - left)
    return index, weight


def forward(name, values):
    if name == "id":
        return np.log(values)
    if name in SCALES:
        return np.arcsinh(values / SCALES[name])
    return values


def backward(name, values):
    if name == "id":
        return np.exp(values)
    if name in SCALES:
        return np.sinh(values) * SCALES[name]
    return values


def blend(block, index, weight):
    # linear interpolation along the first axis of block, starting at index
    if block.shape[0] == 1 or weight == 0.0:
        return block[index]
    return (1.0 - weight) * block[index] + weight * block[index + 1]


class Table:
    def __init__(self, device, process, temp, lengths, widths, bias, data, meta):
        self.device = device
        self.process = process
        self.temp = float(temp)
        self.lengths = np.asarray(lengths, dtype=float)
        self.widths = np.asarray(widths, dtype=float)
        self.vsb = np.asarray(bias["vsb"], dtype=float)
        self.vds = np.asarray(bias["vds"], dtype=float)
        self.vgs = np.asarray(bias["vgs"], dtype=float)
        self.data = data
        self.meta = meta
        self.check()

    def check(self):
        for name in AXES:
            axis = getattr(self, name)
            if axis.ndim != 1 or len(axis) == 0 or not np.isfinite(axis).all() or (np.diff(axis) <= 0).any():
                raise TableError(f"axis {name} is not a rising list of numbers")
        if self.lengths[0] <= 0 or self.widths[0] <= 0:
            raise TableError("lengths and widths must be positive")
        shape = tuple(len(getattr(self, name)) for name in AXES)
        for name in QUANTITIES:
            if name not in self.data:
                raise TableError(f"quantity {name} is missing")
            values = self.data[name]
            if values.shape != shape:
                raise TableError(f"quantity {name} has shape {values.shape}, the axes give {shape}")
            if not np.isfinite(values).all():
                raise TableError(f"quantity {name} holds a value that is not finite")
        if not (self.data["id"] > 0).all():
            raise TableError("quantity id is not positive everywhere")

    def file_name(self):
        return file_name(self.device, self.process, self.temp)

    def save(self, path):
        path = Path(path)
        arrays = {name: getattr(self, name) for name in AXES}
        arrays.update({name: np.asarray(self.data[name], dtype=np.float32) for name in QUANTITIES})
        arrays["meta"] = np.array(json.dumps(self.meta, sort_keys=True))

        # the layout of np.savez_compressed with a fixed entry date, so that equal tables give equal files
        partial = path.with_name(path.name + ".partial")
        with zipfile.ZipFile(partial, "w", compression=zipfile.ZIP_DEFLATED) as archive:
            for name, array in arrays.items():
                entry = zipfile.ZipInfo(f"{name}.npy", date_time=(1980, 1, 1, 0, 0, 0))
                entry.compress_type = zipfile.ZIP_DEFLATED
                with archive.open(entry, "w", force_zip64=True) as handle:
                    np.lib.format.write_array(handle, np.asanyarray(array), allow_pickle=False)
        partial.replace(path)

    def describe(self):
        def span(axis, unit):
            return f"{axis[0]:g} to {axis[-1]:g} {unit}, {len(axis)} points"

        return "\n".join([
            f"Generated by {self.meta.get('command')}",
            f"{self.device} at {self.process} and {self.temp:g} C, {self.meta.get('kit')} "
            f"({self.meta.get('models')}), ngspice {self.meta.get('ngspice')}, {self.meta.get('grid')} grid",
            f"lengths {' '.join(f'{value:g}' for value in self.lengths)} um",
            f"widths {' '.join(f'{value:g}' for value in self.widths)} um",
            f"vsb {span(self.vsb, 'V')}",
            f"vds {span(self.vds, 'V')}",
            f"vgs {span(self.vgs, 'V')}",
            "",
        ])

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no table {path}")
        try:
            with np.load(path, allow_pickle=False) as archive:
                arrays = {name: archive[name] for name in archive.files}
        except Exception as error:
            raise TableError(f"{path}: not a table ({error})")
        missing = [name for name in AXES + QUANTITIES + ("meta",) if name not in arrays]
        if missing:
            raise TableError(f"{path}: {', '.join(missing)} missing")
        try:
            meta = json.loads(str(arrays["meta"]))
            device, process, temp = meta["device"], meta["process"], float(meta["temp"])
        except (ValueError, KeyError, TypeError) as error:
            raise TableError(f"{path}: metadata unreadable ({error})")
        bias = {name: arrays[name] for name in BIAS_AXES}
        data = {name: arrays[name] for name in QUANTITIES}
        try:
            return cls(device, process, temp, arrays["lengths"], arrays["widths"], bias, data, meta)
        except TableError as error:
            raise TableError(f"{path}: {error}")

    def profile(self, l, w, vds, vsb, names):
        # each quantity over the gate axis at one length, width, drain and body bias, in its interpolation form
        places = [bracket(self.lengths, l, "l", logarithmic=True), bracket(self.widths, w, "w", logarithmic=True),
                  bracket(self.vsb, vsb, "vsb"), bracket(self.vds, vds, "vds")]
        corner = tuple(slice(index, index + 2) for index, _ in places)
        curves = {}
        for name in names:
            block = forward(name, self.data[name][corner].astype(float))
            for _, weight in places:
                block = blend(block, 0, weight)
            curves[name] = block
        return curves

    def point(self, l, w, vgs, vds, vsb=0.0):
        # the same interpolation as profile() followed by a pick on the gate axis, on the two gate voltages
        # that bracket vgs only
        places = [bracket(self.lengths, l, "l", logarithmic=True), bracket(self.widths, w, "w", logarithmic=True),
                  bracket(self.vsb, vsb, "vsb"), bracket(self.vds, vds, "vds")]
        gate, gate_weight = bracket(self.vgs, vgs, "vgs")
        corner = tuple(slice(index, index + 2) for index, _ in places) + (slice(gate, gate + 2),)
        block = np.stack([forward(name, self.data[name][corner].astype(float)) for name in QUANTITIES])
        for weight in [weight for _, weight in places] + [gate_weight]:
            # interpolation along the first axis after the quantities', as blend() does
            block = block[:, 0] if block.shape[1] == 1 or weight == 0.0 else \
                (1.0 - weight) * block[:, 0] + weight * block[:, 1]
        return derive({name: float(backward(name, value)) for name, value in zip(QUANTITIES, block)})

    def point_by_profile(self, l, w, vgs, vds, vsb=0.0):
        """point() by way of the whole gate axis, kept to test the short path against"""
        curves = self.profile(l, w, vds, vsb, QUANTITIES)
        index, weight = bracket(self.vgs, vgs, "vgs")
        return derive({name: float(backward(name, blend(curves[name], index, weight))) for name in QUANTITIES})

    def vgs_for(self, l, w, vds, vsb=0.0, gm_id=None, id=None):
        if (gm_id is None) == (id is None):
            raise ValueError("give exactly one of gm_id and id")
        curves = self.profile(l, w, vds, vsb, ("id", "gm"))

        def value(index, weight):
            current = backward("id", blend(curves["id"], index, weight))
            return backward("gm", blend(curves["gm"], index, weight)) / current if gm_id is not None else current

        # gm/id falls from its peak and id rises from its least value, each as far as it stays monotonic
        if gm_id is not None:
            name, target, sign = "gm_id", gm_id, -1.0
        else:
            name, target, sign = "id", id, 1.0
        nodes = sign * np.array([value(index, 0.0) for index in range(len(self.vgs))])
        start = int(np.argmin(nodes))
        stop = start
        while stop + 1 < len(nodes) and nodes[stop + 1] > nodes[stop]:
            stop += 1
        reach = sorted(sign * nodes[end] for end in (start, stop))
        if stop == start or not nodes[start] <= sign * target <= nodes[stop]:
            raise OutOfTable(name, target, *reach)

        # bisection inside the step, on the same interpolation as point()
        index = start + min(int(np.searchsorted(nodes[start:stop + 1], sign * target, side="right")) - 1,
                            stop - start - 1)
        low, high = 0.0, 1.0
        for _ in range(60):
            middle = 0.5 * (low + high)
            if sign * value(index, middle) < sign * target:
                low = middle
            else:
                high = middle
        weight = 0.5 * (low + high)
        return float(self.vgs[index] + weight * (self.vgs[index + 1] - self.vgs[index]))

    def size(self, gm_id, id, l, w_finger, vds, vsb=0.0):
        vgs = self.vgs_for(l, w_finger, vds, vsb, gm_id=gm_id)
        point = self.point(l, w_finger, vgs, vds, vsb)
        return Sizing(w=id / point["id"], vgs=vgs, point=point, l=l, w_finger=w_finger)


def derive(values):
    values["gm_id"] = values["gm"] / values["id"]
    values["gm_gds"] = values["gm"] / values["gds"]
    values["ft"] = values["gm"] / (2 * math.pi * values["cgg"])
    return values

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from jinzu import pending, size_adder, size_amp, tomlfile
from jinzu.layout import schematic

KIT_FILE = "sg13g2_moslv_mismatch.lib"
KIT_KEYS = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")
LIMIT = 0.30
ROW_PREFIX = "jinzu:mismatch:"
VT_STEP = 1e-3
BETA_STEP = 0.01
END = "mismatch run done"
SAMPLE = re.compile(r"^sample (\d+)$")
OFFSET = re.compile(r"^offset = (\S+)$")
FAULT = re.compile(r"^\s*error\b|simulation\(s\) aborted|solution failed|timestep too small", re.IGNORECASE)
SOLVED = {("bias", name) for name in ("XMB1", "XMB2", "XMB3", "XMB4", "XMB5")} | {
    ("amp", name) for name in ("XM1A", "XM1B", "XM2A", "XM2B", "XM3A", "XM3B", "XM4A", "XM4B", "XM5", "XMS",
                               "XM6", "XMN", "XMP")}


class MismatchError(ValueError):
    pass


def add_arguments(parser):
    parser.add_argument("--spec", default="specs/bbg.toml", metavar="FILE",
                        help="sizing inputs with the [amp] and [adder] sections (default: specs/bbg.toml)")
    parser.add_argument("--tables", metavar="DIR", help="folder of the gm/ID tables (default: the spec's)")
    parser.add_argument("--samples", default="100,30,30", metavar="N,N,N",
                        help="Monte Carlo samples at each corner of the spec, in its order (default: 100,30,30)")
    parser.add_argument("--netlists", default="design", metavar="DIR",
                        help="folder with bbg_bias.spice and bbg_amp.spice: design for the schematics, "
                             "or the extracted netlists of a signoff run (default: design)")
    parser.add_argument("--run-dir", default="build/mismatch", metavar="DIR",
                        help="folder for the ngspice runs, one subfolder per corner and worker")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice runs at a time")
    parser.add_argument("--pending", default="signoff/pending", metavar="FILE",
                        help=f"open items with the {ROW_PREFIX} rows (default: signoff/pending)")
    parser.add_argument("--rst", metavar="FILE", help="also write the score as an RST table")


# the kit's mismatch parameters

def kit_parameters(pdk_root=None):
    """delvto_mm (V um), factuo_mm (um), dw_mm and dl_mm (m) of each lv device, from the kit's model files."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MismatchError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / KIT_FILE
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"the kit's mismatch parameters: {path} cannot be read: {error}") from None
    values = {}
    for model, prefix in ((size_amp.NMOS, "sg13g2_lv_nmos"), (size_amp.PMOS, "sg13g2_lv_pmos")):
        values[model] = {}
        for key in KIT_KEYS:
            found = re.findall(rf"^\.param\s+{prefix}_{key}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
            if len(found) != 1:
                raise MismatchError(f"{path}: {len(found)} definitions of {prefix}_{key}")
            try:
                value = float(found[0])
            except ValueError:
                raise MismatchError(f"{path}: {prefix}_{key} = {found[0]!r} is not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise MismatchError(f"{path}: {prefix}_{key} = {found[0]} is not a positive number")
            values[model][key] = value
    return values


def device_sigmas(size, parameters):
    """Threshold sigma (V) and relative current-factor sigma of one device, as the kit's agauss terms set them."""
    p = parameters[size.model]
    area = size.w * size.l
    sigma_vt = p["delvto_mm"] / math.sqrt(area)
    sigma_beta = math.sqrt((p["factuo_mm"] / math.sqrt(area)) ** 2 + (p["dw_mm"] * 1e6 / size.w) ** 2
                           + (p["dl_mm"] * 1e6 / size.l) ** 2)
    return sigma_vt, sigma_beta


# prediction from the operating point of the tables

@dataclass
class Share:
    device: str
    vt_gain: float
    beta_gain: float
    sigma_vt: float
    sigma_beta: float

    @property
    def sigma(self):
        return math.hypot(self.vt_gain * self.sigma_vt, self.beta_gain * self.sigma_beta)


@dataclass
class Prediction:
    corner: str
    sigma: float
    shares: list
    cx: float


def read_sizes(amp, folder="design"):
    sizes = {}
    for part, cell in (("amp", amp["cell"]), ("bias", amp["bias_cell"])):
        try:
            found = size_amp.other_devices(Path(folder) / f"{cell}.spice", cell, set())
        except schematic.SchematicError as error:
            raise MismatchError(str(error)) from None
        for name, size in found.items():
            sizes[(part, name)] = size
    missing = sorted(f"{part}.{name}" for part, name in SOLVED - set(sizes))
    if missing:
        raise MismatchError(f"the schematics have no {', '.join(missing)}")
    return sizes


def offset(corner, sizes, amp):
    operation = size_amp.operate(corner, sizes, amp, corner.vdd)
    return operation.vx - operation.vbias, operation


def predict(corner, sizes, amp, parameters):
    """Input offset sigma from each solved device's threshold and current-factor sigma and its gain to the input."""
    base, operation = offset(corner, sizes, amp)
    shares = []
    for key in sorted(SOLVED):
        size = sizes[key]
        shifted = dict(sizes)
        shifted[key] = replace(size, dvt=size.dvt + VT_STEP)
        vt_gain = (offset(corner, shifted, amp)[0] - base) / VT_STEP
        shifted[key] = replace(size, beta=size.beta * (1 + BETA_STEP))
        beta_gain = (offset(corner, shifted, amp)[0] - base) / BETA_STEP
        sigma_vt, sigma_beta = device_sigmas(size, parameters)
        cell = amp["cell"] if key[0] == "amp" else amp["bias_cell"]
        shares.append(Share(f"{cell}.{key[1]}", vt_gain, beta_gain, sigma_vt, sigma_beta))
    shares.sort(key=lambda share: -share.sigma)
    total = math.sqrt(sum(share.sigma ** 2 for share in shares))
    cx = sum(operation.points[f"bbg_amp.{name}"].cgg for name in size_amp.INN_SIDE)
    return Prediction(corner.name, total, shares, cx)


def largest(shares):
    return max(shares, key=lambda share: share.sigma)


def noise_gain(adder, cx, unit):
    """Gain from the input offset to VPW for one bank in amplification, the INN gate load counted on X."""
    grounded = adder["c1_units"] + adder["c2_units"] + cx / unit
    c3, cf = adder["c3_units"], adder["cf_units"]
    return ((grounded + c3) * (c3 + cf) / c3 - c3) / cf


# Monte Carlo with fixed seeds

def mc_deck(corner, seeds, bench, setup, kit, netlists):
    lines = [f"* mismatch run at {corner.name}, seeds {seeds[0]} to {seeds[-1]}",
             f".lib {kit / 'libs.tech/ngspice/models/cornerMOSlv.lib'} mos_{corner.process}_mismatch"]
    if setup.options:
        lines.append(f".option {setup.options}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".include {(Path(netlists) / f'{cell}.spice').resolve()}" for cell in ("bbg_bias", "bbg_amp")]
    lines += bench.netlist
    lines += [".control", "set num_threads=1"]
    inn, inp = bench.nets["INN"], bench.nets["INP"]
    for seed in seeds:
        lines += [f"setseed {seed}", "mc_source", "op", f"echo sample {seed}", f"let offset = v({inn}) - v({inp})",
                  "print offset"]
    lines += [f"echo {END}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_offsets(text, seeds, where):
    lines = [line.strip() for line in text.splitlines()]
    for line in lines:
        if FAULT.search(line):
            raise MismatchError(f"{where}: ngspice says '{line}'")
    if END not in lines:
        raise MismatchError(f"{where}: the output stops before '{END}'")
    found = {}
    current = None
    for line in lines:
        match = SAMPLE.match(line)
        if match:
            current = int(match.group(1))
            continue
        match = OFFSET.match(line)
        if match:
            if current is None or current in found:
                raise MismatchError(f"{where}: an offset without its own sample line")
            try:
                value = float(match.group(1))
            except ValueError:
                raise MismatchError(f"{where}: offset '{match.group(1)}' of sample {current} is not a number") from None
            if not math.isfinite(value):
                raise MismatchError(f"{where}: offset of sample {current} is {match.group(1)}")
            found[current] = value
            current = None
    missing = [seed for seed in seeds if seed not in found]
    extra = [seed for seed in found if seed not in seeds]
    if missing or extra:
        raise MismatchError(f"{where}: samples missing {missing[:5]} or unexpected {extra[:5]}")
    return [found[seed] for seed in seeds]


def run_ngspice(folder):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, env=environment)
    except OSError as error:
        raise MismatchError(f"ngspice cannot be started: {error}") from None
    (Path(folder) / "run.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MismatchError(f"ngspice exited with {result.returncode} in {folder}")
    return result.stdout + result.stderr


def monte_carlo(corner, count, bench, setup, kit, netlists, run_root, jobs, runner=run_ngspice):
    seeds = list(range(1, count + 1))
    workers = max(1, min(jobs, count))
    batches = [seeds[index::workers] for index in range(workers)]

    def one(index):
        folder = Path(run_root) / corner.name / f"worker{index}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        (folder / "run.sp").write_text(mc_deck(corner, batches[index], bench, setup, kit, netlists))
        return parse_offsets(runner(folder), batches[index], f"{corner.name} ({folder})")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, range(workers)))
    return [value for batch in results for value in batch]


def spread(values):
    if len(values) < 2:
        raise MismatchError("a sigma needs at least two samples")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# score

@dataclass
class Result:
    corner: str
    predicted: float
    simulated: float
    mean: float
    samples: int

    @property
    def error(self):
        return self.predicted / self.simulated - 1

    @property
    def missed(self):
        return abs(self.error) > LIMIT


def judge(results, listed):
    """Verdict lines; a miss needs its open item, and an item needs its miss."""
    lines, passed = [], True
    rows = {key[len(ROW_PREFIX):] for key in listed if key.startswith(ROW_PREFIX)}
    for result in results:
        key = f"{ROW_PREFIX}{result.corner}"
        text = f"predicted {result.predicted * 1e3:.3f} mV, simulated {result.simulated * 1e3:.3f} mV, " \
               f"{result.error * 100:+.1f} %"
        if result.missed and result.corner in rows:
            lines.append(f"LISTED {key}: {text}, past {LIMIT * 100:.0f} %")
        elif result.missed:
            lines.append(f"FAIL {key}: {text}, past {LIMIT * 100:.0f} % and not in the open items")
            passed = False
        elif result.corner in rows:
            lines.append(f"FAIL {key}: {text}, within {LIMIT * 100:.0f} %, but the open item is left")
            passed = False
        else:
            lines.append(f"PASS {key}: {text}")
    for corner in sorted(rows - {result.corner for result in results}):
        lines.append(f"FAIL {ROW_PREFIX}{corner}: the open item names no corner of this run")
        passed = False
    return lines, passed


def parse_samples(text, count):
    try:
        values = [int(word) for word in text.split(",")]
    except ValueError:
        raise MismatchError(f"--samples {text!r} is not a list of whole numbers") from None
    if len(values) != count or any(value < 2 for value in values):
        raise MismatchError(f"--samples needs {count} counts of at least 2, one for each corner of the spec")
    return values


def read_adder(path):
    """The adder's unit counts, and its unit capacitor at the kit's fast and slow capacitor corners."""
    adder = tomlfile.load(path, MismatchError).get("adder")
    need = ("c1_units", "c2_units", "c3_units", "cf_units", "unit_w")
    if not isinstance(adder, dict) or any(key not in adder for key in need):
        raise MismatchError(f"{path}: [adder] needs {', '.join(need)}")
    try:
        kit = size_adder.read_kit()
    except size_amp.SizingError as error:
        raise MismatchError(str(error)) from None
    adder["unit_cap"] = [size_adder.unit_capacitance(kit, adder["unit_w"], cap) for cap in ("bcs", "wcs")]
    return adder


def rst_table(results, predictions, gains, command):
    header = ("Corner", "Samples", "Predicted, mV", "Simulated, mV", "Mean, mV", "Error", "Noise gain",
              "3 sigma at VPW, mV", "Largest share")
    rows = []
    for result in results:
        prediction = predictions[result.corner]
        top = largest(prediction.shares)
        low, high = gains[result.corner]
        rows.append((result.corner, str(result.samples), f"{result.predicted * 1e3:.3f}",
                     f"{result.simulated * 1e3:.3f}", f"{result.mean * 1e3:+.3f}", f"{result.error * 100:+.1f} %",
                     f"{low:.2f} to {high:.2f}", f"{3 * result.simulated * high * 1e3:.1f}",
                     f"{top.device} {100 * top.sigma ** 2 / prediction.sigma ** 2:.0f} %"))
    widths = [max(len(row[index]) for row in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([f".. generated by {command}", "", rule, line(header), rule, *map(line, rows), rule]) + "\n"


def run(args):
    command = f"jinzu mismatch amp --spec {args.spec} --samples {args.samples} --netlists {args.netlists}"
    try:
        amp = size_amp.read_spec(args.spec)
        adder = read_adder(args.spec)
        parameters = kit_parameters()
        folder = args.tables or amp["tables"]
        corners = [size_amp.Corner(folder, c["name"], c["process"], c["temp"], c["vdd"]) for c in amp["corner"]]
        counts = parse_samples(args.samples, len(corners))
        sizes = read_sizes(amp)
        listed = set(pending.read(args.pending))
    except (MismatchError, size_amp.SizingError, pending.PendingError) as error:
        print(f"jinzu mismatch amp: {error}", file=sys.stderr)
        return 1

    from jinzu import score
    try:
        setup = score.read_setup(amp["rows"])
        bench = score.read_bench("benches/amp.sp")
        kit = score.find_kit()
    except score.ScoreError as error:
        print(f"jinzu mismatch amp: {error}", file=sys.stderr)
        return 1

    predictions, gains, results = {}, {}, []
    try:
        for corner, count in zip(corners, counts):
            prediction = predict(corner, sizes, amp, parameters)
            predictions[corner.name] = prediction
            gains[corner.name] = tuple(sorted(noise_gain(adder, prediction.cx, unit) for unit in adder["unit_cap"]))
            print(f"{corner.name}: predicted sigma(Vos) {prediction.sigma * 1e3:.3f} mV; shares of the variance:")
            for share in prediction.shares:
                part = 100 * share.sigma ** 2 / prediction.sigma ** 2
                print(f"  {share.device:<14} {part:5.1f} %  {share.sigma * 1e3:.3f} mV  "
                      f"(threshold {share.sigma_vt * 1e3:.2f} mV x {share.vt_gain:+.3f}, "
                      f"current factor {share.sigma_beta * 100:.3f} % x {share.beta_gain * 1e3:+.2f} mV)")
            run_corner = next((c for c in setup.corners if c.process == corner.process and c.temp == corner.temp
                               and c.vdd == corner.vdd), None)
            if run_corner is None:
                raise MismatchError(f"no corner of {amp['rows']} is {corner.process}, {corner.temp} C, {corner.vdd} V")
            values = monte_carlo(run_corner, count, bench, setup, kit, args.netlists,
                                 Path(args.run_dir) / corner.name, args.jobs)
            mean, sigma = spread(values)
            results.append(Result(corner.name, prediction.sigma, sigma, mean, count))
            low, high = gains[corner.name]
            print(f"{corner.name}: Monte Carlo of {count} samples on {args.netlists}: mean {mean * 1e3:+.3f} mV, "
                  f"sigma {sigma * 1e3:.3f} mV; noise gain {low:.2f} to {high:.2f} for a unit capacitor of "
                  f"{min(adder['unit_cap']) * 1e15:g} to {max(adder['unit_cap']) * 1e15:g} fF, so 3 sigma at VPW "
                  f"is up to {3 * sigma * high * 1e3:.1f} mV", flush=True)
    except (MismatchError, size_amp.SizingError, score.ScoreError) as error:
        print(f"jinzu mismatch amp: {error}", file=sys.stderr)
        return 1

    lines, passed = judge(results, listed)
    for line in lines:
        print(line)
    if args.rst:
        Path(args.rst).write_text(rst_table(results, predictions, gains, command))
    worst = max(results, key=lambda result: abs(result.error))
    print(f"mismatch score {'passed' if passed else 'failed'}: worst error {worst.error * 100:+.1f} % at {worst.corner}")
    return 0 if passed else 1

"""Closed-loop transfer of bias, amplifier, clock generator and adder, with stand-ins for the negative region."""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = "ihp-sg13g2"
VREF = 0.4
LSB = VREF / 16
CORNERS = {
    "tt": ("tt", "typ", 27, 1.2),
    "ss_cold_low": ("ss", "wcs", -40, 0.9),
    "ff_hot_high": ("ff", "bcs", 125, 1.32),
}
SIZER_CORNER = {"tt": "tt", "ss_cold_low": "ss", "ff_hot_high": "ff"}
CELLS = ("bbg_bias", "bbg_amp", "bbg_clkgen", "bbg_adder")
END = "adder loop run done"
AVERAGE = re.compile(r"^(vpw_late|vpw_early)\s*=\s*(\S+)", re.MULTILINE)

DECK = """* adder loop at {corner}, code {code}
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerCAP.lib cap_{cap}
.option {options}
* the floating summing nodes and nodes F have no DC path, so every node gets 1e12 ohm to ground
.option rshunt=1e12
.temp {temp}
.param vdd={vdd}
{includes}
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iib vdd ibias 1u
* the first {burst} clock periods are {fast} ns long, so that both code registers hold the code within about 100 ns
Vclk clk 0 pwl({clock})
Vrst rstn 0 pwl(0 0 4n 0 5n {vdd})
Vsign sign 0 {sign}
Vmag0 mag0 0 {mag0}
Vmag1 mag1 0 {mag1}
Vmag2 mag2 0 {mag2}
Vmag3 mag3 0 {mag3}
Xbias vdd 0 ibias vbias bbg_bias
Xamp vdd 0 vbias x vamp cmp vdd bbg_amp
Xclk vdd 0 clk rstn sign mag0 mag1 mag2 mag3 ph0 ph1 ph2 ph3 bka bka_b bkb bkb_b sa ma0 ma1 ma2 ma3 sb mb0 mb1 mb2 mb3 bbg_clkgen
Xadder vdd 0 vref vbr x vpw vlow vgh bka bka_b bkb bkb_b sa ma0 ma1 ma2 ma3 sb mb0 mb1 mb2 mb3 gpa gpb gna gnb bbg_adder
Cph0 ph0 0 200f
Cph1 ph1 0 200f
Cph2 ph2 0 200f
Cph3 ph3 0 200f

* stand-in for CP1 and M5, not part of any cell: VPW = VAMP - VDD in reverse bias and VAMP in forward bias,
* with the 100 pF and 1 uA of VPW carried by VAMP, and CC from VPW to CMP
Bvpw vpw 0 V = v(vamp) - v(sign)
Cload vamp 0 100p
Ileak 0 vamp 1u
Ccomp vpw cmp 3p

* stand-in for a buffer of VBIAS, not part of any cell: the plates that move while a bank biases push their charge
* through the summing node into the reset level, which the 1 uA diode of bbg_bias can't hold
Evbr vbrs 0 vbias 0 1
Rvbr vbrs vbr 100

* stand-ins for the negative region, not part of any cell: VLOW, the VGH rail and the gate drives of CF's switches
Bvlow vlow 0 V = min(v(vpw), 0)
Bvgh vgh 0 V = min({vdd}, v(vlow) + 1.6)
Rda bka bkad 10k
Cda bkad 0 0.1p
Rdb bkb bkbd 10k
Cdb bkbd 0 0.1p
Bgna gna 0 V = v(vlow) + v(bka)
Bgnb gnb 0 V = v(vlow) + v(bkb)
Bgpa gpa 0 V = v(vlow) + min(v(bka), v(bkad))
Bgpb gpb 0 V = v(vlow) + min(v(bkb), v(bkbd))

* VAMP starts at the code's ideal level, CMP and X at the operating point that jinzu size amp predicts
.ic v(vamp)={vamp0} v(cmp)={cmp0:.4f} v(x)={x0:.4f}
.control
set num_threads=1
tran 0.1n {stop}n 0 {tmax}n
meas tran vpw_early avg v(vpw) from={early}n to={middle}n
meas tran vpw_late avg v(vpw) from={middle}n to={stop}n
echo {end}
.endc
.end
"""


def options():
    text = Path("signoff/bbg.toml").read_text()
    found = re.search(r'^options\s*=\s*"([^"]*)"', text, re.MULTILINE)
    if not found:
        sys.exit("adder_loop: no [spice] options in signoff/bbg.toml")
    return found.group(1)


BURST = 24


def clock(vdd, stop, fast=10.0):
    """CLK as a piecewise-linear list: BURST periods of fast ns, then 10 MHz, 1 ns edges, low first."""
    points, time = [(0.0, 0.0)], 0.0
    period = fast
    count = 0
    while time < stop:
        if count == BURST:
            period = 100.0
        half = period / 2
        points += [(time + half, 0.0), (time + half + 1, vdd), (time + period, vdd), (time + period + 1, 0.0)]
        time += period
        count += 1
    return " ".join(f"{t:g}n {v:g}" for t, v in points)


def start(corner, predictions):
    """CMP and X of the closed loop as jinzu size amp predicts them."""
    data = json.loads(Path(predictions).read_text())
    name = SIZER_CORNER[corner]
    vdd = data["corners"][name]["vdd"]
    return vdd - data["devices"]["bbg_amp.XMP"][name]["vgs"], data["devices"]["bbg_bias.XMB5"][name]["vgs"]


def deck(corner, code, netlists, stop, predictions="build/size/bbg_amp.json", tmax=20, fast=10.0):
    process, cap, temp, vdd = CORNERS[corner]
    cmp0, x0 = start(corner, predictions)
    sign, mag = (1, code + 16) if code < 0 else (0, code)
    models = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / "models"
    includes = "\n".join(f".include {(Path(netlists) / f'{cell}.spice').resolve()}" for cell in CELLS)
    target = code * LSB
    bits = {f"mag{k}": vdd * ((mag >> k) & 1) for k in range(4)}
    return DECK.format(corner=corner, code=code, models=models, process=process, cap=cap, options=options(),
                       temp=temp, vdd=vdd, vref=VREF, includes=includes, sign=vdd * sign, **bits,
                       vamp0=target + vdd * sign, cmp0=cmp0, x0=x0, stop=stop, tmax=tmax, burst=BURST, fast=f"{fast:g}", clock=clock(vdd, stop, fast), early=stop - 1600, middle=stop - 800, end=END)


def attempt(corner, code, netlists, folder, stop, tmax, fast):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck(corner, code, netlists, stop, tmax=tmax, fast=fast))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK=KIT), stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    (folder / "run.out").write_text(text)
    return None if result.returncode != 0 else averages(text)


def averages(text):
    """VPW over the two last bank cycles, or None for a run that stopped, failed or printed something else."""
    if re.search(r"aborted|timestep too small|^\s*error", text, re.IGNORECASE | re.MULTILINE) or END not in text:
        return None
    found = AVERAGE.findall("\n".join(line.strip() for line in text.splitlines()))
    values = {}
    for name, value in found:
        if name in values:
            return None
        try:
            values[name] = float(value)
        except ValueError:
            return None
    if set(values) != {"vpw_early", "vpw_late"} or not all(math.isfinite(v) for v in values.values()):
        return None
    return values["vpw_early"], values["vpw_late"]


def summary(late, codes):
    """Largest error (mV, code), largest DNL (LSB, code) and the crossover step (LSB) of one corner's codes."""
    worst_error, worst_dnl, previous = (0.0, None), (0.0, None), None
    for code in codes:
        if code not in late:
            previous = None
            continue
        error = (late[code] - code * LSB) * 1e3
        if abs(error) > abs(worst_error[0]):
            worst_error = (error, code)
        if previous is not None:
            dnl = (late[code] - previous) / LSB - 1
            if abs(dnl) > abs(worst_dnl[0]):
                worst_dnl = (dnl, code)
        previous = late[code]
    step = (late[0] - late[-1]) / LSB if 0 in late and -1 in late else None
    return worst_error, worst_dnl, step


def run(corner, code, netlists, root, stop):
    """One code at one corner; a run that stops early is tried again with a 10 ns step limit, then with a
    start burst of 12 ns periods."""
    folder = Path(root) / corner / f"code{code:+d}"
    for tmax, fast in ((20, 10.0), (10, 10.0), (20, 12.0)):
        values = attempt(corner, code, netlists, folder, stop, tmax, fast)
        if values is not None:
            return values
    raise RuntimeError(f"{corner} code {code}: no result, see {folder / 'run.out'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", required=True, help="folder with the four cells' netlists")
    parser.add_argument("--corners", default="tt,ss_cold_low,ff_hot_high")
    parser.add_argument("--codes", default="-16:15", help="A:B or a list")
    parser.add_argument("--stop", type=int, default=3200, help="length of each run in ns")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--run-dir", default="build/study/adder_loop")
    args = parser.parse_args()
    if ":" in args.codes:
        low, high = (int(part) for part in args.codes.split(":"))
        codes = list(range(low, high + 1))
    else:
        codes = [int(part) for part in args.codes.split(",")]
    corners = args.corners.split(",")
    jobs = [(corner, code) for corner in corners for code in codes]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(run, *job, args.netlists, args.run_dir, args.stop) for job in jobs}
    failed = []
    results = {}
    for job, future in futures.items():
        try:
            results[job] = future.result()
        except RuntimeError as error:
            failed.append(str(error))
    for corner in corners:
        print(f"{corner}: code, VPW over the last bank cycle (mV), error (mV), change from the cycle before (mV), DNL (LSB)")
        late = {code: results[(corner, code)][1] for code in codes if (corner, code) in results}
        previous = None
        for code in codes:
            if code not in late:
                print(f"  {code:+3d}  no result")
                previous = None
                continue
            early = results[(corner, code)][0]
            dnl = "" if previous is None else f"{(late[code] - previous) / LSB - 1:+.3f}"
            print(f"  {code:+3d}  {late[code] * 1e3:9.2f}  {(late[code] - code * LSB) * 1e3:+7.2f}  "
                  f"{(late[code] - early) * 1e3:+7.3f}  {dnl}")
            previous = late[code]
        (error, error_code), (dnl, dnl_code), step = summary(late, codes)
        print(f"{corner}: largest |error| {abs(error):.2f} mV at code {error_code}, largest |DNL| {abs(dnl):.3f} LSB "
              f"at code {dnl_code}")
        if step is not None:
            print(f"{corner}: crossover step from -1 to 0 is {step:.3f} LSB, DNL {step - 1:+.3f} LSB")
    for line in failed:
        print(f"FAILED {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

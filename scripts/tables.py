#!/usr/bin/env python3
"""gm/ID and gate delay tables"""

import argparse
import csv
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corners  # noqa: E402

DEVICES = ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"]
LENGTHS = [0.15, 0.35, 0.5, 1.0]
WIDTH = 2.0
MIM_SIDES = [2.0, 3.0, 4.0, 6.0, 8.0]
INVERTER_WIDTHS = [0.42, 1.0, 2.0]
PMOS_RATIO = 2.2
TABLE_CORNERS = ["tt", "ss_cold", "ff_hot"]


def diffusion(width):
    """Return ad, as, pd, ps of one finger by the project's rule."""
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def mismatch_sigma(device, width, length):
    """Evaluate the kit's delvto expression with one sigma of AGAUSS and return sigma(Vth) in V."""
    folder = corners.COMBINED / "continuous"
    constants = {}
    for match in re.finditer(r"(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", (folder / "models_global.spice").read_text()):
        constants[match.group(1)] = float(match.group(2))
    text = (folder / "models_fet.spice").read_text()
    start = text.index(f".subckt  sky130_fd_pr__{device}  ")
    body = text[start:text.index(".ends", start)]
    expressions = {}
    for name in ("swx_vth", "delvto"):
        found = re.search(rf"\+\s*{name}\s*=\s*\{{(.*?)\}}\s*$", body, re.M)
        if found:
            expressions[name] = found.group(1)

    def evaluate(expression, extra):
        expression = re.sub(r"AGAUSS\(0,1.0,1\)", "1.0", expression)
        expression = re.sub(r"\bsw_vth0_\w+", "0.0", expression)
        names = dict(constants, mismatch_factor=1.0, MC_MM_SWITCH=1.0, mult=1.0, l=length, w=width, sqrt=math.sqrt)
        names.update(extra)
        return eval(expression, {"__builtins__": {}}, names)

    swx = evaluate(expressions["swx_vth"], {}) if "swx_vth" in expressions else 0.0
    return abs(evaluate(expressions["delvto"], {"swx_vth": swx}))


def gm_id_deck(corner, device, length):
    """Return a DC sweep deck of one device at VDS = VDD/2."""
    vdd = corners.corners()[corner]["vdd"]
    polarity = -1 if device.startswith("pfet") else 1
    bulk = "vdd" if polarity < 0 else "0"
    source = "vdd" if polarity < 0 else "0"
    drain = "vmid"
    gate = "vg"
    instance = f"xm {drain} {gate} {source} {bulk} sky130_fd_pr__{device} w={WIDTH} l={length} {diffusion(WIDTH)}"
    probe = f"@m.xm.msky130_fd_pr__{device}"
    return f"""gm/ID table
{corners.header(corner)}
vdd vdd 0 {vdd}
vmid vmid 0 {vdd / 2}
vg vg 0 0
{instance}
.control
save i(vmid) {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[vth]
dc vg 0 {vdd} 0.01
wrdata table.dat i(vmid) {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[vth]
.endc
.end
"""


def read_columns(path):
    """Read an ngspice wrdata file of paired columns."""
    rows = [[float(value) for value in line.split()] for line in path.read_text().splitlines() if line.strip()]
    return rows


def gm_id_table(out, corner):
    """Write the gm/ID table of one corner."""
    vdd = corners.corners()[corner]["vdd"]
    path = out / f"gmid_{corner}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "l_um", "w_um", "vgs_v", "id_ua_per_um", "gm_id_per_v", "gm_gds", "cgg_ff_per_um", "vth_v", "sigma_vth_mv_1um2"])
        for device in DEVICES:
            for length in LENGTHS:
                if device == "pfet_01v8_lvt" and length < 0.35:
                    continue
                folder = out / "runs" / corner / f"{device}_l{length}"
                corners.run(gm_id_deck(corner, device, length), folder)
                sigma = mismatch_sigma(device, WIDTH, length) * math.sqrt(WIDTH * length)
                for row in read_columns(folder / "table.dat"):
                    sweep, current, gm, gds, cgg, vth = row[0], row[1], row[3], row[5], row[7], row[9]
                    vgs = sweep if device.startswith("nfet") else vdd - sweep
                    current = abs(current)
                    if current < 1e-12:
                        continue
                    writer.writerow([device, length, WIDTH, f"{vgs:.3f}", f"{current / WIDTH * 1e6:.5g}",
                                     f"{gm / current:.4g}", f"{gm / max(gds, 1e-15):.4g}",
                                     f"{cgg / WIDTH * 1e15:.4g}", f"{abs(vth):.4f}", f"{sigma * 1e3:.3f}"])
    print(f"tables: wrote {path}", file=sys.stderr)


def delay_deck(corner, width, side):
    """Return a transient deck of an inverter driving a MIM load, inside a chain."""
    vdd = corners.corners()[corner]["vdd"]
    pmos = PMOS_RATIO * width
    inverter = (
        ".subckt inverter a y vdd vss\n"
        f"xn y a vss vss sky130_fd_pr__nfet_01v8 w={width} l=0.15 {diffusion(width)}\n"
        f"xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={pmos:.3g} l=0.15 {diffusion(pmos)}\n"
        ".ends\n"
    )
    return f"""inverter delay table
{corners.header(corner)}
{inverter}
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 0.2n 50p 50p 2n 4n)
xa in a vdd 0 inverter
xb a b vdd 0 inverter
xc b c vdd 0 inverter
xload c 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xd c d vdd 0 inverter
.control
tran 1p 4.2n
meas tran fall trig v(b) val={vdd / 2} rise=1 targ v(c) val={vdd / 2} fall=1
meas tran rise trig v(b) val={vdd / 2} fall=1 targ v(c) val={vdd / 2} rise=1
echo "result $&fall $&rise" > delay.txt
.endc
.end
"""


def delay_table(out, corner):
    """Write the inverter delay table of one corner."""
    path = out / f"delay_{corner}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["wn_um", "wp_um", "mim_side_um", "mim_ff", "fall_ps", "rise_ps"])
        for width in INVERTER_WIDTHS:
            for side in MIM_SIDES:
                folder = out / "runs" / corner / f"inverter_w{width}_mim{side}"
                corners.run(delay_deck(corner, width, side), folder)
                words = (folder / "delay.txt").read_text().split()
                if len(words) != 3 or words[0] != "result":
                    raise RuntimeError(f"no delay measured in {folder}")
                fall, rise = float(words[1]), float(words[2])
                capacitance = mim_capacitance(corner, side)
                writer.writerow([width, round(PMOS_RATIO * width, 3), side, f"{capacitance * 1e15:.2f}",
                                 f"{fall * 1e12:.1f}", f"{rise * 1e12:.1f}"])
    print(f"tables: wrote {path}", file=sys.stderr)


def mim_capacitance(corner, side):
    """Return the kit's MIM capacitance of a square plate at a corner's cap setting."""
    cap = corners.corners()[corner].get("cap", "nom")
    text = (corners.COMBINED / "continuous" / f"parameters_cap_{cap}.spice").read_text()
    area = float(eval(re.search(r"sw_cap_mim_ca = \{(.*?)\}", text).group(1).replace("corner_factor", "1")))
    shrink = float(eval(re.search(r"sw_cap_mim_dw = \{(.*?)\}", text).group(1).replace("corner_factor", "1")))
    return area * (side + shrink * 1e6) ** 2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(corners.ROOT / "build" / "tables"))
    parser.add_argument("--corner", action="append", choices=TABLE_CORNERS)
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in arguments.corner or TABLE_CORNERS:
        print(f"tables: {corner}", file=sys.stderr)
        gm_id_table(out, corner)
        delay_table(out, corner)


if __name__ == "__main__":
    main()

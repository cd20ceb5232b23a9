"""SKY130 corner headers for the project's own block runs."""

import os
import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import waveform  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tda.limits.toml"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = pathlib.Path(PDK_ROOT) / "sky130A" / "libs.tech" / "combined"


# Crossings of the specification's ranges, run outside CI: low supply at the fast corners,
# passives against transistors at the slow and fast ones, and the skewed processes at both ends
CROSSINGS = {
    "ff_hot_low": {"process": "ff", "vdd": 1.62, "temp": 125, "res": "low", "cap": "low"},
    "ff_cold_low": {"process": "ff", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    "ss_cold_caplow": {"process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    "ss_hot_caplow": {"process": "ss", "vdd": 1.62, "temp": 125, "res": "low", "cap": "low"},
    "ff_hot_caphigh": {"process": "ff", "vdd": 1.98, "temp": 125, "res": "high", "cap": "high"},
    "ff_cold_caphigh": {"process": "ff", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
    "sf_cold": {"process": "sf", "vdd": 1.62, "temp": -40},
    "sf_hot": {"process": "sf", "vdd": 1.98, "temp": 125},
    "fs_cold": {"process": "fs", "vdd": 1.62, "temp": -40},
    "fs_hot": {"process": "fs", "vdd": 1.98, "temp": 125},
}
CROSSINGS = {name: dict(corner, name=name) for name, corner in CROSSINGS.items()}


def corners():
    """Return the corners of the locked limits and the crossings, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    found = {corner["name"]: corner for corner in table["corner"]}
    found.update(CROSSINGS)
    return found


def header(name, mismatch=False, seed=1):
    """Return the model lines of one corner, as signoff writes them."""
    corner = corners()[name]
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    switch = 1 if mismatch else 0
    lines = [
        f"* {name}: {process}, {corner['vdd']} V, {corner['temp']} C, res {res}, cap {cap}",
        f".param MC_MM_SWITCH={switch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name="run"):
    """Run one deck in batch mode in its own folder and return its log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(waveform.SPICEINIT)
    return waveform.simulate(folder, name, deck_text, RuntimeError)

# ============================================================================
# kit.py   ngspice runs on the SG13G2 models
# ============================================================================
import os
import pathlib
import re
import subprocess
import tempfile
import tomllib

ROOT     = pathlib.Path(__file__).resolve().parents[1]
LIMITS   = ROOT / "signoff/ain_esd.limits.toml"
CONFIG   = ROOT / "signoff/ain_esd.toml"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS   = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI     = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"

SPICEINIT = f"""set num_threads=1
set ngbehavior=hsa
osdi {OSDI}/psp103.osdi
osdi {OSDI}/psp103_nqs.osdi
osdi {OSDI}/r3_cmc.osdi
"""


def corner_libraries(process, res="typ", cap="typ"):
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
    ])


def run(deck):
    """Run one deck in a fresh folder and return its standard output."""
    with tempfile.TemporaryDirectory(prefix="ain_esd_") as folder:
        folder = pathlib.Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    failed = re.search(r"(?im)^(error|.*\bmeas\w*.*failed)", result.stdout + result.stderr)
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)(?:\s|$)")


def figures(text):
    """Collect 'name = number' lines printed by a deck, .meas lines with at= too."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match[1]] = float(match[2])
    return values


def locked_corners():
    """The corners of the locked limits, by name."""
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text()).get("corner", [])}


def spice_options():
    """The simulator options of the sign-off configuration."""
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options")
    if not options:
        raise RuntimeError(f"{CONFIG.relative_to(ROOT)} has no [spice] options")
    return options

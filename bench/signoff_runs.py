# ============================================================================
# signoff_runs.py   bench runs through signoff sim, judged by row
# ============================================================================
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import kit

LIMITS = [ROOT / "signoff/ain_esd.limits.toml", ROOT / "signoff/ain_esd.toml"]
CONFIG = ROOT / "signoff/ain_esd.toml"

# ----------------------------------------------------------------------------
# Limits of the binding rows, by figure
# ----------------------------------------------------------------------------

def row_limits():
    """Map BENCH.FIGURE to the binding rows, locked and own, that judge it."""
    limits = {}
    for path in LIMITS:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if not row.get("stretch"):
                limits.setdefault(row["figure"], []).append(row)
    return limits


def case_values(case):
    """Condition values of a run folder name such as rise_2.0_zap_-2000.0."""
    words = case.split("_") if case != "nominal" else []
    return {name: float(value) for name, value in zip(words[::2], words[1::2])}


def applies(row, corner, case, swept=()):
    """Whether a row judges this case; conditions named in swept are judged at every value."""
    if "corners" in row and corner not in row["corners"]:
        return False
    for name, value in case_values(case).items():
        if name in swept:
            continue
        allowed = row.get("at", {}).get(name, value)
        if value not in (allowed if isinstance(allowed, list) else [allowed]):
            return False
    return True


def verdict(limits, corner, bench, case, figure, value, swept=()):
    missed = [row["name"] for row in limits.get(f"{bench}.{figure}", [])
              if applies(row, corner, case, swept)
              and (value < row.get("min", -float("inf")) or value > row.get("max", float("inf")))]
    return "missed " + " ".join(missed) if missed else ""

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(config, bench, corner, arguments, out):
    """Run one bench at one corner and return {case: {figure: value}}."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(out), *arguments]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # signoff sim also exits 1 for a missed row, which the records keep
    missed = re.search(r"(?m)^row \w+, missed", done.stdout)
    unmeasured = re.search(r"(?m)^row \w+, not measured", done.stdout)
    if done.returncode != 0 and (not missed or unmeasured):
        raise RuntimeError(f"{' '.join(command)} failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")

    cases = {}
    for folder in sorted((pathlib.Path(out) / "spec" / bench).glob(f"{corner}*")):
        figures = {}
        for log in ("run.log", "post.log"):
            if (folder / log).is_file():
                figures.update(kit.figures((folder / log).read_text()))
        if not figures:
            raise RuntimeError(f"{folder} printed no figure")
        cases[folder.name[len(corner):].strip("_") or "nominal"] = figures
    if not cases:
        raise RuntimeError(f"{bench} at {corner} left no run folder")
    return cases


def view():
    """Cells simulated from their layout, as the configuration lists them."""
    config = tomllib.loads(CONFIG.read_text())
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    return "extracted " + " ".join(drawn) if drawn else "schematic"

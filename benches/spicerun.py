# ==============================================================================
# spicerun.py  --  ngspice runs for the DUMAQ benches
# ==============================================================================
"""Corner headers, run folders and 'name = value' parsing shared by the benches.

Inside signoff the header and the cell netlist come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. By hand, the same header is written from the corner table
below and every block file in analog/ is included.
"""
import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"

# ------------------------------------------------------------------------------
# Corners (as in the specification's limits)
# ------------------------------------------------------------------------------
CORNERS = {
    "typ":  dict(process="tt", vdd=1.20, temp=27,  res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}
BLOCKS = ["iref", "dco", "ckbuf", "latch", "div2", "divm", "tdc", "outbuf"]


def corner():
    """The corner in force: signoff's environment, else DUMAQ_CORNER (default typ).

    DUMAQ_TEMP, DUMAQ_VDD, DUMAQ_RES and DUMAQ_CAP override the named corner's own.
    """
    if "SIGNOFF_CORNER" in os.environ:
        return dict(name=os.environ["SIGNOFF_CORNER"],
                    process=os.environ["SIGNOFF_PROCESS"],
                    vdd=float(os.environ["SIGNOFF_VDD"]),
                    temp=float(os.environ["SIGNOFF_TEMP"]),
                    res=os.environ.get("SIGNOFF_RES", "typ"),
                    cap=os.environ.get("SIGNOFF_CAP", "typ"),
                    hbt=os.environ.get("SIGNOFF_HBT", "typ"))
    name = os.environ.get("DUMAQ_CORNER", "typ")
    c = dict(CORNERS[name], name=name)
    if "DUMAQ_TEMP" in os.environ:
        c["temp"] = float(os.environ["DUMAQ_TEMP"])
    if "DUMAQ_VDD" in os.environ:
        c["vdd"] = float(os.environ["DUMAQ_VDD"])
    # passive corners apart
    for key in ("res", "cap"):
        if f"DUMAQ_{key.upper()}" in os.environ:
            c[key] = os.environ[f"DUMAQ_{key.upper()}"]
    return c


def header_lines(seed=None):
    """Model and corner lines for a deck; with a seed, the kit's mismatch models."""
    if "SIGNOFF_HEADER" in os.environ and seed is None:
        return [f".include {os.environ['SIGNOFF_HEADER']}"]
    c = corner()
    mm = "" if seed is None else "_mismatch"
    return [
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}{mm}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}{mm}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}{mm}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}{mm}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}{mm}",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".option seed={seed or os.environ.get('SIGNOFF_SEED') or 1}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]


def netlist_lines(blocks=None):
    """The blocks' subcircuits: signoff's netlist, else the files in analog/.

    By hand, $DUMAQ_DIV2 names an extracted div2 (make extract writes
    build/extracted/div2.spice) to take in place of analog/div2.spice, as
    signoff takes it where div2 has its layout key."""
    if "SIGNOFF_NETLIST" in os.environ:
        return [f".include {os.environ['SIGNOFF_NETLIST']}"]
    names = BLOCKS if blocks is None else blocks
    drawn = os.environ.get("DUMAQ_DIV2")
    if drawn and not Path(drawn).is_file():
        raise FileNotFoundError(f"DUMAQ_DIV2 names {drawn}, which does not exist")
    return [f".include {Path(drawn).resolve() if n == 'div2' and drawn else ROOT / 'analog' / (n + '.spice')}"
            for n in names]


def div2_drawn():
    """True when the netlist in use holds div2 extracted from its layout."""
    path = os.environ.get("SIGNOFF_NETLIST") or os.environ.get("DUMAQ_DIV2")
    return bool(path) and "* div2, extracted" in Path(path).read_text()


DIV2_START_TABLE = ROOT / "benches" / "decks" / "div2_start_drawn.json"
DIV2_START_NODES = ("div2_vc", "div2_o1", "div2_m")


def div2_start_values(c=None, table=None):
    """The drawn corrector's settled nodes for the corner's process at the nearest supply and temperature.

    The table (benches/div2_start.py) holds each process, supply and
    temperature that a bench runs div2 at; a condition between its entries
    takes the nearest one (a start only: the run settles from there).
    """
    c = c or corner()
    entries = json.loads(Path(table or DIV2_START_TABLE).read_text())["entries"]
    same = [e for e in entries if e["process"] == c["process"]]
    if not same:
        raise SimulationError(f"no corrector start for process {c['process']} in {table or DIV2_START_TABLE}")
    best = min(same, key=lambda e: abs(e["vdd"] - c["vdd"]) / 0.12 + abs(e["temp"] - c["temp"]) / 165)
    return {name: best[name] for name in DIV2_START_NODES}


def div2_start(folder, values=None):
    """The duty corrector's start (.ic) for the div2 in use, copied into folder as div2_start.inc.

    The drawn block's start takes its nodes' values as parameters: from the
    table, or values (the table's generator).
    """
    kind = "drawn" if div2_drawn() else "schematic"
    text = (ROOT / "benches" / "decks" / f"div2_start_{kind}.inc").read_text()
    if kind == "drawn":
        values = values or div2_start_values()
        text += "".join(f".param {name}={values[name]:.4f}\n" for name in DIV2_START_NODES)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "div2_start.inc").write_text(text)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
def run_dir(sub):
    """A run folder: under $SIGNOFF_DIR inside signoff, else $DUMAQ_RUNS or build/runs/."""
    base = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("DUMAQ_RUNS") or ROOT / "build" / "runs")
    path = base / sub
    path.mkdir(parents=True, exist_ok=True)
    return path


def write_spiceinit(folder):
    """Kit models as OSDI, one thread a run."""
    lines = [f"osdi '{OSDI / n}'" for n in
             ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines += ["set num_threads=1", "set ngbehavior=hsa"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_values(text):
    """'name = number' lines of an ngspice log, as floats."""
    values = {}
    for line in text.splitlines():
        m = VALUE.match(line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    return values


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name="deck", timeout=3600):
    """Write the deck, run ngspice in batch mode, return its parsed values and log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                          capture_output=True, text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    # a deck's own `stop when` pauses print "doAnalyses: pause requested"
    if proc.returncode != 0 or re.search(r"(?m)^\s*Error|simulation\(s\) aborted|doAnalyses: (?!pause)", log):
        raise SimulationError(f"ngspice failed in {path}: see {name}.log")
    return parse_values(log), log


def bench_include(folder, params=None, blocks=None, header=None, netlist=None):
    """bench.inc for a committed deck: corner header, block netlist and the deck's parameters."""
    lines = ["* bench.inc: corner, blocks and parameters of this run"]
    lines += (header or header_lines()) + (netlist or netlist_lines(blocks))
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    path = Path(folder) / "bench.inc"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(deck, folder, params=None, blocks=None, name=None, timeout=3600, header=None,
             netlist=None):
    """Run a committed deck of benches/decks in folder, with its bench.inc written beside it.

    The deck holds the circuit around the blocks and starts with `.include bench.inc`;
    only the corner, the netlist and the values of its .param lines come from here.
    """
    source = Path(deck)
    if not source.is_absolute():
        source = ROOT / "benches" / "decks" / source
    text = source.read_text()
    if ".include bench.inc" not in text:
        raise SimulationError(f"{source} does not include bench.inc")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench_include(folder, params, blocks, header, netlist)
    return run(text, folder, name or source.stem, timeout)


def run_many(jobs, workers=None):
    """Run (deck, folder, name) jobs in parallel, each a single-threaded ngspice."""
    # signoff already runs corners side by side, so a bench inside it stays on one core
    default = "1" if "SIGNOFF_DIR" in os.environ else "4"
    workers = workers or int(os.environ.get("DUMAQ_JOBS", default))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))

import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Lines of an ngspice log that void a run. A failed gmin or source stepping is only a warning,
# because the operating point then comes from a transient run.
LOG_FAULTS = (
    re.compile(r"\berror\b", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"^(?!\s*warning).*\bfailed\b", re.I),
    re.compile(r"\bfatal\b", re.I),
    re.compile(r"\baborted\b", re.I),
    re.compile(r"simulation interrupted", re.I),
    re.compile(r"\bsingular matrix\b", re.I),
)
MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
INCLUDE = re.compile(r"^\s*\.include\s+['\"]?(\S+?)['\"]?\s*$", re.I)
END = re.compile(r"^\s*\.end\s*$", re.I)


class BenchError(RuntimeError):
    pass


@dataclass
class Settings:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    corner: str
    temp: str
    values: dict          # remaining SIGNOFF_* entries, by lower-case name


def settings_from_environment(environ=None):
    environ = os.environ if environ is None else environ
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    header, netlist = Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"file not found: {path}")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {environ['SIGNOFF_VDD']!r}") from None
    folder = Path(environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    values = {name[len("SIGNOFF_"):].lower(): value for name, value in environ.items()
              if name.startswith("SIGNOFF_")}
    return Settings(header=header, netlist=netlist, folder=folder, vdd=vdd,
                    corner=environ.get("SIGNOFF_CORNER", ""), temp=environ.get("SIGNOFF_TEMP", ""),
                    values=values)


def float_setting(settings, name, default=None):
    text = settings.values.get(name)
    if text is None:
        if default is None:
            raise BenchError(f"environment lacks SIGNOFF_{name.upper()}")
        return default
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name.upper()} is not a number: {text!r}") from None


# DECK ASSEMBLY
def _expand(path, root, first, out):
    lines = Path(path).read_text().replace("$ROOT", str(root)).splitlines()
    if first:
        lines = lines[1:]
    for line in lines:
        match = INCLUDE.match(line)
        if match and os.path.abspath(match.group(1)).startswith(os.path.abspath(Path(root) / "levels") + os.sep):
            if not Path(match.group(1)).is_file():
                raise BenchError(f"level not found: {match.group(1)}")
            _expand(match.group(1), root, False, out)
        elif not END.match(line):
            out.append(line)


def _includes(path, target):
    return target in Path(path).read_text(errors="replace")


def build_deck(template, settings, params=(), root=ROOT, extra=(), netlist=None):
    """Deck text: the template's title, the header and netlist (sign-off's, unless NETLIST is given),
    the template with its levels inlined and $ROOT replaced, then extra lines and .param overrides."""
    template = Path(template)
    netlist = settings.netlist if netlist is None else netlist
    title = template.read_text().splitlines()[0] if template.is_file() else ""
    if not title.strip() or title.lstrip().startswith("."):
        raise BenchError(f"template has no title line: {template}")

    lines = [title, f".include {settings.header}", f".include {netlist}"]

    # The kit's cells come after the netlist. ngspice keeps the first definition of a subcircuit, so
    # any cell that sign-off supplies wins, and only the missing ones are taken from the kit.
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    if not (_includes(settings.header, str(stdcells)) or _includes(netlist, str(stdcells))):
        lines.append(f".include {stdcells}")

    body = []
    _expand(template, root, True, body)
    lines += body
    lines += list(extra)
    lines += [f".param {name}={value}" for name, value in params]
    lines.append(".end")
    return "\n".join(lines) + "\n"


# PARALLEL FINGERS
# Extraction gives every finger of a drawn transistor as an instance of its own, so the drawn first
# integrator comes back as 270 MOS instances, 59 once merged. Fingers that share all four nets, the model, w and l
# are the same device m times over: one instance with m = their count and the mean of their junction
# areas and perimeters carries the same currents, charges and junction capacitance, and costs one device
# evaluation instead of m. Only a nominal run may merge them, because in a mismatch run each finger draws
# its own deviation and m copies share one draw.
MOS_LINE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_nmos|sg13_lv_pmos)((?: \S+=\S+)*)\s*$", re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _number(text):
    text = text.lower()
    try:
        if text[-1:] in SUFFIX:
            return float(text[:-1]) * SUFFIX[text[-1]]
        return float(text)
    except ValueError:
        raise BenchError(f"not a number in a device line: {text!r}") from None


def merge_fingers(text, header=""):
    """Netlist text with the MOS fingers of each subcircuit that share drain, gate, source, bulk, model,
    w, l and ng merged into one instance (m = their count) with their mean ad, as, pd and ps. HEADER is the
    run's header, whose mismatch libraries refuse the merge. Returns the text and the numbers of MOS
    instances before and after."""
    if "_mismatch" in text or "_mismatch" in header:
        raise BenchError("fingers are merged only in a nominal run")
    lines = text.splitlines()
    out, groups, order = [], {}, []
    before = after = 0

    def flush():
        nonlocal after
        for key in order:
            name, nets, model, params, members = groups[key]
            count = sum(_number(p.get("m", "1")) for p in members)
            merged = dict(params)
            for area in ("ad", "as", "pd", "ps"):
                given = [p[area] for p in members if area in p]
                if not given:
                    continue
                if len(given) != len(members):
                    raise BenchError(f"{name}: some fingers lack {area}, so their mean is not known")
                merged[area] = f"{sum(_number(value) for value in given) / len(given):.6g}"
            merged["m"] = f"{count:g}"
            out.append(" ".join([name, *nets, model] + [f"{k}={v}" for k, v in merged.items()]))
            after += 1
        groups.clear()
        order.clear()

    for index, line in enumerate(lines):
        following = lines[index + 1] if index + 1 < len(lines) else ""
        match = MOS_LINE.match(line)
        if match and not following.startswith("+"):
            name, drain, gate, source, bulk, model, tail = match.groups()
            params = dict(item.split("=", 1) for item in tail.split())
            if source < drain:        # one orientation for a device drawn either way round
                drain, source = source, drain
                for one, other in (("ad", "as"), ("pd", "ps")):
                    first, second = params.pop(one, None), params.pop(other, None)
                    if second is not None:
                        params[one] = second
                    if first is not None:
                        params[other] = first
            key = (drain, gate, source, bulk, model.lower(), params.get("w"), params.get("l"), params.get("ng", "1"))
            if key not in groups:
                groups[key] = (name, (drain, gate, source, bulk), model, params, [])
                order.append(key)
            groups[key][4].append(params)
            before += 1
            continue
        if re.match(r"^\s*\.ends\b", line, re.I):
            flush()
        out.append(line)
    flush()
    return "\n".join(out) + "\n", before, after


# RUN
@dataclass
class Run:
    log: str
    seconds: float        # wall clock
    cpu_seconds: float    # ngspice and its children


def run_ngspice(deck_path, log_path):
    deck_path, log_path = Path(deck_path), Path(log_path)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        fault = first_fault(text)
        raise BenchError(f"ngspice exit {result.returncode}" + (f": {fault}" if fault else ""))
    return Run(log=text, seconds=seconds, cpu_seconds=cpu)


def run_through(write_deck, deck_path, log_path, settings):
    """Runs the deck that write_deck(setting) writes, once for each setting in turn until one gets
    through. Only a stop with "timestep too small" moves on to the next setting, and the log of each
    stopped run is kept as LOG.attemptN.log. Returns the run, the number of runs and their CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for attempt, setting in enumerate(settings, start=1):
        write_deck(setting)
        try:
            run = run_ngspice(deck_path, log_path)
        except BenchError as fault:
            if "timestep too small" not in str(fault).lower() or attempt == len(settings):
                raise
            Path(log_path).replace(Path(log_path).with_suffix(f".attempt{attempt}.log"))
            continue
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        return run, attempt, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    raise BenchError("no setting given")


def set_control(text, name, value):
    """Deck text with the control line `set NAME=...` changed to VALUE. The line must occur once."""
    pattern = re.compile(rf"^set {re.escape(name)}=\S+$", re.M)
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"deck has no single 'set {name}=' line")
    return pattern.sub(f"set {name}={value}", text)


def set_option(text, name, value):
    """Deck text with its one `.option NAME=...` line set to VALUE."""
    pattern = re.compile(rf"^\.option {re.escape(name)}=\S+$", re.M)
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"deck has no single '.option {name}=' line")
    return pattern.sub(f".option {name}={value}", text)


def set_method(text, method):
    """Deck text with the integration method of its one `.option rshunt=... method=...` line set to METHOD."""
    pattern = re.compile(r"^(\.option rshunt=\S+ method=)\S+$", re.M)
    if len(pattern.findall(text)) != 1:
        raise BenchError("deck has no single '.option rshunt=... method=' line")
    return pattern.sub(lambda match: match.group(1) + method, text)


def first_fault(log):
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in LOG_FAULTS):
            return line.strip()
    return None


def check_log(log):
    fault = first_fault(log)
    if fault:
        raise BenchError(f"ngspice: {fault}")


def read_measures(log, names):
    """Values printed as `name = number` in the log, the last one of each name."""
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError(f"measure missing from the log: {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def format_figures(figures):
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())

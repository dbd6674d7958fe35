#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py     Datasheet tables from a signoff run folder
# ---------------------------------------------------------------------------

import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
FIGURE_LINE = re.compile(r"^([A-Za-z0-9_]+) = (\S+)\s*$")
SCRIPT = "scripts/datasheet.py"


class InputError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not a finite number")
    return value


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------


class Run:
    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        if not (self.folder / "spec").is_dir():
            raise InputError(f"{self.folder}: no spec folder, not a signoff run folder")
        if self.folder.parent.name != "signoff" or self.folder.parent.parent.name != "build":
            raise InputError(f"{self.folder}: a run folder lies at ROOT/build/signoff/NAME")
        self.root = self.folder.parents[2]
        self.commit = self.git("rev-parse", "--short", "HEAD")
        self.values = self.read_values()
        self.limits = self.read_limits()
        self.verdict = self.read_verdict()
        self.logs = {}

    def git(self, *arguments):
        result = subprocess.run(["git", "-C", str(self.root), *arguments], capture_output=True, text=True)
        if result.returncode != 0 or not result.stdout.strip():
            raise InputError(f"{self.root}: git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    def read_values(self):
        path = self.folder / "spec" / "values.csv"
        if not path.is_file():
            raise InputError(f"{path}: missing")
        values = {}
        with open(path, newline="") as file:
            reader = csv.DictReader(file)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise InputError(f"{path}: no header with row, where, value and unit")
            for line, entry in enumerate(reader, start=2):
                key = (entry["row"], entry["where"])
                if key in values:
                    raise InputError(f"{path}:{line}: {key[0]} at {key[1]} given twice")
                values[key] = number(entry["value"], f"{path}:{line}")
        if not values:
            raise InputError(f"{path}: no rows")
        return values

    # Limits of every row, from the configuration and the files it includes
    def read_limits(self):
        limits = {}
        pending = [self.root / "signoff" / f"{self.folder.name}.toml"]
        while pending:
            path = pending.pop()
            if not path.is_file():
                raise InputError(f"{path}: missing")
            with open(path, "rb") as file:
                try:
                    config = tomllib.load(file)
                except tomllib.TOMLDecodeError as error:
                    raise InputError(f"{path}: {error}") from None
            if "include" in config:
                pending.append(self.root / config["include"])
            for row in config.get("spec", []):
                limits[row["name"]] = row
        return limits

    def read_verdict(self):
        path = self.folder / "report.json"
        try:
            with open(path) as file:
                verdict = json.load(file)["verdict"]
        except (OSError, ValueError, KeyError) as error:
            raise InputError(f"{path}: no verdict ({error})") from None
        if not isinstance(verdict, str) or not verdict:
            raise InputError(f"{path}: garbled verdict")
        return verdict

    def value(self, row, corner):
        if (row, corner) not in self.values:
            raise InputError(f"{self.folder}/spec/values.csv: no {row} at {corner}")
        return self.values[(row, corner)]

    def limit(self, row):
        if row not in self.limits:
            raise InputError(f"no row {row} in the configuration of {self.folder.name}")
        entry = self.limits[row]
        unit = entry.get("unit", "")
        parts = []
        if "min" in entry:
            parts.append(f"at least {entry['min']:g}")
        if "max" in entry:
            parts.append(f"at most {entry['max']:g}")
        if not parts:
            raise InputError(f"row {row} has no limit")
        text = " and ".join(parts) + (f" {unit}" if unit else "")
        if "corners" in entry:
            text += " at " + " and ".join(entry["corners"])
        return f"{text} (``{row}``)"

    # "name = value" lines of a bench's log. A key printed twice counts as
    # garbled only when it is asked for.
    def log(self, bench, corner, name="command.log"):
        path = self.folder / "spec" / bench / corner / name
        if path not in self.logs:
            if not path.is_file():
                raise InputError(f"{path}: missing")
            figures = {}
            comments = []
            for line in path.read_text().splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    figures.setdefault(match.group(1), []).append(match.group(2))
                elif line.startswith("#"):
                    comments.append(line[1:].strip())
            self.logs[path] = (figures, comments)
        return path, self.logs[path]

    def figure(self, bench, corner, key, name="command.log"):
        path, (figures, _) = self.log(bench, corner, name)
        if key not in figures:
            raise InputError(f"{path}: no {key}")
        if len(figures[key]) != 1:
            raise InputError(f"{path}: {key} printed {len(figures[key])} times")
        return number(figures[key][0], f"{path}: {key}")

    def comment(self, bench, corner, pattern, name="command.log"):
        path, (_, comments) = self.log(bench, corner, name)
        found = [match.group(1) for match in map(re.compile(pattern).match, comments) if match]
        if len(found) != 1:
            raise InputError(f"{path}: {len(found)} comments match '{pattern}', not one")
        return found[0]

    def file(self, bench, corner, name):
        path = self.folder / "spec" / bench / corner / name
        if not path.is_file():
            raise InputError(f"{path}: missing")
        return path


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------


def fixed(value, digits):
    text = f"{value:.{digits}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


# Each table sits between two comment lines that datasheet.rst names in its
# include directives, so a renamed table breaks the document's build.
def table(name, header, rows, widths=None):
    columns = len(header)
    for row in rows:
        if len(row) != columns:
            raise InputError(f"table {name}: a row has {len(row)} cells, not {columns}")
        for cell in row:
            if not str(cell).strip():
                raise InputError(f"table {name}: an empty cell in row '{row[0]}'")
    lines = [f".. ---- {name} ----", "", ".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + str(cell))
    lines += ["", f".. ---- end {name} ----", ""]
    return lines


def per_corner(getter, digits):
    return [fixed(getter(corner), digits) for corner in CORNERS]


def run_fields(run):
    return [
        ".. ---- run ----",
        "",
        f":Run: ``signoff run signoff/{run.folder.name}.toml`` at commit {run.commit}",
        f":Folder: ``build/signoff/{run.folder.name}``",
        f":Verdict: {run.verdict}",
        "",
        ".. ---- end run ----",
        "",
    ]


def results_table(run):
    value = run.value
    model = lambda key: lambda corner: run.figure("model", corner, key)
    loop = lambda key: lambda corner: run.figure("loop", corner, key)
    rows = [
        ["Lowest frequency (GHz)", *per_corner(lambda c: value("range_low", c), 2),
         "``ring``, schematic", run.limit("range_low")],
        ["Highest frequency (GHz)", *per_corner(lambda c: value("range_high", c), 2),
         "``ring``, schematic", run.limit("range_high")],
        ["Least band overlap (%)", *per_corner(lambda c: value("band_overlap", c), 1),
         "``ring``, schematic", run.limit("band_overlap")],
        ["Phase margin (deg)", *per_corner(lambda c: value("phase_margin", c), 2),
         "``model``, model", run.limit("phase_margin")],
        ["Fractional spur at 23 + 1/64 after trim (dBc)", *per_corner(lambda c: value("fractional_spur", c), 2),
         "``model``, model", run.limit("fractional_spur")],
        ["The same at code 128 (dBc)", *per_corner(model("spur_mid_dbc"), 2), "``model``, model", "none"],
        ["Trim from code 128 to ``cal_done`` (us)", *per_corner(lambda c: value("lms_convergence", c), 0),
         "``model``, model", run.limit("lms_convergence")],
        ["Residual mismatch after trim (%)", *per_corner(lambda c: value("residual_mismatch", c), 2),
         "``model``, pump and DAC on schematic at the model's code", run.limit("residual_mismatch")],
        ["Random jitter, 10 kHz to 100 MHz (ps rms)", "not run", fixed(value("random_jitter", "ss"), 2),
         "not run", "``model``, estimate", run.limit("random_jitter")],
        ["Supply jitter, 10 mV at 50 MHz (ps pp)", *per_corner(lambda c: value("supply_jitter", c), 2),
         "``ripple``, schematic", run.limit("supply_jitter")],
        ["Frequency error after the phase step (ppm)", *per_corner(lambda c: value("lock_corners", c), 1),
         "``loop``, settling run, schematic", run.limit("lock_corners")],
        ["Model against transistors (%)", *per_corner(lambda c: value("model_agreement", c), 2),
         "``loop``, model and transistor run", run.limit("model_agreement")],
        ["Analog supply power (mW)", *per_corner(loop("power_mw"), 3),
         "``loop``, transistor run, schematic", run.limit("power")],
        ["Band switch error, worst (%)", *per_corner(lambda c: value("band_switch_error", c), 3),
         "``ring_switch``, schematic", run.limit("band_switch_error")],
        ["Band temperature margin, 5000 ppm spread (mV)",
         *per_corner(lambda c: value("band_temperature_margin", c), 1),
         "``temperature``, schematic", run.limit("band_temperature_margin")],
        ["The same without spread (mV)",
         *per_corner(lambda c: run.figure("temperature", c, "margin_no_spread_mv"), 1),
         "``temperature``, schematic", "none"],
        ["Gain trim, least step (LSB)", *per_corner(lambda c: value("gain_trim_step_min", c), 3),
         "``model``, DAC fit on schematic", run.limit("gain_trim_step_min")],
        ["Gain trim, largest step (LSB)", *per_corner(lambda c: value("gain_trim_step_max", c), 3),
         "``model``, DAC fit on schematic", run.limit("gain_trim_step_max")],
    ]
    return table("results", ["Figure", "tt", "ss", "ff", "Run", "Limit"], rows, [30, 9, 9, 9, 22, 21])


def loop_table(run):
    loop = lambda key: lambda corner: run.figure("loop", corner, key)
    errors = lambda corner: f"{run.figure('loop', corner, 'count_errors'):.0f}, " \
                            f"{run.figure('loop', corner, 'sign_errors'):.0f}"
    rows = [
        ["Band of the run", *per_corner(loop("run_band"), 0), "fit"],
        ["vctrl at lock (V)", *per_corner(loop("lock_vctrl_v"), 3), "fit"],
        ["vctrl at the start, from the preset (V)", *per_corner(loop("start_vctrl_v"), 3),
         "operating point, schematic"],
        ["Frequency error, last 64 cycles (ppm)", *per_corner(loop("freq_error_ppm"), 2),
         "settling run, schematic"],
        ["VCO count errors, sign errors", *[errors(corner) for corner in CORNERS], "transistor run, schematic"],
        ["Model against transistors (%)", *per_corner(loop("model_error_pct"), 2), "model and transistor run"],
    ]
    return table("loop", ["Figure", "tt", "ss", "ff", "Run"], rows, [36, 12, 12, 12, 28])


def startup_table(run):
    model = lambda key: lambda corner: run.figure("model", corner, key)
    rows = [
        ["Preset settling to 5 mV, worst start (ns)", *per_corner(lambda c: run.value("preset_settling", c), 0),
         "``preset``, schematic"],
        ["Band chosen by band search", *per_corner(model("coldstart_band"), 0), "``model``, cold start, model"],
        ["LOCK after ``rst_n`` rises (us)", *per_corner(model("coldstart_lock_us"), 1),
         "``model``, cold start, model"],
        ["``cal_done`` after ``rst_n`` rises (us)", *per_corner(model("coldstart_cal_done_us"), 0),
         "``model``, cold start, model"],
        ["Band searches until LOCK", *per_corner(model("coldstart_searches"), 0), "``model``, cold start, model"],
    ]
    return table("startup", ["Figure", "tt", "ss", "ff", "Run"], rows, [36, 12, 12, 12, 28])


def tuning_table(run):
    ring = lambda key: lambda corner: run.figure("ring", corner, key, "run.log")
    rows = [
        ["Lowest frequency, band 0 at 0.20 V (GHz)", *per_corner(ring("fmin_ghz"), 2)],
        ["Highest frequency, band 15 at 0.45 V (GHz)", *per_corner(ring("fmax_ghz"), 2)],
        ["Least band overlap (%)", *per_corner(ring("overlap_pct"), 1)],
        ["Kvco of band 0 (GHz/V)", *per_corner(ring("kvco_b0_ghz_per_v"), 2)],
        ["Kvco of band 8 (GHz/V)", *per_corner(ring("kvco_b8_ghz_per_v"), 2)],
        ["Kvco of band 15 (GHz/V)", *per_corner(ring("kvco_b15_ghz_per_v"), 2)],
    ]
    return table("tuning", ["Figure", "tt", "ss", "ff"], rows, [46, 18, 18, 18])


def jitter_table(run):
    figure = lambda bench, key: fixed(run.figure(bench, "ss", key), 2)
    worst = run.comment("model", "ss", r"^worst quantisation record: (seed[0-9]+_f1)$")
    worst_wire = run.comment("model_wire2", "ss", r"^worst quantisation record: (seed[0-9]+_f1)$")
    sources = [
        ("Ring", "rj_ring_ps"),
        ("Pump, offset sink, DAC and bias", "rj_pump_ps"),
        ("Filter resistor", "rj_resistor_ps"),
        ("Quantisation after trim, worst seed", "rj_quant_ps"),
        ("Divider", "rj_divider_ps"),
        ("Detector", "rj_detector_ps"),
        ("Buffer", "rj_buffer_ps"),
        ("Reference, assumed profile", "rj_reference_ps"),
        ("Total without the reference", "rj_no_ref_ps"),
        ("Total", "rj_ps"),
    ]
    rows = [[label, figure("model", key), figure("model_wire2", key)] for label, key in sources]
    rows.insert(4, ["Worst seed of the quantisation", worst.removesuffix("_f1").removeprefix("seed"),
                    worst_wire.removesuffix("_f1").removeprefix("seed")])
    return table("jitter", ["Source (ps rms)", "Wire loads 1x", "Wire loads 2x"], rows, [52, 24, 24])


def operating_table(run):
    figure = lambda key, digits: fixed(run.figure("model", "ss", key), digits)
    rows = [
        ["Band", figure("jitter_band", 0)],
        ["vctrl (V)", figure("jitter_vctrl_v", 3)],
        ["Kvco (GHz/V)", figure("jitter_kvco_ghz_per_v", 3)],
        ["Pump current (uA)", figure("jitter_icp_ua", 1)],
        ["Closed-loop bandwidth, -3 dB (MHz)", figure("jitter_bandwidth_mhz", 2)],
    ]
    return table("operating", ["Operating point at ss", "Value"], rows, [60, 40])


# L(f) of every source at the decades of the band, from the jitter tool's file
def phase_noise_table(run):
    path = run.file("model", "ss", "phase_noise.txt")
    columns = ["offset_hz", "ring", "pump", "resistor", "divider", "detector", "buffer", "reference", "total"]
    header = None
    points = []
    for number_of_line, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("# offset_hz"):
            header = line[1:].split()
            continue
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        if len(words) != len(columns):
            raise InputError(f"{path}:{number_of_line}: {len(words)} values, not {len(columns)}")
        points.append([number(word, f"{path}:{number_of_line}") for word in words])
    if header != columns:
        raise InputError(f"{path}: the columns are not {' '.join(columns)}")
    rows = []
    for offset in (1e4, 1e5, 1e6, 1e7, 1e8):
        near = [point for point in points if abs(point[0] / offset - 1) < 1e-3]
        if len(near) != 1:
            raise InputError(f"{path}: {len(near)} points at {offset:g} Hz, not one")
        point = near[0]
        label = f"{offset / 1e6:g} MHz" if offset >= 1e6 else f"{offset / 1e3:g} kHz"
        rows.append([label, *[fixed(value, 1) for value in (point[8], *point[1:8])]])
    return table("phase_noise", ["Offset", "Total", "Ring", "Pump", "Resistor", "Divider", "Detector", "Buffer",
                                 "Reference"], rows)


def supply_table(run):
    ripple = lambda key: lambda corner: run.figure("ripple", corner, key)
    bands = lambda corner: ", ".join(f"{run.figure('ripple', corner, f'band_{name}'):.0f}"
                                     for name in ("5g0", "5g75", "6g5"))
    rows = [
        ["At 5.0 GHz (ps pp)", *per_corner(ripple("dj_pp_5g0_ps"), 2)],
        ["At 5.75 GHz (ps pp)", *per_corner(ripple("dj_pp_5g75_ps"), 2)],
        ["At 6.5 GHz (ps pp)", *per_corner(ripple("dj_pp_6g5_ps"), 2)],
        ["Worst (ps pp)", *per_corner(ripple("dj_pp_ps"), 2)],
        ["Bands at 5.0, 5.75 and 6.5 GHz", *[bands(corner) for corner in CORNERS]],
        ["Worst with every wire load doubled (ps pp)",
         *per_corner(lambda corner: run.figure("ripple_wire2", corner, "dj_pp_ps"), 2)],
    ]
    return table("supply", ["Figure", "tt", "ss", "ff"], rows, [46, 18, 18, 18])


def spur_table(run):
    model = lambda key: lambda corner: run.figure("model", corner, key)

    def worst_seed(corner):
        level = run.figure("model", corner, "spur_dbc")
        seeds = sorted({int(match.group(1)) for key in run.log("model", corner)[1][0]
                        for match in [re.match(r"^seed([0-9]+)_f1_spur_dbc$", key)] if match})
        if not seeds:
            raise InputError(f"model at {corner}: no seed's spur")
        found = [seed for seed in seeds if run.figure("model", corner, f"seed{seed}_f1_spur_dbc") == level]
        if not found:
            raise InputError(f"model at {corner}: no seed gives spur_dbc {level}")
        return found[0], seeds

    def codes(corner):
        _, seeds = worst_seed(corner)
        trimmed = [run.figure("model", corner, f"seed{seed}_f1_trimmed_code") for seed in seeds]
        return f"{min(trimmed):.1f} to {max(trimmed):.1f}"

    def rerun(name):
        def level(corner):
            seed = run.comment("model", corner, r"^(seed[0-9]+)_f1$", f"spur_spectrum_{name}.log")
            if seed != f"seed{worst_seed(corner)[0]}":
                raise InputError(f"model at {corner}: the {name} spectrum is of {seed}, not the spur row's seed")
            return run.figure("model", corner, "spur_dbc", f"spur_spectrum_{name}.log")
        return level

    rows = [
        ["After trim, worst seed (dBc)", *per_corner(model("spur_dbc"), 2)],
        ["At code 128, worst seed (dBc)", *per_corner(model("spur_mid_dbc"), 2)],
        ["Seed of the row", *[str(worst_seed(corner)[0]) for corner in CORNERS]],
        ["Trimmed codes over the seeds", *[codes(corner) for corner in CORNERS]],
        ["That seed rerun at code 128 (dBc)", *per_corner(rerun("mid"), 2)],
        ["That seed rerun at its trimmed code (dBc)", *per_corner(rerun("trimmed"), 2)],
        ["That seed held at the check's codes, worse of the two (dBc)", *per_corner(model("spur_check_dbc"), 2)],
        ["That seed with the DAC off (dBc)", *per_corner(model("spur_dac_off_dbc"), 2)],
        ["With every wire load doubled, after trim (dBc)",
         *per_corner(lambda corner: run.figure("model_wire2", corner, "spur_dbc"), 2)],
    ]
    return table("spur", ["Figure", "tt", "ss", "ff"], rows, [46, 18, 18, 18])


def power_table(run):
    analog = {corner: run.figure("loop", corner, "power_mw") for corner in CORNERS}
    slow = run.figure("flow", "tt", "power_slow_uw") / 1000
    fast = run.figure("flow", "tt", "power_fast_uw") / 1000
    for name, value in (("power_slow_uw", slow), ("power_fast_uw", fast)):
        if not value > 0:
            raise InputError(f"flow: {name} is not positive")
    rows = [
        *[[f"Analog blocks at {corner}", fixed(analog[corner], 3), "``loop``, transistor run, schematic"]
          for corner in CORNERS],
        ["Logic at the flow's slow corner", fixed(slow, 3), "``flow``, power report of the routed logic"],
        ["Logic at the flow's fast corner", fixed(fast, 3), "``flow``, power report of the routed logic"],
        ["Analog at tt and the larger logic figure", fixed(analog["tt"] + max(slow, fast), 3),
         "sum of the rows above"],
    ]
    return table("power", ["Supply power", "mW", "Run"], rows, [40, 15, 45])


def logic_table(run):
    flow = lambda key: run.figure("flow", "tt", key)
    rows = [
        ["Route, antenna, slew, capacitance and fanout violations",
         f"{flow('route_violations'):.0f} ({flow('drc_violations'):.0f}, {flow('antenna_violations'):.0f}, "
         f"{flow('max_slew_violations'):.0f}, {flow('max_cap_violations'):.0f}, "
         f"{flow('max_fanout_violations'):.0f})",
         "``flow``, routed logic", run.limit("flow_route")],
        ["Worst setup slack, slow and fast corners (ps)", fixed(flow("setup_slack_ps"), 1),
         "``flow``, routed logic", run.limit("flow_setup")],
        ["Worst hold slack, slow and fast corners (ps)", fixed(flow("hold_slack_ps"), 1),
         "``flow``, routed logic", run.limit("flow_hold")],
        ["Logic bench cases run", fixed(run.value("logic_cases", "tt"), 0), "``logic``, model",
         run.limit("logic_cases")],
        ["Logic bench cases failed", fixed(run.value("logic_bench", "tt"), 0), "``logic``, model",
         run.limit("logic_bench")],
    ]
    return table("logic", ["Figure", "Value", "Run", "Limit"], rows, [40, 18, 20, 22])


def requant_table(run):
    model = lambda key: lambda corner: run.figure("model", corner, key)
    rows = []
    for fraction, label in (("f1", "23 + 1/64"), ("f2", "23.4")):
        for mode, text in (("nominal", "with"), ("norequant", "without")):
            rows.append([f"Spur at {label}, {text} the requantiser (dBc)",
                         *per_corner(model(f"spur_{fraction}_{mode}_dbc"), 2)])
        for mode, text in (("nominal", "with"), ("norequant", "without")):
            rows.append([f"Quantisation jitter at {label}, {text} it (ps rms)",
                         *per_corner(model(f"quant_edges_{fraction}_{mode}_ps"), 3)])
    for mode, text in (("nominal", "with"), ("norequant", "without")):
        rows.append([f"Random jitter at 23 + 1/64, {text} it (ps rms)", "not run",
                     fixed(run.figure("model", "ss", f"rj_{mode}_ps"), 2), "not run"])
    return table("requant", ["Figure, nominal fit", "tt", "ss", "ff"], rows, [46, 18, 18, 18])


def wire_table(run):
    value = run.value
    both = lambda one, two, digits: [f"{fixed(one(corner), digits)}, {fixed(two(corner), digits)}"
                                     for corner in CORNERS]
    row = lambda name: lambda corner: value(name, corner)
    kvco = lambda bench, name: lambda corner: run.figure(bench, corner, "kvco_b8_ghz_per_v", name)
    rows = [
        ["Lowest frequency (GHz)", *both(row("range_low"), row("wire2_range_low"), 2),
         run.limit("wire2_range_low")],
        ["Highest frequency (GHz)", *both(row("range_high"), row("wire2_range_high"), 2),
         run.limit("wire2_range_high")],
        ["Least band overlap (%)", *both(row("band_overlap"), row("wire2_band_overlap"), 1),
         run.limit("wire2_band_overlap")],
        ["Kvco of band 8 (GHz/V)", *both(kvco("ring", "run.log"), kvco("ring_wire2", "command.log"), 2), "none"],
        ["Phase margin (deg)", *both(row("phase_margin"), row("wire2_phase_margin"), 2),
         run.limit("wire2_phase_margin")],
        ["Residual mismatch (%)", *both(row("residual_mismatch"), row("wire2_residual_mismatch"), 2),
         run.limit("wire2_residual_mismatch")],
        ["Supply jitter (ps pp)", *both(row("supply_jitter"), row("wire2_supply_jitter"), 2),
         run.limit("wire2_supply_jitter")],
        ["Random jitter (ps rms)", "not run",
         f"{fixed(value('random_jitter', 'ss'), 2)}, {fixed(value('wire2_random_jitter', 'ss'), 2)}", "not run",
         run.limit("wire2_random_jitter")],
    ]
    return table("wire", ["Margin", "tt 1x, 2x", "ss 1x, 2x", "ff 1x, 2x", "Limit"], rows, [28, 16, 16, 16, 24])


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------


def main(arguments):
    if len(arguments) != 2:
        print("usage: datasheet.py RUN_FOLDER OUTPUT", file=sys.stderr)
        return 2
    folder, output = arguments

    # Every table is made before the file is written, so a run that fails
    # leaves the old tables in place
    try:
        run = Run(folder)
        head = [
            ".. " + "-" * 75,
            f".. {Path(output).name}     generated by {SCRIPT}, do not edit",
            ".. " + "-" * 75,
            f".. Run folder {run.folder}",
            f".. Commit {run.commit} of {run.root}",
            "",
        ]
        body = []
        for part in (run_fields, results_table, loop_table, startup_table, tuning_table, operating_table,
                     jitter_table, phase_noise_table, supply_table, spur_table, requant_table, power_table,
                     logic_table, wire_table):
            body += part(run)
    except InputError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    Path(output).write_text("\n".join(head + body).rstrip("\n") + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""The command benches: block simulations at the run's corner and seed, then the real-number model.

`python3 -m model.bench model` prints model.dnl_lsb, inl_lsb, sndr_db and the offset change with common mode;
`python3 -m model.bench dc` runs the dc deck on transistors, prints its figures and code errors, then runs the
model on the same eight inputs, noise off, and prints code_diff_lsb; `python3 -m model.bench trim_temp` trims the comparator at one end of the temperature
range and reads it at the other, both ways; `python3 -m model.bench preamp` runs the preamp deck, the step response
to the latch's edge and the latch's decision noise, and gives the comparator's noise at that edge;
`python3 -m model.bench noise_check` checks that figure against an S-curve of the whole comparator with seeded
noise; `startup`, `reset` and `ripple` run those whole-ADC decks as they stand and print their figures. A transient
that stops on ngspice's least time step is run once more with a tighter step cap (0.2 ns, or half a cap that is
already 0.2 ns or less). They run inside a signoff command bench: $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR come from signoff, and every simulation that fails stops the bench with exit
code 1.
"""

import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

from measure import codes as codes_measure
from measure import decision_noise, density, scurve, spectrum
from measure import figures as figure_lines
from measure import __main__ as measure_jobs

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODEL_BINARY = ROOT / "build" / "model" / "Vsar_model_run"
CM_GRID = (0.4, 0.2, 0.1, 0.05, 0.0)
TRIM_BITS = (1, 2, 4, 8, 16, 32)
LATCH_SEED_OFFSET = 7919          # the latch deck draws its mismatch apart from the preamp deck's
RAMP_CONVERSIONS = 22000          # about 21 hits a code: DNL to 0.05 LSB
SAMPLE_RATE = 1e6
FULL_SCALE = 0.8                  # V, differential peak
SINE_POINTS = 4096
SINE_CYCLES = 2035                # coherent with SINE_POINTS: 496.8 kHz at 1 MS/s
SINE_DBFS = -0.5
SINE_HZ = SINE_CYCLES / SINE_POINTS * SAMPLE_RATE
SINE_AMPLITUDE = FULL_SCALE * 10 ** (SINE_DBFS / 20) / 2      # V a side

# ngspice lines that void a run although it may still exit 0
FATAL_START = ("Error", "error:")
FATAL_ANYWHERE = ("Simulation interrupted", "no such vector", "failed to load", "Cannot open", "Timestep too small",
                  "doAnalyses")


def fatal(line):
    return line.startswith(FATAL_START) or any(word in line for word in FATAL_ANYWHERE)


class BenchError(RuntimeError):
    """A simulation failed or printed something the bench can't use."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff")
    return value


def figures(text, deck):
    """{name: value} of the `name = number` lines a deck printed; a garbled number fails."""
    try:
        return figure_lines.read(text, deck)
    except figure_lines.FigureError as error:
        raise BenchError(str(error)) from None


def need(values, name, deck):
    if name not in values:
        raise BenchError(f"{deck} did not print {name}")
    return values[name]


def run_deck(name, workdir, header, params=None, with_log=False):
    """Write benches/NAME.sp into the run folder with the models and cells, run ngspice, return its figures
    (and its log's text, with with_log=True).

    A transient that stops with 'timestep too small' is run once more with a tighter step cap (capped_deck), as the
    kit's MOS models sometimes need near a latch's decision; any other failure, or a second one, stops the bench.
    """
    source = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    body = [line.replace(".include ../analog/", f".include {ROOT}/analog/") for line in source[1:]]
    if any(line.startswith(".include ../rtl/sar_ctrl.spice") for line in body):
        # the controller's include names the cosim library by $ROOT, which signoff fills in for decks: so does this copy
        control = (ROOT / "rtl" / "sar_ctrl.spice").read_text().replace("$ROOT", str(ROOT))
        (workdir / "sar_ctrl.spice").write_text(control)
        body = [line.replace(".include ../rtl/sar_ctrl.spice", f".include {workdir / 'sar_ctrl.spice'}") for line in body]
    for key, value in (params or {}).items():
        pattern = re.compile(rf"^\.param {key} = \S+$")
        hits = [k for k, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise BenchError(f"benches/{name}.sp has no single .param {key} line")
        body[hits[0]] = f".param {key} = {value:.9g}"
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = [source[0], f".include {header}", f".include {env('SIGNOFF_NETLIST')}",
            f".include {pdk_root}/{STDCELLS}"] + body
    return simulate_capped(name, workdir, deck, with_log)


SCALE = {"": 1.0, "n": 1e-9, "p": 1e-12}


def tighter_cap(cap):
    """0.2 ns for a step cap above it, else half the cap; a cap that is not a number in s, ns or ps fails."""
    match = re.fullmatch(r"(\d+(?:\.\d*)?(?:e-?\d+)?)([np]?)", cap)
    if not match:
        raise BenchError(f"step cap {cap!r} is not a number of s, ns or ps")
    value = float(match[1]) * SCALE[match[2]]
    return "0.2n" if value > 0.2e-9 * (1 + 1e-9) else f"{value / 2 * 1e9:.6g}n"


def capped_deck(deck):
    """The deck with each transient's step cap (its fifth field) tightened by tighter_cap; a deck whose transients
    give no cap fails, since then there is nothing to tighten."""
    pattern = re.compile(r"^(\s*tran \S+ \S+ \S+) (\S+)$")
    capped = [pattern.sub(lambda m: f"{m[1]} {tighter_cap(m[2])}", line) for line in deck]
    if not any(pattern.match(line) for line in deck):
        raise BenchError("no transient with a step cap to tighten")
    return capped


def simulate_capped(name, workdir, deck, with_log=False):
    """simulate(), and once more with capped_deck() if the transient stopped on its least time step."""
    try:
        return simulate(name, workdir, deck, with_log)
    except TimestepError as error:
        try:
            capped = capped_deck(deck)
        except BenchError:
            raise error from None
        # noted in the run folder, not printed: signoff voids a run whose output quotes ngspice's stop
        with open(workdir / "reruns.txt", "a") as notes:
            notes.write(f"{name}: {error}; run again with a tighter step cap as {name}_capped\n")
        return simulate(f"{name}_capped", workdir, capped, with_log)


class TimestepError(BenchError):
    """ngspice stopped a transient on its least time step."""


def simulate(name, workdir, deck, with_log=False):
    path = workdir / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    log, errors = workdir / f"{name}.log", workdir / f"{name}.err"
    with open(log, "w") as out, open(errors, "w") as err:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, stdout=out, stderr=err).returncode
    text = log.read_text()
    for line in text.splitlines() + errors.read_text().splitlines():
        if "Timestep too small" in line or "timestep too small" in line:
            raise TimestepError(f"{name}: {line.strip()} (see {log})")
        if fatal(line):
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    if status != 0:
        raise BenchError(f"ngspice stopped on {name} (exit {status}); see {log}")
    return (figures(text, name), text) if with_log else figures(text, name)


def seeded_header(workdir, offset):
    """A copy of signoff's header whose mismatch seed is the run's plus offset (nominal runs have none)."""
    text = Path(env("SIGNOFF_HEADER")).read_text()
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed:
        text, count = re.subn(r"seed=(\d+)", lambda m: f"seed={int(m[1]) + offset}", text)
        if count != 1:
            raise BenchError("the header has no single seed option")
    path = workdir / "header_latch.spice"
    path.write_text(text)
    return str(path)


def nominal_header(workdir):
    """A copy of signoff's header at the same corner without mismatch (each model library's section, less _mismatch)."""
    text = Path(env("SIGNOFF_HEADER")).read_text()
    text = re.sub(r"^(\.lib \S+ \w+?)_mismatch$", r"\1", text, flags=re.MULTILINE)
    if "_mismatch" in text:
        raise BenchError("the header has a mismatch library this bench can't turn nominal")
    path = workdir / "header_nominal.spice"
    path.write_text(text)
    return str(path)


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    n = len(vector)
    a = [row[:] + [vector[i]] for i, row in enumerate(matrix)]
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(a[r][col]))
        if abs(a[pivot][col]) < 1e-30:
            raise BenchError("the sampling fit is singular")
        a[col], a[pivot] = a[pivot], a[col]
        for r in range(col + 1, n):
            f = a[r][col] / a[col][col]
            for c in range(col, n + 1):
                a[r][c] -= f * a[col][c]
    x = [0.0] * n
    for r in range(n - 1, -1, -1):
        x[r] = (a[r][n] - sum(a[r][c] * x[c] for c in range(r + 1, n))) / a[r][r]
    return x


def sampling_fit(values, side):
    """Least squares of the held error against 1, v, v^2, v^3, slope and v * slope (V, V/us) for one side."""
    omega = 2 * math.pi * SINE_HZ
    sign = 1 if side == "p" else -1
    rows, errors = [], []
    k = 0
    while f"sample_t_{k}" in values:
        t = values[f"sample_t_{k}"]
        v = 0.4 + sign * SINE_AMPLITUDE * math.sin(omega * t)
        s = sign * SINE_AMPLITUDE * omega * math.cos(omega * t) * 1e-6
        rows.append([1.0, v, v * v, v ** 3, s, v * s])
        errors.append(need(values, f"held_{side}_{k}", "model_sampling") - v)
        k += 1
    if k < 10:
        raise BenchError(f"model_sampling printed {k} samples, at least 10 needed")
    normal = [[sum(r[i] * r[j] for r in rows) for j in range(6)] for i in range(6)]
    target = [sum(r[i] * e for r, e in zip(rows, errors)) for i in range(6)]
    coefficients = solve(normal, target)
    residual = max(abs(e - sum(c * x for c, x in zip(coefficients, r))) for r, e in zip(rows, errors))
    return coefficients, residual


SWEEP_POINTS = 21                 # model_comparator: vd from -40 to +40 mV in 4 mV steps
SWEEP_CASES = 42                  # 6 groups x 7 trim codes


def comparator_trips(workdir, values):
    """Each case's trip (the interpolated zero of the preamp's output) and the gain there, from the nested sweep."""
    rows = []
    for line in (workdir / "model_comparator_dc.txt").read_text().split("\n"):
        if line.strip():
            try:
                rows.append([float(x) for x in line.split()])
            except ValueError:
                raise BenchError(f"model_comparator_dc.txt has a garbled line: {line!r}") from None
    if len(rows) != SWEEP_POINTS * SWEEP_CASES or any(len(r) != 2 for r in rows):
        raise BenchError(f"model_comparator_dc.txt has {len(rows)} rows, {SWEEP_POINTS * SWEEP_CASES} expected")
    for case in range(SWEEP_CASES):
        segment = rows[case * SWEEP_POINTS:(case + 1) * SWEEP_POINTS]
        group, code = divmod(case, 7)
        crossings = [k for k in range(SWEEP_POINTS - 1) if segment[k][1] <= 0 < segment[k + 1][1]]
        if len(crossings) != 1:
            raise BenchError(f"model_comparator: {len(crossings)} trips within +-40 mV at group {group} code {code}")
        k = crossings[0]
        (x0, y0), (x1, y1) = segment[k], segment[k + 1]
        values[f"trip_{group}_{([0] + list(TRIM_BITS))[code]}"] = x0 - y0 * (x1 - x0) / (y1 - y0)
        if code == 6:
            values[f"gain_{group}"] = (y1 - y0) / (x1 - x0)
    return values


NOISE_CASES = tuple(f"cm{cm}_code{code}" for cm in (4, 0) for code in (0, 32, 63))   # cm in tenths of a volt
# The flicker counts from the first bin of the sndr row's record (1 MS/s over 4096 conversions; slower drift is an
# offset to that record) up to half the 14 MHz decision rate, where the white floor takes over.
FLICKER_BAND = (1e6 / 4096, 7e6)

Case = namedtuple("Case", "spectrum response release edge dc_gain")
# The noise and the gain are read this long before the latch's edge (its clock crossing mid-rail): on a slow clock
# edge the latch's own inverter switches a little earlier, and its kick back must not enter g(t) or h.
LATCH_GUARD = 0.3e-9


def read_text(path):
    try:
        return path.read_text()
    except OSError:
        raise BenchError(f"{path.name} is missing: the deck that writes it did not run to its end") from None


MODEL_LATCH_LEVELS = {"nper": 12, "lscale": 1.0}      # 60 decisions, levels about 0.7 sigma apart
MEMORY_GAIN_STEP = 1e-3           # model_memory: period 8 less period 7, +0.5 mV against -0.5 mV
GRID = 0.05e-9


def memory_response(workdir, memory):
    """The preamp's step response over period 7 of model_memory (period 8's output less period 7's, a period later,
    over 1 mV), on a 0.05 ns grid, with the release and the latch's edge."""
    try:
        raw = decision_noise.read_response(read_text(workdir / "model_memory_g.txt"), "model_memory_g.txt")
    except decision_noise.MeasureError as error:
        raise BenchError(str(error)) from None
    period = need(memory, "gain_period_ns", "model_memory") * 1e-9
    fall, release, edge = (need(memory, f"gain_{name}_ns", "model_memory") * 1e-9 for name in ("fall", "release", "edge"))
    edge -= LATCH_GUARD
    if not fall < release < edge < fall + period:
        raise BenchError("model_memory: the falling edge, the release and the latch's edge are out of order")
    steps = int((edge - fall + 0.6e-9) / GRID) + 1
    times = [fall - 0.5e-9 + k * GRID for k in range(steps)]
    try:
        gains = [(decision_noise.gain_at(raw, t + period) - decision_noise.gain_at(raw, t)) / MEMORY_GAIN_STEP
                 for t in times]
    except decision_noise.MeasureError as error:
        raise BenchError(f"model_memory_g.txt: {error}") from None
    return decision_noise.Response(times, gains), release, edge


def model_noise(workdir, comparator, response, release, edge, latch_sigma):
    """The model's noise parameters at each common mode of the grid: the preamp's noise at the latch's edge (its white
    density and flicker from model_comparator's .noise at that common mode, through the step response of
    model_memory at 0.2 V) and the gain at the latch's edge, the DC gain there scaled as at 0.2 V. The shape of the
    response hardly moves with the input's common mode, since the first stage's output common mode is fixed."""
    try:
        gain = decision_noise.gain_at(response, edge)
        h2 = decision_noise.h2_integral(response, release, edge)
    except decision_noise.MeasureError as error:
        raise BenchError(f"model_memory: {error}") from None
    ratio = gain / need(comparator, "gain_1", "model_comparator")
    if not 0 < ratio < 1.2:
        raise BenchError(f"model_memory: the gain at the latch's edge is {ratio:g} of the DC gain at 0.2 V")
    lines = []
    for group in range(len(CM_GRID)):
        name = f"model_noise_{group}.txt"
        try:
            split = decision_noise.split_spectrum(*decision_noise.read_spectrum(read_text(workdir / name), name),
                                                  *FLICKER_BAND)
            group_gain = need(comparator, f"gain_{group}", "model_comparator") * ratio
            noise = decision_noise.noise_at_decision(split.white, split.flicker, h2, gain, 0.0)
        except decision_noise.MeasureError as error:
            raise BenchError(str(error)) from None
        lines.append(("noise_pre", group, noise))
        lines.append(("gain_decision", group, group_gain))
    lines.append(("noise_latch", 0, latch_sigma))
    return lines


def characterise(workdir):
    """Every block simulation of the model; returns the parameter lines and a few figures for the log."""
    header = env("SIGNOFF_HEADER")
    comparator = comparator_trips(workdir, run_deck("model_comparator", workdir, header))
    out_cm = need(comparator, "out_cm_0", "model_comparator")
    latch_header = seeded_header(workdir, LATCH_SEED_OFFSET)
    latch = run_deck("model_latch", workdir, latch_header, {"lcm": out_cm})
    # The latch's share of the noise power is 5 to 16 %, so its sigma to a third is enough: 60 decisions on the run's
    # own seeded latch (the same header and seed as model_latch), centred on its trip.
    latch_sigma = latch_noise(workdir, out_cm, latch_header,
                              {**MODEL_LATCH_LEVELS, "lcentre": need(latch, "latch_trip", "model_latch")})["noise_uv"] * 1e-6
    dac = run_deck("model_dac", workdir, header)
    settling = run_deck("model_settling", workdir, header)
    sampling = run_deck("model_sampling", workdir, header, {"fin": SINE_HZ, "amp": SINE_AMPLITUDE})
    leakage = run_deck("model_leakage", workdir, header)
    memory = run_deck("model_memory", workdir, header)
    noise_lines = model_noise(workdir, comparator, *memory_response(workdir, memory), latch_sigma)

    lines = [("vref", 0, need(comparator, "vref_v", "model_comparator")),
             ("vcm", 0, need(comparator, "vcm_v", "model_comparator")),
             ("temp", 0, float(env("SIGNOFF_TEMP")))]
    for side in "pn":
        for k, bit in enumerate(["0", "1", "2", "3", "4", "5", "6", "7", "u"]):
            lines.append((f"ratio_{side}", k, need(dac, f"ratio_{side}_{bit}", "model_dac")))
        lines.append((f"ctop_{side}", 0, need(dac, f"ctop_{side}", "model_dac")))
    for group in range(len(CM_GRID) + 1):
        base = need(comparator, f"trip_{group}_0", "model_comparator")
        lines.append(("trip_base", group, base))
        for k, code in enumerate(TRIM_BITS):
            lines.append(("trip_bit", group * 10 + k, need(comparator, f"trip_{group}_{code}", "model_comparator") - base))
    for group in range(len(CM_GRID)):
        lines.append(("gain", group, need(comparator, f"gain_{group}", "model_comparator")))
    lines += noise_lines
    lines.append(("latch_trip", 0, need(latch, "latch_trip", "model_latch")))
    lines.append(("memory", 0, need(memory, "memory_v", "model_memory")))
    for k, bit in enumerate(["0", "1", "2", "3", "4", "5", "6", "7", "u"]):
        lines.append(("settle", k, need(settling, f"settle_{bit}", "model_settling")))
    residuals = {}
    for side in "pn":
        coefficients, residuals[side] = sampling_fit(sampling, side)
        for k, c in enumerate(coefficients):
            lines.append((f"samp_{side}", k, c))
    for k in range(50):
        lines.append(("leak", k, need(leakage, f"leak_{k}", "model_leakage")))
    return lines, residuals


def write_params(workdir, lines):
    path = workdir / "model_params.txt"
    path.write_text("".join(f"{name} {index} {value:.9g}\n" for name, index, value in lines))
    return path


def run_model(workdir, params, stimulus, conversions, noise=True):
    """Run the model's Verilator build; returns the found trim code and the codes."""
    if not MODEL_BINARY.exists():
        raise BenchError(f"{MODEL_BINARY} is missing: run make build")
    out = workdir / f"codes_{stimulus}.txt"
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    command = [str(MODEL_BINARY), f"+model_params={params}", f"+model_seed={seed}", f"+stimulus={stimulus}",
               f"+conversions={conversions}", f"+codes={out}"]
    if stimulus == "sine":
        command += [f"+sine_cycles={SINE_CYCLES}", f"+sine_dbfs={SINE_DBFS}"]
    if not noise:
        command.append("+model_noise_off")
    log = workdir / f"model_{stimulus}.log"
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=workdir, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0 or not out.exists():
        raise BenchError(f"the model stopped on the {stimulus} run (exit {status}); see {log}")
    trim, found = None, []
    for line in out.read_text().splitlines():
        if line.startswith("# trim "):
            trim = int(line.split()[2])
        elif line.strip():
            found.append(int(line))
    if trim is None or len(found) != conversions:
        raise BenchError(f"the {stimulus} run wrote {len(found)} of {conversions} codes")
    return trim, found


def trip_at(params, group, trim):
    table = {(name, index): value for name, index, value in params}
    t = table[("trip_base", group)]
    for k in range(6):
        if trim >> k & 1:
            t += table[("trip_bit", group * 10 + k)]
    return t + table[("latch_trip", 0)] / table[("gain", min(group, len(CM_GRID) - 1))]


def offset_cm_change_mv(params, trim):
    """Largest change of the trip from 0.4 V to each decision's common mode, with the found trim word."""
    at_vcm = trip_at(params, 0, trim)
    return max(abs(trip_at(params, g, trim) - at_vcm) for g in range(1, len(CM_GRID))) * 1e3


def model_bench(workdir):
    params, residuals = characterise(workdir)
    path = write_params(workdir, params)
    trim, ramp = run_model(workdir, path, "ramp", RAMP_CONVERSIONS, noise=False)
    linearity = density.ramp(ramp, resolution=0.05)
    trim_noisy, sine = run_model(workdir, path, "sine", SINE_POINTS)
    spec = spectrum.analyse(sine, cycles=SINE_CYCLES)
    table = {(name, index): value for name, index, value in params}
    print(f"sampling_fit_residual_mv = {max(residuals.values()) * 1e3:.4g}")
    print(f"trim_code = {trim_noisy}")
    print(f"trim_code_noise_off = {trim}")
    print(f"offset_cm_change_mv = {offset_cm_change_mv(params, trim_noisy):.4g}")
    print(f"top_gain = {sum(table[('ratio_p', k)] for k in range(9)):.6g}")
    print(f"dnl_lsb = {abs(linearity.worst_dnl):.4g}")
    print(f"dnl_worst_code = {linearity.worst_dnl_code}")
    print(f"inl_lsb = {abs(linearity.worst_inl):.4g}")
    print(f"sndr_db = {spec.sndr_db:.4g}")
    print(f"sfdr_db = {spec.sfdr_db:.4g}")
    print(f"thd_db = {spec.thd_db:.4g}")
    print(f"enob = {spec.enob:.4g}")


def dc_bench(workdir):
    """The dc deck on transistors, its figures and code errors, then the model on the same eight inputs with noise
    off, and the largest code difference between the two."""
    values, text = run_deck("dc", workdir, env("SIGNOFF_HEADER"), with_log=True)
    vins, transistor = codes_measure.paired(text, "vin", "code", least=8)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name, value in measure_jobs.dc(text).items():
        print(f"{name} = {value:.6g}")

    params, _ = characterise(workdir)
    params_path = write_params(workdir, params)
    _, modelled = run_model(workdir, params_path, "dc", 16, noise=False)
    modelled = modelled[8:]
    for k, (vin, a, b) in enumerate(zip(vins, transistor, modelled), start=1):
        print(f"  input {k}: {vin:+.4f} V, transistors {int(a)}, model {b}")
    print(f"code_diff_lsb = {code_diff_lsb(transistor, modelled):.4g}")


def code_diff_lsb(transistor, modelled):
    """Largest |transistor code - model code| over inputs paired in order; unequal counts fail."""
    if len(transistor) != len(modelled) or not transistor:
        raise BenchError(f"{len(transistor)} transistor codes against {len(modelled)} model codes")
    return max(abs(a - b) for a, b in zip(transistor, modelled))


def latch_noise(workdir, output_cm, header=None, params=None):
    """The latch's decision noise at its own input (V rms), from the S-curve of latch_noise.sp at the preamp's
    output common mode; without mismatch unless a seeded header is given with the levels centred on its trip."""
    header = header or nominal_header(workdir)
    values, text = run_deck("latch_noise", workdir, header, {"lcm": output_cm, **(params or {})}, with_log=True)
    try:
        found = scurve.figures(text)
    except scurve.MeasureError as error:
        raise BenchError(f"latch_noise: {error}") from None
    found["undecided"] = need(values, "undecided", "latch_noise")
    found["gate_noise_nv"] = need(values, "gate_noise_nv", "latch_noise")
    return found


def noise_case(workdir, preamp, decision, case):
    """One case's spectrum (preamp.sp), step response, release, latch's edge (decision.sp) and DC gain."""
    try:
        spectrum = decision_noise.split_spectrum(
            *decision_noise.read_spectrum(read_text(workdir / f"noise_{case}.txt"), f"noise_{case}.txt"), *FLICKER_BAND)
        response = decision_noise.read_response(read_text(workdir / f"decision_{case}.txt"), f"decision_{case}.txt")
    except decision_noise.MeasureError as error:
        raise BenchError(str(error)) from None
    release = need(decision, f"release_{case}_ns", "decision") * 1e-9
    edge = need(decision, f"td_{case}_ns", "decision") * 1e-9 - LATCH_GUARD
    if not need(decision, f"fall_{case}_ns", "decision") * 1e-9 < release < edge:
        raise BenchError(f"decision: the falling edge, the release and the latch's edge are out of order at {case}")
    return Case(spectrum, response, release, edge, need(preamp, f"noise_gain_{case}", "preamp"))


def decision_noise_figures(cases, latch_sigma):
    """Each case's input-referred noise at the latch's edge by the equation of measure/decision_noise.py, its parts
    and the gain there; the worst noise is noise_uv_est and the least gain gain_decision_min."""
    if set(cases) != set(NOISE_CASES):
        raise BenchError(f"the noise cases are {sorted(cases)}, not {sorted(NOISE_CASES)}")
    out = {}
    try:
        for name in NOISE_CASES:
            case = cases[name]
            gain = decision_noise.gain_at(case.response, case.edge)
            h2 = decision_noise.h2_integral(case.response, case.release, case.edge)
            total = decision_noise.noise_at_decision(case.spectrum.white, case.spectrum.flicker, h2, gain, latch_sigma)
            white = decision_noise.noise_at_decision(case.spectrum.white, 0.0, h2, gain, 0.0)
            out[f"noise_{name}_uv"] = total * 1e6
            out[f"noise_white_{name}_uv"] = white * 1e6
            out[f"noise_flicker_{name}_uv"] = math.sqrt(case.spectrum.flicker) * 1e6
            out[f"noise_settled_{name}_uv"] = math.sqrt(case.spectrum.settled / case.dc_gain ** 2
                                                         + case.spectrum.flicker) * 1e6
            out[f"white_density_{name}_nv"] = math.sqrt(case.spectrum.white) * 1e9
            out[f"gain_td_{name}"] = gain
            out[f"gain_td_over_dc_{name}"] = gain / case.dc_gain
            out[f"amplify_{name}_ns"] = (case.edge - case.release) * 1e9
    except decision_noise.MeasureError as error:
        raise BenchError(str(error)) from None
    out["noise_uv_est"] = max(out[f"noise_{name}_uv"] for name in NOISE_CASES)
    out["gain_decision_min"] = min(out[f"gain_td_{name}"] for name in NOISE_CASES)
    out["noise_latch_uv"] = latch_sigma * 1e6
    out["noise_latch_share_uv"] = latch_sigma / out["gain_decision_min"] * 1e6
    return out


def duty_params():
    """The clock's low phase for decision.sp, where the run sets one (a row's at = {duty = ...})."""
    duty = os.environ.get("SIGNOFF_DUTY")
    return {"duty": float(duty)} if duty else {}


NoiseRow = namedtuple("NoiseRow", "preamp decision latch cases figures")


def noise_row(workdir):
    """The preamp deck (DC, trim, .noise spectra), the step response to the latch's edge (decision.sp) and the latch's
    decision noise at the preamp's output level, and the noise at the latch's edge from them."""
    preamp = run_deck("preamp", workdir, env("SIGNOFF_HEADER"))
    decision = run_deck("decision", workdir, env("SIGNOFF_HEADER"), duty_params())
    output_cm = (need(preamp, "vocm_min_v", "preamp") + need(preamp, "vocm_max_v", "preamp")) / 2
    latch = latch_noise(workdir, output_cm)
    cases = {name: noise_case(workdir, preamp, decision, name) for name in NOISE_CASES}
    return NoiseRow(preamp, decision, latch, cases, decision_noise_figures(cases, latch["noise_uv"] * 1e-6))


def preamp_bench(workdir):
    """The preamp's rows and the noise row."""
    row = noise_row(workdir)
    for name, value in row.preamp.items():
        print(f"{name} = {value:.6g}")
    edge = need(row.decision, "rise_cm4_code32_ns", "decision")
    print(f"latch_delay_ns = {need(row.decision, 'td_cm4_code32_ns', 'decision') - edge:.4g}")
    release = need(row.decision, "release_cm4_code32_ns", "decision") - need(row.decision, "fall_cm4_code32_ns", "decision")
    print(f"release_after_fall_ns = {release:.4g}")
    print(f"noise_latch_sd_uv = {row.latch['noise_sd_uv']:.4g}")
    print(f"noise_latch_undecided = {row.latch['undecided']:.4g}")
    for name, value in row.figures.items():
        print(f"{name} = {value:.6g}")


CHECK_CASE = "cm4_code32"
CHECK_LEVEL = 0.6                 # the S-curve's level step over the expected sigma: levels within +-1.2 sigma


def check_figures(scurve_uv, scurve_sd_uv, equation_uv):
    """The S-curve's sigma against the equation's figure, in the S-curve's standard deviations."""
    if not scurve_sd_uv > 0:
        raise BenchError(f"the S-curve's sigma has a standard deviation of {scurve_sd_uv!r}")
    return {"noise_scurve_uv": scurve_uv, "noise_scurve_sd_uv": scurve_sd_uv, "noise_equation_uv": equation_uv,
            "noise_check_sd": abs(scurve_uv - equation_uv) / scurve_sd_uv}


def noise_check_bench(workdir):
    """The noise row's runs, then the whole comparator clocked at 14 MHz with seeded noise at the preamp's input (its
    white density) and at the latch's pair, and the sigma of its S-curve against the equation at the same case. The
    flicker is left out of both: over the run it is an offset."""
    row = noise_row(workdir)
    case = row.cases[CHECK_CASE]
    latch_sigma = row.latch["noise_uv"] * 1e-6
    try:
        gain = decision_noise.gain_at(case.response, case.edge)
        h2 = decision_noise.h2_integral(case.response, case.release, case.edge)
        expected = decision_noise.noise_at_decision(case.spectrum.white, 0.0, h2, gain, latch_sigma)
    except decision_noise.MeasureError as error:
        raise BenchError(str(error)) from None
    params = {"cmv": 0.4, "code": 32, "trip": need(row.decision, f"trip_{CHECK_CASE}_mv", "decision") * 1e-3,
              "lstep": CHECK_LEVEL * expected, "sp": case.spectrum.white,
              "sv": (need(row.latch, "gate_noise_nv", "latch_noise") * 1e-9) ** 2}
    values, text = run_deck("noise_check", workdir, env("SIGNOFF_HEADER"), {**params, **duty_params()}, with_log=True)
    try:
        fit = scurve.figures(text)
    except scurve.MeasureError as error:
        raise BenchError(f"noise_check: {error}") from None
    figures = check_figures(fit["noise_uv"], fit["noise_sd_uv"], expected * 1e6)
    figures["noise_check_trip_uv"] = fit["trip_uv"]
    figures["noise_check_undecided"] = need(values, "undecided", "noise_check")
    figures["latch_edge_ns"] = need(values, "latch_edge_ns", "noise_check")
    figures["noise_with_flicker_uv"] = row.figures[f"noise_{CHECK_CASE}_uv"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def worst_signed(values):
    """The value of largest magnitude, with its sign; the first of equal ones."""
    if not values:
        raise BenchError("no values to pick the worst of")
    return max(values, key=abs)


def trim_temp_figures(values):
    """Both ways' trim codes and residuals, and the worse residual with its sign."""
    out = {}
    for way, name in enumerate(("cold_to_hot", "hot_to_cold")):
        out[f"trim_code_{name}"] = need(values, f"trim_code_{way}", "trim_temp")
        out[f"residual_{name}_mv"] = need(values, f"residual_{way}_mv", "trim_temp")
    out["residual_temp_mv"] = worst_signed([out["residual_cold_to_hot_mv"], out["residual_hot_to_cold_mv"]])
    return out


def trim_temp_bench(workdir):
    """The comparator trimmed at -40 C and read at 85 C, and the other way round, at the corner's process and supply."""
    for name, value in trim_temp_figures(run_deck("trim_temp", workdir, env("SIGNOFF_HEADER"))).items():
        print(f"{name} = {value:.6g}")


def whole_adc_bench(workdir, name, post=None):
    """A whole-ADC deck (comparator and controller, or the whole ADC) run as it stands, with run_deck's rerun on a
    least-time-step stop: prints the deck's `name = number` lines as it printed them, then post's figures."""
    _, text = run_deck(name, workdir, env("SIGNOFF_HEADER"), with_log=True)
    try:
        printed = figure_lines.lines(text, name)
    except figure_lines.FigureError as error:
        raise BenchError(str(error)) from None
    for line in printed:
        print(line)
    for figure, value in (post(text) if post else {}).items():
        print(f"{figure} = {value:.6g}")


BENCHES = {"model": model_bench, "dc": dc_bench, "trim_temp": trim_temp_bench, "preamp": preamp_bench,
           "noise_check": noise_check_bench,
           "startup": lambda workdir: whole_adc_bench(workdir, "startup"),
           "reset": lambda workdir: whole_adc_bench(workdir, "reset"),
           "ripple": lambda workdir: whole_adc_bench(workdir, "ripple", post=measure_jobs.ripple)}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m model.bench {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    workdir = Path(env("SIGNOFF_DIR"))
    try:
        BENCHES[argv[1]](workdir)
    except (BenchError, codes_measure.MeasureError) as error:
        print(f"{argv[1]} bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Error-and-noise model of the channel, and its code-density run over uniform arrivals."""

import argparse
import dataclasses
import json
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/onarampstretch.toml"
BENCH = "model"
PARAMETER_FILE = "model_params.json"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CORNER_GROUPS = {"ss": ("ss_cold", "ss_hot")}

# Counter of rtl/ctrl.sv. The first clock edge after the stop edge sees STOP and enters
# RUNDOWN, the second is the first to count, and the code is the count before the edge
# at which the twice-registered CMP is low after having been high. That edge comes
# SYNC_STAGES edges after the first edge that samples CMP low.
SYNC_STAGES = 2
FIRST_COUNT_EDGE = 2
COUNT_LIMIT = 127
LATENCY_CYCLES = 1 + SYNC_STAGES - FIRST_COUNT_EDGE

ARRIVAL_SEED = 1
NOISE_SEED = 2
EVENTS = 100_000

# step of the numerical integral of the rundown, in mV
INTEGRAL_STEP_MV = 0.05


class ModelError(Exception):
    """A parameter set is missing, garbled or outside what the equations take."""


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Block-bench figures at one corner. Voltages are from VREF, in mV; charge in fC, current in uA, times in ns."""

    corner: str
    clock_period_ns: float
    capture_offset_ns: float
    cap_pf: float
    # I_chg and Q_0 of the line through Q(T), and Q(T) about that line
    charge_slope_ua: float
    charge_offset_fc: float
    residual_intervals_ns: tuple
    residual_fc: tuple
    # I_run at CAP levels, and where a rundown from V_peak starts, counted from the stop edge
    rundown_levels_mv: tuple
    rundown_current_ua: tuple
    rundown_start_ns: float
    # falling threshold (offset and hysteresis), and CMP's delay past it at the rundown slope
    trip_mv: float
    comparator_delay_ns: float
    timing_noise_ps: float

    def __post_init__(self):
        check(self)


SCALARS = ("clock_period_ns", "capture_offset_ns", "cap_pf", "charge_slope_ua", "charge_offset_fc",
           "rundown_start_ns", "trip_mv", "comparator_delay_ns", "timing_noise_ps")
TABLES = (("residual_intervals_ns", "residual_fc"), ("rundown_levels_mv", "rundown_current_ua"))


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {name} is not a finite number: {value!r}")
    return float(value)


def check(parameters):
    if not isinstance(parameters.corner, str) or not parameters.corner:
        raise ModelError("the parameters name no corner")
    for name in SCALARS:
        _number(getattr(parameters, name), name)
    for abscissa, ordinate in TABLES:
        xs, ys = getattr(parameters, abscissa), getattr(parameters, ordinate)
        if not isinstance(xs, tuple) or not isinstance(ys, tuple) or len(xs) != len(ys) or len(xs) < 2:
            raise ModelError(f"{abscissa} and {ordinate} need two or more points each, in equal number")
        values = [_number(value, abscissa) for value in xs]
        for value in ys:
            _number(value, ordinate)
        if any(high <= low for low, high in zip(values, values[1:])):
            raise ModelError(f"{abscissa} must rise")
    for name in ("clock_period_ns", "cap_pf", "charge_slope_ua"):
        if getattr(parameters, name) <= 0:
            raise ModelError(f"{name} must be above zero")
    if min(parameters.rundown_current_ua) <= 0:
        raise ModelError("the rundown current must be above zero at every level")
    if parameters.timing_noise_ps < 0:
        raise ModelError("the timing noise must not be negative")
    if not 0 <= parameters.capture_offset_ns < parameters.clock_period_ns:
        raise ModelError(f"capture offset {parameters.capture_offset_ns} ns is outside one clock period")


def from_dict(values):
    if not isinstance(values, dict):
        raise ModelError("a parameter set is a JSON object")
    names = [field.name for field in dataclasses.fields(Parameters)]
    if missing := [name for name in names if name not in values]:
        raise ModelError(f"no parameter {', '.join(missing)}")
    given = {name: values[name] for name in names}
    for pair in TABLES:
        for name in pair:
            if not isinstance(given[name], list):
                raise ModelError(f"parameter {name} is not a list")
            given[name] = tuple(given[name])
    return Parameters(**given)


def to_dict(parameters):
    return {name: list(value) if isinstance(value, tuple) else value for name, value in dataclasses.asdict(parameters).items()}


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    return from_dict(values)


# Equations

def charge_fc(parameters, interval_ns):
    """Q(T): the charge slope times T, plus the charge bench's residual about its line."""
    interval_ns = np.asarray(interval_ns, dtype=float)
    residual = np.interp(interval_ns, parameters.residual_intervals_ns, parameters.residual_fc)
    return parameters.charge_slope_ua * interval_ns + residual


def peak_mv(parameters, interval_ns):
    """V_peak - VREF = (Q(T) + Q_0) / C."""
    return (charge_fc(parameters, interval_ns) + parameters.charge_offset_fc) / parameters.cap_pf


def rundown_current_ua(parameters, level_mv):
    """I_run(V), straight between the measured levels and held beyond them."""
    return np.interp(level_mv, parameters.rundown_levels_mv, parameters.rundown_current_ua)


def discharge_ns(parameters, high_mv, low_mv):
    """Time for the rundown current to take CAP from one level down to another, C dV / I_run(V) integrated."""
    high_mv, low_mv = np.broadcast_arrays(np.asarray(high_mv, dtype=float), np.asarray(low_mv, dtype=float))
    bottom = min(float(np.min(high_mv)), float(np.min(low_mv)))
    top = max(float(np.max(high_mv)), float(np.max(low_mv)))
    grid = np.arange(bottom, top + 2 * INTEGRAL_STEP_MV, INTEGRAL_STEP_MV)
    rate = parameters.cap_pf / rundown_current_ua(parameters, grid)
    elapsed = np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(grid))))
    return np.interp(high_mv, grid, elapsed) - np.interp(low_mv, grid, elapsed)


def trip_ns(parameters, interval_ns):
    """t_run: stop edge to CMP falling. The rundown starts rundown_start_ns after the stop edge,
    CAP falls from V_peak to the comparator's falling threshold, and CMP follows after the
    comparator's delay at the rundown slope."""
    peak = peak_mv(parameters, interval_ns)
    if np.any(peak <= parameters.trip_mv):
        raise ModelError("an interval leaves CAP below the comparator's threshold")
    return parameters.rundown_start_ns + discharge_ns(parameters, peak, parameters.trip_mv) + parameters.comparator_delay_ns


def count(parameters, rundown_ns):
    """The controller's code for a trip rundown_ns after the stop edge, and whether it overflowed."""
    rundown_ns = np.asarray(rundown_ns, dtype=float)
    # edges counted from the stop edge; this one is the first to sample CMP low
    first_low_edge = np.floor(rundown_ns / parameters.clock_period_ns).astype(int) + 1
    code = first_low_edge + SYNC_STAGES - FIRST_COUNT_EDGE
    overflow = code > COUNT_LIMIT
    return np.minimum(code, COUNT_LIMIT), overflow


def codes(parameters, interval_ns):
    """Noise-free codes of intervals T (ns) at the pins."""
    code, _ = count(parameters, trip_ns(parameters, interval_ns))
    return code


def code_step_ps(parameters):
    """One clock period over the stretch, the rundown time per ns of interval, across the range."""
    period, low = parameters.clock_period_ns, parameters.clock_period_ns + parameters.capture_offset_ns
    span = period - 0.5
    stretch = (trip_ns(parameters, low + 0.25 + span) - trip_ns(parameters, low + 0.25)) / span
    return 1000.0 * period / float(stretch)


# Code density

def arrivals(parameters, events, seed=ARRIVAL_SEED):
    """Intervals of photons arriving uniformly in time: from 4 + s to 8 + s ns for a 4 ns clock."""
    generator = np.random.default_rng(seed)
    period = parameters.clock_period_ns
    return period + parameters.capture_offset_ns + period * generator.random(events)


def noisy_codes(parameters, interval_ns, seed=NOISE_SEED):
    """Codes with the single-shot timing noise added to each interval, Gaussian."""
    generator = np.random.default_rng(seed)
    jitter = generator.normal(0.0, parameters.timing_noise_ps * 1e-3, np.shape(interval_ns))
    return codes(parameters, np.asarray(interval_ns) + jitter)


def code_density(code, trim=0):
    """Inner codes and their hits. The two end codes are partly filled by the ends of the
    arrivals' range and are left out, with trim more codes at each end."""
    code = np.asarray(code)
    if code.size == 0:
        raise ModelError("no events")
    low, high = int(code.min()) + trim, int(code.max()) - trim
    if high - low < 3:
        raise ModelError(f"codes {low} to {high} leave fewer than two inner codes")
    inner = np.arange(low + 1, high)
    return inner, np.bincount(code[(code > low) & (code < high)] - inner[0], minlength=inner.size)


def noise_trim(parameters):
    """Codes at each end that the timing noise also thins: those within four sigma of the range's ends."""
    return math.ceil(4e-3 * parameters.timing_noise_ps * 1000.0 / code_step_ps(parameters))


def linearity(hits):
    """DNL and INL in LSB over the inner codes. DNL is each code's hits over the mean of the inner
    codes, less one. INL is its running sum, with no line removed: since the DNL sums to zero,
    the INL ends at zero, so its end points are those of the inner codes."""
    hits = np.asarray(hits, dtype=float)
    if hits.size < 2 or hits.sum() <= 0:
        raise ModelError("a code density needs two or more inner codes with hits")
    dnl = hits / hits.mean() - 1.0
    return dnl, np.cumsum(dnl)


def worst(values):
    """The largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no finite values to pick a worst from")
    return float(np.max(np.abs(values)))


def calibration_error(interval_ns, code, gain, offset, trim=0):
    """Worst |GAIN * mean T(code) + OFFSET - code| over the inner codes with hits."""
    interval_ns, code = np.asarray(interval_ns, dtype=float), np.asarray(code)
    inner, hits = code_density(code, trim)
    kept = (code >= inner[0]) & (code <= inner[-1])
    sums = np.bincount(code[kept] - inner[0], weights=interval_ns[kept], minlength=inner.size)
    filled = hits > 0
    means = sums[filled] / hits[filled]
    return worst(gain * means + offset - inner[filled])


@dataclasses.dataclass
class Density:
    corner: str
    events: int
    trim: int
    inner_codes: np.ndarray
    hits: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    intervals: np.ndarray
    codes: np.ndarray

    @property
    def dnl_lsb(self):
        return worst(self.dnl)

    @property
    def inl_lsb(self):
        return worst(self.inl)


def density(parameters, events=EVENTS):
    intervals = arrivals(parameters, events)
    code = noisy_codes(parameters, intervals)
    trim = noise_trim(parameters)
    inner, hits = code_density(code, trim)
    dnl, inl = linearity(hits)
    return Density(parameters.corner, events, trim, inner, hits, dnl, inl, intervals, code)


# Command line

def run_benches(corners, out, jobs=1, agreement=False):
    """Run the model bench through signoff at each corner, up to jobs side by side, and return
    the parameter files that the runs wrote. Without the agreement the bench runs its block
    decks alone, which is all the parameters need. signoff also exits non-zero when a row is
    not met (and the agreement row has no figure without the transistor intervals), so that
    alone only draws a warning once the parameters are there."""
    environment = {**os.environ, "MODEL_BENCH_BLOCKS_ONLY": "0" if agreement else "1"}
    # the bench simulates the controller's image and the lean netlists of the drawn cells
    built = subprocess.run(["make", "-s", "rtl", "lean"], cwd=ROOT, check=False)
    if built.returncode != 0:
        raise ModelError("make rtl lean failed, so the model bench has no controller or drawn cells to simulate")
    waiting, running, found = list(corners), [], {}
    while waiting or running:
        while waiting and len(running) < jobs:
            corner = waiting.pop(0)
            folder = ROOT / out / corner
            path = folder / "spec" / BENCH / corner / PARAMETER_FILE
            path.unlink(missing_ok=True)
            folder.mkdir(parents=True, exist_ok=True)
            command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str(folder.relative_to(ROOT)), "-j", "1"]
            log = folder.parent / f"{corner}.signoff.log"
            with log.open("w") as handle:
                process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, env=environment)
            running.append((corner, path, log, process))
        corner, path, log, process = running.pop(0)
        if process.wait() != 0 and agreement:
            print(f"model: signoff sim exited {process.returncode} at {corner}; see {log}", file=sys.stderr)
        if not path.is_file():
            for *_, other in running:
                other.terminate()
            raise ModelError(f"the model bench wrote no parameters at {corner}; see {log}")
        found[corner] = path
    return [found[corner] for corner in corners]


def agreement_figures(corners, out):
    """The agreement row's figure of each corner's run, from the table that signoff wrote."""
    figures = {}
    for corner in corners:
        table = ROOT / out / corner / "spec" / "values.csv"
        if not table.is_file():
            raise ModelError(f"no {table}: the model bench did not finish at {corner}")
        for line in table.read_text().splitlines()[1:]:
            row, where, value, *_ = line.split(",")
            if row == "model_agreement" and where == corner:
                figures[corner] = float(value)
        if corner not in figures:
            raise ModelError(f"{table} holds no model_agreement figure at {corner}")
    return figures


def plot(results, path, width_px=800):
    """DNL and INL against code, one line a corner."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    dpi = 100
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(width_px / dpi, 0.6 * width_px / dpi), dpi=dpi)
    for result in results:
        top.step(result.inner_codes, result.dnl, where="mid", label=result.corner)
        bottom.plot(result.inner_codes, result.inl, marker=".", label=result.corner)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
        axes.axhline(0, color="black", linewidth=0.5)
    top.legend(loc="upper right", fontsize="small")
    top.set_title(f"Code density, {results[0].events} uniform arrivals")
    figure.tight_layout()
    figure.savefig(path, dpi=dpi)
    pyplot.close(figure)


def calibration_pair(text):
    try:
        gain, offset = (float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected GAIN,OFFSET, got {text!r}") from None
    if not (math.isfinite(gain) and math.isfinite(offset)):
        raise argparse.ArgumentTypeError(f"expected finite numbers, got {text!r}")
    return gain, offset


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=(*CORNERS, *CORNER_GROUPS))
    parser.add_argument("--events", type=int, default=EVENTS)
    parser.add_argument("--params", action="append", metavar="FILE",
                        help="a parameter file that the model bench wrote, in place of a bench run (once for each corner)")
    parser.add_argument("--calibration", type=calibration_pair, metavar="GAIN,OFFSET",
                        help="a tester's line, code = GAIN * T_ns + OFFSET")
    parser.add_argument("--plot", metavar="PATH", help="PNG of the DNL and INL (default: OUT/density_CORNER.png)")
    parser.add_argument("--no-plot", action="store_true", help="write no PNG")
    parser.add_argument("--out", default="build/model", help="folder of the bench runs")
    parser.add_argument("--jobs", type=int, default=1, help="bench runs side by side, one ngspice each")
    parser.add_argument("--agreement", action="store_true",
                        help="also run the five intervals on transistors and print the model's agreement with them")
    arguments = parser.parse_args(argv)
    if arguments.events < 1000:
        parser.error("a code density needs 1000 events or more")
    corners = CORNER_GROUPS.get(arguments.corner, (arguments.corner,))

    try:
        if arguments.params:
            sets = [load(path) for path in arguments.params]
            given = {parameters.corner: parameters for parameters in sets}
            if sorted(given) != sorted(corners) or len(sets) != len(corners):
                raise ModelError(f"--params must give exactly the corners {', '.join(corners)}, "
                                 f"one file each; the files hold {', '.join(p.corner for p in sets)}")
            chosen = [given[corner] for corner in corners]
        else:
            what = ("block decks and the five intervals on transistors" if arguments.agreement
                    else "block decks alone (--agreement adds the five intervals on transistors)")
            print(f"model bench at {', '.join(corners)}: {what}")
            chosen = [load(path) for path in run_benches(corners, arguments.out, max(1, arguments.jobs), arguments.agreement)]
            if arguments.agreement:
                for corner, value in agreement_figures(corners, arguments.out).items():
                    print(f"agreement_lsb = {value:g} at {corner}")
        results = [density(parameters, arguments.events) for parameters in chosen]
        errors = [calibration_error(result.intervals, result.codes, *arguments.calibration, result.trim)
                  if arguments.calibration else None for result in results]
    except ModelError as error:
        sys.exit(f"model: {error}")

    for parameters, result, error in zip(chosen, results, errors):
        print(f"{result.corner}: {result.events} events, inner codes {result.inner_codes[0]} to {result.inner_codes[-1]}, "
              f"code step {code_step_ps(parameters):.1f} ps, timing noise {parameters.timing_noise_ps:.1f} ps rms")
        print(f"inl_lsb = {result.inl_lsb:.4f} at {result.corner}")
        print(f"dnl_lsb = {result.dnl_lsb:.4f} at {result.corner}")
        if error is not None:
            print(f"tester_cal_error_lsb = {error:.4f} at {result.corner}")
    if len(results) > 1:
        for name in ("inl_lsb", "dnl_lsb"):
            value, corner = max((getattr(result, name), result.corner) for result in results)
            print(f"worst_{name} = {value:.4f} at {corner}")
        if arguments.calibration:
            value, corner = max((error, result.corner) for error, result in zip(errors, results))
            print(f"worst_tester_cal_error_lsb = {value:.4f} at {corner}")
    print("INL is end-point corrected: the running sum of the DNL at each inner code's upper edge, zero at both ends "
          "of the inner codes; no best-fit line is removed")
    if not arguments.no_plot:
        path = pathlib.Path(arguments.plot or ROOT / arguments.out / f"density_{arguments.corner}.png")
        path.parent.mkdir(parents=True, exist_ok=True)
        plot(results, path)
        print(f"plot: {path}")


if __name__ == "__main__":
    main()

#------------------------------------------------------------------------------
# blocks.py  Block simulations that give the converter model its parameters
#------------------------------------------------------------------------------
"""python3 -m gruvic.blocks

Runs the block decks of benches/model/ one after another through the corner's
header and the cells' netlist that signoff gives ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST), in folders under $SIGNOFF_DIR, and writes params.json
there. Exits non-zero when a simulation fails or a parameter can't be read.

Comparator offset (offset_a_mv, offset_b_mv): the comparator decides high
(OUTP high) exactly when v(topp) - v(topn) > offset. Each channel's comparator
is found by a nine-step successive approximation over +/-20 mV with its own
sampler and the DAC's reset-state load as the source, as in the comparator
testbench, and the top plates' difference from the source at the last step
refers it to the top plates.

Comparator noise (noise_mv): an estimate from .noise. The comparator is held
at the first instant of its integration phase (CLK high, pair drains and
StrongARM outputs held at VDDA), its input-referred spectrum is weighted by
the integration window, |sin(pi f T)/(pi f T)|^2, and integrated from 1 Hz
to 1 THz. T runs from the tail gate at half supply to the StrongARM outputs'
common mode 0.4 V below VDDA, in a transient of the same comparator.

DAC weights (cdac a and b): weights_lsb[i] is the differential top-plate step
in LSB (6.25 mV) when PHIGH i rises, positive for a fall; dither_lsb holds
the DITHER0 and DITHER1 steps, positive for a rise; cp_ratio_pct is
100*(64/w6 - 1). Each DAC has its own sampler and comparator as the load.

Sampling error (sampling): channel A's input resistors, chopper and sampler
into the DAC's reset-state load and the comparator, on a 4.8993 MHz, -1 dBFS
differential sine from 25 ohm a side. x is the source's differential voltage
at the nominal sampling instant (TRACK's driver at half supply, falling), xdot
its derivative, and y the top plates' difference 8 ns later. With s = +1 for the
straight chopper and -1 for the crossed one, e = y - s*x in mV is fitted for
each sign as c0 + c1*u + c2*u^2 + c3*u^3 + c4*r + c5*u*r, with u = x/0.8 V
and r = xdot/(2*pi*4.8993 MHz*0.8 V).
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .record import ERRORS, inlined

DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"
FULL_SCALE_V = 0.8
FREQUENCY_HZ = 4.8993e6
HELD_DELAY_S = 8e-9
MIN_POINTS = 12
TERMS = ("c0", "c1", "c2", "c3", "c4", "c5")
SIGNS = {"straight": 1, "crossed": -1}

# An error this large is a swapped sign or a broken run, never the sampler.
MAX_SAMPLING_RMS_MV = 50.0

NOISE_BAND_HZ = (1.0, 1e12)
NOISE_NOTE = ("ngspice .noise estimate: input pair at the first instant of integration (CLK high, "
              "pair drains and latch outputs held at VDDA), input-referred spectrum from 1 Hz to 1 THz "
              "weighted by the integration window of {window:.0f} ps; latch and regeneration noise left out")


class BlockError(ValueError):
    """A block simulation failed, or its output is missing or unreadable."""


#------------------------------------------------------------------------------
# Running the decks
#------------------------------------------------------------------------------
def deck_text(deck, root, header, netlist, params=None):
    """The deck after the corner and the cells, its project includes read in
    and any '.param NAME = VALUE' line named in params replaced."""
    lines = inlined(deck, root)
    for name, value in (params or {}).items():
        pattern = re.compile(rf"(?i)\.param\s+{re.escape(name)}\s*=")
        place = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(place) != 1:
            raise BlockError(f"{Path(deck).name} needs exactly one line '.param {name} = ...'")
        lines[place[0]] = f".param {name} = {value}"
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:], ".end", ""])


def run_deck(name, folder, root, header, netlist, params=None):
    """Runs benches/model/NAME.sp in folder/NAME. Returns its log and the CPU
    seconds that ngspice took."""
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(deck_text(DECKS / f"{name}.sp", root, header, netlist, params))
    with open(place / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    text = (place / "run.log").read_text(errors="replace")
    code = os.waitstatus_to_exitcode(status)
    found = ERRORS.search(text)
    if code or found:
        raise BlockError(f"{name}: " + (found[0].strip() if found else f"ngspice exit code {code}"))
    return text, usage.ru_utime + usage.ru_stime


def figures(text, names):
    """The values that a log prints as 'name = number', each exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise BlockError(f"the log prints {name} {len(values)} times, once expected")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise BlockError(f"{name} reads {values[0]!r}") from None
        if not math.isfinite(found[name]):
            raise BlockError(f"{name} reads {values[0]!r}")
    return found


#------------------------------------------------------------------------------
# Comparator noise
#------------------------------------------------------------------------------
def window_weight(frequency, window):
    """Power gain of an integration over 'window' seconds, 1 at dc."""
    return np.sinc(frequency * window) ** 2


def integrated_noise(frequency, density, window):
    """Rms in volts of the input-referred density (V/sqrt(Hz)) seen through
    an integration window, over the band that the table covers."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if (len(frequency) < 10 or len(density) != len(frequency) or np.any(np.diff(frequency) <= 0)
            or frequency[0] <= 0 or not np.all(np.isfinite(density)) or np.any(density < 0)):
        raise BlockError("the noise table is not a rising frequency sweep of finite densities")
    if not window > 0:
        raise BlockError(f"integration window of {window} s")
    power = density ** 2 * window_weight(frequency, window) * frequency
    logs = np.log(frequency)
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(logs))))


def read_noise(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"no noise table: {error}") from None
    if table.shape[1] != 2:
        raise BlockError(f"{path}: {table.shape[1]} columns, frequency and density expected")
    low, high = NOISE_BAND_HZ
    if not (table[0, 0] <= low * 1.001 and table[-1, 0] >= high * 0.999):
        raise BlockError(f"{path}: the sweep does not cover {low:g} Hz to {high:g} Hz")
    return table[:, 0], table[:, 1]


#------------------------------------------------------------------------------
# Sampling error
#------------------------------------------------------------------------------
def falling_edges(time, wave, level):
    above = wave >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def read_sampling(path):
    """Sampling instants of the sampling deck's record, as arrays of sign,
    x (V), xdot (V/s) and y (V). The first instant follows power-up and is
    left out."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"no sampling record: {error}") from None
    if table.shape[1] != 8 or len(table) < 100:
        raise BlockError(f"{path}: {table.shape[1]} columns and {len(table)} rows, "
                         "8 columns (time and value of 4 signals) expected")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0) or any(not np.allclose(table[:, column], time) for column in (2, 4, 6)):
        raise BlockError(f"{path}: times do not increase alike in every column")
    track, chop, source, held = table[:, 1], table[:, 3], table[:, 5], table[:, 7]

    # source as a sine at the known frequency
    omega = 2 * np.pi * FREQUENCY_HZ
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, source, rcond=None)
    if np.max(np.abs(basis @ [cosine, sine, offset] - source)) > 1e-6:
        raise BlockError(f"{path}: the source is not a {FREQUENCY_HZ / 1e6:g} MHz sine")

    supply = np.max(track)
    instants = falling_edges(time, track, supply / 2)[1:]
    instants = instants[instants + HELD_DELAY_S <= time[-1]]
    chop_level = np.interp(instants, time, chop) / supply
    if np.any((chop_level > 0.1) & (chop_level < 0.9)):
        raise BlockError(f"{path}: CHOP moves at a sampling instant")
    sign = np.where(chop_level > 0.5, -1, 1)
    x = cosine * np.cos(omega * instants) + sine * np.sin(omega * instants) + offset
    xdot = omega * (sine * np.cos(omega * instants) - cosine * np.sin(omega * instants))
    y = np.interp(instants + HELD_DELAY_S, time, held)
    return sign, x, xdot, y


def design(x, xdot):
    u = np.asarray(x, float) / FULL_SCALE_V
    r = np.asarray(xdot, float) / (2 * np.pi * FREQUENCY_HZ * FULL_SCALE_V)
    return np.column_stack([np.ones_like(u), u, u ** 2, u ** 3, r, u * r])


def fit(x, xdot, error_mv):
    """Least-squares coefficients c0..c5 in mV and the rms residual in mV."""
    error_mv = np.asarray(error_mv, float)
    if len(error_mv) < MIN_POINTS:
        raise BlockError(f"{len(error_mv)} sampling instants, at least {MIN_POINTS} needed")
    matrix = design(x, xdot)
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(error_mv)):
        raise BlockError("a sampling instant is not a number")
    # The columns are of order one, so a large condition number means the
    # instants do not cover both polarities and both slopes.
    if np.linalg.cond(matrix) > 1e4:
        raise BlockError("the sampling instants do not determine the six coefficients")
    coefficients, *_ = np.linalg.lstsq(matrix, error_mv, rcond=None)
    residual = error_mv - matrix @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def sampling(sign, x, xdot, y):
    """The sampling part of the parameters, fitted for each chop sign."""
    sign, x, xdot, y = (np.asarray(item, float) for item in (sign, x, xdot, y))
    result = {name: {} for name in ("coefficients", "rms_residual_mv", "points")}
    for name, value in SIGNS.items():
        chosen = sign == value
        error_mv = 1e3 * (y[chosen] - value * x[chosen])
        if len(error_mv) and np.sqrt(np.mean(error_mv ** 2)) > MAX_SAMPLING_RMS_MV:
            raise BlockError(f"{name}: sampling error of {np.sqrt(np.mean(error_mv ** 2)):.0f} mV rms, "
                             "a swapped chop sign or a broken run")
        coefficients, rms = fit(x[chosen], xdot[chosen], error_mv)
        result["coefficients"][name] = [float(value) for value in coefficients]
        result["rms_residual_mv"][name] = rms
        result["points"][name] = float(len(error_mv))
    return {"straight": result["coefficients"]["straight"], "crossed": result["coefficients"]["crossed"],
            "rms_residual_mv": result["rms_residual_mv"], "points": result["points"]}


def fitted_error(coefficients, phase):
    """The fitted error in mV over a -1 dBFS sine at the given phases."""
    amplitude = 10 ** (-1 / 20)
    x = FULL_SCALE_V * amplitude * np.sin(phase)
    xdot = 2 * np.pi * FREQUENCY_HZ * FULL_SCALE_V * amplitude * np.cos(phase)
    return design(x, xdot) @ np.asarray(coefficients, float)


def schedule_difference(first, second):
    """Rms difference in mV, for each sign, of two sampling fits over the sine."""
    phase = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    return {name: float(np.sqrt(np.mean((fitted_error(first[name], phase) - fitted_error(second[name], phase)) ** 2)))
            for name in SIGNS}


#------------------------------------------------------------------------------
# Parameter file
#------------------------------------------------------------------------------
SHAPE = {
    "corner": str, "seed": float,
    "comparator": {"offset_a_mv": float, "offset_b_mv": float, "noise_mv": float, "noise_note": str},
    "cdac": {side: {"weights_lsb": [float] * 7, "dither_lsb": [float] * 4, "cp_ratio_pct": float}
             for side in ("a", "b")},
    "sampling": {"straight": [float] * 6, "crossed": [float] * 6,
                 "rms_residual_mv": {"straight": float, "crossed": float},
                 "points": {"straight": float, "crossed": float}},
}


def check(value, shape, where="params"):
    """Raises BlockError unless value has exactly the keys and types of shape."""
    if isinstance(shape, dict):
        if not isinstance(value, dict) or set(value) != set(shape):
            missing = sorted(set(shape) - set(value)) if isinstance(value, dict) else list(shape)
            extra = sorted(set(value) - set(shape)) if isinstance(value, dict) else []
            raise BlockError(f"{where}: missing {missing}, unexpected {extra}")
        for key, inner in shape.items():
            check(value[key], inner, f"{where}.{key}")
    elif isinstance(shape, list):
        if not isinstance(value, list) or len(value) != len(shape):
            raise BlockError(f"{where}: a list of {len(shape)} expected")
        for index, (item, inner) in enumerate(zip(value, shape)):
            check(item, inner, f"{where}[{index}]")
    elif shape is float:
        if type(value) is not float or not math.isfinite(value):
            raise BlockError(f"{where}: {value!r} is not a finite float")
    elif not isinstance(value, str) or not value:
        raise BlockError(f"{where}: {value!r} is not a text")


def write(folder, params):
    check(params, SHAPE)
    path = Path(folder) / "params.json"
    path.write_text(json.dumps(params, indent=2) + "\n")
    return path


#------------------------------------------------------------------------------
# Block simulations
#------------------------------------------------------------------------------
def cdac_side(found, side):
    weights = [found[f"weight{bit}_{side}_lsb"] for bit in range(7)]
    return {"weights_lsb": weights,
            "dither_lsb": [found[f"dither{bit}_{side}_lsb"] for bit in range(4)],
            "cp_ratio_pct": 100 * (64 / weights[6] - 1)}


def simulate(folder, root, header, netlist, corner=None, seed=None, cpu=None):
    """Runs every block deck in folder, writes folder/params.json and returns
    the parameters. cpu, if given, receives the CPU seconds of each deck."""
    folder = Path(folder)
    cpu = {} if cpu is None else cpu
    corner = os.environ.get("SIGNOFF_CORNER", "") if corner is None else corner
    seed = os.environ.get("SIGNOFF_SEED", "") if seed is None else seed
    if not corner:
        raise BlockError("no corner (SIGNOFF_CORNER)")

    def run(name):
        text, cpu[name] = run_deck(name, folder, root, header, netlist)
        return text

    offsets = figures(run("comparator_offset"), ["offset_a_mv", "offset_b_mv"])

    window = figures(run("comparator_noise"), ["integration_ps"])["integration_ps"] * 1e-12
    noise_mv = 1e3 * integrated_noise(*read_noise(folder / "comparator_noise" / "noise.txt"), window)

    steps = figures(run("cdac_steps"), [f"{name}_{side}_lsb" for side in ("a", "b")
                                        for name in [f"weight{bit}" for bit in range(7)] + [f"dither{bit}" for bit in range(4)]])

    run("sampling")
    fitted = sampling(*read_sampling(folder / "sampling" / "sampling.txt"))

    params = {
        "corner": corner,
        "seed": float(seed or 0),
        "comparator": {"offset_a_mv": offsets["offset_a_mv"], "offset_b_mv": offsets["offset_b_mv"],
                       "noise_mv": noise_mv, "noise_note": NOISE_NOTE.format(window=window * 1e12)},
        "cdac": {side: cdac_side(steps, side) for side in ("a", "b")},
        "sampling": fitted,
    }
    write(folder, params)
    return params


def flat(params):
    """'name = value' lines of the parameters."""
    comparator, cdac, fitted = params["comparator"], params["cdac"], params["sampling"]
    lines = {name: comparator[name] for name in ("offset_a_mv", "offset_b_mv", "noise_mv")}
    for side in ("a", "b"):
        for bit, weight in enumerate(cdac[side]["weights_lsb"]):
            lines[f"cdac_{side}_weight{bit}_lsb"] = weight
        for bit, step in enumerate(cdac[side]["dither_lsb"]):
            lines[f"cdac_{side}_dither{bit}_lsb"] = step
        lines[f"cdac_{side}_cp_ratio_pct"] = cdac[side]["cp_ratio_pct"]
    for name in SIGNS:
        for term, value in zip(TERMS, fitted[name]):
            lines[f"sampling_{name}_{term}_mv"] = value
        lines[f"sampling_{name}_rms_residual_mv"] = fitted["rms_residual_mv"][name]
        lines[f"sampling_{name}_points"] = fitted["points"][name]
    return lines


#------------------------------------------------------------------------------
# Sampling schedule check
#------------------------------------------------------------------------------
# The converter's schedule: 90 ns tracking in 200 ns conversions, the chopper
# on from the start of tracking to 10 ns after its end, CHOP 10 ns ahead.
REAL_SCHEDULE = {"track_time": "90n", "hold_time": "110n", "chop_lead": "10n", "chopen_each": "1",
                 "straight_count": "3", "count": "5"}
REAL_RUNS = 8


def compare_schedules(folder, root, header, netlist, cpu=None):
    """Fits the sampling error from the deck's own shortened schedule and
    from the converter's schedule, the latter over REAL_RUNS runs that start
    the sine at phases spread over a cycle, and returns both fits and their
    rms difference over the sine for each sign."""
    folder = Path(folder)
    cpu = {} if cpu is None else cpu
    _, cpu["short"] = run_deck("sampling", folder / "short", root, header, netlist)
    short = sampling(*read_sampling(folder / "short" / "sampling" / "sampling.txt"))
    records = []
    for run in range(REAL_RUNS):
        params = {**REAL_SCHEDULE, "phase": f"{360 * run / REAL_RUNS:g}"}
        place = folder / f"real_{run}"
        _, cpu[f"real_{run}"] = run_deck("sampling", place, root, header, netlist, params)
        records.append(read_sampling(place / "sampling" / "sampling.txt"))
    real = sampling(*(np.concatenate(columns) for columns in zip(*records)))
    return short, real, schedule_difference(short, real)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"error: needs signoff's environment ({error})", file=sys.stderr)
        return 2
    cpu = {}
    try:
        if argv == ["--schedules"]:
            short, real, difference = compare_schedules(folder / "schedules", Path.cwd(), header, netlist, cpu)
            lines = {}
            for name, fitted in (("short", short), ("real", real)):
                for sign in SIGNS:
                    lines.update({f"{name}_{sign}_{term}_mv": value for term, value in zip(TERMS, fitted[sign])})
                    lines[f"{name}_{sign}_rms_residual_mv"] = fitted["rms_residual_mv"][sign]
                    lines[f"{name}_{sign}_points"] = fitted["points"][sign]
            lines.update({f"difference_{sign}_mv": value for sign, value in difference.items()})
        elif not argv:
            lines = flat(simulate(folder, Path.cwd(), header, netlist, cpu=cpu))
        else:
            print("usage: python3 -m gruvic.blocks [--schedules]", file=sys.stderr)
            return 2
    except (BlockError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

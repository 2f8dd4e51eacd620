#------------------------------------------------------------------------------
# agreement.py  Short ramp on transistors and on the model, code for code
#------------------------------------------------------------------------------
"""python3 -m gruvic.agreement DECK

Runs the 32-sample ramp deck on transistors through signoff's header and
netlist, judges its codes as the converter bench does, then runs the block
simulations of the same netlist (no mismatch) and converts the same
conversions on the model, with the transistor run's chop signs and dither
levels and its input at each sampling instant. Prints the ramp's figures and
model_diff_lsb, the largest code difference. Exits non-zero when a run fails.
"""

import subprocess
import sys
from pathlib import Path

from . import codes, converter, model, record

SLOPE_STEP_S = 1e-9


def deck_text(deck, root, header, netlist):
    body = record.inlined(deck, root)[1:]
    return "\n".join(["* Gruvic converter: 32-sample ramp", f'.include "{header}"', f'.include "{netlist}"',
                      *body, ".end", ""])


def model_codes(executable, params, rows, folder):
    """Output codes of the model for (channel, input, slope, chop, dither) rows."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    listing, out = folder / "conversions.txt", folder / "codes.txt"
    listing.write_text("".join(f"{channel} {x:.9g} {slope:.9g} {chop} {dither}\n"
                               for channel, x, slope, chop, dither in rows))
    result = subprocess.run([str(executable), *model.plusargs(params, 1), "+record=list", f"+list={listing}",
                             f"+out={out}"], capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise model.ModelError(f"the model stopped on the transistor conversions ({result.stderr.strip()})")
    found = [int(word) for word in out.read_text().split()]
    if len(found) != len(rows):
        raise model.ModelError(f"the model gave {len(found)} codes for {len(rows)} conversions")
    return found


def compare(executable, params, folder, place):
    """Largest code difference between model and transistors over the ramp,
    and the number of codes that differ."""
    window, found, levels, _ = converter.record([place])
    ramp = codes.between(found, window["ramp_start"] + 20e-9, window["ramp_stop"])
    source = converter.stimulus(place / "stimulus.txt")
    rows = []
    for item in ramp:
        slope = (source(item.sample_time + SLOPE_STEP_S) - source(item.sample_time - SLOPE_STEP_S)) / (2 * SLOPE_STEP_S)
        rows.append((item.channel, levels[item.sample_time], float(slope), int(item.chop < 0), item.dither))
    predicted = model_codes(executable, params, rows, folder)
    differences = [abs(code - item.code) for code, item in zip(predicted, ramp)]
    return max(differences), sum(1 for difference in differences if difference)


def main(argv=None):
    try:
        deck, folder, header, netlist = record.arguments(sys.argv[1:] if argv is None else argv)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if not model.EXECUTABLE.exists():
        print(f"error: {model.EXECUTABLE} is not built (make model)", file=sys.stderr)
        return 2

    place = folder / "transistors"
    reason = record.failure(place, *record.launch(deck_text(deck, Path.cwd(), header, netlist), place))
    if reason:
        print(f"error: transistor run: {reason}", file=sys.stderr)
        return 1

    def measure():
        from . import blocks
        figures = converter.judge(place)
        params = blocks.simulate(folder / "blocks", Path.cwd(), header, netlist)
        worst, differing = compare(model.EXECUTABLE.resolve(), params, folder / "model", place)
        figures["model_diff_lsb"] = worst
        figures["model_differing_codes"] = differing
        return figures

    return converter.emit(measure)


if __name__ == "__main__":
    sys.exit(main())

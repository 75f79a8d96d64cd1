# ==========================================================================
# __main__.py : command line of the sizing tool
# ==========================================================================

import argparse
import sys

from scout_pixel import benches, design, netlist


def run_equations(_):
    from scout_pixel import equations
    equations.main()


def run_layout(_):
    from scout_pixel import layout, layout_bias
    try:
        layout.main()
        layout_bias.main()
    except layout.LayoutError as error:
        raise design.DesignError(f"layout: {error}") from error


def run_tile(_):
    from scout_pixel.layout import LayoutError, tile
    try:
        tile.main()
    except LayoutError as error:
        raise design.DesignError(f"tile: {error}") from error


def run_extract(full):
    from scout_pixel import extract
    try:
        extract.main(full=full)
    except extract.ExtractError as error:
        raise design.DesignError(f"extract: {error}") from error


def run_datasheet(arguments):
    from scout_pixel import datasheet
    try:
        datasheet.main(arguments.rest)
    except datasheet.DatasheetError as error:
        raise design.DesignError(f"datasheet: {error}") from error


def run_characterise(arguments):
    from scout_pixel import characterise
    characterise.main(runs=arguments.runs or characterise.RUNS)


def run_refine(arguments):
    from scout_pixel import refine
    refine.main(runs=arguments.runs)


def run_sweep(arguments):
    from scout_pixel import sweep
    sweep.main(runs=arguments.runs)


def run_benchmark(arguments):
    from scout_pixel import refine
    refine.benchmark(runs=arguments.runs)


def run_crossings(arguments):
    from scout_pixel import crossings, spice
    from scout_pixel.waves import MeasureError
    try:
        crossings.main(arguments.rest)
    except (spice.SpiceError, MeasureError) as error:
        raise design.DesignError(f"crossings: {error}") from error


def run_contacts(arguments):
    from scout_pixel import contacts
    try:
        contacts.main(arguments.rest)
    except contacts.ContactError as error:
        raise design.DesignError(f"contacts: {error}") from error


STEPS = {
    "equations": run_equations,
    "characterise": run_characterise,
    "refine":    run_refine,
    "sweep":     run_sweep,
    "benchmark": run_benchmark,
    "netlist":   lambda _: netlist.main(),
    "benches":   lambda _: benches.main(),
    "layout":    run_layout,
    "tile":      run_tile,
    "extract":   lambda _: run_extract(False),
    "extract-full": lambda _: run_extract(True),
    "crossings": run_crossings,
    "datasheet": run_datasheet,
    "contacts":  run_contacts,
}


def main(argv=None):
    # No abbreviations: the datasheet's --run would be taken for --runs.
    parser = argparse.ArgumentParser(prog="scout_pixel", allow_abbrev=False)
    parser.add_argument("step", choices=sorted(STEPS))
    parser.add_argument("--runs", default=None,
                        help="folder for the ngspice run folders (characterise, refine, sweep, benchmark)")
    # the crossings, datasheet and contacts steps take options of their own,
    # which this parser leaves alone
    arguments, arguments.rest = parser.parse_known_args(argv)
    if arguments.rest and arguments.step not in ("crossings", "datasheet", "contacts"):
        parser.error(f"step {arguments.step} takes no options")
    try:
        STEPS[arguments.step](arguments)
    except design.DesignError as error:
        print(f"scout_pixel: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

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


STEPS = {
    "equations": run_equations,
    "characterise": run_characterise,
    "refine":    run_refine,
    "sweep":     run_sweep,
    "benchmark": run_benchmark,
    "netlist":   lambda _: netlist.main(),
    "benches":   lambda _: benches.main(),
    "layout":    run_layout,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scout_pixel")
    parser.add_argument("step", choices=sorted(STEPS))
    parser.add_argument("--runs", default=None,
                        help="folder for the ngspice run folders (characterise, refine, sweep, benchmark)")
    arguments = parser.parse_args(argv)
    try:
        STEPS[arguments.step](arguments)
    except design.DesignError as error:
        print(f"scout_pixel: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

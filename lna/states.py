import sys
from pathlib import Path

from lna import blocks, measure, post
from lna.blocks import NetlistError
from lna.measure import MeasureError
from lna.model import ModelError, environment

# the state's own parameters follow the corner's header, so that they take the deck's place
STATES = {"low": ".param bandsel=0 ftone=125e9", "high": ".param bandsel=1 ftone=140e9"}
BENCHES = ("p1db", "overload")


def state_deck(bench, corner, state):
    """A tone testbench of one band state with the corner's header and the core's netlist."""
    text = blocks.testbench(bench, corner)
    include = f".include {corner.header}\n"
    if text.count(include) != 1:
        raise NetlistError(f"{bench}.sp: no single place for the corner's header")
    return text.replace(include, include + STATES[state] + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m lna.states {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]

    # the band states are separate transients of 20 to 30 ns each, so they run side by side
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER"))
        corner = blocks.Corner(folder, header, Path(environment("SIGNOFF_NETLIST")), None)
        (folder / ".spiceinit").write_text(blocks.spiceinit(header))
        jobs = [blocks.start(folder, f"{bench}_{state}", state_deck(bench, corner, state),
                             [f"{bench}_{state}.txt"]) for state in STATES]
        try:
            for job in jobs:
                blocks.finish(job)
        finally:
            for job in jobs:
                blocks.stop(job)
        figures = measure.checked(post.BENCHES[bench](folder))
    except (MeasureError, ModelError, NetlistError, OSError) as error:
        print(f"lna.states {bench}: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

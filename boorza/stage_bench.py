"""Whole-stage slow ramp on the corner's header and netlist, then its figures and the model's."""

import sys

from . import stage_post
from .trim import ROOT, BenchError, deck_text, environment, run

DECK = ROOT / "benches" / "stage.sp"


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        work, header, netlist, _ = environment(with_offset=False)
        run(work, DECK.name, deck_text(DECK, header, netlist))
    except BenchError as error:
        print(f"stage_bench: error: {error}", file=sys.stderr)
        return 1
    return stage_post.main(argv + [str(work)])


if __name__ == "__main__":
    sys.exit(main())

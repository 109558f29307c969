#!/usr/bin/env python3
"""The model's entry: the signoff benches `model`, `crossings` and `loop`, the whole transistor loop and the
trials (`--transistors`, `--cell`, `make loop-long`), and the jitter budget alone (`--jitter N`).
The benches live in benches/ and import the model; the model imports no bench."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import top  # noqa: E402

LOOP_TIMEOUT_S = 10800   # the whole loop's ngspice run, wall clock (the bench's 200 minutes less the rest)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=("model", "crossings", "loop"),
                        help="the signoff bench of that name (the architecture, Model)")
    parser.add_argument("--only", choices=("settle",),
                        help="with --bench loop: the settling run alone (a development run, not the bench)")
    parser.add_argument("--transistors", action="store_true", help="the whole transistor loop (pll_core)")
    parser.add_argument("--cell", action="append", default=[], choices=sorted(top.BLOCKS),
                        help="run this block as its transistor cell (repeatable; a trial, not a bench)")
    parser.add_argument("--probe", action="store_true",
                        help="keep vctrl, vc1, up, dn, ref and fb of the whole run (a diagnosis; no figures)")
    parser.add_argument("--timeout", type=float, default=LOOP_TIMEOUT_S,
                        help=f"wall-clock limit of the whole loop's ngspice run, s (default {LOOP_TIMEOUT_S})")
    parser.add_argument("--jitter", type=int, metavar="N", help="the jitter budget alone at N (a development run)")
    args = parser.parse_args()
    if args.only and args.bench != "loop":
        parser.error("--only belongs to --bench loop")
    if args.transistors and args.cell:
        parser.error("--transistors already runs every block as transistors")
    if args.bench == "model":
        import model_bench
        model_bench.main()
    elif args.bench == "crossings":
        import model_bench
        model_bench.crossings()
    elif args.bench == "loop":
        import loop_bench
        loop_bench.main(args.only)
    elif args.jitter is not None:
        import model_bench
        model_bench.jitter_alone(args.jitter)
    else:
        import loop_long
        loop_long.main(args.transistors, args.cell, args.probe, args.timeout)


if __name__ == "__main__":
    main()

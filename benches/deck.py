#!/usr/bin/env python3
"""leidelaylock deck runner"""

import argparse
import sys
from pathlib import Path

# Keep the bench's writes inside its run folder
sys.dont_write_bytecode = True

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402
import cores  # noqa: E402
import dllmeasure as dm  # noqa: E402

# Print as signoff's own deck runs do, so every value keeps ten digits
INIT = "set ng_nomodcheck\nset norefvalue\nset numdgt=10\n"

RANKS = {"short": cores.SHORT, "long": cores.LONG}


def main():
    parser = argparse.ArgumentParser(description="Run a plain bench deck through the core gate")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--rank", choices=sorted(RANKS), default="short",
                        help="long for a run of many minutes, which then starts ahead of short ones")
    args = parser.parse_args()

    try:
        env = corner.environment()
        name = args.deck.stem
        corner.log(f"{name} deck at corner {env['corner']}, vdd {env['vdd']} V")
        text = corner.plain_deck(env, corner.ROOT / args.deck)
        run = corner.Run(env["run"] / name, name, text, init=INIT, rank=RANKS[args.rank])
        output = corner.run_side_by_side([run], env["osdi"])[name]
    except (corner.BenchError, dm.MeasureError, OSError) as error:
        print(f"deck: FAILED: {error}", file=sys.stderr)
        return 1

    # Pass the deck's own lines on, where signoff reads its figures
    print(output, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import sys

import loop_runs


def main():
    if sys.argv[1:2] == ["model"]:
        import model_bench
        return model_bench.main(sys.argv[2:])
    if sys.argv[1:2] == ["loop"]:
        return loop_runs.main()
    if sys.argv[1:2] == ["settling"]:
        return loop_runs.settling_main(sys.argv[2:])
    print("usage: loop.py model [options] | loop | settling [--fits FOLDER]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
